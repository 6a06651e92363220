* Behavioural follower of known loop, input capacitance, offset and limits, as a core and its bias

.subckt kowhai_core vdd vss inp inn out vbp vbpc vbn vbnc vbtp vbtn
.param twopi=6.283185307179586 cx=1p gm={twopi*60e6*cx} cy=1p gp={twopi*120e6*cy}

* INPUT
cin inp vss 150f
cgs inp inn 20f

* FIRST STAGE
* wu is gm/cx at 0.9 V and rises 30 % per volt of input. The current limits set 50 V/us rising and
* 30 V/us falling, and the leak a DC gain of 1e6.
bfirst vss x i = max(min({gm}*(1+0.3*(v(inp,vss)-0.9))*(v(inp,vss)+2.5m+2m*(v(inp,vss)-0.9)-v(inn,vss)), 50u), -30u)
cx x vss {cx}
rleak x vss {1e6/gm}

* SECOND POLE AND OUTPUT
gsecond vss y x y {gp}
cy y vss {cy}
* 2 ohm of output resistance, a pole near 26 GHz with the 3 pF load, give the follower a closed-loop
* output impedance that rises with frequency
bout drive vss v = max(min(v(y,vss), v(vdd,vss)-0.08), 0.05)
rout drive out 2
.ends kowhai_core

.subckt kowhai_bias vdd vss ibias vbp vbpc vbn vbnc vbtp vbtn
rin ibias vss 10k
rbp vbp vss 1meg
rbpc vbpc vss 1meg
rbn vbn vss 1meg
rbnc vbnc vss 1meg
rbtp vbtp vss 1meg
rbtn vbtn vss 1meg
.ends kowhai_bias
