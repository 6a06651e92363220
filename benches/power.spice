* kowhai channel: idle supply power
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vsig src 0 {vdd/2}
rs src vin 100
vnarrow narrow 0 0
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
save vdd vout i(vdd)
tran 1n 3u
meas tran supply_current avg i(vdd) from=2u to=3u
meas tran supply_voltage avg v(vdd) from=2u to=3u
let supply_ua = -supply_current*1e6
let power_mw = -supply_current*supply_voltage*1e3
print supply_ua
print power_mw
.endc
.end
