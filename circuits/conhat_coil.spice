* conhat_coil
* The series resistance is written inline rather than as a .param inside the
* subcircuit: a netlist that defines this cell twice (the plain-LC pnoise run
* does) makes ngspice's numparam count rs as a third formal parameter and stop.
.subckt conhat_coil t1 t2 l=6n q=8
l1 t1 mid {l}
r1 mid t2 {2*3.14159265*1.25e9*l/q} noisy=1
.ends conhat_coil
