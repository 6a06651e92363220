kowhai_bias line currents, each line into a replica of the device it feeds at 10 uA density

vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias vbp vbpc vbn vbnc vbtp vbtn kowhai_bias

* REPLICAS
* Each replica is the line's own density from the table in the bias schematic. Its drain sits at a
* round level near the one its device sees in the op-amp at rest (opamp_bias at tt, schematic).
* vbp: the floating source bias xmps, drain snf 0.51 V below vdd
xpbp dbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmbp dbp 0 {vdd - 0.5}

* vbpc: a cascode on a vbp source, drain as gp at 0.55 V below vdd
xpsrc sbpc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpbpc dbpc vbpc sbpc vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmbpc dbpc 0 {vdd - 0.55}

* vbn: the floating source sink xmnp, drain spf at 0.59 V
xnbn dbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmbn dbn 0 0.6

* vbnc: a third of the line's own lvt diode over three of its 15 kohm strips, because the mirror
* under a bottom cascode sets its current. The drain is held as gn at 0.67 V.
xnbnc dbnc vbnc sbnc 0 sky130_fd_pr__nfet_01v8_lvt w=7.067 l=0.35 ad=2.049 as=2.049 pd=14.71 ps=14.71
xrbnc1 sbnc rbnc1 0 sky130_fd_pr__res_high_po w=1 l=45
xrbnc2 rbnc1 rbnc2 0 sky130_fd_pr__res_high_po w=1 l=45
xrbnc3 rbnc2 0 0 sky130_fd_pr__res_high_po w=1 l=45
vmbnc dbnc 0 0.7

* vbtn: the NMOS input tail, drain ntail at 0.29 V
xnbtn dbtn vbtn 0 0 sky130_fd_pr__nfet_01v8 w=1.4 l=0.35 ad=0.406 as=0.406 pd=3.38 ps=3.38
vmbtn dbtn 0 0.3

* vbtp: the PMOS input tail, drain ptail 0.36 V below vdd
xpbtp dbtp vbtp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmbtp dbtp 0 {vdd - 0.35}

.save vmbp#branch vmbpc#branch vmbn#branch vmbnc#branch vmbtn#branch vmbtp#branch vdd sbpc

.control
set num_threads=1
op
let vbp_ua = 1e6*i(vmbp)
let vbpc_ua = 1e6*i(vmbpc)
let vbn_ua = -1e6*i(vmbn)
let vbnc_ua = -1e6*i(vmbnc)
let vbtn_ua = -1e6*i(vmbtn)
let vbtp_ua = 1e6*i(vmbtp)
let vbpc_source_vsd_v = v(vdd) - v(sbpc)

* WORST LINE
let e1 = abs(vbp_ua - 10)
let e2 = abs(vbpc_ua - 10)
let e3 = abs(vbn_ua - 10)
let e4 = abs(vbnc_ua - 10)
let e5 = abs(vbtn_ua - 10)
let e6 = abs(vbtp_ua - 10)
let e12 = (e1 + e2 + abs(e1 - e2))/2
let e34 = (e3 + e4 + abs(e3 - e4))/2
let e56 = (e5 + e6 + abs(e5 - e6))/2
let e1234 = (e12 + e34 + abs(e12 - e34))/2
let worst_error_pct = 10*(e1234 + e56 + abs(e1234 - e56))/2
print vbp_ua vbpc_ua vbn_ua vbnc_ua vbtn_ua vbtp_ua vbpc_source_vsd_v worst_error_pct
.endc
.end
