# Design failures

Each entry is a failure seen in simulation while the first-cut channel was built, with its cause and the fix. All figures are from the schematic, made by `signoff sim signoff/kowhai.toml BENCH --corner CORNER` unless another command is given.

## Loop gain with a false crossing near 1 MHz

opamp_loop at tt printed a UGF of 0.95 MHz and a phase margin of 0 degrees at Vcm 1.1 to 1.2 V, while the points around them gave 90 MHz and 64 degrees. The operating points at those common modes were sound. The loop was broken by a 1 MH inductor from out to inn with a 1 F capacitor injecting the test signal, and these values made the ac matrix nearly singular, so the gain jumped between frequency points. The loop is now broken by a series ac source between out and inn. inn is a gate, so the injection is exact, and the sweep is smooth at every common mode.

## Offset figures lost between operating points

The first offset bench changed the common mode with alterparam and reset and printed nothing, because each op writes a new plot and the earlier results were no longer in the current one. The bench now moves the common-mode source with alter and carries each result in a variable. A reset is also avoided so that every common mode of one run sees the same mismatch sample.

## Wire resistors between tied ports

The first summing circuit joined cmp to outn1 and cmn to outp1 with 1 ohm resistors, because a subcircuit cannot join two of its own ports. These were ideal resistors inside the IP. kowhai_core now connects each pair of ports to one net, and the summing circuit has nothing on cmp or cmn.

## Summing branch starved during the step

opamp_step printed a least summing-branch current of about 1 uA at tt and 0.8 uA at slow. The bottom mirror carries the top source current less the NMOS tail, and on the falling step the whole PMOS tail is steered into the output side at once, so that branch ran out of current (181 uA less 114 uA of mirror against a PMOS tail of 110 to 135 uA). The top sources now carry 340 uA each against tails of 116 to 125 uA, and the least branch current during the step is 61 to 160 uA over the corners.

## Phase margin lost when the summing current was doubled

Scaling every device of the summing circuit and the class-AB control with the doubled current put the phase margin at 46, 47 and 39 degrees (tt, slow, fast). The class-AB devices took twice the current from the same stack reference, so the output quiescent current fell from 410 to 230 uA, and the wider cascodes loaded gp and gn. The stack diodes were narrowed instead, the top cascodes were kept narrow (120 um) and the class-AB devices were shortened to 0.35 um.

## Degenerated mirror in triode

With 470 ohm res_high_po degeneration under the bottom mirror, regular-Vt cascodes on vbnc left the mirror at 0.08 to 0.13 V of Vds. The bottom cascodes are now nfet_01v8_lvt on a local gate line (vbc) that lifts the folding nodes to 0.38 to 0.45 V.

## Slow settling from the floating source bias

With the degenerated mirror, settling at slow grew from 9 to 17.4 ns. The folding nodes fa and fb kicked the floating source's gate spf through the large PMOS, and its 10 uA bias stack took about 4 ns to recover. Each floating-source gate now holds a 1 pF MIM, and the PMOS was cut to 120 um.

## Cascode bias line too slow or too weak

A 1 pF hold capacitor on vbc cut the least branch current at slow from 61 to 41 uA. A 10 uA line through 45 kohm without the capacitor slowed the falling step at tt and fast to 10.4 and 13.5 ns. The line now runs 30 uA through 15 kohm and has no capacitor.

## Device wider than the model bins

A pfet_01v8 of W = 1100 um failed with "could not find a valid modelname", because the kit's bins stop at W = 1010 um. The top sources are 1000 um wide.

## Class-AB stack source near triode

After the NMOS stack diode was narrowed, its PMOS current source came within 14 mV of triode at slow. It was widened to 38/1 with its mirror partners, which leaves 106 mV of margin.

## Bench measures that could pass on missing data

