* test input: extraction-style lines, drain and source swapped on one finger
* and a continuation line, with a dummy finger and a varactor that are not
* cross-coupled
.subckt conhat_core p n a b tail vss
X0 vss n p vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 n p vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X2 tail n p tail sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 n p tail tail sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 vss vss p vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 a vss vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
.ends
