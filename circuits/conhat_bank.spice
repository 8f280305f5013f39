* conhat_bank

.subckt conhat_bank a b code2 code1 code0 vvar vss

* bit 0, about 0.19 pF across a-b when on
* The off-state nodes are biased through about 5 kohm from an inverter on
* vvar, so that they recharge within the wake-up. Each bit's switch width
* follows its capacitance, so every bit has about the same Q when on.
xc0a a xa0 sky130_fd_pr__cap_mim_m3_1 w=13.65 l=13.65
xc0b b xb0 sky130_fd_pr__cap_mim_m3_1 w=13.65 l=13.65
xsw0 xa0 code0 xb0 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xr0a xa0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xr0b xb0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xi0p bias0 code0 vvar vvar sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi0n bias0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1, 2.1 times bit 0's area (about 0.40 pF)
* The steps where bit 1 turns on and bit 0 off (001 to 010, 101 to 110)
* leave the least overlap of the fine ranges, so bit 1 stays close to twice
* bit 0.
xc1a a xa1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc1b b xb1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xsw1a xa1 code1 xb1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw1b xa1 code1 xb1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw1c xa1 code1 xb1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr1a xa1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xr1b xb1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xi1p bias1 code1 vvar vvar sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi1n bias1 code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, 4.4 times bit 0's area (about 0.81 pF)
* Close to binary, so that codes 011 and 100 overlap about as much as the
* other neighbours and code 111 reaches below 1200 MHz at -40 C with fast
* transistors, where the running frequency sits highest.
xc2a a xa2 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xc2b b xb2 sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
xsw2a xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2b xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2c xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2d xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2e xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2f xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2g xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2h xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xsw2i xa2 code2 xb2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xr2a xa2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xr2b xb2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=4.2
xi2p bias2 code2 vvar vvar sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2n bias2 code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends conhat_bank
