conhat sequencer wake-up check
.include $ROOT/benches/seq_cosim.inc

.param ton1=33.7n toff=163.7n ton2=264.3n tedge=100p

vsup vdd 0 {vdd}

* clk50 through its source resistance
vclk clk_src 0 pulse(0 {vdd} 0 {tedge} {tedge} 9.9n 20n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* en, aborted in mid-count
ven en_src 0 pwl(0 0 {ton1} 0 {ton1+tedge} {vdd} {toff} {vdd} {toff+tedge} 0 {ton2} 0 {ton2+tedge} {vdd})
ren en_src en_in 50
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xseq clk en pd buf_en ready filter_on vdd 0 conhat_seq_cosim
cpd pd 0 20f
cbuf_en buf_en 0 20f
cready ready 0 20f
cfilter_on filter_on 0 20f

.control
set num_threads=1
tran 20p 600n

* edges
* buf_en and ready are taken at their first rise, so a rise in the aborted
* count gives a negative time.
let half = v(vdd)[0] / 2
meas tran t_en_fall when v(en)=$&half fall=1
meas tran t_en when v(en)=$&half rise=2
meas tran t_pd_high when v(pd)=$&half rise=1 td=$&t_en_fall
meas tran t_pd_low when v(pd)=$&half fall=1 td=$&t_en
meas tran t_buf_en when v(buf_en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1

let pd_low_ns = (t_pd_low - t_en) * 1e9
let buf_en_ns = (t_buf_en - t_en) * 1e9
let ready_ns = (t_ready - t_en) * 1e9
let pd_reset_ns = (t_pd_high - t_en_fall) * 1e9
print pd_low_ns buf_en_ns ready_ns pd_reset_ns
.endc
.end
