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

* tank frequency at each supply
* Each run lasts 400 ns, and its frequency is read over the 100 cycles from
* 300 ns. vvar, and the varactor gates with it, keep rising for about 200 ns
* after the tank starts, and faster at the higher supply, so cycles read as
* soon as the amplitude settles give too low a pushing. The same 100 cycles
* from 200 ns give the drift that shows the read is settled.
let f_run = vector(2)
let amp_run = vector(2)
let drift_run = vector(2)
let run = 0
while run < 2
  setplot const
  let vdd_now = vdd_nominal + run * vdd_step
  alter vdd dc = $&vdd_now
  tran 10p 400n 0 10p
  let port = v(xvco.p) - v(xvco.n)
  meas tran swing_final pp port from=300n to=400n
  meas tran t_early_first when port=0 rise=1 td=200n
  meas tran t_early_last when port=0 rise=101 td=200n
  meas tran t_first when port=0 rise=1 td=300n
  meas tran t_last when port=0 rise=101 td=300n
  let f_early = 100 / (t_early_last - t_early_first)
  let f_late = 100 / (t_last - t_first)
  let const.f_run[const.run] = f_late
  let const.amp_run[const.run] = swing_final / 2
  let const.drift_run[const.run] = (f_late - f_early) / f_late * 1e6
  setplot const
  let run = run + 1
end

setplot const
let f_mid_mhz = f_run[0] / 1e6
let amp_v = amp_run[0]
let drift_ppm = drift_run[0]
let drift_moved_ppm = drift_run[1]
let push_mhz_per_v = abs(f_run[1] - f_run[0]) / abs(vdd_step) / 1e6
print f_mid_mhz amp_v drift_ppm drift_moved_ppm push_mhz_per_v
.endc
.end
