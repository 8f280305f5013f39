conhat supply pushing at mid-tune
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
rfilter filter_on 0 1k

* macro and loads
xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f

* seeded start
iport xvco.n xvco.p dc 0 ac 1
vrandom random 0 dc 0 trrandom(2 50p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)*u(5e-9-time)

.control
set num_threads=1
setplot const
let istart_value = 0
let vdd_nominal = 0
let vdd_step = 0
let f_nominal = 0

* start current from the tank noise
op
let const.vdd_nominal = v(vdd)
noise v(xvco.p, xvco.n) iport lin 1 1.25g 1.25g
setplot noise1
let const.istart_value = inoise_spectrum * 1e5
setplot const
alterparam istart = $&istart_value
reset

* 50 mV toward the middle of the supply range
let vdd_step = 0.05
if vdd_nominal > 1.85
  let vdd_step = -0.05
end

* tank frequency over 100 cycles at each supply
tran 10p 160n 0 10p
meas tran t_first when v(xvco.p)=v(xvco.n) rise=50
meas tran t_last when v(xvco.p)=v(xvco.n) rise=150
let const.f_nominal = 100 / (t_last - t_first)
setplot const
let vdd_moved = vdd_nominal + vdd_step
alter vdd dc = $&vdd_moved
tran 10p 160n 0 10p
meas tran t_first when v(xvco.p)=v(xvco.n) rise=50
meas tran t_last when v(xvco.p)=v(xvco.n) rise=150
let f_moved = 100 / (t_last - t_first)
let f_mid_mhz = const.f_nominal / 1e6
let push_mhz_per_v = abs(f_moved - const.f_nominal) / abs(const.vdd_step) / 1e6
print f_mid_mhz push_mhz_per_v
.endc
.end
