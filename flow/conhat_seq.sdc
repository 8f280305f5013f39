source /opt/signoff/sdc.tcl

current_design conhat_seq

# clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# outputs
# the switch gates in the bias, buffer, divider and core take under 20 fF,
# so 50 fF leaves room for a wire across the macro. The analog blocks read
# these outputs as levels, so half a CLK50 period is ample for their delay.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set outputs [get_ports {pd buf_en ready filter_on}]
set_load 0.05 $outputs
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 10 $outputs
set_output_delay {*}$outside -min 0 $outputs

# en
# en has no clock: it clears every flop, gates the clock and feeds the
# synchroniser. A bound replaces the input delay, so that every flop sees en
# within half a CLK50 period on its reset, its data and, through the gate, its
# clock pin. The bound ends at the flops, or it would end at CTS's dummy loads
# too. Hold is not checked, because only the synchroniser samples en.
set flops [concat [all_registers -data_pins] [all_registers -async_pins] [all_registers -clock_pins]]
set_max_delay -ignore_clock_latency 10 -from [get_ports en] -to $flops
set_false_path -hold -from [get_ports en]
