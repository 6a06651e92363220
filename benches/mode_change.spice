* kowhai channel: recovery of vout after narrow changes each way
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vsig src 0 {vdd/2}
rs src vin 100

* MODE
* Narrow from 2 us and normal again from 6 us, 5 ns edges
vnarrow narrow 0 pwl 0 0 2u 0 2.005u {vdd} 6u {vdd} 6.005u 0
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* The 1 mV band is 0.1 % of vout, so the default reltol is too loose.
.options reltol=1e-4

.control
save vout xch.inp
tran 1n 10u 0 2n
meas tran vout_rest find v(vout) at=1.99u
meas tran vout_dip min v(vout) from=2u to=3u
let dip_mv = (vout_rest - vout_dip)*1e3
let kick = abs(v(xch.inp) - vout_rest)
meas tran normal_kick max kick from=6u to=6.5u
let normal_kick_mv = normal_kick*1e3
print dip_mv normal_kick_mv

* RECOVERY
* From each edge's 50 % point; the final level is the mean of the last 200 ns before the next edge.
set wr_singlescale
set wr_vecnames
wrdata mode_record.txt v(vout)
shell python3 $ROOT/scripts/settle.py mode_record.txt --signal "v(vout)" --edge 2.0025e-6 6e-6 --edge 6.0025e-6 10e-6 --band 1e-3 --final 200e-9 --name mode_change_ns
.endc
.end
