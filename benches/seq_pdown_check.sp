conhat sequencer power-down current
.param tedge=100p

* the sequencer supply is measured alone
vsup vdd 0 {vdd}
vclk_sup vdd_clk 0 {vdd}

* clk50 through its source resistance
vclk clk_src 0 pulse(0 {vdd} 1n {tedge} {tedge} 9.9n 20n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd_clk vdd_clk clk sky130_fd_sc_hd__inv_2

* en held low
ven en_src 0 0
ren en_src en 50

xseq clk en pd buf_en ready filter_on vdd 0 conhat_seq_cells
cpd pd 0 20f
cbuf_en buf_en 0 20f
cready ready 0 20f
cfilter_on filter_on 0 20f

.control
set num_threads=1
tran 10p 600n 0 50p

* twenty clock cycles after start-up
meas tran idd avg i(vsup) from=200n to=600n
let idd_seq_ua = -idd * 1e6
print idd_seq_ua
.endc
.end
