* conhat_pair

.subckt conhat_pair p n tail vss

* At ss, 1.62 V and -40 C the thresholds of the two halves add up to more
* than the supply leaves the pair, so the pair starts in weak inversion, its
* current is set by the voltage it gets, and its gm follows that current.
* The finger widths are chosen where the kit's models give the most current
* near threshold for the same total width, which adds no capacitance.

* nfet half
* 7 um fingers carry about a third more current near threshold than 5 um
* ones at ss and -40 C; 504 um (72 fingers) from gm/I at that corner
xmn1 p n vss vss sky130_fd_pr__nfet_01v8 w=504 l=0.15 nf=72 ad=73.08 as=75.11 pd=524.88 ps=539.46
xmn2 n p vss vss sky130_fd_pr__nfet_01v8 w=504 l=0.15 nf=72 ad=73.08 as=75.11 pd=524.88 ps=539.46

* pfet half, wells on tail
* about twice the nfet width to balance gm, since the hole mobility is lower.
* 4.5 um fingers carry about 5% more current near threshold than 5 um ones.
* Narrower fingers carry more still, but the row of 4 um fingers for the
* same width is wider than the tail rows, whose spines run beside it.
xmp1 p n tail tail sky130_fd_pr__pfet_01v8 w=990 l=0.15 nf=220 ad=143.55 as=144.86 pd=1053.8 ps=1063.38
xmp2 n p tail tail sky130_fd_pr__pfet_01v8 w=990 l=0.15 nf=220 ad=143.55 as=144.86 pd=1053.8 ps=1063.38

.ends conhat_pair