opamp_step read the bottom cascodes by their old model name. Under signoff the missing vector failed the run, but a plain ngspice run printed a least current taken from the top cascodes alone, because the chain of comparisons skipped the missing values. The bench now takes one pointwise minimum of all four drain currents, so a missing device leaves no figure. opamp_loop could likewise keep a failed crossing from the previous common mode. Each point now starts out of range, and any point without a crossing leaves no figure.

## THD at 1.7 V missed at the slow corner

The first circuit gave -56.0 dBc at tt and -52.9 dBc at slow against -55 dBc. A private copy of filter_thd at slow recorded inp and vout. With the op-amp replaced by an ideal follower and a second op-amp still loading inp, the channel gave about -67 dBc, so the switched input capacitance was within its budget. The op-amp alone as a follower gave the same error harmonics with 3 pF and with 10 pF of load, so the output stage was not the cause. The loop gain at 1 MHz, swept against the common mode, rose by 8 to 10 % near each edge of the zener's range. The NMOS pair turned on while the PMOS pair still carried its whole tail, and the zener took over only once the pair product reached the replica current. The follower error carries that profile, and the network's feedback through C1 raises it by about 6 dB at vout.

The attempts, each at 1.7 V on the schematic (tt, slow, fast):

1. Pairs resized for offset (NMOS 12/1.2, PMOS 53/0.66, control device 6/0.5): -54.9 dBc at tt and -51.8 dBc at slow. A higher pair W/L moved the inversion level and put a 13 to 16 % gm bump at the fast corner.
2. Short tails (L of 0.35 um) with the pairs at W/L 10 and 60: -55.7, -53.1 and -58.3 dBc. The output conductance of the tails softens the hand-over between the pairs.
3. NMOS tail raised from 116 to 135 uA on an intermediate input stage: -54.8, -52.8 and -56.4 dBc. The NMOS-only end rose to the level of the middle, but the peaks at the zener edges stayed.
4. Zener replicas and mirror doubled with the same reference: the mid-range loop gain fell by 20 %, and THD fell to -47.4, -45.1 and -54.6 dBc.
5. Replicas doubled and the reference raised. On the intermediate input stage of attempt 3, 8.5 uA gave -58.1, -57.6 and -57.7 dBc. The reference was then set at 8.6 uA on the final input stage, after trying 7.4, 8.0, 9.0, 9.4 and 10 uA: -59.9, -59.0 and -61.1 dBc, which meets the row at every corner. The stretch gm row is then missed at slow (10.7 % against 10 %), because the mid-range gm sits below the ends there.

## Offset over the limit at the low common mode

The first circuit gave 5.3, 4.5 and 3.8 mV of offset sigma (30 samples at tt) against 4 mV. The summing circuit gave most of it. A sensitivity run that put 1 mV in series with each gate in turn found 5.1, 4.3 and 3.6 mV from the summing circuit alone, and 6.2 mV at the input for each mV of bottom mirror mismatch. The top sources became 1000/2.6, the bottom mirror got 470 ohm of degeneration, and the PMOS pair grew to 35 um2. A smaller NMOS pair (12/1.2, 14.4 um2) tried on the way raised offset_high to 4.02 mV, so the NMOS pair is 12.5/1.25. The figures are now 3.56, 3.23 and 3.44 mV on the 30 fixed seeds and 3.22, 2.82 and 2.85 mV on 300 samples. The 30-sample figure moves by about 0.5 mV whenever a device is added, because the draws are reshuffled.

## Tail headroom at the slow corner

Tails of L = 1 um at a low Vdsat left 0.040 V of margin on the NMOS tail at slow. A lower Vdsat at the same length made the hand-over between the pairs abrupt, raised the switched input capacitance to 81 fF at fast and cost 0.4 dB of THD. The tails are now 0.35 um long on their own lines, with 0.085 V (NMOS) and 0.092 V (PMOS) of margin at slow.

## Zener loop phase margin read high

The 1 GH break inductor of the first zener_loop bench was replaced by a series voltage source between zd and zg. That alone read the phase margin 11 to 17 degrees high, because zd is a high-impedance node and the gate on zg loads it. The bench now also injects a current at zd and combines the two runs as in Middlebrook's method. It then agrees with the inductor bench within 0.2 degrees.

