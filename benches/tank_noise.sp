conhat tank noise for the start current
.include $ROOT/circuits/conhat_vco.spice

* running at code 011 and vtune 0.8 V
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdd 1k
rcode0 code0 vdd 1k
rpd pd 0 1k
rbuf buf_en vdd 1k
xvco vdd 0 iref vtune code2 code1 code0 pd buf_en buf_en ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
iport xvco.n xvco.p dc 0 ac 1

.control
set num_threads=1

* port noise current at 1.25 GHz, as rms over the random source's 49.7 ps step
noise v(xvco.p, xvco.n) iport lin 1 1.25g 1.25g
let istart = inoise_spectrum / sqrt(2 * 49.7e-12)
print istart
.endc
.end
