* conhat_coil
.subckt conhat_coil t1 t2 l=6n q=8
.param rs = {2*3.14159265*1.25e9*l/q}
l1 t1 mid {l}
r1 mid t2 {rs} noisy=1
.ends conhat_coil
