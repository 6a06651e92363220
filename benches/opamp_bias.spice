kowhai op-amp from its block files: output stage bias at rest and summing branches during a 1 V step
.include $ROOT/spice/input_stage.spice
.include $ROOT/spice/summing.spice
.include $ROOT/spice/output_stage.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc vbtp vbtn kowhai_bias

* OP-AMP
* The blocks are wired here as kowhai_core wires them, so that the schematic is simulated and its
* devices keep their names; the drawn core renumbers them.
xin vdd 0 inp out vbp vbtp vbtn outn1 outn2 outp1 outp2 zg zg kowhai_input
xsum vdd 0 outn1 outn2 outp1 outp2 vbp vbpc vbn vbnc gp gn outn1 outp1 kowhai_summing
xout vdd 0 vbp gp gn outn1 outp1 out kowhai_output

* FOLLOWER
* vshift holds the input at vdd/2 for the operating point and is set to zero for the step.
vin in0 0 pwl(0 0.35 20n 0.35 21n 1.35 220n 1.35 221n 0.35 420n 0.35)
vshift in in0 dc {vdd/2 - 0.35}
rs in inp 100
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.options reltol=1e-4

.control
set num_threads=1
save vdd out xout.sn xout.sp
save @m.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xout.xmpn.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xout.xmns.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* OUTPUT STAGE AT REST
* The output carries no load current at rest, so the NMOS output device carries the quiescent current.
op
let out_rest_v = v(out)
let iq_out_ua = @m.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let stack_source_margin_v = v(vdd) - v(xout.sn) - abs(@m.xout.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
let stack_sink_margin_v = v(xout.sp) - @m.xout.xmns.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print out_rest_v iq_out_ua stack_source_margin_v stack_sink_margin_v

* STEP
alter vshift dc = 0
save out outn1 outp1
save @m.xsum.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xsum.xmp4.msky130_fd_pr__pfet_01v8[id]
save @m.xsum.xmn3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xsum.xmn4.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.02n 420n 0 0.05n

* SUMMING BRANCHES
let branch_a = @m.xsum.xmp3.msky130_fd_pr__pfet_01v8[id]
let branch_b = @m.xsum.xmp4.msky130_fd_pr__pfet_01v8[id]
let branch_c = @m.xsum.xmn3.msky130_fd_pr__nfet_01v8_lvt[id]
let branch_d = @m.xsum.xmn4.msky130_fd_pr__nfet_01v8_lvt[id]
* The least current is taken from one pointwise minimum of all four, so that a cascode missing
* from the netlist leaves branch_min_ua undefined instead of quietly dropping out of the result.
let branch_ab = (branch_a + branch_b - abs(branch_a - branch_b))/2
let branch_cd = (branch_c + branch_d - abs(branch_c - branch_d))/2
let branch_low = (branch_ab + branch_cd - abs(branch_ab - branch_cd))/2
meas tran branch_min min branch_low from=15n to=419n
let branch_min_ua = 1e6*branch_min

* MILLER NODE EXCURSIONS
meas tran cmp_rest find v(outn1) at=19n
meas tran cmn_rest find v(outp1) at=19n
let cmp_shift = abs(v(outn1) - cmp_rest)
let cmn_shift = abs(v(outp1) - cmn_rest)
meas tran cmp_peak max cmp_shift from=19n to=419n
meas tran cmn_peak max cmn_shift from=19n to=419n
let cmp_excursion_mv = cmp_peak*1e3
let cmn_excursion_mv = cmn_peak*1e3

print branch_min_ua cmp_excursion_mv cmn_excursion_mv
.endc
.end
