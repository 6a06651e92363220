kowhai offset: follower at three input common modes, one mismatch sample a run
.include $ROOT/spice/opamp.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* INPUT
vcm src 0 dc 0.2
rs src inp 100

* FOLLOWER
xamp vdd 0 ibias inp out out kowhai_opamp
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
save vdd inp out
* Each op makes a new plot, so the results are carried in variables.
op
let vos = 1000*(v(out)-v(inp))
set vos_low = $&vos
let mid = v(vdd)/2
let high = v(vdd)-0.2
set mid = $&mid
set high = $&high
alter vcm dc = $mid
op
let vos = 1000*(v(out)-v(inp))
set vos_mid = $&vos
alter vcm dc = $high
op
let vos = 1000*(v(out)-v(inp))
set vos_high = $&vos
let vos_low_mv = $vos_low
let vos_mid_mv = $vos_mid
let vos_high_mv = $vos_high
print vos_low_mv vos_mid_mv vos_high_mv
.endc
.end
