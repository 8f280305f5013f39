* conhat_bias

.subckt conhat_bias iref vbpr vvar pd vdd vss

* reference diode
* L = 3 um on both mirror halves, because the copy's channel-length
* modulation moves the tail current, and so the frequency, with vdd. The
* mirror takes its gate from the diode directly. A filter there would keep
* for microseconds the charge that the copy's channel returns to its gate
* when its drain is released at wake-up, and the tail gate and the varactor
* gates filter the reference's noise at 1 MHz anyway.
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=15 l=3 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* twenty-six times up into the pfet diode
* 520 uA slews the tail's 30 pF gate filter through its bypass in about
* 70 ns at wake-up, and its noise is filtered at the tail gate.
* The copy's drain sits at vdd less the pfet diode's 1.29 V at ss, 1.62 V
* and -40 C, 0.32 V. W/L = 130 keeps its saturation voltage well under
* that, so that its current, and vvar and the tail with it, moves about
* 11%/V with vdd there. A longer copy of the same W/L settles more slowly
* after the charge kick at wake-up, because its gate grows faster than the
* reference diode's gm.
xmm mir iref vss vss sky130_fd_pr__nfet_01v8 w=390 l=3 nf=78 ad=56.55 as=58 pd=412.62 ps=423.2
xmon vbpr pdb mir vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmd vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=84 ad=60.9 as=62.35 pd=444.36 ps=454.94

* vvar from a copied current into a resistor, not from vdd or the tank
* about 1.6 mA into 725 ohm gives 1.17 V, centring the varactor's swing at
* mid-tune. At ss, 1.62 V and 100 C the copy has 0.32 V across it, about
* 0.1 V over its saturation voltage, so vvar still moves about 0.2 V/V
* with vdd there, and the varactors turn that into most of the pushing.
* The varactor gates and the bank's off-state nodes recharge
* from vvar at every wake-up, and 2.9 kohm left the frequency 0.2% high
* for several hundred ns after READY, so the source resistance is a
* quarter of that.
xmv1 vvar vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7
xmv2 vvar vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=1 nf=128 ad=92.8 as=94.25 pd=677.12 ps=687.7
xrv1 vvar vss vss sky130_fd_pr__res_high_po w=1.41 l=5.17
xrv2 vvar vss vss sky130_fd_pr__res_high_po w=1.41 l=5.17
xcv vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-down
* The copy is cut at its drain and the pfet gates are lifted to vdd, the
* tail gate with them through its filter bypass. The reference diode stays
* biased by IREF, so the copy restarts at full current on wake-up.
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmup vbpr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwr iref vss 10f
cwm mir vss 5f
cwp vbpr vss 30f
cwv vvar vss 30f

.ends conhat_bias
