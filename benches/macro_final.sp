conhat whole circuit in its final state
.include $ROOT/circuits/conhat_vco.spice
.param istart=1u

* supplies, code 011 and vtune 0.8 V, as in the wake-up run
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdd 1k
rcode0 code0 vdd 1k

* running, filter bypasses held closed
* The varactor gates then follow the tank's common-mode shift as the
* amplitude builds up, which with the bypasses open would take several
* microseconds of 400 kohm against their own capacitance. The tail gate's
* shift from leakage once its bypass opens is bench bypass's figure.
rpd pd 0 1k
rbuf buf_en vdd 1k
rfilter filter_on 0 1k

xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f

* tank noise, as in the wake-up run
vrandom random 0 dc 0 trrandom(2 49.7p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)

.control
set num_threads=1
tran 10p 500n 0 10p
let half = v(vdd)[0] / 2
let port = v(xvco.p) - v(xvco.n)
meas tran swing pp port from=400n to=500n
let amp_final = swing / 2
meas tran t_first when v(ckout)=$&half rise=1 td=380n
meas tran t_last when v(ckout)=$&half rise=121 td=380n
let f_final = 120 / (t_last - t_first)
print f_final amp_final
.endc
.end
