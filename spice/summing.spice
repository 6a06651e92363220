* kowhai_summing: folded-cascode summing circuit with a floating current source
.subckt kowhai_summing vdd vss outn1 outn2 outp1 outp2 vbp vbpc vbn vbnc gp gn cmp cmn

* TOP SOURCES
* 340 uA each. The mirror below carries the top current less the NMOS tail while the whole PMOS
* tail is steered into the other side, so the top must exceed the sum of both tails to keep the
* output branch conducting through a full-scale step.
* Long devices at the density that the 0.25 V of headroom allows, for matching.
xmp1 outn2 vbq vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=2.6 ad=145 as=182.7 pd=1014 ps=1278
xmp2 outn1 vbq vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=2.6 ad=145 as=179.8 pd=1014 ps=1258

* TOP SOURCE REFERENCE
* The top sources hang about 30 pF of gate on their line, so they get a 41 uA diode of their own
* instead of the 10 uA vbp line, which would slow the start-up. The diode is six of the sources'
* own 20 um fingers, and 16.4/1 above it keeps the ratio at 340 uA.
xmqs vbq vbn vss vss sky130_fd_pr__nfet_01v8 w=16.4 l=1 ad=2.378 as=4.756 pd=16.98 ps=33.96
xmqd vbq vbq vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2.6 ad=17.4 as=26.1 pd=121.7 ps=182.6

* TOP CASCODES
* Kept narrow because their drain capacitance on gp and gn costs phase margin.
xmp3 fa vbpc outn2 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmp4 gp vbpc outn1 vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 ad=17.4 as=20.3 pd=123.5 ps=144.1

* FLOATING SOURCE
* The PMOS carries nearly all of the branch. fb is a mirror gate above gn, so xmnf only trickles.
xmpf fb spf fa fa sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 ad=17.4 as=20.3 pd=123.5 ps=144.1
xmnf fa snf fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOTTOM CASCODES
xmn3 fb vbnc outp2 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 ad=34.8 as=40.6 pd=247 ps=288.1
xmn4 gn vbnc outp1 vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.35 ad=34.8 as=40.6 pd=247 ps=288.1

* BOTTOM MIRROR
* 470 ohm degeneration (0.16 V) cuts the mismatch and noise of the mirror by about three,
* while the small gate area keeps the mirror pole clear of the crossover.
xmn1 outp2 fb sb1 vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=13.05 as=24.79 pd=92.9 ps=176.5
xmn2 outp1 fb sb2 vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 ad=13.05 as=24.79 pd=92.9 ps=176.5
* The resistors' area sets the mirror's share of the offset, so they stay at 20/27.6 um.
xrb1 sb1 vss vss sky130_fd_pr__res_high_po w=20 l=27.6
xrb2 sb2 vss vss sky130_fd_pr__res_high_po w=20 l=27.6

* FLOATING SOURCE BIAS
* 10 uA stacks from vbp and vbn, two lvt diodes each, which set the gates of xmpf and xmnf.
xmps snf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmns2 snf snf sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmns1 sn1 sn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpp1 sp1 sp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp2 spf spf sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp spf vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FLOATING SOURCE GATE HOLD
* 1 pF each. Without them the slewing of fa and fb kicks the 10 uA gate stacks, which then
* take about 4 ns to recover and stretch the settling at the slow corner.
xcpf spf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcnf snf vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* MILLER NODES
* cmp and cmn are the folding nodes outn1 and outp1 under their other names. kowhai_core
* connects each pair of ports to one net, so nothing inside uses cmp or cmn.

.ends kowhai_summing
