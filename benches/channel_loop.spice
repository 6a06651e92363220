kowhai_opamp loop gain inside the channel, Sallen-Key network in place, swept over the input common mode
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vin src 0 dc 0.35
rs src in 100
.param narrow=0
vnarrow narrow 0 {narrow*vdd}

* CHANNEL
* kowhai_channel as built, with the follower's feedback opened at inn
xamp vdd 0 ibias inp inn out kowhai_opamp
xrc in inp out vdd 0 narrow kowhai_rc
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* LOOP BREAK
* Series injection in front of inn, as in opamp_loop. The network still feeds out back to inp through C1.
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
* Each ac plot is destroyed once its record is written, so a failed ac leaves an empty record.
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
