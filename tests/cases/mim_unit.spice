* kowhai_mim_unit: one strapped 8 pF unit of the network's capacitors
.subckt kowhai_mim_unit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
.ends kowhai_mim_unit
