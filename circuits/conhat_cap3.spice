* conhat_cap3

.subckt conhat_cap3 p a b n

* 2*C3 across p-a, 0.9 pF (4 MIM 10.6x10.6)
* With its 0.74 nH coil the half resonates near 6 GHz and is inductive at 3f0,
* where it cancels the pair's 1.4 pF across p-n and puts the class-F3 peak
* near 3.75 GHz. 10.6 rather than 10 um sides move the peak down about 1.5%,
* so that its ratio to 3 f0 stays inside 0.95 to 1.05 at every corner (on
* the drawn core 0.991 at ss_cold, 1.011 at tt and 1.027 at ff_hot).
xcpa1 p a sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcpa2 p a sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcpa3 p a sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcpa4 p a sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

* 2*C3 across b-n
xcbn1 b n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcbn2 b n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcbn3 b n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
xcbn4 b n sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

* fixed 0.4 pF across a-b
* At 3f0 the varactors' well resistance makes a-b lossy. A lossless
* capacitance in parallel raises the a-b susceptance there and so lowers the
* series loss that the peak sees; without it p-n shows no peak at all.
xcab1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcab2 b a sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends conhat_cap3
