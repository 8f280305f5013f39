* test input: a subcircuit with p and n but no cross-coupled device
.subckt conhat_pair p n tail vss
xmn1 p vss vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100
.ends conhat_pair
