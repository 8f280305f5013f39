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
* about 1 kohm against the tail's own 14 pF of gate, a 14 ns time constant
* The tank's frequency moves about 100 MHz/mA with the tail current, so
* the gate must settle to within about 1 mV before buf_en rises. The small
* resistor also keeps its own noise in the tail current low.
xrf vbpr gt vss sky130_fd_pr__res_high_po w=1.41 l=3.2

* power-down pull-up
* long channels keep the inverter's leakage small with pd high
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff gt pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends conhat_tail