## gm profile test deck short of its own answer

The end-to-end test of gm_profile.py drives a B-source whose gm is quadratic in the common mode. At the default reltol the simulated gm came out 0.02 % low. The test deck now sets reltol to 1e-7. The input_gm bench moves by less than 1e-5 % at a tighter reltol, so it keeps the default.

## Output noise over the stretch row

The first circuit gave 225 uVrms at tt against the 120 uVrms stretch row, of which the network gave 28 uVrms. Per-device noise from a copy of filter_noise put the bottom mirror's flicker noise first (146 uV a device) and the top sources second. The attempts:

1. The mirror got 470 ohm of degeneration and the top sources became 1000/2.6, which brought the total to 147 uVrms at tt.
2. The input tails and the bias lines were checked as sources. The tails give 0.5 uV and the bias lines 29 uV, mostly thermal noise on vbp. Holding the zener reference gate on a noiseless source changed nothing.
3. The THD fix raised the zener reference and put the total at 161.5 uVrms at tt (143.0 at slow, 194.7 at fast).

The folding sources must carry 340 uA to keep the summing branches conducting while slewing, and the input gm is 0.5 to 0.6 mS, so each source's noise referred to the input exceeds that of the pairs. The row stays listed.

## Zener margin taken from the wrong run

If the current-injection ac of zener_loop failed, the voltage-injection plot stayed current and the bench combined it with itself. Forced in a copy of the deck, this read 103.8 degrees instead of 90.9 and passed. The same hazard was in the first deck. The record of each point is now written only when v(zg) and v(zd) are equal in the plot, which holds only in the current-injection run, so a failed run leaves no record and no figure.

## Loop records named through nutmeg variables

The first loop_margin.py call took each point as LABEL=FILE. Nutmeg's set splits words at the equals sign, so the script saw a label without its file and refused the run. Labels and files are now two separate arguments. In zener_loop the record name used a vector of the scan plot after ac had made another plot current, which failed with "no such variable". The name is now built while the scan plot is current.

## Script arguments through the ngspice shell command

The ngspice shell command strips single quotes, so `'v(out)'` reached sh as bare parentheses and gave a syntax error. The decks quote vector names with double quotes. ngspice also ignores the exit status of a shell command, so a script that refuses its record leaves only a missing figure, and signoff then fails the row as not measured.

## Output stack copy short of its current

