kowhai_core loop gain as a follower into 3 pF at mid-supply, bias from its own block
.include $ROOT/spice/bias.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vin in 0 dc {vdd/2}
rs in inp 100
xbias vdd 0 ibias vbp vbpc vbn vbnc vbtp vbtn kowhai_bias
xcore vdd 0 inp inn out vbp vbpc vbn vbnc vbtp vbtn kowhai_core
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* LOOP BREAK
vprobe inn out dc 0 ac 1

.save v(out) v(inn)

.control
set num_threads=1
ac dec 40 10 2e9
let gain = -v(out)/v(inn)
let loop_re = real(gain)
let loop_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata loop_mid.txt loop_re loop_im
shell python3 $ROOT/scripts/loop_margin.py --point mid loop_mid.txt
.endc
.end
