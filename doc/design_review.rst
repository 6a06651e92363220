Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reading and hand calculation only. Findings 1 to 11 were fixed in the plan, and the first circuit was built to the fixed plan. A second review of the plan added the SAR sampling case (S1), which was then simulated on the first circuit. The first circuit was then reviewed as built, and cases R1 to R8 of that review are repaired in the schematic, the drawn core, its benches and the scripts that read the extraction (the last eight rows). The last two columns name the run that covers each finding and what that run shows. Each figure comes from ``signoff run signoff/kowhai.toml`` (report in build/signoff/kowhai) unless another command is named. Figures from before the core was drawn are from the schematic with estimated wire loads. Rows 1 to 11 and S1 give the figures of the first circuit on its schematic. Rows R1 to R8 were brought to the drawn core, and each of their figures says whether it comes from the schematic or the extraction. The drawn core and the plan of the model were reviewed last (R9, R10 and M1 to M5, the last seven rows). Their figures come from model_check on the extracted core, or from the unit tests where those are named.

Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, passives high) and fast (ff, 1.9 V, 85 C, passives low). The THD row runs every corner at 1.7 V.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
     - What the run shows today
   * - 1
     - Switched input capacitance sets THD. At 1.7 V the tone on inp crosses both pair edges, and a pair that turns off shows its depletion capacitance to a pinned node. The first plan's large PMOS pair behind a high-impedance network gave -26 to -33 dBc.
     - blocking
     - Network at low impedance (C2 8 pF, C1 16 pF, R1 = R2 about 2.9 kohm). Small pairs (NMOS 12.5/1.25, PMOS 46/0.77), PMOS well on its common source, and short tails whose output conductance softens the hand-over.
     - input_gm (cin_pp_ff), filter_thd at slow and at fast, both at 1.7 V
     - Switched capacitance 65, 58 and 72 fF peak to peak (tt, slow, fast), under the 80 fF budget. With an ideal follower and the op-amp's inputs loading inp, the first circuit gave -67 dBc at slow, so the capacitance is no longer what sets THD.
   * - 2
     - The gm profile moves the loop gain across the swing, and the follower error alone reaches -51 to -55 dBc.
     - serious
     - In the first circuit this set THD, at -52.9 dBc at slow. The loop gain at 1 MHz rose by up to 10 % at the edges of the zener's range, because the NMOS pair turned on before the zener took over. The zener replicas are now twice the pair devices and the reference is 8.6 uA, which holds the loop gain at 1 MHz within about 4 % of its mean over the swing.
     - filter_thd at every corner (1.7 V), input_gm
     - THD -59.8, -59.0 and -61.4 dBc (tt, slow, fast).
   * - 3
     - Equal tails at 8 Iref put gm 30 to 60 % high at the NMOS-only end.
     - blocking
     - Separate tails, 113 uA NMOS and 116 uA PMOS at vdd/2, set from the input_gm sweep.
     - input_gm at every corner
     - gm deviation 8.2, 10.7 and 7.6 % against the 20 % row. The 10 % stretch row is missed at slow and stays listed.
   * - 4
     - The zener control loop oscillates, and a railed control gate takes about 40 ns to re-enter.
     - blocking
     - 0.13 pF MIM on the control node, a clamp that holds it one Vsg above the replica gate while the zener is off, and the loop-break ports zd and zg.
     - zener_loop at every corner (row zener_pm), opamp_step, channel_tran from zero supply
     - Phase margin 90.9, 91.0 and 90.9 degrees at the worst of vdd/2 and the range edges, crossover 22 to 24 MHz. The zener regulates from 0.60 to 1.06 V at slow and from 0.50 to 1.56 V at fast.
   * - 5
     - Shared bias lines force the tails and the summing sources to one Vdsat, and at ss, 0 C the overlap of the pairs has about 10 mV to spare at mid-rail.
     - serious
     - Tail lines vbtp and vbtn of their own, with Vdsat of about 0.11 V (PMOS) and 0.13 V (NMOS), and the PMOS well on its common source.
     - input_gm: tail margins and pair currents at vdd/2
     - Vds - Vdsat of 0.085 V (NMOS tail) and 0.092 V (PMOS tail) at slow, 0.16 and 0.25 V at tt. At slow both pairs conduct at mid-rail (40.7 uA NMOS, 38.7 uA PMOS).
   * - 6
     - A folding source smaller than the tail that can be steered into it leaves a branch without current while slewing, and the Miller nodes kick the output.
     - serious
     - The first circuit still starved a branch (1.0 uA at tt). The top sources now carry 340 uA each against tails of about 115 uA.
     - opamp_bias (branch_min_ua, cmp and cmn excursions, schematic), opamp_step (settling and the excursions, extracted core)
     - Least branch current 140.0, 117.0 and 180.1 uA, Miller node excursions 82 to 86 mV on the schematic (``signoff sim signoff/kowhai.toml opamp_bias --corner CORNER``). On the extracted core the excursions are 107 and 121 mV at tt, 87 and 110 mV at slow, 99 and 106 mV at fast, and settling takes 14.7, 20.2 and 10.9 ns (``signoff sim signoff/kowhai.toml opamp_step --corner CORNER``).
   * - 7
     - The model took C from kowhai_rc alone, missing the op-amp input capacitance and Rs, which put its f3dB 14 to 27 % high.
     - serious
     - Not built yet. The input capacitance and Rs are parameters of the model when it is written.
     - model_check
     - Not run. Listed in signoff/pending.
   * - 8
     - At the gm peak near vdd - 0.35 V the UGF rises to about 110 MHz against a second pole near 160 MHz.
     - serious
     - opamp_loop sweeps the common mode in 50 mV steps and reports the worst point. The output pair carries 0.54 mA quiescent at tt.
     - opamp_loop at every corner
     - Worst phase margin 64.7, 63.6 and 63.6 degrees, least UGF 77.8, 72.9 and 77.3 MHz.
   * - 9
     - The noise budget took kT/C2 alone and a flat op-amp noise gain.
     - minor (stretch)
     - Still open. The 340 uA folding sources and the bottom mirror dominate, referred to the input through a gm of 0.5 to 0.6 mS.
     - filter_noise (network, source and op-amp shares)
     - 161.1, 142.8 and 191.9 uVrms against the 120 uVrms stretch row, of which the network gives 26 to 31 uVrms. Listed in signoff/pending.
   * - 10
     - The PMOS pair size in the plan contradicted its text.
     - minor
     - One set of sizes: NMOS W/L 10 (15.6 um2), PMOS W/L 60 (35 um2).
     - offset, input_gm
     - Offset sigma 3.55, 3.23 and 3.45 mV at 0.2 V, mid-supply and vdd - 0.2 V (30 samples at tt); 3.22, 2.82 and 2.85 mV with 300 samples.
   * - 11
     - The CI time was about 60 CPU minutes, not 25.
     - minor
     - Benches kept short; the fault reruns only the phase-margin row.
     - The time of .ci/run
     - The whole ``signoff run`` takes about 25 s on 8 cores, the fault included.
   * - S1
     - The SAR's sampling kick enters the filter through C1, but settling was tested only on the bare follower. A 1 V dip on vout was estimated to leave about 20 mV on inp at 50 ns.
     - serious
     - sar_kick: the channel holds vout at 1.35 V and a transistor switch connects a 3 pF MIM precharged to 0.35 V. Project row sar_kick, at most 50 ns to 1 mV on vout and on the sampled node. The estimate did not hold, because mid follows vout through C1 and only a small charge reaches inp through R2.
     - sar_kick at every corner
     - Settled in 10.3, 12.0 and 15.6 ns. vout dips by 314, 240 and 392 mV and inp moves by 5.0, 3.5 and 9.3 mV. At fast the network's own tail on inp sets the time, and vout follows it.
   * - R1
     - The output stage had its own Vgs-over-R stack reference with a start-up circuit, so its quiescent current followed res_high_po and a threshold (0.33, 0.53 and 0.81 mA at slow, tt and fast) and the second self-biased loop was started only by the 1 us supply ramp of channel_tran.
     - serious
     - The reference, its resistor, capacitor and start-up devices are removed. The NMOS stack takes 55 uA from a pfet_01v8 copy of vbp (55/1, the line's 10/1 per 10 uA), which carries 50.6 uA at tt at its lower Vsd. The PMOS stack's sink still copies the NMOS stack. kowhai_output has the ports vdd vss vbp gp gn cmp cmn out.
     - opamp_bias (iq_out_ua) and power (power_mw) at every corner, powerup_late_bias and powerup_slow_supply at every corner (project rows startup_late_bias and startup_slow_supply, at most 5 us)
     - Output quiescent current 532.3, 396.9 and 727.0 uA (tt, slow, fast, schematic, ``signoff sim signoff/kowhai.toml opamp_bias --corner CORNER``), supply power 2.90 mW at tt (3.04 mW on the extracted core once the tail lines of the bias block became four parallel copies). With the bias current arriving 2 us after the supply, vout is within 10 mV of its input 0.56, 0.65 and 0.38 us after the bias reaches 90 %. On a 100 us supply ramp the output already follows its input within 10 mV from 55.9, 63.5 and 46.0 us (supply at 1.01, 1.08 and 0.87 V), before the 90 % point, so the row reads 0. Every other binding row holds at every corner.
   * - R2
     - scripts/loop_margin.py unwrapped the phase from the lowest frequency and kept a whole turn when the loop was measured inside the channel, where the network's positive feedback through C1 lifts the phase through +180 degrees before crossover. It printed 428.9 degrees at fast.
     - serious
     - A margin above 180 degrees loses whole turns. One below -180 degrees is refused, because adding a turn would make a loop that lost more than half a turn pass. channel_loop measures the op-amp's loop with kowhai_rc in place and has project rows channel_ugf (at least 50 MHz) and channel_pm (at least 55 degrees).
     - tests/test_loop_margin.py on tests/cases/loop_record_full_turn.txt, ``make unit``; channel_loop at every corner
     - The test record (a 62 MHz integrator behind two all-pass sections at 5.7 MHz) reads 68.99 degrees, which the script before the fix read as 428.98. channel_loop gives a least UGF of 65.3, 62.8 and 60.5 MHz and a worst phase margin of 69.0, 67.7 and 68.9 degrees, against 77.8, 72.9 and 77.3 MHz for the bare follower.
   * - R3
     - The crossings were incomplete. With fast transistors and low passives at 0 C the channel's f3dB read 6.33 MHz against 6.25 MHz, and the case was not listed.
     - serious
     - sweeps/crossings.toml adds the five crossings of the plan (slow_hot, fast_cold, fast_low, slow_rclow, fast_rchigh) as corners to signoff/kowhai.toml, and ``make crossings`` runs every bench once at each of them, outside CI. The results, misses too, are recorded in the note Crossings and mismatch, and each miss is an open item with its figure.
     - ``make crossings``
     - On the extracted core every binding row holds at every crossing except f3db at slow_hot, fast_cold, slow_rclow and fast_rchigh (3.70, 6.34, 6.43 and 3.64 MHz), which the untrimmed passives' spread over temperature sets, and channel_ugf at slow_hot and fast_rchigh (46.8 and 48.2 MHz against 50). THD is -56.6 dBc at worst (slow_hot), the phase margin 60.2 degrees at worst (slow_rclow), and the offset sigma on 30 samples 3.43 mV at worst.
   * - R4
     - Mismatch ran only on the offset rows at tt, though the class-AB loops, the zener replicas and the folding sources all depend on matching.
     - serious
     - sweeps/mismatch.toml holds THD, UGF and phase margin of the follower and of the loop inside the channel, settling and power to their rows on every one of 30 fixed-seed samples at slow, and ``make mismatch`` runs them with the offset bench on 300 samples at each corner.
     - ``make mismatch``
     - On the extracted core, UGF, phase margin, the channel's loop, settling and power hold on every sample (worst 59.9 MHz, 63.4 degrees, 50.6 MHz and 67.6 degrees, 22.5 ns, 2.67 mW). THD misses -55 dBc on 4 of the 30 samples, worst -51.3 dBc, after the zener capacitor and the tail lines were mended (19 samples missed before). The input offset moves between the two pairs' across the zener edges, and the offset is untrimmed, so this case stays open. Offset sigma on 300 samples is 2.97, 2.68 and 2.82 mV at tt and at most 3.18 mV at any corner.
   * - R5
     - Once the core was drawn, the planted Miller fault changed only the schematic, so the extracted core that every bench simulates kept its phase margin and the fault was not caught.
     - blocking
     - The patch moves the Miller capacitors to gp and gn in spice/output_stage.spice and in the MIM table of layout/core.py, and the fault entry rebuilds the layout (build = "make layout"), so LVS still matches and the extraction carries the fault. A second layout fault wires the last inp finger of the lower NMOS pair row to outn2, in signoff/core.toml, and must fail lvs.
     - the fault runs of ``signoff run signoff/kowhai.toml`` and ``signoff run signoff/core.toml``
     - With the Miller fault the extracted core's phase margin falls to 50.6 degrees at slow and 53.1 at tt, so spec:phase_margin fails. The layout fault fails LVS.
   * - R6
     - input_gm and zener_loop hold the input stage from its own file, because zd and zg are one net in the drawn core. Once the wire estimates left that file, gm, the zener loop and the switched input capacitance ran with no wiring at all, although the ptail n-well alone was estimated at about 60 fF.
     - serious
     - scripts/input_wiring.py writes the wiring capacitance of the input stage's nets in the extraction into benches/input_wiring.spice, which both benches include. A capacitor between two nets of the input stage stays between them, and one to any other net goes to ground. The drawn net zg carries zd and zg, and its wiring is placed on zg, the control gate's side. The combined injections read the zener margin within 0.1 degree of the same wiring placed on zd.
     - input_gm and zener_loop at every corner; tests/test_input_wiring.py, ``make unit``; ``make wiring`` after a layout change
     - The input stage's nets carry 1140 fF of wiring in all, most of it on the folding nodes, and 135 fF on ptail. The switched input capacitance is 70.5, 62.8 and 76.8 fF peak to peak (tt, slow, fast) against 80 fF. With the zener capacitor cut to 18 fF for the drawn zg wiring (see the design failures), the zener's phase margin is 89.8, 89.6 and 90.0 degrees at a crossover of 33.6 to 36.6 MHz. Each is from ``signoff run signoff/kowhai.toml`` on the schematic input stage with the extracted wiring.
   * - R7
     - The first wiring budgets could not be met as defined, because Magic counts each source or drain strip's coupling to its own gate as wiring (about 0.1 fF per um of width), and a wide device brings its own share.
     - serious
     - The budgets hold the added capacitance, which is Magic's wiring capacitance on a net because the schematic's junction areas follow the drawn fingers, and ptail and ntail have budgets of their own. scripts/net_budget.py prints each budgeted net's wiring capacitance from the extraction beside its budget, and the net's drawn ad and as against the schematic's.
     - ``make budgets``, which ``make test`` runs before ``signoff run``; tests/test_net_budget.py, ``make unit``
     - On the drawn core 10 of the 12 nets are over budget: gp 104, gn 114, outn1 324, outp1 205, outn2 252, inp 42, inn 44, ptail 135, zg 59 and out 116 fF. outp2 (141 fF) and ntail (54 fF) are within. Most of the excess is the strip coupling inside the wide devices and the MIMs' own 5 %, and the rows hold with it (phase margin 65.1 degrees at worst on the extraction). The junction areas agree on every budgeted net except the folding nodes, where the dummy fingers at the ends of the input pairs' rows add 5.9 um2 on outn1 and outn2 and 21.7 um2 on outp1 and outp2 that the schematic does not carry.
   * - R8
     - A sink for the PMOS stack copied from vbn was expected to sit at the edge of triode at slow, and the new vbp copy under the NMOS stack has only the room that two lvt diodes leave below vdd.
     - serious
     - Only the NMOS stack is fed from vbp. The PMOS stack's sink stays an lvt copy of xmnd1. opamp_bias prints Vds - Vdsat of both at the follower's operating point at vdd/2, on the schematic, and project rows stack_source_margin and stack_sink_margin hold them above 0 at every corner.
     - opamp_bias at every corner and at the crossings (``make crossings``)
     - Source 0.285, 0.118 and 0.464 V, sink 0.602, 0.285 and 0.974 V (tt, slow, fast, ``signoff sim signoff/kowhai.toml opamp_bias --corner CORNER``). At fast with 1.7 V they are 0.270 and 0.792 V, at slow and 85 C 0.151 and 0.464 V (``signoff sim signoff/kowhai.toml opamp_bias --corner fast --at vdd=1.7`` and ``--corner slow --at temp=85``). The PMOS stack leaves the sink's drain at 0.39 V at slow, and an nfet_01v8 copy of vbn tried there kept 0.21 V, so the lvt copy is kept for its larger margin and because it ties the two stack currents together.
   * - R9
     - Five project rows whose bench holds kowhai_core, and so runs on its extraction (sar_kick, startup_late_bias, startup_slow_supply, channel_ugf, channel_pm), said "(schematic)" in their about text, so the report named the wrong source for their figures.
     - minor
     - Each of the five about texts names the extracted core. The stack margin rows, whose bench includes the subcells' own files, stay schematic. tests/test_row_sources.py reads every project row of signoff/kowhai.toml against its deck's includes, and a deck that includes spice/channel.spice or spice/opamp.spice must give "(extracted core)".
     - tests/test_row_sources.py, ``make unit``
     - Every project row names the netlist that its bench simulates. The test refuses copies of the configuration in which channel_ugf says "(schematic)", stack_source_margin says "(extracted core)" or sar_kick names no source.
   * - R10
     - values.csv's netlist column reads "schematic" for every row of this configuration of kind models, while each run's cells.spice holds the Magic extraction of kowhai_core, so a reader of values.csv alone takes the extracted rows for schematic ones.
     - minor
     - The README's results section says which rows run on the extraction, that values.csv's column reads otherwise for every row, and where the run's cells.spice shows the extraction. The column is signoff's and is left as it is.
     - The README against a run's cells.spice
     - build/signoff/kowhai/spec/model_check/tt/cells.spice, like every bench's, begins with "kowhai_core, extracted by Magic".
   * - M1
     - C1 and C2 read from the network's port admittances are wrong, because the inner node mid loads every port (12.0 pF for an 8.05 pF C2), which puts the model's f3dB about 33 % low.
     - blocking
     - scripts/block_params.py takes R1 and R2 at DC and C1 and C2 at 1 MHz each from its own terminal voltages and current, with v(xrc.mid) read, and the three port admittances that the four values give are compared with kowhai_rc's in project row model_rc (at most 0.2 %).
     - model_check at every corner (model_rc); tests/test_block_params.py on an ideal network with an extra 0.5 pF on mid
     - r1 = r2 = 2827.4, 3153.5 and 2508.8 ohm, c1 16.04, 17.92 and 14.24 pF, c2 8.03, 8.98 and 7.13 pF (tt, slow, fast), with the port admittances given back within 0.039, 0.043 and 0.034 %. On the ideal network the elements come back within 0.01 %, and C2 read from the inp admittance instead fails the test.
   * - M2
     - A model f3dB taken from a 10 mV step depends on the model's clock, because vin is interpolated between edges (27 % low at a 100 ns clock), and halving the sub-step does not show it.
     - serious
     - 1 mV tones at vdd/2, each amplitude from a single-bin DFT over whole periods after 2 us, relative to a 10 kHz tone, and bisection to 0.05 % at a 1 ns clock. The search is repeated at a 0.5 ns clock with 8 sub-steps a clock, so at half the sub-step (project row model_f3db_step, at most 0.2 %). The datasheet gives the clock rule of 20 times the highest input frequency.
     - model_check at every corner; tests/test_model_tones.py (bisection on an analytic Butterworth response, a 1 mV tone under 0.9 V of DC on uneven steps); the model bench (f3dB of an ideal op-amp against the analytic value)
     - The two searches end in the same bracket at every corner (4.8106, 3.8699 and 6.0747 MHz), so they agree within the 0.05 % of the search. The model bench reads 4.7208 MHz against the analytic 4.7206 MHz.
   * - M3
     - The first stage's state winds up on overload if it is clamped only where it drives vout, and its leak adds vout/a0 to an offset table that already holds the gain error.
     - serious
     - x is held within vout_min to vout_max after every sub-step and, inside each Runge-Kutta step, where it drives vout (without the second, vout settled 1.2 mV beyond vout_max). The first stage has no leak, and the static error is all in vos.
     - the model bench (swing and recovery); model_check (overload_recovery_ns)
     - The model bench reaches 1.72 and 0.08 V and returns within 1 mV of vdd/2 in 359 ns after 2 us at either rail, with a first stage twice the typical speed (1355 ns with the clamp removed). model_check reads 355, 435 and 285 ns of recovery from 2 us at vdd.
   * - M4
     - model_f3db barely sees the op-amp half of the model (-0.34 % for the fitted op-amp against an ideal follower), and the long record ran at each corner's supply while the THD row is at 1.7 V.
     - serious
     - A second parameter set at 1.7 V for the records. The model's THD against the transistors', each from a 7 us record at 1.7 V analysed by scripts/chan_tones.py over filter_thd's window, is project row model_thd (at most 3 dB).
     - model_check at every corner (model_thd); tests/test_model_check.py on a behavioural op-amp of known wu, wp2, cin, vos and slew
     - thd_error_db 1.34, 1.05 and 0.30 dB (model -61.46, -60.23 and -62.58 dBc against transistors -60.12, -59.18 and -62.89 dBc). On the behavioural channel the model is within 0.04 % in f3dB and 0.01 dB in THD.
   * - M5
     - The distortion tables missed the tone's span (0.25 to 1.45 V at 1.7 V) and the narrow gain features at the zener edges, wu alone could not match gain and phase with wp2 fixed, a constant vos could not carry the offset's move between the pairs, and an SFDR that counts DC reads -9 dBc.
     - serious
     - Tables from 0.2 V to vdd - 0.2 V in 25 mV steps. wu and wp2 solved together in closed form from the loop gain at 1 MHz and the phase margin, cin from the follower's input admittance, vos from a DC sweep, and a cubic through the points. SFDR excludes DC and is for nominal devices.
     - model_check's table printout at every corner; tests/test_block_params.py (a behavioural follower's wu, vos and cin given back); tests/test_model_tones.py (SFDR of a record with a large DC term)
     - At tt wu runs 80.4, 74.2 and 69.8 MHz and wp2 278, 208 and 145 MHz at 0.2, 0.9 and 1.6 V, cin 84.7, 59.9 and 124.8 fF, and vos -0.52, -0.40 and -0.31 mV. SFDR of the long record is 65.7, 63.1 and 65.1 dBc.

