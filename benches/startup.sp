conhat start-up margin
.include $ROOT/circuits/conhat_vco.spice

* running circuit
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune vtune_src 0 0.8
rtune vtune_src vtune 1k
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
rpd pd 0 1k
rbuf buf_en vdd 1k
xvco vdd 0 iref vtune code2 code1 code0 pd buf_en buf_en ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
iport xvco.n xvco.p dc 0 ac 1

* tank alone
* The same netlist with the tail gate fed from vdd instead of the bias,
* through the closed filter bypass, so the pair is left unbiased and only
* the tank's loss remains at p-n. The bias copy still sets vvar.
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
let vdd_level = 0
let worst = 1e9
let worst_code = -1
let worst_vtune = 0
let code = 0
op
let const.vdd_level = v(vdd)

* every code at both ends of vtune
while code < 16
  setplot const
  let tune_high = floor(code / 8)
  let bits = code - 8 * tune_high
  let b2 = floor(bits / 4)
  let b1 = floor(bits / 2) - 2 * b2
  let b0 = bits - 2 * floor(bits / 2)
  let vt = 0.2 + 1.2 * tune_high
  let c2 = b2 * vdd_level
  let c1 = b1 * vdd_level
  let c0 = b0 * vdd_level
  alter vtune dc = $&vt
  alter vcode2 dc = $&c2
  alter vcode1 dc = $&c1
  alter vcode0 dc = $&c0
  ac lin 1401 0.9g 1.6g

  * loss at this setting's own small-signal resonance
  let y_run = 1 / (v(xvco.p) - v(xvco.n))
  let y_tank = 1 / (v(p2) - v(n2))
  let b_run = imag(y_run)
  let g_run_f = real(y_run)
  let g_tank_f = real(y_tank)
  meas ac f0 when b_run=0 rise=1
  meas ac g_run find g_run_f at=f0
  meas ac g_tank find g_tank_f at=f0
  let ratio = (g_tank - g_run) / g_tank
  echo "code $&const.bits vtune $&const.vt f0 $&f0 g_tank $&g_tank ratio $&ratio"
  if ratio < const.worst
    let const.worst = ratio
    let const.worst_code = const.bits
    let const.worst_vtune = const.vt
  end
  let const.code = const.code + 1
end

setplot const
let gm_ratio = worst
print gm_ratio worst_code worst_vtune
.endc
.end
