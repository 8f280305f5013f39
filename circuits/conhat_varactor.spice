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
* Closed while filter_on is low, so the gates follow the tank's common-mode
* step at wake-up within about 30 ns instead of 1.5 us. The switches sit
* behind 6 kohm and a small MIM to vss, because the gates swing about 1 V
* at f0 and a switch that saw that swing would rectify it and bias the
* gates away from vvar. The pfets are wide because at ss, 1.62 V and -40 C
* the gates sit near 1.2 V, where the nfets are off and the pfets have
* little overdrive.
xmbna vvar filter_off sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpa vvar filter_on sa vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrsa sa ga vss sky130_fd_pr__res_high_po w=0.35 l=5.5
xmbnb vvar filter_off sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbpb vvar filter_on sb vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrsb sb gb vss sky130_fd_pr__res_high_po w=0.35 l=5.5
xmip filter_off filter_on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin filter_off filter_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* varactors, wells on vtune
* w=5 l=0.5 units keep the well's series resistance low, for a Q near 10.
* 78 single-finger varactors a side, each with its own mismatch draw. The
* fine range per code that they give keeps adjacent codes overlapping; at
* the top codes the running range is held down by the tank's large-signal
* behaviour, not by the varactors. 102 a side cost the start-up margin.
xva1 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva2 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva3 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva4 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva5 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva6 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva7 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva8 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva9 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva10 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva11 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva12 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva13 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva14 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva15 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva16 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva17 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva18 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva19 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva20 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva21 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva22 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva23 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva24 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva25 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva26 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva27 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva28 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva29 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva30 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva31 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva32 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva33 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva34 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva35 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva36 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva37 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva38 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva39 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva40 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva41 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva42 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva43 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva44 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva45 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva46 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva47 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva48 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva49 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva50 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva51 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva52 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva53 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva54 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva55 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva56 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva57 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva58 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva59 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva60 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva61 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva62 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva63 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva64 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva65 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva66 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva67 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva68 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva69 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva70 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva71 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva72 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva73 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva74 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva75 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva76 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva77 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xva78 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5

xvb1 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb2 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb3 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb4 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb5 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb6 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb7 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb8 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb9 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb10 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb11 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb12 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb13 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb14 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb15 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb16 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb17 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb18 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb19 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb20 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb21 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb22 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb23 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb24 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb25 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb26 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb27 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb28 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb29 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb30 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb31 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb32 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb33 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb34 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb35 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb36 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb37 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb38 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb39 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb40 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb41 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb42 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb43 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb44 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb45 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb46 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb47 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb48 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb49 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb50 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb51 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb52 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb53 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb54 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb55 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb56 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb57 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb58 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb59 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb60 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb61 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb62 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb63 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb64 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb65 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb66 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb67 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb68 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb69 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb70 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb71 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb72 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb73 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb74 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb75 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb76 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb77 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
xvb78 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5

.ends conhat_varactor
