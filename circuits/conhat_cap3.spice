* conhat_cap3

.subckt conhat_cap3 p a b n

* 2*C3 across p-a, resonating with its L3/2 coil near 3f0
xcpa1 p a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcpa2 p a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcpa3 p a sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcpa4 p a sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* 2*C3 across b-n
xcbn1 b n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbn2 b n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbn3 b n sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcbn4 b n sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends conhat_cap3
