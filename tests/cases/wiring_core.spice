* Small core for the wiring and budget tests: an input stage xin with one inner net, and an output xout
.subckt kowhai_core vdd vss inp inn out vbp
xin vdd vss inp inn vbp outa zg zg small_input
xout vdd vss outa out small_output
.ends kowhai_core

.subckt small_input vdd vss inp inn vbp outa zd zg
xm1 outa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 zd inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 tail zg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 zd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends small_input

.subckt small_output vdd vss outa out
xm5 out outa vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends small_output
