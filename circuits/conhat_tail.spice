* conhat_tail

.subckt conhat_tail tail vbpr filter_on vdd vss

* tail source
* four times the bias diode, for 2.1 mA from 525 uA
* The tank is then current limited at typical, so its amplitude does not follow vdd.
* L = 1 um halves the channel-length modulation that pushes the frequency,
* and the device is split in two because the kit's model bins stop at 1 mm.
xmt1 tail gt vdd vdd sky130_fd_pr__pfet_01v8 w=850 l=1 nf=170 ad=123.2 as=124.7 pd=899.3 ps=909.88
xmt2 tail gt vdd vdd sky130_fd_pr__pfet_01v8 w=850 l=1 nf=170 ad=123.2 as=124.7 pd=899.3 ps=909.88

* gate filter
* 2.8 Mohm against 16 pF of MIM and the tail's own 14 pF, a 2 kHz corner.
* Above the corner the resistor's own noise on the gate falls as 1/(R C^2),
* and R C^2 = 2.5e-15 ohm F^2 puts it 20 dB under a plain 1 kohm. The
* capacitance is kept small because the diode slews it at every wake-up.
* Nothing but switch junctions leaks into gt, since a drift of I_leak R
* moves the frequency once the bypass is open.
xrf1 vbpr gr vss sky130_fd_pr__res_high_po w=0.35 l=1440
xrf2 gr gt vss sky130_fd_pr__res_high_po w=0.35 l=1440

* filter capacitor to vdd, so the gate follows the supply
xcf1 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf3 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf4 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf5 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf6 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf7 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf8 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf9 gt vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* bypass
* Closed while filter_on is low, in power-down and through the wake-up, so
* the diode slews and settles the 30 pF directly. Wide enough that its
* resistance stays under the diode's own 1/gm at ss, 1.62 V.
xmbn vbpr filter_off gt vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmbp vbpr filter_on gt vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xmip filter_off filter_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin filter_off filter_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends conhat_tail
