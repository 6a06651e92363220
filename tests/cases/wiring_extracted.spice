* Small core, as Magic writes it
.subckt kowhai_core vdd vss inp inn out vbp
X0 outa inp xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 xin_tail inn zg vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 xin_tail zg vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X3 zg vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 out outa vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
Cw0 inn inp 2.5e-15
Cw1 inp xin_tail 1e-15
Cw2 xin_tail inp 5e-16
Cw3 inp vdd 3e-15
Cw4 inp out 4e-15
Cw5 zg vbp 6e-15
Cw6 zg vss 1.2e-15
Cw7 outa out 8e-15
Cw8 xin_tail vss 9e-15
Cw9 out vss 2e-14
Cw10 inn zg 0.75f
Cw11 vdd vss 5e-14
.ends kowhai_core
