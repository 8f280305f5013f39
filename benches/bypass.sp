conhat frequency shift from the bias filters' leakage
.include $ROOT/circuits/conhat_vco.spice
.param istart=1u

* supplies and inputs, code 011 and vtune 0.8 V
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
vfilter filter_src 0 {vdd}
rfilter filter_src filter_on 1k

xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f

* tail current step for the frequency's current gain
istep vdd xvco.tail dc 0

* seeded start
iport xvco.n xvco.p dc 0 ac 1
vrandom random 0 dc 0 trrandom(2 50p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)*u(5e-9-time)

.control
set num_threads=1
setplot const
let istart_value = 0
let gate_open = 0
let idd_open = 0
let gate_closed = 0
let idd_closed = 0
let f_base = 0

* operating points with the bypass open and closed
op
let const.gate_open = v(xvco.xcore.xtail.gt)
let const.idd_open = -i(vdd)
noise v(xvco.p, xvco.n) iport lin 1 1.25g 1.25g
setplot noise1
let const.istart_value = inoise_spectrum * 1e5
setplot const
alter vfilter dc = 0
op
let const.gate_closed = v(xvco.xcore.xtail.gt)
let const.idd_closed = -i(vdd)
setplot const
alterparam istart = $&istart_value
reset
alter vfilter dc = 0

* frequency against tail current, bypass closed so the bias settles at once
tran 10p 360n 0 10p
meas tran t_first when v(xvco.p)=v(xvco.n) rise=200
meas tran t_last when v(xvco.p)=v(xvco.n) rise=400
let const.f_base = 200 / (t_last - t_first)
setplot const
alter istep dc = 20u
tran 10p 360n 0 10p
meas tran t_first when v(xvco.p)=v(xvco.n) rise=200
meas tran t_last when v(xvco.p)=v(xvco.n) rise=400
let f_step = 200 / (t_last - t_first)

let f_mhz = const.f_base / 1e6
let ki_mhz_per_ma = (f_step - const.f_base) / 20e-3 / 1e6
let gate_shift_mv = (const.gate_open - const.gate_closed) * 1e3
let idd_shift_ua = (const.idd_open - const.idd_closed) * 1e6
let shift_ppm = abs(ki_mhz_per_ma * idd_shift_ua * 1e-3 / f_mhz) * 1e6
print f_mhz ki_mhz_per_ma gate_shift_mv idd_shift_ua shift_ppm
.endc
.end
