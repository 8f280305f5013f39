conhat port admittance of the core's blocks at the running amplitude
.include $ROOT/circuits/conhat_vco.spice
.param istart=1u scale=0 apn=0 aab=0 apa=0 fdrive=1.25g

* running oscillator, code 011 and vtune 0.8 V, on its own supply so that it
* can be stopped while the blocks are driven
vdd vdd 0 {vdd}
vddosc vddosc 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vddosc 1k
rcode0 code0 vddosc 1k
rpd pd 0 1k
rbuf buf_en vddosc 1k
rfilter filter_on 0 1k
xvco vddosc 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vddosc vddosc ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vddosc vddosc ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
iport xvco.n xvco.p dc 0 ac 1
vrandom random 0 dc 0 trrandom(2 50p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)*u(5e-9-time)

* bias for the driven blocks
vref2 vref2 0 {vdd}
iref2 vref2 iref2 20u
xbias iref2 vbpr vvar 0 vdd 0 conhat_bias
vcm cm 0 0.9

* Every block is driven differentially by a floating sine through 5 ohm a
* side and is held near 0.9 V common mode by 1 Mohm a side, which adds
* 0.5 uS to every conductance read here.

* The tail's and the varactor gates' filters are bypassed, which holds
* their gates at the same dc as the running macro but settles them in
* nanoseconds instead of microseconds.

* pair with its tail, at p-n
xpair x_pair y_pair tail_pair 0 conhat_pair
xtail tail_pair vbpr 0 vdd 0 conhat_tail
vd_pair sp_pair sn_pair dc 0 sin(0 {scale*apn} {fdrive})
rsp_pair sp_pair x_pair 5
rsn_pair sn_pair y_pair 5
rcp_pair x_pair cm 1meg
rcn_pair y_pair cm 1meg

* varactors at vtune 0.2, 0.8 and 1.4 V, at a-b
vt_low vt_low_src 0 0.2
rt_low vt_low_src vt_low 1k
xvar_low x_var_low y_var_low vvar vt_low 0 vdd 0 conhat_varactor
vd_var_low sp_var_low sn_var_low dc 0 sin(0 {scale*aab} {fdrive})
rsp_var_low sp_var_low x_var_low 5
rsn_var_low sn_var_low y_var_low 5
rcp_var_low x_var_low cm 1meg
rcn_var_low y_var_low cm 1meg

vt_mid vt_mid_src 0 0.8
rt_mid vt_mid_src vt_mid 1k
xvar_mid x_var_mid y_var_mid vvar vt_mid 0 vdd 0 conhat_varactor
vd_var_mid sp_var_mid sn_var_mid dc 0 sin(0 {scale*aab} {fdrive})
rsp_var_mid sp_var_mid x_var_mid 5
rsn_var_mid sn_var_mid y_var_mid 5
rcp_var_mid x_var_mid cm 1meg
rcn_var_mid y_var_mid cm 1meg

vt_high vt_high_src 0 1.4
rt_high vt_high_src vt_high 1k
xvar_high x_var_high y_var_high vvar vt_high 0 vdd 0 conhat_varactor
vd_var_high sp_var_high sn_var_high dc 0 sin(0 {scale*aab} {fdrive})
rsp_var_high sp_var_high x_var_high 5
rsn_var_high sn_var_high y_var_high 5
rcp_var_high x_var_high cm 1meg
rcn_var_high y_var_high cm 1meg

