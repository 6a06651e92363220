* Small core with a wiring line cut short
.subckt kowhai_core vdd vss inp inn out vbp
X0 outa inp xin_tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Cw0 inn inp 2.5e-15
Cw1 inp xin_tail
Cw5 zg vbp 6e-15
Cw7 outa out 8e-15
Cw8 xin_tail vss 9e-15
.ends kowhai_core
