kowhai sar_kick: channel at 1.35 V loads a sampling capacitor precharged to 0.35 V
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u

* INPUT
vsrc src 0 1.35
rs src vin 100

* CHANNEL
xdut vdd 0 ibias vin out kowhai_channel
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

.control
save v(out) v(samp)
tran 0.05n 2.6u 1.5u
* SETTLING
.endc
.end