The first vbp copy under the NMOS stack was 50/1, five times the line's device. It carried only 46.1 uA at tt and put the output quiescent current at 473 uA (350 and 655 uA at slow and fast), against 0.54 mA before the change. The copy works at 0.46 V of Vsd under the stack, well below the diode's own, and at L = 1 um its output conductance costs about 8 % of the current. The translinear loops then raise the quiescent current by about 1.4 % for each 1 % of stack current. The copy is now 55/1, which carries 50.6 uA and gives 541, 404 and 737 uA (operating point of the power bench's circuit, then `signoff sim signoff/kowhai.toml power --corner CORNER`).

## Loop margin of the channel a full turn high

The first channel_loop run at fast printed a phase margin of 428.9 degrees at Vcm 1.55 V, through the loop-margin script as it then was. With the feedback opened at inn, the network still returns out to inp through C1. Over the band of the filter that positive feedback outweighs the op-amp's own, so the phase of T rises from 0 through +180 degrees before crossover, and the unwrapping kept the whole turn. The script now takes whole turns off a margin above 180 degrees and refuses one below -180 degrees. The same records then give 68.9 degrees.

## Device cell against the two DRC decks

The first MOS cell put its dummy gates' poly contacts 0.19 um above the diffusion and the second gate strap 0.65 um above it. Magic refused the PMOS dummies (poly contact to P-diffusion under 0.235 um, licon.9 with psdm.5a) and KLayout the nitride openings of the dummy contacts and the strap (npc.2, 0.17 against 0.27 um). The dummy contacts now sit 0.24 um above the diffusion, the upper strap 0.8 um above it when a row has dummies, and the lower strap 0.16 um below it. With that, an NMOS and a PMOS row, a MIM and a res_high_po passed both decks and LVS before the core was placed.

## Latch-up distance in the top-source rows

The first drawing of the core had one body tap at the right end of each row. The top sources are 100 fingers of 20 um at L = 2.6 um over three rows of about 110 um, so Magic found 132 spots of P-diffusion more than 15 um from an N-tap (LU.3). Each top-source row now has an N-tap after the diode and after every four finger pairs, and the long cascode and mirror rows have one between their halves. The farthest P-diffusion is now about 12 um from a tap.

## Metal 3 beside the MIM plates

Trunks ended 0.9 um from the MIM row, and single-row trunks for ports were 0.4 um long. KLayout then found met3 within 1.2 um of a bottom plate (capm.2b), Magic within 1.34 um of a capm (capm.11), and both found met3 under its minimum area (m3.6). The MIM stubs now land 1.7 um from the plates and every trunk is at least 1 um long. The two degeneration resistors first stood 1 um apart, against an rpm spacing of 0.84 um on top of the 0.2 um rpm overlap of each, and now stand 1.3 um apart with 1.3 um to their neighbours.

## THD of the drawn core

The first extraction of the core lost 2 to 3.4 dB of THD against the schematic (-57.6, -56.15 and -59.8 dBc at tt, slow and fast against -59.5 at slow on the schematic, `signoff sim signoff/kowhai.toml filter_thd --corner CORNER`). Runs on a copy of the slow extraction with groups of wiring capacitors removed put most of it on the zener's control node zg: removing every wiring capacitor gave -58.5 dBc, removing only those on zg -57.8, and those on inp and inn, the folding nodes, gp and gn or out each gave 0.1 to 0.5 dB. The zg net ran from the MIM row at the top of the core to the mirror in the bottom rows and carried 76 fF beside the 0.13 pF of xcz, which slows the zener at 1 MHz. The MIM row now lies below the device rows, which took zg to 64 fF.

## Device probes lost on the extracted core

Once kowhai_core was simulated from its extraction, power and opamp_step stopped with "no such vector" for the output quiescent current, the stack margins and the summing branch currents, so the rows power, settling, stack_source_margin and stack_sink_margin were not measured. Magic renumbers the devices of the flat netlist, so a probe such as @m.xch.xamp.xcore.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id] names nothing there. The device figures moved to a new bench, opamp_bias, which wires the bias block and the core's three blocks from their own files as kowhai_core wires them, so it stays on the schematic and keeps the device names. power and opamp_step probe nets only and run on the extraction. On the schematic, opamp_bias gives the figures that the old benches gave there: at tt 532.3 uA quiescent, stack margins of 0.285 and 0.602 V, and a least branch current of 140.0 uA (`signoff sim signoff/kowhai.toml opamp_bias --corner tt`, against `signoff sim signoff/kowhai.toml opamp_step --corner tt --schematic` and the same for power before the change).

## Degeneration resistors cut to a drawable size

To keep the bottom mirror's row short, its two 470 ohm degeneration resistors were first drawn as 5.73/7 um instead of 20/27.6 um, which keeps the resistance (469 ohm at tt with the heads) but not the area. The offset sigma then rose from 3.22, 2.82 and 2.85 mV to 4.72, 4.19 and 3.60 mV at 0.2 V, mid-supply and vdd - 0.2 V (300 samples at tt, `signoff sim signoff/kowhai.toml offset --corner tt --samples 300 --schematic`), and 4.69, 4.37 and 3.78 mV on the extraction. The mirror's current follows the resistors once degenerated, so their mismatch reaches the input through the low gm of one pair. Both resistors are drawn at 20/27.6 um again, side by side in the bottom row, and the schematic gives 3.22, 2.82 and 2.85 mV again.

