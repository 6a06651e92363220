* kowhai_input: complementary lvt pairs with electronic-zener gm control
.subckt kowhai_input vdd vss inp inn vbp vbtp vbtn outn1 outn2 outp1 outp2 zd zg

* TAILS
* The tails differ because the two pairs sit at different inversion levels. Both were set from the gm sweep.
* 135 uA, sets the PMOS-only gm at the low end
xmtp ptail vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=270 l=1 ad=78.3 as=78.3 pd=540.58 ps=540.58
* 110 uA, sets the NMOS-only gm at the high end
xmtn ntail vbtn vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 ad=6.38 as=6.38 pd=44.58 ps=44.58

* PAIRS
* Gate areas are kept small because a pair that turns off switches its gate capacitance onto inp.
* W/L 10, 20 um2
xmn1 outn1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
xmn2 outn2 inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58
* W/L 60, 29 um2, low density for headroom at 1.7 V
xmp1 outp1 inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58
xmp2 outp2 inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58

* ZENER REPLICAS
* copies of xmp1 and xmn1
xmrp rep rep ptail ptail sky130_fd_pr__pfet_01v8_lvt w=42 l=0.7 ad=12.18 as=12.18 pd=84.58 ps=84.58
xmrn rep rep ntail vss sky130_fd_pr__nfet_01v8_lvt w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58

* MIRROR AND REFERENCE
* The quarter-size mirror regulates the replicas at 15 uA and returns only its 3.75 uA reference into ntail.
xmm zd rep ntail vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 3.75 uA
xmref zd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08

* CONTROL
* about 50 uA shunt at mid-rail
xmc ntail zg ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.13 pF, about half of zd, crossover near 20 MHz
xcz zd vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* CLAMP
* While the zener is off, zd is held one Vsg above the replica gate so that the control gate stays near
* its turn-on level. Without it zd rises to vdd at the low end of the range, which slows re-entry.
xmk vss rep zd zd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOADS
cw1 ptail vss 20f
cw2 ntail vss 20f
cw3 outn1 vss 20f
cw4 outn2 vss 20f
cw5 outp1 vss 20f
cw6 outp2 vss 20f
cw7 rep vss 5f
cw8 zd vss 5f
cw9 zg vss 5f
cw10 inp vss 5f
cw11 inn vss 5f
.ends kowhai_input
