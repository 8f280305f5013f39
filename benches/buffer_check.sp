conhat_buffer block check

* the 0.3 and 1.6 V figures are the peak-to-peak of the differential waveform,
* so the fundamental is scaled by the peak of sin(x) + 0.15 sin(3x)
.param h3=0.15 peak=0.8676
.param ton=20n toff=120n

* tank drive through 150 ohm per side, loaded like ckout in the macro
.subckt channel en ckout vbuf vdd p n inp inn freq=1.25g swing=0.3
vp1 p1 0 sin({vdd/2} {swing/4/peak} {freq} 0 0 0)
vp3 p p1 sin(0 {h3*swing/4/peak} {3*freq} 0 0 0)
vn1 n1 0 sin({vdd/2} {swing/4/peak} {freq} 0 0 180)
vn3 n n1 sin(0 {h3*swing/4/peak} {3*freq} 0 0 180)
rp p inp 150
rn n inn 150
xbuf inp inn ckout en vbuf 0 conhat_buffer
xdiv ckout ckdiv en vdd 0 conhat_div2
xclkbuf ckout 0 0 vdd vdd clkbuf_out sky130_fd_sc_hd__clkbuf_8
cload ckout 0 20f
cdiv ckdiv 0 20f
.ends channel

* enable through a kit buffer
* the falls are staggered by 137 ps, so that en falls while ckout is high in
* some channels at every corner
.subckt enable en vdd tfall=120n
ven enin 0 pulse(0 {vdd} {ton} 100p 100p {tfall-ton} 1)
xdrive enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
.ends enable

vdd vdd 0 {vdd}
vb1 vb1 0 {vdd}
vb2 vb2 0 {vdd}
vb3 vb3 0 {vdd}
vb4 vb4 0 {vdd}
vb5 vb5 0 {vdd}
vb6 vb6 0 {vdd}

xen1 en1 vdd enable tfall={toff}
xen2 en2 vdd enable tfall={toff+137p}
xen3 en3 vdd enable tfall={toff+274p}
xen4 en4 vdd enable tfall={toff+411p}
xen5 en5 vdd enable tfall={toff+548p}
xen6 en6 vdd enable tfall={toff+685p}

xch1 en1 ck1 vb1 vdd p1 n1 inp1 inn1 channel freq=1.15g swing=0.3
xch2 en2 ck2 vb2 vdd p2 n2 inp2 inn2 channel freq=1.25g swing=0.3
xch3 en3 ck3 vb3 vdd p3 n3 inp3 inn3 channel freq=1.35g swing=0.3
xch4 en4 ck4 vb4 vdd p4 n4 inp4 inn4 channel freq=1.15g swing=1.6
xch5 en5 ck5 vb5 vdd p5 n5 inp5 inn5 channel freq=1.25g swing=1.6
xch6 en6 ck6 vb6 vdd p6 n6 inp6 inn6 channel freq=1.35g swing=1.6

.control
set num_threads=1

save v(xch3.xbuf.vddi) v(p2) v(inp2) v(n2) v(inn2) v(p5) v(inp5) v(n5) v(inn5) v(vdd) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6)
tran 2p 160n

let vsup = v(vdd)[0]
let vhalf = vsup/2
let vlow = 0.1*vsup
compose freqs values 1.15e9 1.25e9 1.35e9 1.15e9 1.25e9 1.35e9

let duty_min = 100
let duty_max = 0
let high_min_pct = 1000
let low_max_pct = -1000
let idd_ua = 0
let idd_max_ua = 0
let leak_ua = 0
let settle_ns = 0
let pd_v = 0
let pd_ns = 0
let pd_high_cases = 0
let f_err_ppm = 0
let missing = 0

let j = 1
while j <= 6
  let period = 1/freqs[j-1]

* duty cycle by cycle from en rising, the last bad cycle gives settling
  meas tran ten when v(en$&j)=$&vhalf rise=1
  meas tran tfe when v(en$&j)=$&vhalf fall=1
  let tend = tfe - 2*period
  let tlast_bad = ten
  let dsum = 0
  let dcount = 0
  let t = ten + 1n
  let tr1 = 0
  let tf1 = 0
  let tr2 = 0
  while t < tend
    meas tran tr1 when v(ck$&j)=$&vhalf rise=1 td=$&t
    meas tran tf1 when v(ck$&j)=$&vhalf fall=1 td=$&tr1
    meas tran tr2 when v(ck$&j)=$&vhalf rise=1 td=$&tf1
    if tr2 <= tr1 | tf1 <= tr1
      let missing = missing + 1
      break
    end
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    let ratio = (tr2 - tr1)/period
    if duty < 45 | duty > 55 | ratio > 1.05 | ratio < 0.95
      let tlast_bad = tr2
    end
    if tr1 > 60n
      let dsum = dsum + duty
      let dcount = dcount + 1
      if duty < duty_min
        let duty_min = duty
      end
      if duty > duty_max
        let duty_max = duty
      end
    end
    let t = tr2 - 10p
  end
  let settle = (tlast_bad - ten)*1e9
  if settle > settle_ns
    let settle_ns = settle
  end

