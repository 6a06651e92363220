* kowhai channel: harmonic distortion of a 0.5 MHz 1.2 Vpp tone in narrow mode
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vsig src 0 dc {vdd/2} sin({vdd/2} 0.6 0.5meg 0 0 0)
rs src vin 100
vnarrow narrow 0 {vdd}
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* Tight tolerances keep the integration error near -100 dBc.
.options reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear

.control
save vout
tran 0.5n 11.01u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata thd_record.txt v(vout)
shell python3 $ROOT/scripts/chan_tones.py thd thd_record.txt --fundamental 0.5e6 --start 3e-6 --periods 4
.endc
.end
