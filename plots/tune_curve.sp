conhat frequency against vtune at ckdiv
.include $ROOT/circuits/conhat_vco.spice
.param istart=1u

* supplies and inputs
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune_source vtune_src 0 0.2
rtune vtune_src vtune 1k
rpd pd 0 1k
rbuf buf_en vdd 1k
rfilter filter_on 0 1k

* code steps, one code every 70 ns from 40 ns
vcode2 code2_src 0 pwl(0 0 320n 0 320.1n {vdd})
vcode1 code1_src 0 pwl(0 0 180n 0 180.1n {vdd} 320n {vdd} 320.1n 0 460n 0 460.1n {vdd})
vcode0 code0_src 0 pwl(0 0 110n 0 110.1n {vdd} 180n {vdd} 180.1n 0 250n 0 250.1n {vdd} 320n {vdd} 320.1n 0 390n 0 390.1n {vdd} 460n {vdd} 460.1n 0 530n 0 530.1n {vdd})
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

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
let f_table = vector(56)
let row = 0

* start current from the tank noise
noise v(xvco.p, xvco.n) iport lin 1 1.25g 1.25g
setplot noise1
let const.istart_value = inoise_spectrum * 1e5
setplot const
alterparam istart = $&istart_value
reset

foreach vt 0.2 0.4 0.6 0.8 1.0 1.2 1.4
  alter vtune_source dc = $vt
  tran 10p 600n 0 10p
  let half = v(vdd)[0] / 2
  let code = 0
  while code < 8
    let t_window = 40n + code * 70n + 40n
    meas tran t_first when v(ckdiv)=$&half rise=1 td=$&t_window
    meas tran t_last when v(ckdiv)=$&half rise=13 td=$&t_window
    let f_now = 2 * 12 / (t_last - t_first) / 1e6
    let const.f_table[const.row] = f_now
    echo "code $&code vtune $vt f_mhz $&f_now"
    let const.row = const.row + 1
    let code = code + 1
  end
  setplot const
end

* band edges, to compare with bench tune
let f_low_mhz = f_table[7]
let f_high_mhz = f_table[48]
print f_low_mhz f_high_mhz istart_value
.endc
.end
