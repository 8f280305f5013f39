* conhat_bias

.subckt conhat_bias iref vbpr vvar pd vdd vss

* reference diode
xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=12.58 ps=25.16

* ten times up into the pfet diode
* 200 uA keeps the diode's noise, mirrored 10.6 times into the tail, small
xmm vbpr iref vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=122.9 ps=135.19
xmd vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86

* vvar from a copied current into a resistor, not from vdd or the tank
* about 100 uA into 11.7 kohm gives 1.17 V, centring the varactor's swing at mid-tune
xmv vvar vbpr vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xrv vvar vss vss sky130_fd_pr__res_high_po w=0.35 l=11.7
xcv vvar vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* power-down
* the reference is shunted to vss and the pfet gates are lifted to vdd
xmpi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsh iref pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmup vbpr pdb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwr iref vss 10f
cwp vbpr vss 30f
cwv vvar vss 30f

.ends conhat_bias
