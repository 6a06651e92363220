* kowhai_bias: 10 uA reference into six gate-bias lines
*
* Reference devices that the lines bias (scale W for other currents, keep L):
*   vbn   nfet_01v8 4/1 per 10 uA, sinks of the summing circuit
*   vbnc  nfet_01v8 4/0.5 per 10 uA, cascode on a vbn sink, sink at about 0.2 V Vds
*   vbp   pfet_01v8 10/1 per 10 uA, sources of the summing circuit
*   vbpc  pfet_01v8 10/0.5 per 10 uA, cascode on a vbp source, source at about 0.2 V Vsd
*   vbtn  nfet_01v8 1.4/0.35 per 10 uA, NMOS input tail (Vdsat about 0.13 V)
*   vbtp  pfet_01v8 8/0.35 per 10 uA, PMOS input tail (Vdsat about 0.11 V)
.subckt kowhai_bias vdd vss ibias vbp vbpc vbn vbnc vbtp vbtn

* MASTER
* 2.5 uA/sq, Vgs 0.72 V at tt; the bench current lands here
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS SOURCE LINE
xmn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PMOS CASCODE LINE
* A replica cascode sits on a triode device that shares its gate, so the
* source under a vbpc cascode keeps 0.25 to 0.31 V of Vsd over the corners.
xmn2 vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 vbpc vbpc psrc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2t psrc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sets the source Vsd

* PMOS TAIL LINE
xmn3 vbtp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3 vbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* NMOS SINK LINE
xmp6 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS CASCODE LINE
* Same replica scheme as vbpc, sink at about 0.2 V Vds
xmp4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn4 vbnc vbnc nsnk vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4t nsnk vbnc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; sets the sink Vds

* NMOS TAIL LINE
xmp5 vbtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn5 vbtn vbtn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38

* WIRE LOADS
cw1 ibias vss 5f
cw2 vbp vss 5f
cw3 vbpc vss 5f
cw4 vbtp vss 5f
cw5 vbnc vss 5f
cw6 vbtn vss 5f
cw7 vbn vss 5f
cw8 psrc vss 5f
cw9 nsnk vss 5f
.ends kowhai_bias
