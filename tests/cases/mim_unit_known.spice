* kowhai_mim_unit, extracted by Magic
.subckt kowhai_mim_unit top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=10 w=20
Cw0 bottom top 1e-14
Cw1 bottom untied_substrate 6e-14
Cw2 top untied_substrate 2e-15
Rsubstrate untied_substrate 0 1m
.ends kowhai_mim_unit
