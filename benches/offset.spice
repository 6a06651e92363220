kowhai offset: follower at three input common modes, one mismatch sample a run
.include $ROOT/spice/opamp.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* INPUT
* sel picks the common mode: 0 low edge, 1 mid-supply, 2 high edge
.param sel=0
bcm src 0 v = {sel} < 0.5 ? 0.2 : ({sel} < 1.5 ? v(vdd)/2 : v(vdd)-0.2)
rs src inp 100

* FOLLOWER
xamp vdd 0 ibias inp out out kowhai_opamp
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
save v(inp) v(out)
op
let vos_low_mv = 1000*(v(out)-v(inp))
alterparam sel=1
reset
op
let vos_mid_mv = 1000*(v(out)-v(inp))
alterparam sel=2
reset
op
let vos_high_mv = 1000*(v(out)-v(inp))
print vos_low_mv vos_mid_mv vos_high_mv
.endc
.end
