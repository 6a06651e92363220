* Sallen-Key network of known ideal elements, with loads on mid and out and ideal switched banks
.subckt kowhai_rc in inp out vdd vss narrow
r1 in mid 3100
r2 mid inp 2700
c1 mid out 16.07p
c2 inp vss 8.05p
cmid mid vss 0.5p
cout out vss 0.3p

* BANKS
* Switches as conductances of 80 and 120 ohm when narrow is high, 10 ohm across the idle bank
c1n mid bank1 15.9p
bs1 bank1 out i = v(bank1,out) * (v(narrow,vss) > 0.9 ? 1/80 : 1e-12)
bt1 bank1 mid i = v(bank1,mid) * (v(narrow,vss) > 0.9 ? 1e-12 : 1/10)
c2n inp bank2 8.1p
bs2 bank2 vss i = v(bank2,vss) * (v(narrow,vss) > 0.9 ? 1/120 : 1e-12)
bt2 bank2 inp i = v(bank2,inp) * (v(narrow,vss) > 0.9 ? 1e-12 : 1/10)
.ends kowhai_rc
