* Sallen-Key network of known ideal elements, with a load on the inner node
.subckt kowhai_rc in inp out vdd vss narrow
r1 in mid 3100
r2 mid inp 2700
c1 mid out 16.07p
c2 inp vss 8.05p
cmid mid vss 0.5p
.ends kowhai_rc
