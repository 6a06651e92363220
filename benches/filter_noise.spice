* kowhai channel: output noise from 10 kHz to 10 MHz
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}
ib vdd ibias 10u
vsig src 0 dc {vdd/2} ac 1
rs src vin 100
.param narrow=0
vnarrow narrow 0 {narrow*vdd}
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

* KLU gives wrong .noise results, so the sparse solver is forced here.
.options sparse

.control
* The summary count of 1 makes ngspice keep each device's integrated noise.
noise v(vout) vsig dec 50 10k 10meg 1
setplot noise2
let noise_uvrms = onoise_total*1e6
print noise_uvrms

* SHARES
* An extracted leaf's devices are renumbered, so only the source's share is split off here.
* signoff sim --schematic reads the network's and the op-amp's devices under their own names.
let source_sq = onoise_total_rs^2
let noise_rs_uvrms = sqrt(source_sq)*1e6
let noise_channel_uvrms = sqrt(onoise_total^2 - source_sq)*1e6
print noise_rs_uvrms
print noise_channel_uvrms
.endc
.end