* bank at every code, at a-b
rcode_low code_low 0 1k
rcode_high code_high vdd 1k
xbank_0 x_bank_0 y_bank_0 code_low code_low code_low vvar 0 conhat_bank
xbank_1 x_bank_1 y_bank_1 code_low code_low code_high vvar 0 conhat_bank
xbank_2 x_bank_2 y_bank_2 code_low code_high code_low vvar 0 conhat_bank
xbank_3 x_bank_3 y_bank_3 code_low code_high code_high vvar 0 conhat_bank
xbank_4 x_bank_4 y_bank_4 code_high code_low code_low vvar 0 conhat_bank
xbank_5 x_bank_5 y_bank_5 code_high code_low code_high vvar 0 conhat_bank
xbank_6 x_bank_6 y_bank_6 code_high code_high code_low vvar 0 conhat_bank
xbank_7 x_bank_7 y_bank_7 code_high code_high code_high vvar 0 conhat_bank
vd_bank_0 sp_bank_0 sn_bank_0 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_0 sp_bank_0 x_bank_0 5
rsn_bank_0 sn_bank_0 y_bank_0 5
rcp_bank_0 x_bank_0 cm 1meg
rcn_bank_0 y_bank_0 cm 1meg
vd_bank_1 sp_bank_1 sn_bank_1 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_1 sp_bank_1 x_bank_1 5
rsn_bank_1 sn_bank_1 y_bank_1 5
rcp_bank_1 x_bank_1 cm 1meg
rcn_bank_1 y_bank_1 cm 1meg
vd_bank_2 sp_bank_2 sn_bank_2 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_2 sp_bank_2 x_bank_2 5
rsn_bank_2 sn_bank_2 y_bank_2 5
rcp_bank_2 x_bank_2 cm 1meg
rcn_bank_2 y_bank_2 cm 1meg
vd_bank_3 sp_bank_3 sn_bank_3 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_3 sp_bank_3 x_bank_3 5
rsn_bank_3 sn_bank_3 y_bank_3 5
rcp_bank_3 x_bank_3 cm 1meg
rcn_bank_3 y_bank_3 cm 1meg
vd_bank_4 sp_bank_4 sn_bank_4 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_4 sp_bank_4 x_bank_4 5
rsn_bank_4 sn_bank_4 y_bank_4 5
rcp_bank_4 x_bank_4 cm 1meg
rcn_bank_4 y_bank_4 cm 1meg
vd_bank_5 sp_bank_5 sn_bank_5 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_5 sp_bank_5 x_bank_5 5
rsn_bank_5 sn_bank_5 y_bank_5 5
rcp_bank_5 x_bank_5 cm 1meg
rcn_bank_5 y_bank_5 cm 1meg
vd_bank_6 sp_bank_6 sn_bank_6 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_6 sp_bank_6 x_bank_6 5
rsn_bank_6 sn_bank_6 y_bank_6 5
rcp_bank_6 x_bank_6 cm 1meg
rcn_bank_6 y_bank_6 cm 1meg
vd_bank_7 sp_bank_7 sn_bank_7 dc 0 sin(0 {scale*aab} {fdrive})
rsp_bank_7 sp_bank_7 x_bank_7 5
rsn_bank_7 sn_bank_7 y_bank_7 5
rcp_bank_7 x_bank_7 cm 1meg
rcn_bank_7 y_bank_7 cm 1meg

* 3f0 capacitors, the p-a half
* The b-n half is left idle. The coils in series with each half are known
* elements and are not driven here.
xcap3 x_half y_half b_half n_half conhat_cap3
vd_half sp_half sn_half dc 0 sin(0 {scale*apa} {fdrive})
rsp_half sp_half x_half 5
rsn_half sn_half y_half 5
rcp_half x_half cm 1meg
rcn_half y_half cm 1meg
rcb_half b_half cm 1meg
rcc_half n_half cm 1meg

* known capacitor, 400 um2 of cap_mim_m3_1, which checks the sign and scale
xref x_ref y_ref sky130_fd_pr__cap_mim_m3_1 w=20 l=20
vd_ref sp_ref sn_ref dc 0 sin(0 {scale*apn} {fdrive})
rsp_ref sp_ref x_ref 5
rsn_ref sn_ref y_ref 5
rcp_ref x_ref cm 1meg
rcn_ref y_ref cm 1meg

.control
set num_threads=1
setplot const
let istart_value = 0
let f0 = 0
let amp_pn = 0
let amp_ab = 0
let amp_pa = 0
let amp_scale = vector(3)
let amp_scale[0] = 0.9
let amp_scale[1] = 1
let amp_scale[2] = 1.1

* start current from the tank noise
noise v(xvco.p, xvco.n) iport lin 1 1.25g 1.25g
setplot noise1
let const.istart_value = inoise_spectrum * 1e5
setplot const
alterparam istart = $&istart_value
reset

