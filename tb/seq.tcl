set root [pwd]
set netlist build/seq/conhat_seq.v
set model model/conhat_vco.sv
set model_params model/typical
set timeout_s 600

set bench seq
source [file join $root measure bench.tcl]

proc run {log args} {
    if {[catch {exec timeout $::timeout_s {*}$args > $log 2>@1} message]} {
        set tail [lrange [split [string trim [read_text $log]] \n] end-4 end]
        fail "[lindex $args 0] failed (log $log): $message\n[join $tail \n]"
    }
}

# one integer printed by a simulation as "NAME = VALUE", exactly once
proc log_count {log name} {
    set found [regexp -all -inline -line "^$name = (-?\\d+)\$" [read_text $log]]
    if {[llength $found] != 2} {
        fail "$log does not print $name once"
    }
    return [lindex $found 1]
}

# powered copy of the synthesised netlist
# The netlist has no supply pins. Every cell gets VPWR, VGND, VPB and VNB
# from new module ports, so the reset test can ramp the supply itself.
proc add_power_pins {source target} {
    set lines {}
    set in_cell 0
    set cells 0
    set header 0
    foreach line [split [read_text $source] \n] {
        if {[regexp {^module conhat_seq\((.*)\);$} $line -> ports]} {
            lappend lines "module conhat_seq($ports, VPWR, VGND, VPB, VNB);"
            foreach pin {VPWR VGND VPB VNB} {
                lappend lines "  input $pin;"
            }
            incr header
            continue
        }
        if {[regexp {^\s+sky130_fd_sc_hd__\S+ .*\($} $line]} {
            set in_cell 1
        } elseif {$in_cell && [regexp {^\s*\);$} $line]} {
            lset lines end "[lindex $lines end],"
            lappend lines "    .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)"
            set in_cell 0
            incr cells
        }
        lappend lines $line
    }
    set kit_cells [regexp -all -line {^\s+sky130_fd_sc_hd__\S+ } [read_text $source]]
    if {$header != 1 || $cells == 0 || $cells != $kit_cells} {
        fail "cannot add power pins to $source ($cells of $kit_cells cells)"
    }
    write_text $target [join $lines \n]
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_verilog $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build/seq/tb]
}
file mkdir $work

# kit-cell netlist
run $work/make.log make -s $netlist
if {![file exists $netlist]} {
    fail "make did not write $netlist"
}
add_power_pins $netlist $work/conhat_seq_powered.v

# reset test
# FUNCTIONAL picks the kit's models without specify blocks, whose timing
# checks Icarus does not run. UNIT_DELAY gives every flop 1 ns from clock to
# output, so flops in a chain cannot race in zero time.
run $work/reset_compile.log iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DUSE_POWER_PINS \
    -s conhat_seq_reset_tb -o $work/reset.vvp \
    tb/conhat_seq_reset_tb.sv $work/conhat_seq_powered.v \
    $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v
run $work/reset.log vvp -n $work/reset.vvp
set unknown_outputs [log_count $work/reset.log unknown_outputs]
set unknown_samples [log_count $work/reset.log unknown_samples]
set reset_ready [log_count $work/reset.log ready_rises]
if {[log_count $work/reset.log samples] == 0} {
    fail "the reset test sampled no output (log $work/reset.log)"
}

# EN high while VDD rises, reported only
run $work/reset_en_high.log vvp -n $work/reset.vvp +en_high_at_power_up
set en_high_unknown [log_count $work/reset_en_high.log en_high_unknown]
set en_high_recovered [log_count $work/reset_en_high.log en_high_unknown_after_en_low]

# self-checking bench around the model
run $work/bench_compile.log iverilog -g2012 -I $model_params -s conhat_seq_tb -o $work/bench.vvp \
    tb/conhat_seq_tb.sv $model rtl/conhat_seq.sv
run $work/bench.log vvp -n $work/bench.vvp
set failures [log_count $work/bench.log failures]
set checks [log_count $work/bench.log checks]
set wakeups [log_count $work/bench.log wakeups_completed]
if {$checks == 0} {
    fail "the bench made no check (log $work/bench.log)"
}
if {![regexp -line {^least time within 0.1% before ready (\S+) ns$} [read_text $work/bench.log] -> margin]} {
    fail "$work/bench.log does not print the settling margin"
}

puts "reset test: $unknown_samples unknown samples, READY rose $reset_ready times in two full wake-ups"
puts "reset test with EN high while VDD rises: $en_high_unknown outputs unknown after 40 cycles, $en_high_recovered after one cycle of EN low"
puts "model bench: $checks checks, $wakeups wake-ups completed, frequency within 0.1% at least $margin ns before READY"
puts "failures = $failures"
puts "unknown_outputs = $unknown_outputs"
