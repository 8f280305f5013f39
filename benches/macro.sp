conhat whole circuit from enable
.include $ROOT/circuits/conhat_vco.spice
.include $ROOT/benches/seq_cosim.inc
* en rises once the power-down state has settled, just after a clk falling edge
.param istart=0 ffinal=0 ampfinal=0 ten=163.3n tedge=100p

* supplies, code 011 and vtune 0.8 V
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdd 1k
rcode0 code0 vdd 1k

* clk50 and en through their source resistance
vdrive vdrive 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 3n {tedge} {tedge} 9.9n 20n)
rclk clk_src clk_in 50
xclk clk_in 0 0 vdrive vdrive clk sky130_fd_sc_hd__inv_2
ven en_src 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren en_src en_in 50
xen en_in 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_1

* sequencer in Icarus, macro and loads
xseq clk en pd buf_en ready filter_on vdd 0 conhat_seq_cosim
xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
cready ready 0 20f

* final frequency in GHz and amplitude, read from the final-state run
vfinal_f final_f 0 {ffinal / 1e9}
vfinal_a final_a 0 {ampfinal}

* tank noise
* A gaussian current with the tank's own noise density runs for the whole
* record, so the tank starts from noise when the tail opens. Its 49.7 ps
* step keeps its breakpoints off the clock and enable edges, where
* coincident breakpoints stop the transient with XSPICE in the circuit.
vrandom random 0 dc 0 trrandom(2 49.7p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)

.control
set num_threads=1

* 5 ps steps, as in the final-state run
* At 10 ps the final-state run read 0.09% low at tt against 5 and 2.5 ps,
* and this deck, whose clock edges force shorter steps, less so, which left
* too little of the 0.1% window.
tran 5p 900n 0 5p
let half = v(vdd)[0] / 2
let f_final = v(final_f)[0] * 1e9
meas tran t_en when v(en)=$&half rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_buf when v(buf_en)=$&half rise=1
meas tran t_filter when v(filter_on)=$&half rise=1

* final amplitude and frequency from the run in the final state
let port = v(xvco.p) - v(xvco.n)
let amp_90 = 0.9 * v(final_a)[0]
meas tran t_amp when port=$&amp_90 rise=1
meas tran swing pp port from=800n to=900n
let amp_v = swing / 2
meas tran t_div_first when v(ckdiv)=$&half rise=1 td=800n
meas tran t_div_last when v(ckdiv)=$&half rise=46 td=800n
let f_mhz = 2 * 45 / (t_div_last - t_div_first) / 1e6

* ckout frequency over four cycles, from its first edge to the end, so a
* step when the filter bypasses open counts too
meas tran t_out_start when v(ckout)=$&half rise=1
meas tran t_out_end when v(ckout)=$&half fall=1 td=895n
let rises = floor((t_out_end - t_out_start) * f_final) - 4
let k = 1
let t_settled = t_out_start
while k < rises
  let k_next = k + 4
  meas tran t_a when v(ckout)=$&half rise=$&k
  meas tran t_b when v(ckout)=$&half rise=$&k_next
  let f_window = 4 / (t_b - t_a)
  if abs(f_window / f_final - 1) > 1e-3
    let t_settled = t_b
  end
  let k = k + 1
end

* the tank's own frequency, from pd falling on
meas tran t_run when v(pd)=$&half fall=1
meas tran t_port_start when port=0 rise=1 td=$&t_run
meas tran t_port_end when port=0 fall=1 td=895n
let rises = floor((t_port_end - t_port_start) * f_final) - 4
let k = 1
let t_tank = t_port_start
while k < rises
  let k_next = k + 4
  meas tran t_a when port=0 rise=$&k td=$&t_run
  meas tran t_b when port=0 rise=$&k_next td=$&t_run
  let f_window = 4 / (t_b - t_a)
  if abs(f_window / f_final - 1) > 1e-3
    let t_tank = t_b
  end
  let k = k + 1
end

meas tran idd avg i(vdd) from=800n to=900n
let power_mw = -idd * v(vdd)[0] * 1e3
let wake_amp_ns = (t_amp - t_en) * 1e9
let wake_freq_ns = (t_settled - t_en) * 1e9
let tank_settle_ns = (t_tank - t_en) * 1e9
let ready_ns = (t_ready - t_en) * 1e9
let buf_en_ns = (t_buf - t_en) * 1e9
let filter_on_ns = (t_filter - t_en) * 1e9
let later = wake_amp_ns
if wake_freq_ns > later
  let later = wake_freq_ns
end
let ready_margin_ns = ready_ns - later
print wake_amp_ns wake_freq_ns tank_settle_ns buf_en_ns filter_on_ns ready_ns ready_margin_ns f_mhz power_mw amp_v
.endc
.end
