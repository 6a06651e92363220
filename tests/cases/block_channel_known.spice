* Ideal channel of known response: an RC low-pass whose resistor follows vdd, then a cubic output
.subckt kowhai_channel vdd vss ibias vin vout narrow
rin ibias vss 10k
r1 vin n {1000*vdd}
c1 n vss 10p
bout vout vss v = v(n,vss) + 0.01*(v(n,vss)-{vdd/2})*(v(n,vss)-{vdd/2})*(v(n,vss)-{vdd/2})
.ends kowhai_channel
