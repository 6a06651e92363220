* kowhai_mim_unit, extracted by Magic
.subckt kowhai_mim_unit top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10
Cw0 bottom top 1e-14
.ends kowhai_mim_unit