## Zener capacitor sized for the schematic

xcz was 0.13 pF, set for a 22 to 24 MHz crossover on the schematic with 5 fF of estimated wiring on zd and zg. The drawn zg net adds about 65 fF beside it, and with both the control gate lagged the input by about 50 ns at each re-entry into the zener range. On a copy of the slow extraction, xcz at 7, 6, 5 and 4 um squares gave -56.8, -57.5, -58.0 and -58.5 dBc against -56.15 dBc at 8 um. xcz is now 3 by 3 um (18 fF), and the wiring carries most of zd. The extracted core then gives -60.1, -59.2 and -62.9 dBc at tt, slow and fast (`signoff sim signoff/kowhai.toml filter_thd --corner CORNER`), and the zener loop with the input stage's extracted wiring keeps 89 degrees at a 34 to 36 MHz crossover.

## THD over mismatch samples

On the extracted core, 30 mismatch samples at slow (`signoff sim --corner slow sweeps/mismatch.toml filter_thd`) missed the -55 dBc row on many samples. The attempts:

1. With the first zener capacitor, 19 of 30 samples missed, worst -49.6 dBc.
2. With the 18 fF zener capacitor, 8 missed, worst -49.8 dBc, and the best sample gave -61.5 dBc.
3. The tail lines of the bias block were single short diodes (1.4/0.35 and 8/0.35 um), whose mismatch moved each tail current by about 5 % a sigma and with it the split of gm between the pairs. Each line is now four parallel copies at 40 uA, which adds 60 uA of supply current (3.04 mW at tt). 4 samples still miss, worst -51.3 dBc.

Other changes tried on copies, none kept:

- Pairs at twice their area at the same W/L did not help the worst sample, and the switched input capacitance reached 109 fF at fast already at 1.5 times the area.
- Replicas at three times the pairs with a 7.8 uA reference gave the best nominal THD on the schematic (-63.8, -64.1 and -64.9 dBc), but the slow samples got worse (worst -49.3 dBc, 10 missed) and gm_flatness rose to 18 % at slow.
- References of 8.0 and 9.2 uA and an NMOS tail of 13.4 um each read worse on the extracted core at slow (-58.0, -58.5 and -57.7 dBc), and xcz at 2 by 2 um gained nothing over 3 by 3 um.
- input_gm on the 30 slow samples gives a gm deviation of 6.5 to 28 % that does not follow THD, and the replicas, mirror and reference each contribute less than -100 dBc a sigma, so the replicas' mismatch against the pairs is not the cause.

DC sweeps of the worst samples show what is left. The input offset moves from the PMOS pair's to the NMOS pair's across the zener edges that the 1.2 Vpp tone crosses at 1.7 V, by up to 6.6 mV over the swing, and the loop gain does not reduce it. The offset is untrimmed, so the remaining cure is larger pairs, which finding 1 of the design review holds back through the switched input capacitance. The case stays listed.

## Miller capacitors against the hot crossings

channel_ugf missed 50 MHz at slow_hot (46.8 MHz) and fast_rchigh (48.2 MHz) on the extracted core. Miller capacitors of 0.41 pF (14.4 um squares) in place of 0.5 pF, tried on a copy, gave 55.5 and 56.9 MHz there and 1.1 dB more THD, but the op-amp's phase margin fell to 58.9 degrees at slow and 52.6 degrees at slow_rclow, against 55 degrees. The capacitors stay at 0.5 pF and the two crossings stay listed.

## Model output beyond its swing limit

The first model clamped x to vout_min and vout_max only after each Runge-Kutta sub-step. The inner stages of a step could still carry x past its limit, and vout then settled about 1.2 mV beyond vout_max (1.7512 V against 1.75 V), which the model bench's swing check caught. x is now held at its limits inside each step as well, where it drives vout, so vout settles on the limit and normal operation is unchanged.

## Model f3dB from a DFT that took in the DC level

