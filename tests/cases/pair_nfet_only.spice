* test input: a pair with no pfet half, which is not complementary
.subckt conhat_pair p n tail vss
xmn1 p n vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100
xmn2 n p vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100
.ends conhat_pair
