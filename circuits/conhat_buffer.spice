* conhat_buffer

.subckt conhat_buffer p n ckout en vdd vss

* enable and supply switch
* long channels keep the leakage with en low under 1 nA at ff and 100 C
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsw vddi enb vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=29 pd=205.8 ps=205.8
* local supply bypass, about 1 pF
xcdec vddi vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* discharges vddi so that no stage floats while en is low
xmclamp vddi enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ac coupling and self bias
xccp p gp sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xccn n gn sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xrfp ap gp vss sky130_fd_pr__res_high_po w=0.35 l=80
xrfn an gn vss sky130_fd_pr__res_high_po w=0.35 l=80

* input inverters
* lvt devices, because a regular-vt inverter at its own trip point has almost
* no current at ss, 1.62 V and -40 C and stops toggling on 0.3 V input
xm1pp ap gp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1pn ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm1np an gn vddi vddi sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1nn an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second gain stage
* same devices and ratio as the input stage, so its trip point sits on the self-bias level
xm2pp bp ap vddi vddi sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2pn bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2np bn an vddi vddi sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2nn bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* cross-coupled duty correction
* kept weak against the second stage to avoid hysteresis at small input
xmxpp bp bn vddi vddi sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62
xmxpn bp bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xmxnp bn bp vddi vddi sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.731 as=0.731 pd=5.62 ps=5.62
xmxnn bn bp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1

* third stage
* the n side drives only a dummy, to load bp and bn alike
xm3pp cp bp vddi vddi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3pn cp bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3np cn bn vddi vddi sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3nn cn bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable gate
* the weak nfet stack delays the fall of dp and takes ckout's duty cycle back to 50%
xm4pa dp cp vddi vddi sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4pb dp en vddi vddi sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4na dp cp mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4nb mid4 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output driver
xm5p ckout dp vddi vddi sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm5n ckout dp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* output hold
xmhold ckout enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cwp p vss 3f
cwn n vss 3f
cwg1 gp vss 2f
cwg2 gn vss 2f
cwa1 ap vss 2f
cwa2 an vss 2f
cwb1 bp vss 2f
cwb2 bn vss 2f
cwc cp vss 1f
cwd dp vss 1f
cwo ckout vss 4f

.ends conhat_buffer
