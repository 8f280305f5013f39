* conhat_varactor

.subckt conhat_varactor a b vvar vtune vss

* coupling capacitors
* about twice the varactor's largest capacitance
* Larger ones add tuning range but must be charged from vvar on every wake-up.
xcca1 a ga sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcca2 a ga sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccb1 b gb sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccb2 b gb sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* gate bias from vvar
* about 6 kohm, so the gate settles within about 20 ns after the tank's common mode steps at wake-up
xrga vvar ga vss sky130_fd_pr__res_high_po w=0.35 l=5.5
xrgb vvar gb vss sky130_fd_pr__res_high_po w=0.35 l=5.5

* varactors, wells on vtune
* w=5 l=0.5 units keep the well's series resistance low, for a Q near 10.
* vm is the kit's own multiplier, whose mismatch term scales with it.
xva1 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xva2 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xva3 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xva4 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xva5 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xva6 ga vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xvb1 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xvb2 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xvb3 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xvb4 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xvb5 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9
xvb6 gb vtune vss sky130_fd_pr__cap_var_lvt w=5 l=0.5 vm=9

.ends conhat_varactor
