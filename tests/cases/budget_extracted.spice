* Small core for the budget tests, as Magic writes it; outp1 has a dummy finger, ptail lost 0.25 um2
.subckt kowhai_core vdd vss inp inn out vbp vbn
X0 xin_ptail inp outp1 xin_ptail sky130_fd_pr__pfet_01v8_lvt ad=1.5 pd=11 as=1 ps=11 w=5 l=1
X1 outp1 inp xin_ptail xin_ptail sky130_fd_pr__pfet_01v8_lvt ad=1 pd=11 as=1.5 ps=11 w=5 l=1
X2 outp1 outp1 outp1 xin_ptail sky130_fd_pr__pfet_01v8_lvt ad=0.625 pd=3 as=0.625 ps=3 w=1 l=1
X3 outp2 inn xin_ptail xin_ptail sky130_fd_pr__pfet_01v8_lvt ad=2 pd=21 as=2.75 ps=21 w=10 l=1
X4 outn1 inp xin_ntail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=11 as=1.5 ps=11 w=5 l=1
X5 outn2 inn xin_ntail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=11 as=1.5 ps=11 w=5 l=1
X6 xin_ntail zg xin_ptail xin_ptail sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=5 as=0.25 ps=5 w=2 l=0.5
X7 zg vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1 l=1
X8 zg vdd sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X9 out gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=21 as=2 ps=21 w=10 l=0.5
X10 vss gn out vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=21 as=2 ps=21 w=10 l=0.5
X11 out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=6 pd=61 as=6 ps=61 w=30 l=0.5
X12 gp vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5 as=0.7 ps=5 w=2 l=1
X13 gn vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=5 as=0.9 ps=5 w=2 l=1
Cw0 gp gn 30f
Cw1 gp vss 1.5e-14
Cw2 gn vdd 5e-15
Cw3 outn1 vdd 1e-13
Cw4 vdd outn1 6e-14
Cw5 outp1 vss 1.4e-13
Cw6 outn2 outp2 2e-14
Cw7 outp2 vss 1.29e-13
Cw8 inn inp 4e-15
Cw9 inp out 7e-15
Cw10 inn vss 2e-15
Cw11 xin_ptail vdd 6e-14
Cw12 xin_ptail zg 3e-15
Cw13 xin_ntail vss 9e-14
Cw14 zg vdd 1.2e-14
Cw15 out vss 5e-14
.ends kowhai_core
