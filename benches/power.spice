* kowhai channel: idle supply power
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vsig src 0 {vdd/2}
rs src vin 100
xch vdd 0 ibias vin vout kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
save vdd vout i(vdd) xch.xamp.xcore.xout.sn xch.xamp.xcore.xout.sp
save @m.xch.xamp.xcore.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xch.xamp.xcore.xout.xmpn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xch.xamp.xcore.xout.xmns.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 1n 3u
meas tran supply_current avg i(vdd) from=2u to=3u
meas tran supply_voltage avg v(vdd) from=2u to=3u
let supply_ua = -supply_current*1e6
let power_mw = -supply_current*supply_voltage*1e3
print supply_ua
print power_mw

* OUTPUT STAGE BIAS
* The output carries no load current at rest, so the NMOS output device carries the quiescent current.
let output_current = @m.xch.xamp.xcore.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
let source_margin = v(vdd) - v(xch.xamp.xcore.xout.sn) - abs(@m.xch.xamp.xcore.xout.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
let sink_margin = v(xch.xamp.xcore.xout.sp) - @m.xch.xamp.xcore.xout.xmns.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran output_idle avg output_current from=2u to=3u
meas tran stack_source_margin_v min source_margin from=2u to=3u
meas tran stack_sink_margin_v min sink_margin from=2u to=3u
let iq_out_ua = output_idle*1e6
print iq_out_ua
.endc
.end