The runs that showed findings 2 and 6 on the first circuit, and the failures met while R1 and R2 were repaired, are described in doc/failures.md. The figures of R1, R2 and R8 come from ``signoff run signoff/kowhai.toml``, except the crossings (``make crossings``) and the figures of the first circuit's stack reference, which came from an operating point of the power bench's circuit before the change.

Two figures of the model plan were wrong, and the work follows the circuit instead. The tables hold 57, 53 and 61 points at 1.8, 1.7 and 1.9 V, not 53. One model_check takes about 5 CPU minutes at a 1.8 V corner, less at slow where the two parameter sets are one, not about 4, because under ngspice's hsa behaviour each of the op-amp's operating points goes through gmin stepping. The loop is swept from 100 kHz to 10 GHz, because ngspice spreads the points of a sweep to end exactly on its stop frequency, and only a span of whole decades keeps 1 MHz on a point.

One limit of the plan's model was found after the rows above and is left open. The model's op-amp output has no impedance, so the input's path through R1 and C1 to vout, which the transistors' rising closed-loop output impedance lets through above about 30 MHz, is missing. The model follows the transistors within 0.4 dB up to 24 MHz and reads 4 to 7 dB more rejection at 42 MHz (-38.8 against -34.1 dB at tt, ``make datasheet``). No row covers the stop band above 30 MHz, and the item stays in signoff/pending.

