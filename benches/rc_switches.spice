kowhai_rc switch resistance and junction slope on inp over the swing
.include $ROOT/spice/rc_network.spice

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vnarrow narrow 0 {vdd}

* PORTS
* All ports and mid sit at one level, as in the passband, so that each node's own capacitance
* is read alone.
vlevel level 0 dc {vdd/2}
vin in level 0
vinp inp level dc 0 ac 1
vout out level 0
vmid xrc.mid level dc 0 ac 0
xrc in inp out vdd 0 narrow kowhai_rc

* PROBE CURRENTS
* 1 uA through each switch to its driven side; the bank plates are open at DC.
itest1 0 xrc.bank1 1u
itest2 0 xrc.bank2 1u

.control
set num_threads=1
set numdgt=12
save level out i(vinp) i(vmid) xrc.bank1 xrc.bank2

* SWITCHES IN NARROW MODE
* S1 over the output swing, S2 with its bank at vss
dc vlevel 0.25 1.45 0.025
let s1 = (v(xrc.bank1) - v(out))/1u
let s2 = v(xrc.bank2)/1u
let s1_ohm = vecmax(s1)
let s1_worst_v = vecmax(v(level)*(s1 ge s1_ohm))
let s2_ohm = vecmax(s2)
set s1_ohm = $&s1_ohm
set s1_worst_v = $&s1_worst_v
set s2_ohm = $&s2_ohm

* BANKS IN PLACE
* In the normal mode each bank sits at its own node. Otherwise the probe currents above went
* into a node of their own, and the figures are withheld.
alter vnarrow dc = 0
alter itest1 dc = 0
alter itest2 dc = 0
op
let bank_error_mv = (abs(v(xrc.bank1) - v(level)) + abs(v(xrc.bank2) - v(level)))*1e3
if bank_error_mv < 1
  echo "s1_ohm = $s1_ohm"
  echo "s1_worst_v = $s1_worst_v"
  echo "s2_ohm = $s2_ohm"
else
  echo "rc_switches: bank1 and bank2 are not at mid and inp in the normal mode"
end

* JUNCTIONS IN NORMAL MODE
* Capacitance into inp and into mid at 100 kHz against level. A variable keeps six digits, so
* each point is taken against the first before it is stored.
alter vlevel dc = 0.25
ac lin 1 100k 100k
let inp_value = -imag(i(vinp))/(2*pi*100k)*1e15
set inp_first = $&inp_value
alter vinp acmag = 0
alter vmid acmag = 1
ac lin 1 100k 100k
let mid_value = -imag(i(vmid))/(2*pi*100k)*1e15
set mid_first = $&mid_value
setplot new
set store = $curplot
let cinp = vector(49)
let cmid = vector(49)
let k = 0
while k < 49
  let now = 0.25 + 0.025*k
  alter vlevel dc = $&now
  alter vinp acmag = 1
  alter vmid acmag = 0
  ac lin 1 100k 100k
  let change = -imag(i(vinp))/(2*pi*100k)*1e15 - $inp_first
  set inp_change = $&change
  alter vinp acmag = 0
  alter vmid acmag = 1
  ac lin 1 100k 100k
  let change = -imag(i(vmid))/(2*pi*100k)*1e15 - $mid_first
  set mid_change = $&change
  setplot $store
  let cinp[k] = $inp_change
  let cmid[k] = $mid_change
  let k = k + 1
end
let inp_slope = abs(cinp[1,48] - cinp[0,47])/0.025
let mid_slope = abs(cmid[1,48] - cmid[0,47])/0.025
let inp_slope_ff_v = vecmax(inp_slope)
let inp_span_ff = vecmax(cinp) - vecmin(cinp)
let mid_slope_ff_v = vecmax(mid_slope)
let mid_span_ff = vecmax(cmid) - vecmin(cmid)
print inp_slope_ff_v inp_span_ff mid_slope_ff_v mid_span_ff
print cinp cmid
.endc
.end
