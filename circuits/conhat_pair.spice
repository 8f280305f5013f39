* conhat_pair

.subckt conhat_pair p n tail vss

* nfet half, low-threshold
* At ss, 1.62 V and -40 C a regular-threshold pair needs about 1.58 V at its
* balanced point, which leaves the tail in triode and the start-up margin near
* 2. Low-threshold nfets give the tail its headroom back, and their gm lets
* the half stay at 350 um, which keeps capacitance off p and n and widens the
* band.
xmn1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.15 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.88
xmn2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=350 l=0.15 nf=70 ad=50.75 as=52.2 pd=370.3 ps=380.88

* pfet half, wells on tail
* about three times the nfet width, since the hole mobility is lower and the
* pfets have no low-threshold help
xmp1 p n tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.6
xmp2 n p tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.6

.ends conhat_pair
