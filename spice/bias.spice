* kowhai_bias: 10 uA reference into six gate-bias lines
.subckt kowhai_bias vdd vss ibias vbp vbpc vbn vbnc vbtp vbtn

* LINE DENSITIES
* A device on a line copies the line's own device below; scale W for its current and keep L.
*   vbn   nfet_01v8 4/1 per 10 uA, sinks of the summing circuit
*   vbnc  nfet_01v8_lvt 21.2/0.35 per 30 uA over 15 kohm, bottom cascodes of the summing circuit
*   vbp   pfet_01v8 10/1 per 10 uA, sources of the summing circuit
*   vbpc  pfet_01v8 10/0.5 per 10 uA, cascode on a vbp source, source at 0.25 to 0.31 V Vsd
*   vbtn  nfet_01v8 1.4/0.35 per 10 uA, NMOS input tail (Vdsat about 0.13 V)
*   vbtp  pfet_01v8 8/0.35 per 10 uA, PMOS input tail (Vdsat about 0.11 V)

* MASTER
* The ibias and vbp mirrors are each one row of single fingers, each on its own island with its
* source on the left, interleaved about the master with a dummy at each end. xmp4 is three fingers.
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
* Four copies of the line in parallel (40 uA) halve the mismatch of the short diode, which moved
* the PMOS tail by about 5 % a sigma and with it the THD of the channel at 1.7 V.
xmn3a vbtp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3b vbtp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3c vbtp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3d vbtp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* One finger each, sharing strips in one row, so the end copies take a whole source strip.
xmp3a vbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58
xmp3b vbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xmp3c vbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=1.16 pd=8.29 ps=8.29
xmp3d vbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=1.16 as=2.32 pd=8.29 ps=16.58

* NMOS SINK LINE
xmp6 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS CASCODE LINE
* 30 uA into an lvt diode at the density of the summing circuit's bottom cascodes, over 15 kohm.
* The folding nodes then sit at the resistor drop (0.38 to 0.45 V over the corners), which leaves
* room for the degeneration under the bottom mirror and still 0.2 V under gn.
xmp4 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=61.74 ps=61.74
* Two fingers around the drain.
xmn4 vbnc vbnc nsnk vss sky130_fd_pr__nfet_01v8_lvt w=21.2 l=0.35 ad=3.074 as=6.148 pd=21.78 ps=43.56
xrn4 nsnk vss vss sky130_fd_pr__res_high_po w=1 l=45

* NMOS TAIL LINE
* Four copies in parallel (40 uA), as on the PMOS tail line; a single 1.4/0.35 diode moved the
* NMOS tail by about 5 % a sigma.
xmp5a vbtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp5b vbtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp5c vbtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp5d vbtn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* One finger each, sharing strips as on the PMOS tail line.
xmn5a vbtn vbtn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.203 as=0.406 pd=1.69 ps=3.38
xmn5b vbtn vbtn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.203 as=0.203 pd=1.69 ps=1.69
xmn5c vbtn vbtn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.203 as=0.203 pd=1.69 ps=1.69
xmn5d vbtn vbtn vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.203 as=0.406 pd=1.69 ps=3.38
.ends kowhai_bias
