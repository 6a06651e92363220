* kowhai_rc: Sallen-Key network with a switched narrow cutoff
.subckt kowhai_rc in inp out vdd vss narrow

* RESISTORS
* Length centres both cutoffs together on the extracted leaves with the 100 ohm source: 1.98 %
* above 3.75 MHz normal at slow and 1.96 % below 3.125 MHz narrow at fast. RC moves by 1.257x
* slow and 0.782x fast. Each is one strip, which Magic extracts as res_high_po_1p41; the
* sign-off's models make that card the generic one at w = 1.41, so both read the same.
xr1 in mid vss sky130_fd_pr__res_high_po w=1.41 l=10.915
xr2 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=10.915

* CAPACITORS
* One 8 pF unit for all four, so C1/C2 is 2 in both modes
xc1a mid out sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc1b mid out sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2

* NARROW BANKS
* Lower plates switched, so the plates' substrate capacitance lands on out or vss in narrow mode
xc1na mid bank1 sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc1nb mid bank1 sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2
xc2n inp bank2 sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2

* MODE INVERTERS
* normal is high in the normal mode, engage in the narrow mode. The mode is static, so the
* inverters are small: 1.0 to 1.5 ns edges on S1's gates at tt, slow and fast, read from the
* gates in mode_change's circuit. PMOS twice the NMOS puts the threshold near mid-supply.
xmn1 normal narrow vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 normal narrow vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 engage normal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 engage normal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S1
* Peak 87 ohm near 0.95 V at slow against 100, where the NMOS has lost its overdrive to body
* effect. Six fingers, three drain strips on bank1, whose junctions load mid in the normal mode.
xms1n bank1 engage out vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 ad=8.7 as=11.6 pd=61.74 ps=82.32
xms1p bank1 normal out vdd sky130_fd_pr__pfet_01v8_lvt w=150 l=0.35 ad=21.75 as=29 pd=151.74 ps=202.32

* T1
* Least size: C1n holds bank1 to mid at signal frequencies, and T1 only sets its DC level.
* Its gate capacitance switches as the channel forms, so it is kept small.
xmt1n bank1 normal mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt1p bank1 engage mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* S2
* 96 ohm at slow and 110 ohm at fast against 120. Two fingers with the shared drain on bank2,
* whose junction is on inp in the normal mode.
xms2 bank2 engage vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.35 ad=2.175 as=4.35 pd=15.58 ps=31.16

* T2
* Least size, as T1
xmt2n bank2 normal inp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2p bank2 engage inp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends kowhai_rc
