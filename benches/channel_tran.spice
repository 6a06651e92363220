* kowhai channel: power-up, then a 1 MHz and a 20 MHz tone
.include $ROOT/spice/channel.spice

* POWER-UP
vdd vdd 0 pwl 0 0 1u {vdd}
ib vdd ibias pwl 0 0 1u 10u

* INPUT
* The level ramps with the supply. Both tones start at 6 us, after the 5 us start-up window.
vlevel src tone1 pwl 0 0 1u {vdd/2}
vtone1 tone1 tone2 sin(0 0.15 1meg 6u)
vtone2 tone2 0 sin(0 0.15 20meg 6u)
rs src vin 100
.param narrow=0
vnarrow narrow 0 pwl 0 0 1u {narrow*vdd}
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
save vdd vout src
tran 0.5n 9.01u 0 0.5n uic

* START-UP
meas tran supply_final find v(vdd) at=5.9u
let supply_90 = 0.9*supply_final
meas tran supply_90_time when v(vdd)=supply_90 rise=1
meas tran input_level find v(src) at=5.9u
let error = abs(v(vout)-input_level)
meas tran error_final max error from=5.5u to=5.99u
meas tran settle_time when error=0.01 fall=last from=0.9u to=5.99u
if error_final < 0.01
  let startup_us = (settle_time-supply_90_time)*1e6
  print startup_us
else
  echo "startup: vout is not within 10 mV of its input level by 6 us"
end

* TONES
set wr_singlescale
set wr_vecnames
wrdata tone_record.txt v(src) v(vout)
shell python3 $ROOT/scripts/chan_tones.py tones tone_record.txt --start 7e-6 --periods 2
.endc
.end
