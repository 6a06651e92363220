* Small network for the budget tests, as Magic writes it
.subckt kowhai_rc in inp out vdd vss narrow
X0 in mid vss sky130_fd_pr__res_high_po w=1.41 l=10.97
X1 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=10.97
X2 mid out sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 inp vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 bank2 narrow inp vss sky130_fd_pr__nfet_01v8_lvt ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=0.35
Cw0 inp vss 1.2e-14
Cw1 mid inp 20f
Cw2 out inp 2e-15
Cw3 bank2 vss 6e-14
.ends kowhai_rc
