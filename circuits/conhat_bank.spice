* conhat_bank

.subckt conhat_bank a b code2 code1 code0 vvar vss

* bit 0, about 0.09 pF across a-b when on
* The start-up margin at ss and -40 C falls as the tank capacitance at code
* 111 rises, and the drawn core's wiring adds to it, so bits 0 and 1 have 0.7
* times the area they were first given.
* The off-state nodes are biased through about 5 kohm from an inverter on
* vvar, so that they recharge within the wake-up.
xc0a a xa0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xc0b b xb0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xsw0 xa0 code0 xb0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr0a xa0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xr0b xb0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xi0p bias0 code0 vvar vvar sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi0n bias0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2.3 times bit 0's area (about 0.21 pF)
* Larger than binary, so that codes 010 and 011 sit lower and the middle
* code lands near 1.25 GHz at 0.8 V while code 000, which holds the top of
* the band, stays where it is; the larger varactor's range keeps codes 001
* and 010 overlapping.
xc1a a xa1 sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xc1b b xb1 sky130_fd_pr__cap_mim_m3_1 w=17.15 l=17.15
xsw1a xa1 code1 xb1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw1b xa1 code1 xb1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr1a xa1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xr1b xb1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xi1p bias1 code1 vvar vvar sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n bias1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 5.6 times bit 0's area (about 0.5 pF)
* Larger than bits 0 and 1 together by about 1.7 times bit 0, a step that
* the fine range still covers, so that code 111 reaches below 1200 MHz at
* -40 C with fast transistors, where the running band sits highest. No
* larger, because code 111 is the start-up's worst case at ss and -40 C.
* A fifth switch lowers its on-resistance loss for the same reason.
xc2a a xa2 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xc2b b xb2 sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xsw2a xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2b xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2c xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2d xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2e xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr2a xa2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xr2b xb2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xi2p bias2 code2 vvar vvar sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n bias2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends conhat_bank
