* THD reference: linear Sallen-Key with an ideal follower, a cubic copy of the source,
* and an RC whose conductance bends with voltage
vsig src 0 dc 0.85 sin(0.85 0.6 1meg 0 0 0)
rs src in 100
r1 in mid 2.9k
r2 mid inp 2.9k
c1 mid vout 16p
c2 inp 0 8p
efollow vout 0 inp 0 1
cload vout 0 3p
bcubic cubic 0 v=0.85 + (v(src)-0.85) + 0.01*(v(src)-0.85)*(v(src)-0.85)*(v(src)-0.85)
rcubic cubic 0 1k
rbend src bent 3k
bbend bent 0 i=(v(bent)-0.85)/6k*(1+0.8*(v(bent)-0.85))
cbend bent 0 8p

* BENCH SETTINGS
@OPTIONS@

.control
save vout src cubic bent
@TRAN@
set wr_singlescale
set wr_vecnames
wrdata @RECORD@ v(vout) v(src) v(cubic) v(bent)
.endc
.end