Review of the landed model and of the narrow mode
-------------------------------------------------

The landed model and the plan beyond the specification (the narrow cutoff, the model's modes, stop band and harmonics, the drawn network) were reviewed next, cases R11 and N1 to N6. Their figures come from ``signoff run signoff/kowhai.toml`` on the extracted core unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
     - What the run shows today
   * - R11
     - The locked noise row and the three offset rows said "(schematic)" in their about text, while their benches run on the extracted core.
     - minor
     - The locked rows' about texts name the extracted core, and signoff/kowhai.limits.toml is copied from the lock again, unchanged.
     - ``signoff lock``
     - LOCK PASS, with no locked file missing or changed.
   * - N1
     - Magic counts each MIM about 4.5 % high, from the met4 strap over the met3 plate, which capm shields in reality. Once kowhai_rc runs from its extraction, f3dB at slow would fall to about 3.71 MHz against 3.75 MHz, and centring on that extraction would put the real network about 4 % high.
     - blocking
     - Open, because the network is not drawn yet and runs as a schematic. Once it is drawn, the top plates are strapped on met4 over their via3 rows only, or the in-footprint met4-to-met3 coupling is removed from the project's own extraction by a committed script. Listed in signoff/pending.
     - A test that extracts one drawn unit MIM and prints it against the card's value, and f3db and f3db_narrow at every corner on the drawn network.
     - Repaired with the drawn network. Its figures are in the next table.
   * - N2
     - The two cutoffs share R1 = R2. With S2 at 400 ohm and S1 at 300 ohm the narrow f3dB falls 4 %, and the idle banks lower the normal f3dB by 1.6 to 2.3 %, so joint centring leaves about 1.2 % of margin instead of 3 %.
     - serious
     - S1 a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt, 60 and 150 um at L 0.35 um, S2 an nfet_01v8 of 15 um, T1 and T2 least-size lvt gates, all four capacitors of one 8 pF cap_mim_m3_1 unit, and R1 = R2 at 10.97 um, which centres both modes together. Run on copies of filter_ac's decks against the network without banks, the switches shift the narrow f3dB by -0.79, -0.95 and -0.82 % (tt, slow, fast) against 1.5 %, and the idle banks the normal f3dB by -1.93, -1.76 and -2.09 % against 2 %. The plan's 2 % is missed at fast by 0.09 %, with the bank plates estimated at 60 fF a unit, and is listed. The resistors are single segments, so their heads' drift is that of the locked rows.
     - filter_ac at every corner in both modes (rows f3db and f3db_narrow, with their margins printed); rc_switches (rows switch_s1, switch_s2, inp_junction_slope); ``make crossings`` in both modes (doc/crossings.md)
     - On the drawn network, with R1 = R2 at 10.915 um (case D4 below): f3db 4.741, 3.824 and 5.964 MHz, least margin 1.98 % (slow, to 3.75 MHz). f3db_narrow 2.426, 1.947 and 3.064 MHz, least margin 1.96 % (fast, to 3.125 MHz). S1 at most 52.8, 88.0 and 41.2 ohm over 0.25 to 1.45 V, S2 97.7, 97.1 and 109.8 ohm, and the slope on inp 3.23, 3.76 and 2.37 fF/V. At the crossings both modes miss at the four points that pair a passive corner with the other temperature end, as the normal mode did before, and S2 reads 133.3 ohm at slow_hot and 121.2 ohm at fast_low (listed).
   * - N3
     - The narrow network's elements had no shunt to ground, while S1's junctions and C1n's plate load out and the idle bank loads mid, so the port admittances would miss by 0.34 to 1.06 % against 0.2 %.
     - serious
     - scripts/block_params.py reads cmid and cout in both modes from kowhai_rc's own block run in that mode, and in narrow mode each bank as its own branch with its switch resistance (c1n with rs1, c2n with rs2). The model carries them, and model_rc_narrow holds the narrow mode's port admittances.
     - model_check at every corner (model_rc, model_rc_narrow); tests/test_block_params.py on a switched network of known elements with both shunts (tests/cases/block_rc_known.spice)
     - model_rc 0.020, 0.023 and 0.017 % and model_rc_narrow 0.019, 0.021 and 0.018 % against 0.2 %. At tt cmid is 211 fF and cout 78 fF in the normal mode, 22 and 861 fF in narrow mode, with c1n 16.16 pF behind rs1 47.1 ohm and c2n 7.70 pF behind rs2 101.4 ohm.
   * - N4
     - An output impedance of series R and L puts a pole near -1e10 rad/s in the model, and explicit Runge-Kutta diverges above about a 2.3 ns clock with 8 sub-steps, while the datasheet allows 10 ns.
     - serious
     - The output impedance is a second-order section, (zout_num1 s + zout_num0) / (s^2 + zout_den1 s + zout_den0), with its resistance from the 1 MHz point of the block run and the other three coefficients fitted over 30 to 50 MHz. The model chooses its sub-steps from the clock, so that an upper bound on its fastest rate (the loop, the output impedance and the fastest network node added) times the sub-step stays at 2, inside RK4's real-axis limit of 2.78, and stops with $fatal if that takes more than 100,000 sub-steps.
     - the model bench (a 10 ns clock case on the default set, output impedance included); model_check at every corner (model_stop_band at a 1 ns clock); tests/test_model_check.py (the $fatal bound)
     - The model bench reads 4.7463 MHz at a 1 ns clock and 4.7153 MHz at 10 ns (-0.65 %), stable. The fit is within 1.42 % in magnitude and 0.92 degrees in phase over 30 to 50 MHz at every corner. model_stop_band 0.096, 0.142 and 0.092 dB against 1.5 dB.
   * - N5
     - The planted fault that exchanges the inverter outputs at S1 and T1 patches only the schematic, so once kowhai_rc is drawn the benches would read an unchanged extraction and the fault run would fail.
     - serious
     - The patch changes spice/rc_network.spice and, since the network is drawn, layout/rc.py too, with build = "make layout".
     - The fault run of ``signoff run signoff/kowhai.toml``
     - Repaired with the drawn network. Its figures are in the next table.
   * - N6
     - With the supply off, a signal on vin forward-biases the network's PMOS diffusions on inp, mid and out into their wells.
     - minor
     - Stated in the datasheet's absolute ratings, with the current that the supply_off bench reads.
     - ``signoff sim --schematic signoff/kowhai.toml supply_off --corner C`` at tt, slow and fast (no row; the bench reads the network's devices by name)
     - Through 100 ohm, vin draws 14.5, 8.3 and 30.6 uA at 0.9 V and 230, 203 and 273 uA at 1.8 V, all of it out of the vdd pin. At 1.8 V and tt, 166.1 uA flows through T1's PMOS junctions on mid and 52.0 uA through T2's on inp into their n-wells, and 11.6 uA through S1 and T1 into the op-amp's output.

Three figures of the plan differ from the circuit. S1 is 60 and 150 um, not about 100 and 250 um, because its junctions on mid cost the normal mode's margin and 87 ohm at slow is inside the budget. The normal-to-narrow edge recovers in 493 and 611 ns at tt and slow, not about 0.6 and 0.8 us, and the return edge in 117 to 172 ns. The current with the supply off is 8 to 31 uA at 0.9 V on vin, not about 0.1 mA, because the path runs through the T1 and T2 junctions and R1 in series, and reaches 0.2 to 0.27 mA only at 1.8 V.

Review of the drawn bias block, network and channel
----------------------------------------------------

The bias block and the network were then drawn and the channel assembled from the three drawn leaves. Cases N1 and N5 of the review above are repaired here, R12 is run, and the drawing brought up the cases D1 to D5, where the plan was wrong or silent. Cases Q1 and Q4, which D1 cites, are those of the review of the Q channel plan (the design review of the architecture, section "Review of the narrow mode and of the Q channel plan"). Figures come from ``signoff run`` on signoff/kowhai.toml (every bench with kowhai_core, kowhai_bias and kowhai_rc each simulated from its Magic extraction), signoff/bias.toml, signoff/rc.toml and signoff/channel.toml (the whole channel flattened and extracted), unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 16 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering run
     - What the run shows today
   * - N1
     - Magic counts each MIM about 4.5 % high, from the met4 strap over the met3 plate, which capm shields in reality. On the drawn network that would put f3dB at slow near 3.71 MHz.
     - blocking
     - Fixed in the drawing. Each top plate is strapped on met4 only over a few via3 rows (four 0.4 um straps on the units of C1 and C1n, short 16 um rows beside the column gap on C2 and C2n), joined outside the met3 plates, so Magic's extraction serves as it is and no own extraction is needed.
     - tests/test_mim_unit.py (one drawn unit through ``signoff extract``, against the card's value for its size, fails beyond 1.5 %); ``signoff extract signoff/rc.toml kowhai_rc``; f3db and f3db_narrow at every corner on the drawn network
     - The unit extracts at 8070.2 fF against the card's 8026.4 fF (+0.55 %). In the network the wiring between the plates is 0.56 % of C1, 0.55 % of C1n, 0.13 % of C2 and 0.08 % of C2n. f3db 4.741, 3.824 and 5.964 MHz (tt, slow, fast), f3db_narrow 2.426, 1.947 and 3.064 MHz.
   * - N5
     - Once kowhai_rc is drawn, a fault that patches only its schematic leaves the extraction unchanged, and the fault run fails.
     - serious
     - tests/faults/narrow_inverters_swapped.patch exchanges the gates of S1 and T1 in spice/rc_network.spice and in layout/rc.py alike, and its entry in signoff/kowhai.toml rebuilds the layout (build = "make layout"), so LVS still matches and the extraction carries the slip.
     - The fault run of ``signoff run signoff/kowhai.toml``
     - Caught by spec:f3db_narrow at 1.785 MHz at slow (1.785 to 2.811 MHz over tt, slow and fast) on the extracted network.
   * - R12
     - ``make mismatch`` last ran before the narrow banks were added, so the listed THD under mismatch described a network that no longer exists.
     - minor
     - Run again on this revision, with every leaf extracted, and the open item and the datasheet brought up to date.
     - ``make mismatch`` (doc/crossings.md)
     - THD misses -55 dBc on 7 of 30 samples at slow, worst -53.1 dBc (4 of 30 and -51.3 dBc before the banks). Every other sample row holds. The offset sigma on 300 samples is at most 3.11 mV at any corner.
   * - D1
     - The plan asks for R1 and R2 as interdigitated segments. Each segment brings back a head of about 221 ohm at 1.41 um, whose drift over temperature runs against the body's (case Q1), and the binding margins of the two modes sit at slow (cold) and fast (hot), so every head moves them apart.
     - serious
     - R1 and R2 are one strip each, side by side in one direction between two dummy strips, as case Q1 found for the wider strips. Magic names the drawn strips sky130_fd_pr__res_high_po_1p41, which the sign-off's models map to the generic card at w = 1.41 um (case Q4), so schematic and extraction read the same resistance.
     - f3db and f3db_narrow with their margins printed; ``make crossings``
     - See D4 for the margins.
   * - D2
     - The plan's row for kowhai_rc alone, its natural frequency with out held and inp unloaded, against the channel's windows, misses while the channel meets them: 3.127 MHz in the narrow mode at fast against 3.125 MHz, because the op-amp's input capacitance and finite loop gain are not there to lower it.
     - minor
     - The row of signoff/rc.toml takes the channel's -3 dB frequency on benches/rc_cutoff.spice, with the drawn network, the op-amp and its bias from their own schematics as its load, in both modes.
     - rc_f3db and rc_f3db_narrow at tt, slow and fast
     - rc_f3db 3.836 MHz at slow and 5.986 MHz at fast, rc_f3db_narrow 1.950 MHz at slow and 3.069 MHz at fast.
   * - D3
     - The bias block's row holds each line's current into a replica of the device that it feeds, at the drain level that the device sees in the op-amp. The short tail devices' output conductance holds vbtp and vbtn 8 to 16 % low there by design, so a limit that the block meets at every corner (20 %) does not catch a tail line that has lost one of its four diodes (14 to 22 %).
     - minor
     - None in this revision. The row catches a missing source copy (31 to 38 %), a short xmp4 (35 to 38 %), a tail line on the wrong diode and a cascode line without its triode device (51 % and more), read on edited copies of the schematic. Holding each replica's drain at its own line's voltage would give a tighter row.
     - line_error of signoff/bias.toml at tt, slow and fast
     - 13.2, 15.7 and 9.2 % against 20 %.
   * - D4
     - The drawn network loads the two modes unequally. Its wiring and its idle banks' real plates (bank1 141 fF and bank2 60 fF to the substrate, against the 120 and 60 fF estimated) lower the normal mode by about 0.6 % and the narrow mode by about 0.3 %, so the sum of the two binding margins falls from 4.21 % to 3.93 %, and the plan's 2 % a side cannot both hold.
     - minor
     - R1 = R2 shortened from 10.97 to 10.915 um, which centres the two modes together on the extraction. The plan's 2 % is missed by 0.02 and 0.04 % and listed (cutoff_margin).
     - f3db and f3db_narrow at every corner, with their margins printed
     - Least margins 1.98 % (normal, slow, to 3.75 MHz) and 1.96 % (narrow, fast, to 3.125 MHz). On the whole extracted channel (signoff/channel.toml) 3.824 MHz at slow and 3.064 MHz at fast. The idle banks' own shift of the normal mode, read on copies of filter_ac's run decks with every element on bank1 and bank2 taken out of the network's extraction, is -2.16, -1.97 and -2.35 % (tt, slow, fast) against the plan's 2 % (listed as idle_bank_shift).
   * - D5
     - filter_noise read the network's share of the noise by the schematic's device names, which an extracted leaf does not keep. ngspice then stopped on an invalid vector, and any ngspice error voids a run, so noise and noise_narrow read "not measured".
     - minor
     - filter_noise splits off only the source's share. The network's and the op-amp's devices are read by name with ``signoff sim --schematic``.
     - filter_noise at every corner in both modes
     - noise 163.5, 147.0 and 192.3 uVrms, noise_narrow 150.0, 132.8 and 181.0 uVrms (stretch rows, missed).
   * - D6
     - The documents gave the loop rows for the whole vin range and input_gm's held folding nodes as the summing circuit's levels.
     - minor
     - Each run's range and levels stated.
     - opamp_loop, channel_loop, input_gm
     - Figures unchanged; the loops fall toward the rails.

The plan's area estimate counted 24 MIM units of 2 pF for the network. The network keeps the one 8 pF unit of its schematic, six units in two columns of three, and is 156.6 by 201.6 um (0.0316 mm2). The channel is 287.6 by 270.3 um (0.0777 mm2) against 0.1 mm2.
