kowhai_opamp loop gain as a follower into 3 pF, swept over the input common mode
.include $ROOT/spice/opamp.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vin in 0 dc 0.35
rs in inp 100
xamp vdd 0 ibias inp inn out kowhai_opamp
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* LOOP BREAK
* Series injection in front of inn. A 1 MH break inductor gave a near-singular ac matrix and
* a false crossing near 1 MHz between 1.1 and 1.2 V; inn is a gate, so the series source is exact.
vprobe inn out dc 0 ac 1

.save v(out) v(inn) v(vdd)

.control
op
let supply = v(vdd)
setplot const
let vcm = 0.35
let vcm_stop = op1.supply - 0.35 + 1e-3
let ugf_low = 1e6
let ugf_low_vcm = 0
let pm_low = 1e6
let pm_low_vcm = 0
let missed = 0

* SWEEP
while vcm < vcm_stop
  alter vin dc = $&vcm
  ac dec 40 10 2e9
  let gain = -v(out)/v(inn)
  let mag = db(gain)
  let phase = 180 + 180/pi*cph(gain)
* A failed meas keeps the value that it had before, so both start out of range here.
  let ugf_point = -1
  let pm_point = -1e6
  meas ac ugf_point when mag=0
  meas ac pm_point find phase when mag=0
  echo "vcm $&vcm ugf_hz $&ugf_point pm $&pm_point"
  if ugf_point < 0
    let const.missed = const.missed + 1
  end
  if pm_point < -1e5
    let const.missed = const.missed + 1
  end
  if ugf_point/1e6 < ugf_low
    let const.ugf_low = ugf_point/1e6
    let const.ugf_low_vcm = vcm
  end
  if pm_point < pm_low
    let const.pm_low = pm_point
    let const.pm_low_vcm = vcm
  end
  let const.vcm = vcm + 0.05
end

* WORST POINTS
* No figure is printed when a crossing was missed, so the run fails.
if missed > 0
  echo "unity-gain crossing not found at $&missed points"
else
  let ugf_mhz = ugf_low
  let ugf_vcm_v = ugf_low_vcm
  let pm_deg = pm_low
  let pm_vcm_v = pm_low_vcm
  print ugf_mhz ugf_vcm_v pm_deg pm_vcm_v
end
.endc
.end
