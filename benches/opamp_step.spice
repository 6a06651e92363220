kowhai_opamp follower step of 1 V into 3 pF, settling to 1 mV
.include $ROOT/spice/opamp.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vin in 0 pwl(0 0.35 20n 0.35 21n 1.35 220n 1.35 221n 0.35 420n 0.35)
rs in inp 100
xamp vdd 0 ibias inp out out kowhai_opamp
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.options reltol=1e-4
.save v(out) v(xamp.xcore.outn1) v(xamp.xcore.outp1)

.control
tran 0.02n 420n 0 0.05n

* SETTLING
* The input crosses 50 % at 20.5 ns and 220.5 ns. Each edge is judged against the mean of its
* last 19 ns, by the last exit from the 1 mV band.
set wr_singlescale
set wr_vecnames
wrdata step_record.txt v(out)
shell python3 $ROOT/scripts/settle.py step_record.txt --signal "v(out)" --edge 20.5e-9 219e-9 --edge 220.5e-9 419e-9 --band 1e-3 --final 19e-9 --name settle_ns

* MILLER NODE EXCURSIONS
meas tran cmp_rest find v(xamp.xcore.outn1) at=19n
meas tran cmn_rest find v(xamp.xcore.outp1) at=19n
let cmp_shift = abs(v(xamp.xcore.outn1) - cmp_rest)
let cmn_shift = abs(v(xamp.xcore.outp1) - cmn_rest)
meas tran cmp_peak max cmp_shift from=19n to=419n
meas tran cmn_peak max cmn_shift from=19n to=419n
let cmp_excursion_mv = cmp_peak*1e3
let cmn_excursion_mv = cmn_peak*1e3

print cmp_excursion_mv cmn_excursion_mv
.endc
.end