The model bench's first f3dB search took each tone's amplitude from a DFT over a window that was whole periods in time but not a whole number of clock samples. The 0.9 V DC level under the 1 mV tone leaked into the bin, and the f3dB read about 6 % low. The bench now subtracts the window's mean before the DFT. scripts/model_tones.py avoids the same leak by resampling whole periods onto a uniform grid, and its tests hold a 1 mV tone under 0.9 V of DC on a grid that does not divide the period.

## Reference tone cut short

The first model_check at tt stopped with "window 2e-06 to 0.000102 s is outside the record": the 10 kHz reference tone was recorded every 25 clocks, and the run ended four clocks after the window, before the last recorded sample that the window needed. Each tone now runs two recording intervals past its window.

## The 1 MHz point of the loop sweep

A loop sweep of 40 points a decade from 100 kHz to 2 GHz put its nearest point at 1.00055 MHz, because ngspice spreads the points of a sweep to end exactly on its stop frequency. The sweep now ends on a whole decade (10 GHz), which keeps 1 MHz on a point, and the single-frequency readings use three points (ac lin 3), since ngspice gives one point for two.

## Idle banks against both cutoffs

The first cut of the narrow banks had S1 at 100/250 um, S2 at 20 um, T1 and T2 at 1/2 um, and the bank plates estimated at 130 and 65 fF. In the normal mode the idle banks lowered f3dB by 2.32, 2.13 and 2.51 % (tt, slow, fast) against the plan's 2 %, and no single R1 = R2 gave both modes 2 % of margin: the normal mode needed the cutoff up by at least 1.1 %, the narrow mode allowed at most 0.7 %. The load is S1's bank-side junctions and C1n's plates on mid, and C2n's plate on inp. S1 is now 60/150 um (87 ohm at slow against 100), S2 15 um, the plates are re-estimated at 60 fF a unit from Magic's met3 area and edge capacitance, and R1 = R2 are 10.97 um long.

Two more changes were tried on copies and not kept. C1n turned over, with its lower plate fixed on out and the switches on its top plate, took the normal shift to -1.31 % but the narrow shift to -2.9 % against 1.5 %. S1 at 54/135 um read -2.05 % at fast, still over 2 %, with S1 at 97 ohm. The normal shift stays at -2.09 % at fast (-1.93 % at tt, -1.76 % at slow), while both modes keep more than 2 % of margin, and the item is listed.

## Channel forming in the bank switches

With T1 and T2 at 1/2 um, the capacitance into inp stepped by about 5 fF between 0.5 and 0.95 V at slow as T2's channel formed, which the 5 fF/V slope budget does not allow. T1 and T2 are now least-size lvt gates (0.42/0.35 um), and the slope is read with mid held at the port level, so that it is inp's own: 3.76 fF/V at slow.

## S2 at the hot crossings

S2 at 15 um reads 96 to 110 ohm at tt, slow and fast, but 133.3 ohm at slow_hot and 121.2 ohm at fast_low against 120. At 18 um it holds both crossings (111.0 and 101.0 ohm), but the inp junction slope rises to 4.45 fF/V at slow and 4.59 at slow_hot against 5, and the narrow margin at fast falls from 2.12 to 2.05 %. S2 stays at 15 um and the two crossings are listed.

## Model harmonics without the pairs' lag

With the output impedance and the network shunts in place, the model's harmonics still missed the transistors' by 15.9 dB at tt (H8 -92.8 against -76.9 dBc, H7 -78.9 against -65.8, H5 -71.7 against -64.8). Block runs placed the cause in the op-amp: the network behind an ideal follower gives H3 to H9 below -92 dBc, the output load moves nothing by more than 0.1 dB, and the DC offset is smooth within 0.26 mV, but the follower's error has 0.7 to 0.9 mV glitches where the input enters the zener's range, because the pair that turns on lags the input. The model now carries a follower offset in proportion to the input's slope, one table for each direction, from a block run of the op-amp alone on the THD tone with the loop's own error taken out first. model_harmonics then reads 1.88, 0.73 and 2.65 dB.

