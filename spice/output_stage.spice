* kowhai_output: class-AB common-source output with cascoded Miller compensation
.subckt kowhai_output vdd vss vbp gp gn cmp cmn out

* OUTPUT PAIR
* about 0.53 mA quiescent at tt (0.40 mA slow, 0.73 mA fast), so gm/C of the 3 pF load sits above
* twice the crossover. xmno is seven fingers of 8.4 um, the finger of its stack diode xmnd1.
xmpo out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=13.92 as=17.4 pd=98.32 ps=122.9
xmno out gn vss vss sky130_fd_pr__nfet_01v8_lvt w=58.8 l=0.42 ad=9.744 as=12.18 pd=69.52 ps=86.9

* CLASS-AB CONTROL
* Short, because their gate capacitance loads gp and gn. They share the 340 uA output branch,
* and the stack diodes xmpd2 and xmnd2 are scaled with them to hold the quiescent current.
xmpc gn sp gp gp sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmnc gp sn gn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 ad=5.8 as=7.25 pd=42.32 ps=52.9

* NMOS STACK
* The loop of xmnd1 and xmnd2 against xmno and xmnc sets the quiescent current.
* 55 uA copy of vbp, 50.6 uA at tt at its lower Vsd, for 0.54 mA quiescent; 0.12 V above Vdsat at slow
xmpn sn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=55 l=1 ad=9.57 as=9.57 pd=67.74 ps=67.74
xmnd2 sn sn n1 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnd1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.42 ad=2.436 as=4.872 pd=17.38 ps=34.76

* PMOS STACK
* The sink copies xmnd1, so both stacks carry the vbp copy's current. Wells on their own sources keep
* the stack under 1.55 V at the slow corner.
xmns sp n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16.8 l=0.42 ad=2.436 as=4.872 pd=17.38 ps=34.76
* xmpd1 and xmpd2 are one 12 um finger of xmpo and of xmpc, which they copy.
xmpd1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpd2 sp sp p1 p1 sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* MILLER CAPACITORS
* 0.5 pF each
xcc1 out cmp sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcc2 out cmn sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

.ends kowhai_output
