* kowhai_summing: folded-cascode summing circuit with a floating current source
.subckt kowhai_summing vdd vss outn1 outn2 outp1 outp2 vbp vbpc vbn vbnc gp gn cmp cmn

* TOP SOURCES
* 200 uA each, so a side keeps current when a whole 160 uA tail is steered into it
xmp1 outn2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmp2 outn1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* TOP CASCODES
* wide and short to hold the folding nodes 0.28 to 0.35 V below vdd
xmp3 fa vbpc outn2 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58
xmp4 gp vbpc outn1 vdd sky130_fd_pr__pfet_01v8 w=180 l=0.35 ad=52.2 as=52.2 pd=360.58 ps=360.58

* FLOATING SOURCE
* The PMOS carries nearly all of the branch, at low density so that fa stays near gp and
* xmp3 keeps its Vds at the fast corner. fb is a mirror gate above gn, so xmnf only trickles.
xmpf fb spf fa fa sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
xmnf fa snf fb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* BOTTOM CASCODES
* wide and short to hold the folding nodes 0.25 to 0.30 V above vss
xmn3 fb vbnc outp2 vss sky130_fd_pr__nfet_01v8 w=240 l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58
xmn4 gn vbnc outp1 vss sky130_fd_pr__nfet_01v8 w=240 l=0.35 ad=69.6 as=69.6 pd=480.58 ps=480.58

* BOTTOM MIRROR
* L of 0.5 um keeps the mirror pole well above the crossover
xmn1 outp2 fb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn2 outp1 fb vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* FLOATING SOURCE BIAS
xmps snf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmns2 snf snf sn1 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmns1 sn1 sn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpp1 sp1 sp1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp2 spf spf sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnp spf vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MILLER NODES
* cmp and cmn are the folding nodes outn1 and outp1 under their other names. kowhai_core
* connects each pair of ports to one net, so nothing inside uses cmp or cmn.

* WIRE LOADS
cw1 gp vss 20f
cw2 gn vss 20f
cw3 fa vss 5f
cw4 fb vss 5f
cw5 snf vss 5f
cw6 sn1 vss 5f
cw7 spf vss 5f
cw8 sp1 vss 5f
.ends kowhai_summing
