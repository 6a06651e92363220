* gm reference: a transconductor whose gm is a known quadratic in the common mode
vcm cm 0 dc 0.9
vdp sp cm dc 0
vdn sn cm dc 0
bpair 0 out i=0.5m*(1 + 0.3*(v(cm)-0.9)*(v(cm)-0.9) + 0.05*(v(cm)-0.9))*(v(sp)-v(sn))
vout out 0 0

* The product converges only to reltol, so the default leaves gm 0.02 % off its formula.
.options reltol=1e-7

.control
set num_threads=1
set numdgt=10

* DIFFERENTIAL SWEEPS
alter vdp dc = 0.5m
alter vdn dc = -0.5m
dc vcm 0.2 1.601 0.025
set first = $curplot
alter vdp dc = -0.5m
alter vdn dc = 0.5m
dc vcm 0.2 1.601 0.025
let gm = ({$first}.i(vout) - i(vout))/2m
set wr_singlescale
set wr_vecnames
wrdata @RECORD@ gm
.endc
.end
