conhat whole circuit in its final state
.include $ROOT/circuits/conhat_vco.spice
.param istart=1u

* supplies, code 011 and vtune 0.8 V, as in the wake-up run
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref 20u
vtune_source vtune_src 0 0.8
rtune vtune_src vtune 1k
rcode2 code2 0 1k
rcode1 code1 vdd 1k
rcode0 code0 vdd 1k

* clk50 and en drivers, sequencer drivers
* Every kit cell of the wake-up run is placed here too, with its inputs
* held, in the same order. Mismatch is drawn instance by instance in netlist
* order, so a cell left out would give the macro another draw than in the
* wake-up run.
vdrive vdrive 0 {vdd}
vclk clk_in 0 0
xclk clk_in 0 0 vdrive vdrive clk sky130_fd_sc_hd__inv_2
ven en_in 0 {vdd}
xen en_in 0 0 vdrive vdrive en sky130_fd_sc_hd__buf_1
xseq vdd 0 pd buf_en ready filter_on conhat_seq_held

* running, filter bypasses held closed
* The varactor gates then follow the tank's common-mode shift as the
* amplitude builds up, which with the bypasses open would take several
* microseconds of 400 kohm against their own capacitance. The tail gate's
* shift from leakage once its bypass opens is bench bypass's figure.
.subckt conhat_seq_held vdd vss pd buf_en ready filter_on
xpd vss vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xbuf_en vdd vss vss vdd vdd buf_en sky130_fd_sc_hd__buf_2
xready vdd vss vss vdd vdd ready sky130_fd_sc_hd__buf_2
xfilter_on vss vss vss vdd vdd filter_on sky130_fd_sc_hd__buf_2
.ends conhat_seq_held

xvco vdd 0 iref vtune code2 code1 code0 pd buf_en filter_on ckout ckdiv conhat_vco
xlo ckout 0 0 vdd vdd ckout_load sky130_fd_sc_hd__clkbuf_8
clo ckout 0 20f
xld ckdiv 0 0 vdd vdd ckdiv_load sky130_fd_sc_hd__clkbuf_8
cld ckdiv 0 20f
cready ready 0 20f

* tank noise, as in the wake-up run
vrandom random 0 dc 0 trrandom(2 49.7p 0 1)
bstart xvco.n xvco.p i={istart}*v(random)

.control
set num_threads=1
tran 5p 500n 0 5p
let half = v(vdd)[0] / 2
let port = v(xvco.p) - v(xvco.n)
meas tran swing pp port from=400n to=500n
let amp_final = swing / 2
meas tran t_first when v(ckout)=$&half rise=1 td=380n
meas tran t_last when v(ckout)=$&half rise=121 td=380n
let f_final = 120 / (t_last - t_first)
print f_final amp_final
.endc
.end
