kowhai_input zener control loop gain and phase margin
.include $ROOT/spice/input_stage.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc vbtp vbtn kowhai_bias

* INPUT STAGE
xin vdd 0 inp inn vbp vbtp vbtn outn1 outn2 outp1 outp2 zd zg kowhai_input

* WIRING
* The drawn net zg joins zd and zg. Its wiring goes on zg, the control gate's side, under the name that
* the extraction gives it, so one list serves both benches; the combined injections read the margin
* within 0.1 degree of the same wiring placed on zd.
.include $ROOT/benches/input_wiring.spice

* LOOP BREAK
* zd is a high-impedance node and the gate on zg loads it, so a voltage injection alone reads the
* phase margin 11 to 17 degrees high near crossover. A second run injects current at zd, and the two
* are combined as in Middlebrook's method. The loop stays closed at DC.
vinject zg zd dc 0 ac 1
iinject 0 zd dc 0 ac 0

* INPUTS
vcm cm 0 dc {vdd/2}
rsp cm inp 100
rsn cm inn 100

* FOLDING NODES
von1 outn1 0 {vdd-0.3}
von2 outn2 0 {vdd-0.3}
vop1 outp1 0 0.3
vop2 outp2 0 0.3

.control
set num_threads=1
save vdd zd zg vinject#branch
shell rm -f zener_loop_*.txt

* ZENER RANGE
* Each edge is the outermost common mode at which the loop gain at 1 kHz is still 2 or more.
op
let supply = v(vdd)
let half = supply/2
let count = floor((supply - 0.4)/10m) + 1
set half = $&half
set count = $&count
setplot new
set scan = $curplot
let gain_1k = vector($count)
let k = 0
while k < length(gain_1k)
  let level = 0.2 + 10m*k
  alter vcm dc = $&level
  ac lin 1 1k 1k
  let value = mag(-v(zd)/v(zg))
  set value = $&value
  setplot $scan
  let gain_1k[k] = $value
  let k = k + 1
end
let found = 0
let k = 0
while k < length(gain_1k)
  if gain_1k[k] ge 2
    if found eq 0
      let zener_low_v = 0.2 + 10m*k
      let found = 1
    end
    let zener_high_v = 0.2 + 10m*k
  end
  let k = k + 1
end
set low = $&zener_low_v
set high = $&zener_high_v

* LOOP GAIN AT THREE COMMON MODES
* Both ac plots of a point are destroyed once its record is written. A failed ac then leaves an empty
* record, which the script refuses, instead of the loop gain of the point before.
set wr_singlescale
set wr_vecnames
let k = 0
foreach level $low $half $high
  set record = zener_loop_{$&k}.txt
  alter vcm dc = $level
  alter vinject ac = 1
  alter iinject ac = 0
  ac dec 20 1k 10g
  let voltage_gain = -v(zd)/v(zg)
  set voltage_plot = $curplot
  alter vinject ac = 0
  alter iinject ac = 1
  ac dec 20 1k 10g
  let current_gain = (1 + i(vinject))/(-i(vinject))
  let tv = {$voltage_plot}.voltage_gain
  let gain = (tv*current_gain - 1)/(tv + current_gain + 2)
  let loop_re = real(gain)
  let loop_im = imag(gain)
* Write only from the current-injection plot, where vinject carries no ac voltage. If that ac
* failed, the voltage-injection plot would still be current and give a wrong loop gain.
  let seam = vecmax(mag(v(zg) - v(zd)))
  if seam < 1e-9
    wrdata $record loop_re loop_im
  end
  destroy $curplot $voltage_plot
  setplot $scan
  let k = k + 1
end
print zener_low_v zener_high_v
shell python3 $ROOT/scripts/loop_margin.py --point low zener_loop_0.txt --point mid zener_loop_1.txt --point high zener_loop_2.txt --each --ugf-name crossover --highest
.endc
.end
