* conhat_tail

.subckt conhat_tail tail vbpr pd vdd vss

* tail source
* ten and a half times the bias diode, for 2.1 mA from 200 uA
* The tank is then current limited at typical, so its amplitude does not follow vdd.
* L = 1 um halves the channel-length modulation that pushes the frequency,
* and the device is split in two because the kit's model bins stop at 1 mm.
xmt1 tail gt vdd vdd sky130_fd_pr__pfet_01v8 w=850 l=1 nf=170 ad=123.2 as=124.7 pd=899.3 ps=909.88
xmt2 tail gt vdd vdd sky130_fd_pr__pfet_01v8 w=850 l=1 nf=170 ad=123.2 as=124.7 pd=899.3 ps=909.88

* gate filter
* about 2.5 kohm and 2.5 pF plus the tail's own 14 pF of gate, a 41 ns time constant
* Note that the resistor is kept small because its noise reaches the tail
* current through the full gm above the filter corner.
xrf vbpr gt vss sky130_fd_pr__res_high_po w=0.69 l=4.5
xcf1 gt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcf2 gt vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* power-down pull-up
* long channels keep the inverter's leakage small with pd high
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff gt pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwg gt vss 10f
cwt tail vss 20f

.ends conhat_tail