* frequency over the measured window
  meas tran tfirst when v(ck$&j)=$&vhalf rise=1 td=60n
  let tstop_count = tfirst + 40*period - period/2
  meas tran tlast when v(ck$&j)=$&vhalf rise=1 td=$&tstop_count
  let ferr = abs((tlast - tfirst)/(40*period) - 1)*1e6
  if ferr > f_err_ppm
    let f_err_ppm = ferr
  end

* swing
  meas tran vmax max v(ck$&j) from=60n to=$&tend
  meas tran vmin min v(ck$&j) from=60n to=$&tend
  let hp = 100*vmax/vsup
  let lp = 100*vmin/vsup
  if hp < high_min_pct
    let high_min_pct = hp
  end
  if lp > low_max_pct
    let low_max_pct = lp
  end

* running current over 40 cycles
  let tcur = tfirst + 40*period
  meas tran ib avg i(vb$&j) from=$&tfirst to=$&tcur
  let icur = -ib*1e6
  if j = 2
    let idd_ua = icur
  end
  if icur > idd_max_ua
    let idd_max_ua = icur
  end

* power-down, en falling with ckout running
  meas tran vat find v(ck$&j) when v(en$&j)=$&vhalf fall=1
  if vat > vhalf
    let pd_high_cases = pd_high_cases + 1
  end
  let thold = tfe + 20n
  meas tran vpd max v(ck$&j) from=$&thold to=160n
  if vpd > pd_v
    let pd_v = vpd
  end
  meas tran tlow when v(ck$&j)=$&vlow fall=last
  let tpd = (tlow - tfe)*1e9
  if tpd > pd_ns
    let pd_ns = tpd
  end

* leakage before en rises and after it falls
* the windows hold whole input cycles, so that the input's coupling averages out
  let tlk1 = 5n + floor(14n/period)*period
  meas tran lk1 avg i(vb$&j) from=5n to=$&tlk1
  let tlk = tfe + 25n
  let tlk2 = tlk + floor(14n/period)*period
  meas tran lk2 avg i(vb$&j) from=$&tlk to=$&tlk2
  let lk = -lk1*1e6
  if -lk2*1e6 > lk
    let lk = -lk2*1e6
  end
  if lk > leak_ua
    let leak_ua = lk
  end

  let duty_mean = dsum/dcount
  echo "duty_pct_$&j = $&duty_mean"
  echo "idd_ua_$&j = $&icur"
  echo "ckout_at_en_fall_v_$&j = $&vat"
  let j = j + 1
end

* input capacitance per side, from the fundamental of the pin current over 20 cycles
let w0 = 2*pi*1.25e9
let cosw = cos(w0*time)
let sinw = sin(w0*time)
let cin_ff = 0
foreach ch 2 5
  foreach side p n
    let vx = v(in$side$ch)
    let ix = (v($side$ch) - v(in$side$ch))/150
    let vxc = vx*cosw
    let vxs = vx*sinw
    let ixc = ix*cosw
    let ixs = ix*sinw
    meas tran vre integ vxc from=60n to=76n
    meas tran vim integ vxs from=60n to=76n
    meas tran ire integ ixc from=60n to=76n
    meas tran iim integ ixs from=60n to=76n
    let cx = 1e15*((-iim)*vre - ire*(-vim))/(vre^2 + vim^2)/w0
    echo "cin_ff_$side$ch = $&cx"
    if cx > cin_ff
      let cin_ff = cx
    end
  end
end
echo "cin_max_ff = $&cin_ff"

* drop across the supply switch at the highest current
meas tran vddi_avg avg v(xch3.xbuf.vddi) from=60n to=100n
let switch_drop_mv = (vsup - vddi_avg)*1e3
echo "switch_drop_mv = $&switch_drop_mv"

let pd_limit_v = vlow
echo "missing_edges = $&missing"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "high_min_pct = $&high_min_pct"
echo "low_max_pct = $&low_max_pct"
echo "f_err_ppm = $&f_err_ppm"
echo "idd_ua = $&idd_ua"
echo "idd_max_ua = $&idd_max_ua"
echo "settle_ns = $&settle_ns"
echo "leak_ua = $&leak_ua"
echo "pd_high_cases = $&pd_high_cases"
echo "ckout_pd_v = $&pd_v"
echo "ckout_pd_limit_v = $&pd_limit_v"
echo "ckout_pd_ns = $&pd_ns"
.endc
.end
