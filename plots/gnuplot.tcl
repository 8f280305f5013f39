set bench [file tail $::argv0]
source [file join [file dirname [info script]] .. measure bench.tcl]

# run a gnuplot script kept beside its data, and check that the picture came out
proc gnuplot {script png} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir [file dirname $png]
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        fail "gnuplot wrote no $png"
    }
    puts "wrote $png ([file size $png] bytes)"
}
