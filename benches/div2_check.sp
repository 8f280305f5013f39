conhat_div2 block check

.param ton=20n toff=120n

* clock through a clkbuf_4 loaded like ckout, divider output loaded like ckdiv
.subckt channel en ckin ckdiv vdiv vdd period=800p
vclk raw 0 pulse(0 {vdd} 5n 50p 50p {period/2-50p} {period})
xdrive raw 0 0 vdd vdd ckin sky130_fd_sc_hd__clkbuf_4
xloadck ckin 0 0 vdd vdd clkbuf_in sky130_fd_sc_hd__clkbuf_8
cloadck ckin 0 20f
xdiv ckin ckdiv en vdiv 0 conhat_div2
xload ckdiv 0 0 vdd vdd clkbuf_out sky130_fd_sc_hd__clkbuf_8
cload ckdiv 0 20f
.ends channel

vdd vdd 0 {vdd}
vd1 vd1 0 {vdd}
vd2 vd2 0 {vdd}
vd3 vd3 0 {vdd}
vd4 vd4 0 {vdd}
vd5 vd5 0 {vdd}

* enable through a kit buffer
ven enin 0 pulse(0 {vdd} {ton} 100p 100p {toff-ton} 1)
xenbuf enin 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xch1 en ck1 div1 vd1 vdd channel period={1/1.00g}
xch2 en ck2 div2 vd2 vdd channel period={1/1.15g}
xch3 en ck3 div3 vd3 vdd channel period={1/1.25g}
xch4 en ck4 div4 vd4 vdd channel period={1/1.35g}
xch5 en ck5 div5 vd5 vdd channel period={1/1.45g}

.control
set num_threads=1
save v(vdd) v(en) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(div1) v(div2) v(div3) v(div4) v(div5) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5)
tran 2p 160n

let vsup = v(vdd)[0]
let vhalf = vsup/2
compose freqs values 1.00e9 1.15e9 1.25e9 1.35e9 1.45e9
meas tran ten when v(en)=$&vhalf rise=1
meas tran tfe when v(en)=$&vhalf fall=1
let tend = tfe - 3n

let ratio_min = 10
let ratio_max = 0
let duty_min = 100
let duty_max = 0
let high_min_pct = 1000
let low_max_pct = -1000
let leak_ua = 0
let off_v = 0
let start_ns = 0

let j = 1
while j <= 5
  let period = 1/freqs[j-1]

* output period and duty cycle by cycle from 40 ns on
  let t = 40n
  while t < tend
    meas tran tr1 when v(div$&j)=$&vhalf rise=1 td=$&t
    meas tran tf1 when v(div$&j)=$&vhalf fall=1 td=$&tr1
    meas tran tr2 when v(div$&j)=$&vhalf rise=1 td=$&tf1
    let ratio = (tr2 - tr1)/period
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    if ratio < ratio_min
      let ratio_min = ratio
    end
    if ratio > ratio_max
      let ratio_max = ratio
    end
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    let t = tr2 - 10p
  end

* first output edge after en rises
  meas tran tstart when v(div$&j)=$&vhalf rise=1 td=$&ten
  let tst = (tstart - ten)*1e9
  if tst > start_ns
    let start_ns = tst
  end

* swing
  meas tran vmax max v(div$&j) from=40n to=$&tend
  meas tran vmin min v(div$&j) from=40n to=$&tend
  let hp = 100*vmax/vsup
  let lp = 100*vmin/vsup
  if hp < high_min_pct
    let high_min_pct = hp
  end
  if lp > low_max_pct
    let low_max_pct = lp
  end

* running current over 40 output cycles
  let tcur = 40n + 80*period
  meas tran id avg i(vd$&j) from=40n to=$&tcur
  let icur = -id*1e6
  echo "idd_ua_$&j = $&icur"

* ckdiv held low from 20 ns after en falls, and before en rises
  let thold = tfe + 20n
  meas tran voff max v(div$&j) from=$&thold to=160n
  meas tran vpre max v(div$&j) from=2n to=19n
  if voff > off_v
    let off_v = voff
  end
  if vpre > off_v
    let off_v = vpre
  end

* leakage before en rises and after it falls
* the windows hold whole clock cycles, so that the clock's coupling averages out
  let tlk1 = 6n + floor(13n/period)*period
  meas tran lk1 avg i(vd$&j) from=6n to=$&tlk1
  let tlk = tfe + 25n
  let tlk2 = tlk + floor(14n/period)*period
  meas tran lk2 avg i(vd$&j) from=$&tlk to=$&tlk2
  let lk = -lk1*1e6
  if -lk2*1e6 > lk
    let lk = -lk2*1e6
  end
  if lk > leak_ua
    let leak_ua = lk
  end
  let j = j + 1
end

echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "high_min_pct = $&high_min_pct"
echo "low_max_pct = $&low_max_pct"
echo "start_ns = $&start_ns"
echo "ckdiv_off_v = $&off_v"
echo "leak_ua = $&leak_ua"
.endc
.end