* oscillator alone
* Frequency and the fundamental of each port over 100 cycles from 180 ns,
* after the amplitude has settled at every corner.
tran 10p 320n 0 10p
let port_pn = v(xvco.p) - v(xvco.n)
let port_ab = v(xvco.a) - v(xvco.b)
let port_pa = v(xvco.p) - v(xvco.a)
meas tran t_first when port_pn=0 rise=1 td=180n
meas tran t_last when port_pn=0 rise=101 td=180n
let const.f0 = 100 / (t_last - t_first)
let w0 = 2 * pi * const.f0
foreach port pn ab pa
  let wave_cos = port_$port * cos(w0 * time)
  let wave_sin = port_$port * sin(w0 * time)
  meas tran part_cos integ wave_cos from=$&t_first to=$&t_last
  meas tran part_sin integ wave_sin from=$&t_first to=$&t_last
  let const.amp_$port = 2 * sqrt(part_cos^2 + part_sin^2) / (t_last - t_first)
end
setplot const
let f0_mhz = f0 / 1e6
let amp_pn_v = amp_pn
let amp_ab_v = amp_ab
let amp_pa_v = amp_pa
print f0_mhz amp_pn_v amp_ab_v amp_pa_v

* blocks driven at 0.9, 1 and 1.1 times the running amplitude
* The oscillator's own supply is off. Each block is read over 40 whole
* cycles after 120 ns, once the varactor gates and the tail have settled.
alter vddosc dc = 0
alterparam istart = 0
alterparam fdrive = $&f0
alterparam apn = $&amp_pn
alterparam aab = $&amp_ab
alterparam apa = $&amp_pa
let blocks_c = vector(42)
let blocks_g = vector(42)
let step = 0
while step < 3
  setplot const
  let scale_now = amp_scale[step]
  alterparam scale = $&scale_now
  reset
  alter vddosc dc = 0
  tran 10p 152n 0 10p
  let w0 = 2 * pi * const.f0
  let t_start = 120n
  let t_stop = t_start + 40 / const.f0
  let row = 0
  foreach block pair var_low var_mid var_high bank_0 bank_1 bank_2 bank_3 bank_4 bank_5 bank_6 bank_7 half ref
    let volt = v(x_$block) - v(y_$block)
    let curr = -i(vd_$block)
    let wave = volt * cos(w0 * time)
    meas tran volt_cos integ wave from=$&t_start to=$&t_stop
    let wave = volt * sin(w0 * time)
    meas tran volt_sin integ wave from=$&t_start to=$&t_stop
    let wave = curr * cos(w0 * time)
    meas tran curr_cos integ wave from=$&t_start to=$&t_stop
    let wave = curr * sin(w0 * time)
    meas tran curr_sin integ wave from=$&t_start to=$&t_stop
    let volt_sq = volt_cos^2 + volt_sin^2
    let index = const.step * 14 + row
    let const.blocks_g[index] = (curr_cos * volt_cos + curr_sin * volt_sin) / volt_sq
    let const.blocks_c[index] = (curr_cos * volt_sin - curr_sin * volt_cos) / volt_sq / w0
    let row = row + 1
  end
  setplot const
  let step = step + 1
end

* capacitance and conductance at the running amplitude, and their slopes
setplot const
let row = 0
foreach block pair var_low var_mid var_high bank_0 bank_1 bank_2 bank_3 bank_4 bank_5 bank_6 bank_7 half ref
  let amplitude = amp_ab
  if row = 0
    let amplitude = amp_pn
  end
  if row = 12
    let amplitude = amp_pa
  end
  if row = 13
    let amplitude = amp_pn
  end
  let {$block}_c_pf = blocks_c[14 + row] * 1e12
  let {$block}_g_ms = blocks_g[14 + row] * 1e3
  let {$block}_dcda_pf_per_v = (blocks_c[28 + row] - blocks_c[row]) / (0.2 * amplitude) * 1e12
  let {$block}_dgda_ms_per_v = (blocks_g[28 + row] - blocks_g[row]) / (0.2 * amplitude) * 1e3
  print {$block}_c_pf {$block}_g_ms {$block}_dcda_pf_per_v {$block}_dgda_ms_per_v
  let row = row + 1
end
.endc
.end