## Output impedance of the model

Two forms of the op-amp's closed-loop output impedance were tried before the one in the model. A current into the model's own output pole, with one capacitance as its parameter, missed the phase by 10 to 15 degrees over 30 to 50 MHz (57.5 against 70.7 degrees at 42 MHz at tt), because the two-pole loop fit does not give the real loop's phase there. A second-order impedance with all four coefficients fitted over 30 to 50 MHz alone gave -1.1 ohm at DC and the wrong phase at 1 MHz, because the band does not hold the low end. The resistance is now taken from the 1 MHz point and the other three coefficients fitted over the band.

## Bias fingers outside their model bins

The first drawing of kowhai_bias split its devices into fingers of 5, 2, 4 and 2.65 um. The extraction is simulated finger by finger, so those fingers fell into other model bins than the schematic's devices, and the extracted block delivered 8.61 uA on vbp against 9.69 uA on the schematic and 7.66 against 8.68 uA on vbtp (bias_lines at tt). Every finger now keeps its schematic device's width, and only devices of 7 um or more are split (xmp4 into three fingers of 10 um, xmn4 into two of 10.6 um). Every line then agrees with the schematic to five digits except vbnc, whose replica reads 9.67 against 9.31 uA at tt because the model's width terms differ within the bin.

## Latch-up spacing in the bias block

Magic's rules found seven p-diffusion spots more than 15 um from an n-tap (LU.3), because the 20 um PMOS mirror row had its only tap at its right end. The cascode line's devices, which carry their own tap, now sit at the mirror's left.

## Resistor implant spacing

R1, R2 and their dummies were first drawn 1.0 um apart, and KLayout's deck found rpm.2 (0.84 um between rpm shapes) between every pair. The strips are now 1.3 um apart.

## inp over its budget in the first network drawing

The first drawing of kowhai_rc put 37.2 fF of wiring on inp against 30 fF. A met4 strap across the whole of C2 and of C2n gave about 10.6 fF each to their lower plates, and inp's route was long. C2 and C2n now have short via3 rows (16 um) beside the column gap, joined there, and inp runs on met4 in the gap between the lower and the middle row of the array, so that it crosses no plate. S2 moved next to T2. inp now carries 24.7 fF (`make budgets`).

## The network's natural frequency without its load

The first row of signoff/rc.toml took the natural frequency of kowhai_rc alone, with out held at vdd/2 and inp unloaded, against the channel's windows. It read 3.127 MHz in the narrow mode at fast against 3.125 MHz, while the channel on the same network read 3.05 MHz with 2.4 % of margin, because the op-amp's input capacitance and its finite loop gain are not there to lower it (the schematic network with its old wire estimates read 3.14 MHz there too). The row now takes the channel's -3 dB frequency with the drawn network and the op-amp from its own schematics, which is the network's job with its real load.

## Bias tracks crossing in the assembled channel

The first channel script found no order of the metal 3 tracks between the core and the bias block, because vbpc's way down on metal 4 passed over the vss pin that lies under it in the bias block. vbpc now steps 1 um to the left before it goes down. A second try left vbtn's column 30 nm from its pin, so two via3 squares merged into one too long for via3.1 and the track between them was under met3's least area. A pin that lies within a pitch of its column now goes straight down to it on metal 4.

## Device names lost with the drawn network

With kowhai_rc simulated from its extraction, filter_noise stopped on an invalid vector, because it summed the network's noise from onoise_total_r.xch.xrc.xr1.rbody and its neighbours, names that an extracted leaf does not keep (Magic renumbers the devices). Any ngspice error voids a run, so noise and noise_narrow read "not measured" in the first whole run. filter_noise now splits off only the source's share, and the network's and the op-amp's devices are read by name with `signoff sim --schematic`. supply_off, which has no row, reads the network's junction currents by device name in the same way, so it is run with `--schematic`. At DC the capacitance-only extraction differs from the schematic in nothing.
