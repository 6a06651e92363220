* kowhai_rc in its channel: -3 dB frequency with the op-amp from its own schematics
.include $ROOT/spice/channel.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/core.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vsig src 0 dc {vdd/2} ac 1
rs src vin 100
.param narrow=0
vnarrow narrow 0 {narrow*vdd}
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
set num_threads=1
save vout vdd narrow
op
let narrow_mode = v(narrow) gt v(vdd)/2
set narrow_mode = $&narrow_mode
ac dec 200 1k 100meg
let gain_db = db(v(vout))
meas ac gain_low_db find gain_db at=1k
let level_db = gain_low_db - 3.0103
meas ac f3db when gain_db=level_db fall=1
let f3db_mhz = f3db/1e6
print f3db_mhz

* MARGINS
* The window is 3.75 to 6.25 MHz, and half that in narrow mode.
let window_low = 3.75/(1 + $narrow_mode)
let window_high = 6.25/(1 + $narrow_mode)
let f3db_low_margin_pct = (f3db_mhz/window_low - 1)*100
let f3db_high_margin_pct = (1 - f3db_mhz/window_high)*100
print f3db_low_margin_pct f3db_high_margin_pct
.endc
.end
