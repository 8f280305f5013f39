* conhat_seq in icarus through d_cosim

.subckt conhat_seq_cosim clk en pd buf_en ready filter_on vdd vss

* input bridges
* both thresholds sit at vdd/2 to avoid an unknown state on an edge, which
* verilog would count as an extra clock edge
aadc [clk en por] [clk_d en_raw por_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* power-on reset
* the kit flops reset while en is low, but the rtl's negedge reset sees no
* edge when en starts low, so a 0.5 ns pulse on the rtl's en at the start of
* the run stands in for that level
vpor por vss pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
aor [en_raw por_d] en_d seq_or
.model seq_or d_or rise_delay=10p fall_delay=10p

* rtl
* ports are bound in declaration order (clk en, then pd buf_en ready
* filter_on), and the
* output delay stands for the clock-to-output time of the kit flops
* the path takes $ROOT, because ngspice runs in its own folder under signoff
aseq [clk_d en_d] [pd_d buf_en_d ready_d filter_on_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/conhat_seq.vvp"] delay=300p

* output bridges and kit drivers
adac [pd_d buf_en_d ready_d filter_on_d] [pd_a buf_en_a ready_a filter_on_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
xpd pd_a vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_en buf_en_a vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2
xready ready_a vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xfilter_on filter_on_a vss vss vdd vdd filter_on sky130_fd_sc_hd__buf_2

.ends conhat_seq_cosim
