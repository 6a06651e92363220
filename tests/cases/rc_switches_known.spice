* Network of known elements: S1 a resistance that moves with out, S2 a fixed one, T1 and T2 1 kohm,
* each on in its own mode, and a junction of known capacitance on inp and on mid
.param s1_base=60 s1_slope=40 inp_cj=10f mid_cj=100f
.subckt kowhai_rc in inp out vdd vss narrow
r1 in mid 2900
r2 mid inp 2900
c1 mid out 16p
c2 inp vss 8p
c1n mid bank1 16p
c2n inp bank2 8p
bs1 bank1 out i = v(narrow) > 0.9 ? v(bank1,out)/(s1_base + s1_slope*v(out)) : 1e-15*v(bank1,out)
bt1 bank1 mid i = v(narrow) > 0.9 ? 1e-15*v(bank1,mid) : 1e-3*v(bank1,mid)
bs2 bank2 vss i = v(narrow) > 0.9 ? v(bank2,vss)/110 : 1e-15*v(bank2,vss)
bt2 bank2 inp i = v(narrow) > 0.9 ? 1e-15*v(bank2,inp) : 1e-3*v(bank2,inp)
dinp vss inp junction_inp
dmid vss mid junction_mid
.model junction_inp d cjo={inp_cj} vj=0.7 m=0.5 is=1e-20
.model junction_mid d cjo={mid_cj} vj=0.7 m=0.5 is=1e-20
.ends kowhai_rc
