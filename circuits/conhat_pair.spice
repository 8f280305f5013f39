* conhat_pair

.subckt conhat_pair p n tail vss

* nfet half
* 500 um from gm/I at ss, -40 C, where the pair starts in moderate inversion
xmn1 p n vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6
xmn2 n p vss vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6

* pfet half, wells on tail
* twice the nfet width to balance gm, since the hole mobility is lower
xmp1 p n tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.6
xmp2 n p tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.6

.ends conhat_pair
