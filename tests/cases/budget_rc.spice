* Small network for the budget tests
.subckt kowhai_rc in inp out vdd vss narrow
xr1 in mid vss sky130_fd_pr__res_high_po w=1.41 l=10.97
xr2 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=10.97
xc1 mid out sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmt2 bank2 narrow inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends kowhai_rc
