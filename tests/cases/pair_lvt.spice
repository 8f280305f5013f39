* test input: a pair whose nfet half is low-threshold, which the pair-device
* check must refuse
.subckt conhat_pair p n tail vss
xmn1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.15 nf=70
xmn2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.15 nf=70
xmp1 p n tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
xmp2 n p tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200
.ends conhat_pair
