* conhat_varactor

.subckt conhat_varactor a b vvar vtune filter_on vdd vss

* coupling capacitors
* about twice the varactor's largest capacitance
* Larger ones add tuning range but must be charged from vvar on every wake-up.
xcca1 a ga sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcca2 a ga sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccb1 b gb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccb2 b gb sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* gate bias from vvar
* 400 kohm against about 4 pF of gate node, a 100 kHz corner, which cuts
* the bias chain's noise on vvar by about 20 dB at 1 MHz
xrga vvar ga vss sky130_fd_pr__res_high_po w=0.35 l=412
xrgb vvar gb vss sky130_fd_pr__res_high_po w=0.35 l=412

* bypass
* Closed while filter_on is low, so the gates recharge from vvar at wake-up
* within about 15 ns instead of 1.5 us. The switches sit behind 2 kohm and a
* small MIM to vss, because the gates swing about 0.6 V at f0 and a switch
* that saw that swing would rectify it and bias the gates away from vvar.
* 6 kohm left the frequency 0.2% high at READY at ss_cold. The pfets are
* wide because at ss, 1.62 V and -40 C the gates sit near 1.2 V, where the
* nfets are off and the pfets have little overdrive. Their wells sit on
* vvar, because with low resistors vvar falls to 0.93 V, and a well on vdd
* then adds enough body effect to leave the switch at 37 kohm.
xmbna vvar filter_off sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpa vvar filter_on sa vvar sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrsa sa ga vss sky130_fd_pr__res_high_po w=0.35 l=1.8
xmbnb vvar filter_off sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpb vvar filter_on sb vvar sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrsb sb gb vss sky130_fd_pr__res_high_po w=0.35 l=1.8
xmip filter_off filter_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin filter_off filter_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactors, wells on vtune
* w=5 l=0.5 units keep the well's series resistance low, for a Q near 10.
* 13 fingers an instance give the fine range per code that keeps adjacent
* codes overlapping; at the top codes the running range is held down by the
* tank's large-signal behaviour, not by the varactors. 17 cost the start-up
* margin. The fingers are counted with m, because signoff's LVS does not
* count the kit's vm and 78 single instances simulate ten times slower. m
* copies share one mismatch draw, so the mismatch samples overstate the
* varactors' mismatch by the square root of 13.
xva1 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xva2 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xva3 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xva4 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xva5 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xva6 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13

xvb1 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xvb2 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xvb3 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xvb4 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xvb5 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13
xvb6 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 m=13

.ends conhat_varactor
