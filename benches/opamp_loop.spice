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
set num_threads=1
shell rm -f loop_*.txt
op
let supply = v(vdd)
setplot const
let vcm = 0.35
let vcm_stop = op1.supply - 0.35 + 1e-3
let k = 0
set points = ( )
set wr_singlescale
set wr_vecnames

* SWEEP
* Each ac plot is destroyed once its record is written. A failed ac then leaves an empty record,
* which the script refuses, instead of the loop gain of the point before.
while vcm < vcm_stop
  alter vin dc = $&vcm
  ac dec 40 10 2e9
  let gain = -v(out)/v(inn)
  let loop_re = real(gain)
  let loop_im = imag(gain)
  wrdata loop_{$&k}.txt loop_re loop_im
  set points = ( $points --point {$&vcm} loop_{$&k}.txt )
  destroy $curplot
  let const.vcm = vcm + 0.05
  let const.k = k + 1
end

* WORST POINTS
shell python3 $ROOT/scripts/loop_margin.py $points --at vcm_v
.endc
.end
