* Ideal stand-in for the kit: the MIM as a plain capacitor of 2 fF/um2
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c0 c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
.temp 27
.param vdd=1.8
