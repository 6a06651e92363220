* kowhai_input: complementary lvt pairs with electronic-zener gm control
.subckt kowhai_input vdd vss inp inn vbp vbtp vbtn outn1 outn2 outp1 outp2 zd zg

* TAILS
* Each tail was set from the gm sweep, for the gm of its own pair alone at its end of the range.
* L is short on purpose. The output conductance softens the hand-over between the pairs as a tail
* leaves saturation, which lowers the switched input capacitance and improves THD at every corner.
* 116 uA at vdd/2 (145 uA at the reference Vsd), sets the PMOS-only gm at the low end
xmtp ptail vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=116 l=0.35 ad=16.82 as=21.02 pd=118.3 ps=147.9
* 113 uA at vdd/2, sets the NMOS-only gm at the high end
xmtn ntail vbtn vss vss sky130_fd_pr__nfet_01v8 w=14.2 l=0.35 ad=2.059 as=4.118 pd=14.78 ps=29.56

* PAIRS
* Gate areas are kept small because a pair that turns off switches its gate capacitance onto inp.
* The PMOS pair takes most of the area, since it alone sets the offset at the low end of the range.
* W/L stays at 10 and 60 when the areas change, because the inversion level sets the shape of the gm profile.
* W/L 10, 15.6 um2
xmn1 outn1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=1.25 ad=1.812 as=1.812 pd=13.66 ps=13.66
xmn2 outn2 inn ntail vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=1.25 ad=1.812 as=1.812 pd=13.66 ps=13.66
* W/L 60, 35 um2, low density for headroom at 1.7 V
xmp1 outp1 inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=46 l=0.77 ad=6.67 as=6.67 pd=47.16 ps=47.16
xmp2 outp2 inn ptail ptail sky130_fd_pr__pfet_01v8_lvt w=46 l=0.77 ad=6.67 as=6.67 pd=47.16 ps=47.16

* ZENER REPLICAS
* Twice xmp1 and xmn1, so the zener takes over at a lower NMOS pair current when the pair turns on.
* That removed a 10 % loop-gain peak at each edge of the zener range, which set THD at the slow corner.
* Smaller replicas leave the mid-range gm nearly deaf to the reference.
xmrp rep rep ptail ptail sky130_fd_pr__pfet_01v8_lvt w=92 l=0.77 ad=13.34 as=20.01 pd=94.32 ps=141.5
xmrn rep rep ntail vss sky130_fd_pr__nfet_01v8_lvt w=25 l=1.25 ad=3.625 as=5.437 pd=27.32 ps=40.98

* MIRROR AND REFERENCE
* The quarter-size mirror regulates the replicas at about 35 uA and returns only its reference into ntail.
xmm zd rep ntail vss sky130_fd_pr__nfet_01v8_lvt w=6.25 l=1.25 ad=1.812 as=1.812 pd=13.66 ps=13.66
* 8.6 uA sets the mid-range gm, trimmed for THD at 1.7 V over the three corners
xmref zd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.6 l=1 ad=2.494 as=2.494 pd=17.78 ps=17.78

* CONTROL
* about 36 uA shunt at mid-rail at tt
xmc ntail zg ptail ptail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 18 fF. The drawn zg wiring and the control gate carry most of zd, and the loop keeps 89 degrees
* at a 34 to 36 MHz crossover. The 0.13 pF first fitted let zg lag the input by about 50 ns at each
* re-entry into the zener range, which cost 2.5 to 3 dB of THD on the extracted core.
xcz zd vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* CLAMP
* While the zener is off, zd is held one Vsg above the replica gate so that the control gate stays near
* its turn-on level. Without it zd rises to vdd at the low end of the range, which slows re-entry.
xmk vss rep zd zd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends kowhai_input
