* kowhai_rc: Sallen-Key network with a switched narrow cutoff
.subckt kowhai_rc in inp out vdd vss narrow

* RESISTORS
* Length centres the extracted channel's -3 dB point at 4.80 MHz at tt with the 100 ohm source,
* the head resistance and the op-amp input; RC moves by 1.257x slow and 0.782x fast.
xr1 in mid vss sky130_fd_pr__res_high_po w=1.41 l=11.07
xr2 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=11.07

* CAPACITORS
* One 8 pF unit for all four, so C1/C2 is 2 in both modes
xc1a mid out sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc1b mid out sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2

* NARROW BANKS
xc1na mid bank1 sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc1nb mid bank1 sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc2n inp bank2 sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2

* MODE INVERTERS
* normal is high in the normal mode, engage in the narrow mode
xmn1 normal narrow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 normal narrow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 engage normal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 engage normal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S1
xms1n bank1 engage out vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 ad=14.5 as=17.4 pd=102.9 ps=123.48
xms1p bank1 normal out vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 ad=36.25 as=43.5 pd=252.9 ps=303.48

* T1
xmt1n bank1 normal mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1p bank1 engage mid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S2
xms2 bank2 engage vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.35 ad=2.9 as=4.35 pd=21.16 ps=31.74

* T2
xmt2n bank2 normal inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2p bank2 engage inp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
cw1 mid vss 20f
cw2 in vss 5f
cw3 inp vss 5f
cw4 bank1 vss 130f ; lower plates of C1n to the substrate
cw5 bank2 vss 65f ; lower plate of C2n to the substrate
.ends kowhai_rc
