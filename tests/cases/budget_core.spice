* Small core for the budget tests, with every budgeted net
.subckt kowhai_core vdd vss inp inn out vbp vbn
xin vdd vss inp inn vbp outn1 outn2 outp1 outp2 zg zg small_input
xmo out gn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=4 as=4 pd=41 ps=41
xmp out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=6 as=6 pd=61 ps=61
xmg gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.7 as=0.7 pd=5 ps=5
xmgn gn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.9 as=0.9 pd=5 ps=5
.ends kowhai_core

.subckt small_input vdd vss inp inn vbp outn1 outn2 outp1 outp2 zd zg
xmp1 outp1 inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2 as=3 pd=21 ps=21
xmp2 outp2 inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2 as=3 pd=21 ps=21
xmn1 outn1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1 as=1.5 pd=11 ps=11
xmn2 outn2 inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1 as=1.5 pd=11 ps=11
xmc ntail zg ptail ptail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.5 as=0.25 pd=5 ps=5
xmref zd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.4 as=0.4 pd=3 ps=3
xcz zd vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends small_input
