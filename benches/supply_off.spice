* kowhai channel with its supply off: current drawn by a level on vin
.include $ROOT/spice/channel.spice

* SUPPLY OFF
* vdd, ibias and narrow held at 0 V, whatever the corner's supply
vdd vdd 0 0
ib vdd ibias 0
vnarrow narrow 0 0

vsig src 0 0.9
rs src vin 100
xch vdd 0 ibias vin vout narrow kowhai_channel
xload vout 0 sky130_fd_pr__cap_mim_m3_1 w=38.73 l=38.73

.control
set num_threads=1
save vin vout xch.inp xch.xrc.mid i(vsig) i(vdd)
+ @m.xch.xrc.xms1p.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xch.xrc.xms1p.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xch.xrc.xmt1p.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xch.xrc.xmt1p.msky130_fd_pr__pfet_01v8_lvt[ibs]
+ @m.xch.xrc.xmt2p.msky130_fd_pr__pfet_01v8_lvt[ibd] @m.xch.xrc.xmt2p.msky130_fd_pr__pfet_01v8_lvt[ibs]

* LEVELS
* S1 and T1 conduct with their PMOS gates at 0 V, so out is reached through them as well.
foreach level 0.9 1.8
  alter vsig dc = $level
  op
  let tag = $level*10
  set tag = $&tag
  let vin_ua_{$tag} = -i(vsig)*1e6
  let vdd_ua_{$tag} = i(vdd)*1e6
  let s1_junction_ua_{$tag} = abs(@m.xch.xrc.xms1p.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xch.xrc.xms1p.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e6
  let t1_junction_ua_{$tag} = abs(@m.xch.xrc.xmt1p.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xch.xrc.xmt1p.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e6
  let t2_junction_ua_{$tag} = abs(@m.xch.xrc.xmt2p.msky130_fd_pr__pfet_01v8_lvt[ibd] + @m.xch.xrc.xmt2p.msky130_fd_pr__pfet_01v8_lvt[ibs])*1e6
  let core_ua_{$tag} = vin_ua_{$tag} - s1_junction_ua_{$tag} - t1_junction_ua_{$tag} - t2_junction_ua_{$tag}
  let mid_v_{$tag} = v(xch.xrc.mid)
  let inp_v_{$tag} = v(xch.inp)
  let vout_v_{$tag} = v(vout)
  print vin_ua_{$tag} vdd_ua_{$tag} s1_junction_ua_{$tag} t1_junction_ua_{$tag} t2_junction_ua_{$tag} core_ua_{$tag} mid_v_{$tag} inp_v_{$tag} vout_v_{$tag}
end
.endc
.end
