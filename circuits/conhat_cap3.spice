* conhat_cap3

.subckt conhat_cap3 p a b n

* 2*C3 across p-a, 0.8 pF (4 MIM 10x10)
* With its 0.74 nH coil the half resonates near 6 GHz and is inductive at 3f0,
* where it cancels the pair's capacitance across p-n and puts the class-F3
* peak near 3f0. The size sets where the running third harmonic meets the
* peak, and with it the tail-current gain K_I. 10 um sides give -5.5 MHz/mA
* at tt and -1.4 at ff_hot in bench peak on the drawn core, against -17.4 and
* -11.3 with 10.5 um.
xcpa1 p a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpa2 p a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpa3 p a sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcpa4 p a sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* 2*C3 across b-n
xcbn1 b n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbn2 b n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbn3 b n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcbn4 b n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* fixed 0.4 pF across a-b
* At 3f0 the varactors' well resistance makes a-b lossy. A lossless
* capacitance in parallel raises the a-b susceptance there and so lowers the
* series loss that the peak sees; without it p-n shows no peak at all.
xcab1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcab2 b a sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends conhat_cap3
