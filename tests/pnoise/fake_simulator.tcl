# Stands in for ngspice. It fails when another copy is running in the same
# folder, so that a test can tell whether decks overlap.

if {[lindex $argv 0] eq "-fail"} {
    puts "error: told to fail"
    exit 1
}
set deck [lindex $argv end]
set lock [file join [file dirname $deck] running.lock]
if {[catch {open $lock {WRONLY CREAT EXCL}} channel]} {
    puts "another simulator is running"
    exit 1
}
close $channel
after 300
file delete $lock
puts "[file tail $deck] ran alone"
exit 0
