conhat class-F3 peak and tail-current gain at the middle code
.include $ROOT/circuits/conhat_vco.spice
.param istart=1u

* running circuit, code 011 and vtune 0.8 V
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdd 1k
rcode0 code0 vdd 1k
rpd pd 0 1k
rbuf buf_en vdd 1k
rfilter filter_on 0 1k
xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
iport xvco.n xvco.p dc 0 ac 1

* tail-current step, 0.1 mA taken from the pair at 250 ns
itail xvco.tail 0 pwl(0 0 250n 0 251n 0.1m)

* seeded start
vrandom random 0 dc 0 trrandom(2 50p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)*u(5e-9-time)

* tank alone
* The tail gate is fed from vdd through the closed filter bypass, so the
* pair adds no transconductance. Only the loss at the peak is read from this copy,
* because the unbiased pair has less capacitance than the running one.
iref2 vref iref2 20u
rfilter2 filter2 0 1k
roff2 vbpr_off vdd 1k
xcore2 p2 n2 a2 b2 tail2 vbpr_off vvar2 vtune code2 code1 code0 filter2 vdd 0 conhat_core
xl3p2 p2 a2 conhat_coil l=0.74n q=8
xl12 a2 b2 conhat_coil l=4.6n q=8
xl3n2 b2 n2 conhat_coil l=0.74n q=8
xbias2 iref2 vbpr2 vvar2 0 vdd 0 conhat_bias
xbuf2 p2 n2 ckout2 buf_en vdd 0 conhat_buffer
xdiv2 ckout2 ckdiv2 buf_en vdd 0 conhat_div2
xlo2 ckout2 0 0 vdd vdd ckout2_load sky130_fd_sc_hd__clkbuf_8
clo2 ckout2 0 20f
iport2 n2 p2 dc 0 ac 1

.control
set num_threads=1
setplot const
let istart_value = 0
let f3_hz = 0

* p-n impedance with the pair biased
* f0 is the first parallel resonance and a class-F3 peak the second, both
* where the running port's susceptance rises through zero. Without a
* second crossing the tank has no real peak (peak_found = 0), and only the
* impedance at 3f0 and the least susceptance near it are printed. The
* impedance leaves out the pair's transconductance: susceptance of the
* running port, conductance of the tank alone.
op
ac lin 4101 0.9g 5g
let y_run = 1 / (v(xvco.p) - v(xvco.n))
let y_tank = 1 / (v(p2) - v(n2))
let b_run = imag(y_run)
let g_tank_f = real(y_tank)
let z_port = 1 / sqrt(g_tank_f^2 + b_run^2)
meas ac f0_ac when b_run=0 rise=1
meas ac g1 find g_tank_f at=f0_ac
let f3_low = 2.7 * f0_ac
let f3_high = 3.3 * f0_ac
let f3_nominal = 3 * f0_ac
meas ac b3_min min b_run from=$&f3_low to=$&f3_high
meas ac z_3f0 find z_port at=$&f3_nominal
let z1_ohm = 1 / g1
let z3f0_ohm = z_3f0
let b3_min_ms = b3_min * 1e3
print z1_ohm z3f0_ohm b3_min_ms
let f3_ac = 0
meas ac f3_ac when b_run=0 rise=2
let const.f3_hz = f3_ac
let peak_found = f3_ac gt 0
print peak_found
if f3_ac > 0
  meas ac g3 find g_tank_f at=f3_ac
  let f3_mhz = f3_ac / 1e6
  let f3_ratio = f3_ac / (3 * f0_ac)
  let z3_ohm = 1 / g3
  let z3_ratio = z3_ohm / z1_ohm
  print f3_mhz f3_ratio z3_ohm z3_ratio
end

* start current from the tank noise
setplot const
noise v(xvco.p, xvco.n) iport lin 1 1.25g 1.25g
setplot noise1
let const.istart_value = inoise_spectrum * 1e5
setplot const
alterparam istart = $&istart_value
reset

* running frequency before and after the tail step
* Each is read over 60 cycles that end before the step or start 50 ns
* after it, so the amplitude has settled on both sides.
tran 10p 380n 0 10p
let port = v(xvco.p) - v(xvco.n)
meas tran t_first when port=0 rise=1 td=190n
meas tran t_last when port=0 rise=61 td=190n
let f_before = 60 / (t_last - t_first)
meas tran t_first_step when port=0 rise=1 td=300n
meas tran t_last_step when port=0 rise=61 td=300n
let f_after = 60 / (t_last_step - t_first_step)
meas tran swing pp port from=190n to=250n
let f0_mhz = f_before / 1e6
let amp_v = swing / 2
let ki_mhz_per_ma = (f_after - f_before) / (-0.1) / 1e6
print f0_mhz amp_v ki_mhz_per_ma
if const.f3_hz > 0
  let f3_ratio_running = const.f3_hz / (3 * f_before)
  print f3_ratio_running
end
.endc
.end
