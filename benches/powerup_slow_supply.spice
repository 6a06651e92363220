* kowhai channel: power-up on a 100 us supply ramp, bias current ramping with it
.include $ROOT/spice/channel.spice

* POWER-UP
vdd vdd 0 pwl 0 0 100u {vdd}
ib vdd bias pwl 0 0 100u 10u
vbias bias ibias 0

* INPUT
vlevel src 0 pwl 0 0 100u {vdd/2}
rs src vin 100
vnarrow narrow 0 0
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
save vdd vout src i(vbias)
tran 10n 106u 0 50n uic

* EVENTS
meas tran supply_final find v(vdd) at=105.9u
let supply_90 = 0.9*supply_final
meas tran supply_90_time when v(vdd)=supply_90 rise=1
meas tran bias_90_time when i(vbias)=9u rise=1
let later = supply_90_time
if bias_90_time > supply_90_time
  let later = bias_90_time
end

* START-UP
* The input is still ramping at the 90 % point, so the error is taken against the input as it is at
* each instant. An output that already follows the input by then has a start-up time of 0.
let error = abs(v(vout)-v(src))
meas tran error_final max error from=105.5u to=106u
meas tran settle_time when error=0.01 fall=last from=1u to=106u
if error_final < 0.01
  let startup_us = (settle_time-later)*1e6
  if startup_us < 0
    let startup_us = 0
  end
  print startup_us
else
  echo "startup: vout is not within 10 mV of its input level by 106 us"
end
.endc
.end
