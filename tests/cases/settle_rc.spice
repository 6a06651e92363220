* Settling reference: two RC low-passes driven by a 1 V step up and back down with 1 ns edges
vstep src 0 pwl(0 0.35 20n 0.35 21n 1.35 220n 1.35 221n 0.35 420n 0.35)
rslow src slow 1k
cslow slow 0 5p
rfast src fast 1k
cfast fast 0 2p

* The band is 0.1 % of the step, so reltol is tightened.
.options reltol=1e-5

.control
set num_threads=1
set numdgt=10
save src slow fast
tran 0.02n 420n 0 0.05n

* RECORD
set wr_singlescale
set wr_vecnames
wrdata @RECORD@ v(slow) v(fast) v(src)
.endc
.end
