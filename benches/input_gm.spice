kowhai_input gm and input capacitance against common mode
.include $ROOT/spice/input_stage.spice
.include $ROOT/spice/rc_network.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc vbtp vbtn kowhai_bias

* INPUT STAGE
* Zener loop closed as in kowhai_core
xin vdd 0 inp inn vbp vbtp vbtn outn1 outn2 outp1 outp2 zg zg kowhai_input

* WIRING
.include $ROOT/benches/input_wiring.spice

* INPUTS
vcm cm 0 dc {vdd/2} ac 0
vdp sp cm dc 0 ac 1
vdn sn cm dc 0 ac 1
rsp sp inp 100
rsn sn inn 100

* NETWORK
* kowhai_rc in the normal mode as the channel places it, out on inn. Its ports all follow the
* common mode, so its own capacitance to vss joins the input capacitance read below.
vnarrow narrow 0 0
xrc sp inp inn vdd 0 narrow kowhai_rc

* FOLDING NODES
* Held at 0.3 V and vdd - 0.3 V, not the summing circuit's own levels
von1 outn1 0 {vdd-0.3}
von2 outn2 0 {vdd-0.3}
vop1 outp1 0 0.3
vop2 outp2 0 0.3

.control
set num_threads=1
save vdd xin.ntail xin.ptail @m.xin.xmtn.msky130_fd_pr__nfet_01v8[vdsat] @m.xin.xmtp.msky130_fd_pr__pfet_01v8[vdsat] vdp#branch von1#branch von2#branch vop1#branch vop2#branch

* OPERATING POINT AT VDD/2
op
let supply = v(vdd)
let half = supply/2
let high = supply - 0.2
let top = high + 1m
set half = $&half
set high = $&high
set top = $&top
let tailn_margin_v = v(xin.ntail) - @m.xin.xmtn.msky130_fd_pr__nfet_01v8[vdsat]
let tailp_margin_v = supply - v(xin.ptail) - abs(@m.xin.xmtp.msky130_fd_pr__pfet_01v8[vdsat])
let in_pair_ua = -(i(von1) + i(von2))*1e6
let ip_pair_ua = (i(vop1) + i(vop2))*1e6
print tailn_margin_v tailp_margin_v in_pair_ua ip_pair_ua

* GM SWEEP
* Two sweeps at +-0.5 mV differential; the difference removes the offset.
alter vdp dc = 0.5m
alter vdn dc = -0.5m
dc vcm 0.2 $top 0.025
let idiff = -i(von1) + i(von2) - i(vop1) + i(vop2)
set first = $curplot
alter vdp dc = -0.5m
alter vdn dc = 0.5m
dc vcm 0.2 $top 0.025
let idiff = -i(von1) + i(von2) - i(vop1) + i(vop2)
let gm = ({$first}.idiff - idiff)/2m
set wr_singlescale
set wr_vecnames
wrdata gm_record.txt gm
shell python3 $ROOT/scripts/gm_profile.py gm_record.txt --gm gm --mid $half --low 0.2 --high $high

* INPUT CAPACITANCE
* Common-mode ac on both inputs, so inn follows inp as in a follower.
alter vdp dc = 0
alter vdn dc = 0
let points = length(gm)
set points = $&points
setplot new
set store = $curplot
let cin = vector($points)
let k = 0
while k < length(cin)
  let vnow = 0.2 + 0.025*k
  alter vcm dc = $&vnow
  ac lin 1 100k 100k
  let value = -imag(i(vdp))/(2*pi*100k)
  set value = $&value
  setplot $store
  let cin[k] = $value
  let k = k + 1
end
let cin_ff = cin*1e15
let cin_pp_ff = vecmax(cin_ff) - vecmin(cin_ff)
let cin_max_ff = vecmax(cin_ff)
print cin_pp_ff cin_max_ff
.endc
.end
