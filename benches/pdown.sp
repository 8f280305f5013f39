conhat power-down current with clk50 running
.include $ROOT/circuits/conhat_vco.spice
.param tedge=100p

* macro supply, measured
vdd vdd 0 {vdd}

* bench reference and drivers, on their own supplies
vref vref 0 {vdd}
iref vref iref 20u
vdrive vdrive 0 {vdd}
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdrive 1k
rcode0 code0 vdrive 1k

* clk50 at its real edge rate, en held low
vclk clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} 9.9n 20n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdrive vdrive clk sky130_fd_sc_hd__inv_2
ven en_src 0 0
ren en_src en_in 50
xen en_in 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_1

* sequencer as its kit cells, macro and loads
xseq clk en pd buf_en ready filter_on vdd 0 conhat_seq_cells
xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdrive vdrive ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdrive vdrive ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
cready ready 0 20f
cfilter_on filter_on 0 20f

.control
set num_threads=1

* twenty clk50 cycles after the nodes have settled
tran 20p 600n 0 50p
meas tran idd avg i(vdd) from=200n to=600n
let idd_ua = -idd * 1e6
meas tran ckout_max max v(ckout) from=200n to=600n
print idd_ua ckout_max
.endc
.end
