* conhat_pair

.subckt conhat_pair p n tail vss

* nfet half
* 350 um, low-threshold
* The pair is low-threshold because at ss, 1.62 V and -40 C the 500 um
* regular-threshold half needed about 1.58 V at its balanced point, which put
* the tail in triode and left a start-up margin of 2.07.
xmn1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.15 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.88
xmn2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.15 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.88

* pfet half, wells on tail
* sized at twice the former 500 um regular-threshold nfet half to balance gm,
* since the hole mobility is lower
xmp1 p n tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.6
xmp2 n p tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.6

.ends conhat_pair
