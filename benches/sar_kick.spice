kowhai sar_kick: channel at 1.35 V loads a sampling capacitor precharged to 0.35 V
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* INPUT
vsrc src 0 1.35
rs src vin 100

* CHANNEL
vnarrow narrow 0 0
xdut vdd 0 ibias vin out narrow kowhai_channel
cwire out 0 20f

* SAR SAMPLING CAPACITOR
* precharged through its reset switch, then sampled through a transmission gate
vpre pre 0 0.35
vrst rst 0 pulse({vdd} 0 1.9u 0.2n 0.2n 1 2)
vrstb rstb 0 pulse(0 {vdd} 1.9u 0.2n 0.2n 1 2)
vsmp smp 0 pulse(0 {vdd} 2u 0.2n 0.2n 1 2)
vsmpb smpb 0 pulse({vdd} 0 2u 0.2n 0.2n 1 2)
xrn pre rst samp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrp pre rstb samp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn out smp samp 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsp out smpb samp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcs samp 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* The 1 mV band is 0.07 % of vout, so the default reltol is too loose.
.options reltol=1e-4

.control
save v(out) v(samp) v(xdut.inp)
tran 0.05n 2.6u 1.5u

* DIP
meas tran out_rest find v(out) at=1.99u
meas tran out_low min v(out) from=2u to=2.6u
meas tran inp_rest find v(xdut.inp) at=1.99u
meas tran inp_high max v(xdut.inp) from=2u to=2.6u
meas tran inp_low min v(xdut.inp) from=2u to=2.6u
let dip_mv = (out_rest - out_low)*1e3
let inp_kick_mv = (inp_high - inp_rest)*1e3
if inp_rest - inp_low > inp_high - inp_rest
  let inp_kick_mv = (inp_rest - inp_low)*1e3
end
print dip_mv inp_kick_mv

* SETTLING
* The sample gate crosses 50 % at 2.0001 us. settle_ns_1 is vout, settle_ns_2 the sampled node.
* The follower error (vout - inp) and inp alone show whether the op-amp or the network sets the tail.
let follower = v(out) - v(xdut.inp)
set wr_singlescale
set wr_vecnames
wrdata kick_record.txt v(out) v(samp) v(xdut.inp) follower
shell python3 $ROOT/scripts/settle.py kick_record.txt --signal "v(out)" --signal "v(samp)" --edge 2.0001e-6 2.6e-6 --band 1e-3 --final 10e-9 --name settle_ns
shell python3 $ROOT/scripts/settle.py kick_record.txt --signal follower --edge 2.0001e-6 2.6e-6 --band 1e-3 --final 10e-9 --name follower_settle_ns
shell python3 $ROOT/scripts/settle.py kick_record.txt --signal "v(xdut.inp)" --edge 2.0001e-6 2.6e-6 --band 1e-3 --final 10e-9 --name network_settle_ns
.endc
.end
