* Loop gain reference: two transconductors into RC loads, a known two-pole loop
vbreak a 0 dc 0 ac 1
gfirst 0 x a 0 1m
rfirst x 0 100k
cfirst x 0 159.1549431p
gsecond y 0 x 0 1m
rsecond y 0 10k
csecond y 0 0.7957747155p

.control
set num_threads=1
set numdgt=10
ac dec 40 100 1g

* RECORD
* The second stage inverts, so T carries the same sign as in the loop benches.
let gain = -v(y)/v(a)
let loop_re = real(gain)
let loop_im = imag(gain)
set wr_singlescale
set wr_vecnames
wrdata @RECORD@ loop_re loop_im
.endc
.end
