* kowhai_rc: Sallen-Key network
.subckt kowhai_rc in inp out vss

* RESISTORS
* Length centres the extracted channel's -3 dB point at 4.80 MHz at tt with the 100 ohm source,
* the head resistance and the op-amp input; RC moves by 1.257x slow and 0.782x fast.
xr1 in mid vss sky130_fd_pr__res_high_po w=1.41 l=11.07
xr2 mid inp vss sky130_fd_pr__res_high_po w=1.41 l=11.07

* CAPACITORS
xc1 mid out sky130_fd_pr__cap_mim_m3_1 w=89.4 l=89.4 ; 16 pF, twice C2 for Q 0.707
xc2 inp vss sky130_fd_pr__cap_mim_m3_1 w=63.2 l=63.2 ; 8 pF

* WIRE LOADS
cw1 mid vss 20f
cw2 in vss 5f
cw3 inp vss 5f
.ends kowhai_rc
