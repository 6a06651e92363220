# kowhai-drive

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. It is a unity-gain Sallen-Key low-pass (second-order Butterworth, about 4.8 MHz) around a rail-to-rail op-amp. The op-amp output drives the 3 pF sampling capacitor of the SAR ADC directly and settles a 1 V step on it to 0.1 % within 50 ns.

The op-amp has complementary lvt input pairs whose total transconductance is held constant by an electronic zener. Two diode-connected replicas of the input devices and a control transistor fix the sum of the NMOS and PMOS gate-source voltages, so the loop gain and the compensation hold across the input range. A folded-cascode summing circuit with a floating current source drives a class-AB common-source output with cascoded Miller compensation. The class-AB diode stacks take their current from the bias block's vbp line, so the output quiescent current follows the 10 uA bias current through the translinear loops.

A real-number SystemVerilog model of the channel, model/kowhai_channel.sv, serves chip-level simulation in Verilator, with its parameters taken from block runs at each corner. The channel's datasheet is doc/datasheet.md.

```
                          +------------------- C1 --------------------+
                          |                                           |
 vin --[Rs]-- in --[R1]-- mid --[R2]-- inp --+--> inp   kowhai_core   |
                                             |          input, zener  |
                                            C2          summing       |
                                             |          output   out -+--> vout --> SAR 3 pF
                                            vss   +---> inn           |
                                                  |                   |
                                                  +-------------------+

 ibias 10 uA --> kowhai_bias --> vbp vbpc vbn vbnc vbtp vbtn --> kowhai_core
```

## Results

The figures below come from one `signoff run signoff/kowhai.toml` on this revision, made by `make test` on a clean clone (report in build/signoff/kowhai/report.json, per-corner values in build/signoff/kowhai/spec/values.csv). Every bench that holds kowhai_core simulates its Magic extraction (capacitance only), with the bias block and the network as schematics. zener_pm and gm_flatness come from the schematic input stage with its extracted wiring, and the stack margins from the schematic op-amp of opamp_bias. Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The THD row runs every corner at 1.7 V.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| f3db | 3.75 to 6.25 | 4.805 | 3.866 | 6.059 | MHz | extracted core |
| thd (1.7 V) | at most -55 | -60.1 | -59.2 | -62.9 | dBc | extracted core |
| ugf | at least 50 | 72.2 | 67.6 | 72.3 | MHz | extracted core |
| phase_margin | at least 55 | 66.3 | 65.3 | 65.1 | deg | extracted core |
| settling | at most 50 | 16.8 | 20.0 | 10.8 | ns | extracted core |
| zener_pm | at least 45 | 89.8 | 89.6 | 90.0 | deg | schematic, extracted wiring |
| gm_flatness | at most 20 | 8.2 | 10.7 | 7.6 | % | schematic, extracted wiring |
| offset_low, sigma of 30 samples | at most 4 | 2.71 | | | mV | extracted core |
| offset_mid, sigma of 30 samples | at most 4 | 2.51 | | | mV | extracted core |
| offset_high, sigma of 30 samples | at most 4 | 2.56 | | | mV | extracted core |
| power | at most 3.6 | 3.04 | | | mW | extracted core |
| function_pass | -0.5 to 0.5 | 0.021 | 0.018 | 0.015 | dB | extracted core |
| function_reject | at least 15 | 25.7 | 29.2 | 21.9 | dB | extracted core |
| startup | at most 5 | 0.25 | 0.33 | 0.14 | us | extracted core |
| sar_kick (project row) | at most 50 | 10.8 | 12.4 | 20.4 | ns | extracted core |
| startup_late_bias (project row) | at most 5 | 0.44 | 0.68 | 0.34 | us | extracted core |
| startup_slow_supply (project row) | at most 5 | 0 | 0 | 0 | us | extracted core |
| channel_ugf (project row) | at least 50 | 60.0 | 57.7 | 56.3 | MHz | extracted core |
| channel_pm (project row) | at least 55 | 70.2 | 69.2 | 69.8 | deg | extracted core |
| stack_source_margin (project row) | at least 0 | 0.285 | 0.118 | 0.464 | V | schematic |
| stack_sink_margin (project row) | at least 0 | 0.602 | 0.285 | 0.974 | V | schematic |
| noise (stretch) | at most 120 | 163.8 | 147.2 | 192.7 | uVrms | extracted core |
| gm_flatness_stretch (stretch) | at most 10 | 8.2 | 10.7 | 7.6 | % | schematic, extracted wiring |
| model_f3db | at most 3 | 0.126 | 0.092 | 0.256 | % | model against extracted core |
| model_thd (project row) | at most 3 | 1.34 | 1.05 | 0.30 | dB | model against extracted core |
| model_f3db_step (project row) | at most 0.2 | 0 | 0 | 0 | % | model |
| model_rc (project row) | at most 0.2 | 0.039 | 0.043 | 0.034 | % | model against schematic network |
| model_sfdr (stretch, reported only) | none | 65.7 | 63.1 | 65.1 | dBc | model |

The same run judges the drawn core alone through `signoff run signoff/core.toml`, which ends SIGNOFF PASS: zero DRC errors in both decks, an LVS match, and core_pm of 71.3, 70.0 and 69.3 degrees at tt, slow and fast. input_gm reads a switched input capacitance of 70.5, 62.8 and 76.8 fF peak to peak at tt, slow and fast against 80 fF, with the extracted wiring.

The netlist column of values.csv reads "schematic" for every row of signoff/kowhai.toml, a configuration of kind models, including the rows whose benches hold kowhai_core. Those benches simulate the Magic extraction all the same, as each run's cells.spice shows (build/signoff/kowhai/spec/BENCH/CORNER/cells.spice begins with "kowhai_core, extracted by Magic"), so the Source column above is the one to read, and values.csv is not to be read alone. model_check's rows compare the model with the transistor channel on the extracted core. model_rc compares the model's four network elements with kowhai_rc's schematic.

The stretch rows noise and gm_flatness_stretch are missed (gm_flatness_stretch at slow only). signoff/pending lists every open item with its reason.

## Model

model/kowhai_channel.sv is a real-number SystemVerilog model of the channel for chip-level simulation in Verilator. It holds the channel's own circuit as equations: the source resistance, the network's four elements, and the op-amp as a follower with a unity-gain frequency, a second pole, slew limits, swing limits and a static error. The op-amp's loop gain (wu), second pole (wp2), input capacitance (cin) and static error (vos) are tables over its input voltage from 0.2 V to vdd - 0.2 V in 25 mV steps, so the model distorts through the same mechanisms as the transistors.

    i1 = (vin - vmid) / (rs + r1)
    i2 = (vmid - vinp) / r2
    c1 d(vmid - vout)/dt      = i1 - i2
    (c2 + cin(vinp)) dvinp/dt = i2
    dx/dt    = clamp(wu(vinp) (vinp + vos(vinp) - vout), -slew_fall, slew_rise)
    dvout/dt = wp2(vinp) (x - vout)

Each rising edge of clk advances the model by the parameter tstep in 8 fixed Runge-Kutta sub-steps, with vin interpolated linearly from the previous edge. x is held within vout_min to vout_max after every sub-step, so it cannot wind up on overload. The first stage has no leak, and the static error, finite DC gain included, is all in vos. The tables are interpolated by a cubic (Catmull-Rom) through their points and held at their end values outside them. The first edge sets the state to the DC solution of the present vin.

| Port | Type | Meaning |
|---|---|---|
| clk | input logic | each rising edge advances the model by tstep |
| vin | input real | source voltage in V, behind the parameter rs |
| vout | output real | output voltage in V |

The clock must run at least 20 times faster than the highest frequency in vin, because the linear interpolation of vin is a first-order hold (1 ns covers the stop band up to 50 MHz). A user who wants samples at the SAR's rate reads vout at that rate and still clocks the model fast. The module's default parameters are the tt set with each table reduced to its middle entry. The full set of a corner is the header kowhai_params.svh that model_check writes into its run folder (build/signoff/kowhai/spec/model_check/CORNER/), with one macro for the corner's own supply and one for 1.7 V:

    `include "kowhai_params.svh"
    kowhai_channel #(`KOWHAI_PARAMS_CORNER, .tstep(1e-9)) channel (.clk(clk), .vin(vin), .vout(vout));

`make model-test` lints the model and both model benches with `verilator --lint-only -Wall`, then builds and runs tests/model/tb_kowhai_channel.sv, a self-checking bench of the model alone that `make unit` runs: the f3dB of an ideal op-amp against the analytic Sallen-Key value (within 0.2 %), unequal slew rates in both orders, the swing limits and the recovery from 2 us at each rail (under 1 us), the DC output at points of an unequal offset table, and the f3dB at half the sub-step.

### model_check

model_check is the command bench that gives the model its parameters and compares it with the transistors (scripts/model_check.py, with scripts/block_params.py for the block runs and scripts/model_tones.py for the measurements). At each corner it writes its decks into the run folder with the corner's header and netlist, so kowhai_core is its extraction there as in every other bench, and runs ngspice on one thread:

| Parameters | Block run, at the corner's supply and again at 1.7 V |
|---|---|
| r1, r2, c1, c2 | kowhai_rc alone at vdd/2, each element from its own terminal voltages and current with v(xrc.mid) read: R at DC, C at 1 MHz; the four values must give back the three port admittances at 1 MHz (row model_rc) |
| wu, wp2 | the op-amp's loop into 3 pF, opened as opamp_loop opens it, at each table point; both solved together in closed form so that the model's loop wu wp2 / (s (s + wp2)) has the measured gain at 1 MHz and the measured phase margin |
| cin | the follower's inp admittance at 1 MHz at each table point, in the same deck |
| vos, vout_min, vout_max | the follower swept from 0 V to vdd in 25 mV steps: vout - vin at the table points, vout at 0 V and at vdd |
| slew_rise, slew_fall | the follower step of opamp_step, steepest slope of each edge over 1 ns |

It then writes the header, builds the model and its bench model/kowhai_channel_run.sv with Verilator in the run folder, and runs it. The model's f3dB comes from 1 mV tones at vdd/2, each amplitude from a single-bin DFT over whole periods after 2 us, relative to a 10 kHz tone, with the -3.01 dB point found by bisection to 0.05 % at a 1 ns clock, and again at a 0.5 ns clock with the same 8 sub-steps a clock (row model_f3db_step). The transistors' f3dB and THD come from benches/filter_ac.spice and benches/filter_thd.spice themselves, run as decks that include the corner's header and netlist, so the channel is kowhai_channel from spice/channel.spice. The model's THD is taken from its own 7 us record at 1.7 V by scripts/chan_tones.py over the window of filter_thd. Every failed step stops the bench with a non-zero exit, and the run folder keeps the decks, logs, records, the header and the Verilator build. One run takes about 5 CPU minutes at a 1.8 V corner.

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| model_f3db_mhz | 4.8106 | 3.8699 | 6.0747 | MHz |
| transistor_f3db_mhz | 4.8045 | 3.8664 | 6.0592 | MHz |
| f3db_error_pct (row model_f3db, at most 3) | 0.126 | 0.092 | 0.256 | % |
| model_thd_dbc, 1.7 V | -61.46 | -60.23 | -62.58 | dBc |
| transistor_thd_dbc, 1.7 V | -60.12 | -59.18 | -62.89 | dBc |
| thd_error_db (row model_thd, at most 3) | 1.34 | 1.05 | 0.30 | dB |
| sfdr_dbc, long record (stretch row model_sfdr) | 65.7 | 63.1 | 65.1 | dBc |
| long_thd_dbc, long record | -61.46 | -60.23 | -62.58 | dBc |
| overload_recovery_ns | 355 | 435 | 285 | ns |
| rc_admittance_error_pct (row model_rc, at most 0.2) | 0.039 | 0.043 | 0.034 | % |

The transistor f3dB that model_check prints equals filter_ac's at the same corner, and its transistor THD equals filter_thd's (compare the results table above, from the same `signoff run`), because both come from the same decks. The long record is 65,536 samples of vout at 10 MS/s after 20 us, a tone of 6553 cycles (about 1.000 MHz, 1.2 Vpp at 0.85 V) with the 1.7 V set, rectangular window, and SFDR excludes DC. The op-amp moves the model's f3dB by only a fraction of a percent (kowhai-drive architecture, Model and faults), so model_f3db checks Rs, the network and cin, and the op-amp's tables are checked by model_thd. The model reads about 1 dB less distortion than the transistors at tt and slow, and 0.3 dB more at fast.

The model has no output impedance. Its response follows the transistors' within 0.4 dB up to 24 MHz, but above about 30 MHz the transistors' response turns up again through R1, C1 and the op-amp's rising closed-loop output impedance (-34.1 dB at 42 MHz at tt), while the model keeps falling (-38.8 dB), so it overstates the stop band's rejection there (`make datasheet`, doc/datasheet.md).

## Crossings and mismatch

`make crossings` and `make mismatch` run outside CI, and their results are recorded with every miss in doc/crossings.md. On the extracted core every binding row holds at the five crossings of the ranges except f3db at the four crossings of a passive corner with the other end of the temperature range (3.64 to 6.43 MHz), which the untrimmed res_high_po and cap_mim_m3_1 set, and channel_ugf with hot transistors and high passives (46.8 MHz at slow_hot and 48.2 MHz at fast_rchigh). On 30 mismatch samples at slow every row holds except THD, which misses -55 dBc on 4 samples (worst -51.3 dBc), because the untrimmed input offset moves between the two pairs' across the zener edges. The offset sigma on 300 samples is at most 3.18 mV at any corner. All of these misses are open items.

## Layout

kowhai_core is drawn by layout/core.py, a klayout.db script run by $PYTHON_EXE (`make layout`, which writes build/layout/kowhai_core.gds). The GDS and the extraction are built from the script in every run and are never committed. layout/draw.py holds the drawing functions: a MOS row of fingers with its contacts, gate straps, dummies and body taps, a MIM, a res_high_po, and the metal 2 channel above each row. layout/core.py holds the device table of the three core blocks and the placement of this one cell.

![Drawn core](doc/plots/core_layout.png)

The core is 127 by 212 um (26,870 um2). From the bottom up:

| Rows | Contents |
|---|---|
| MIM row | xcnf and xcpf (floating-source holds), xcz (zener), xcc1 and xcc2 (Miller) |
| NMOS rows 1 and 2 | NMOS pair in two rows (ABBA over BAAB) with a dummy at each end, its replica and mirror beside it in the same orientation, the NMOS tail, the floating-source bias and sink, the bottom mirror interdigitated (ABAB) with dummies and its two degeneration resistors side by side, the bottom cascodes, the class-AB control and the output pair with the stack diodes beside the devices that they copy |
| PMOS rows 3 and 4 | PMOS pair, replicas and control device in the n-well of ptail, in two rows like the NMOS pair; the clamp in its own well on zg; the PMOS tail, the reference and bias devices, the top cascodes, the floating source in its well on fa, the output pair with its stack diode, and the class-AB control (well on gp) beside its stack diode (well on p1) |
| Top-source rows 5 to 7 | the two 1000/2.6 um top sources interleaved (ABAB) over three rows of 20 um fingers, with their diode at the left end and a dummy at each end |

The input devices are on the left and the output devices on the right. Every PMOS whose body is not vdd sits in an n-well of its own source net, each with its own tap. Each device row has metal 1 strips on its sources and drains, brought up to one metal 2 track a net in the channel above the row, and nets that span rows run on vertical metal 3 trunks near their devices. The MIM plates reach their trunks through metal 4. Finger widths lie in the kit's model bins, and the schematic's widths and junction areas follow the drawn fingers, which tests/test_layout_tables.py checks against the device table.

signoff/core.toml (kind analog) judges the drawn core alone: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, and the row core_pm on benches/core_loop.spice, the core as a follower into 3 pF at mid-supply with the bias block included by the deck.

### Capacitance budgets

`make budgets` reads the extraction (`signoff extract signoff/core.toml kowhai_core`) and prints the capacitance that the drawing adds to each budgeted net. Because the schematic's junctions follow the drawn fingers, that is Magic's wiring capacitance on the net, which includes each source or drain strip's coupling to its own gate and to the next strip. The budgets are design targets, printed beside the rows and not gating them.

| Net | Added (fF) | Budget (fF) | State |
|---|---|---|---|
| gp | 104 | 40 | over |
| gn | 114 | 40 | over |
| outn1 | 324 | 150 | over |
| outn2 | 252 | 150 | over |
| outp1 | 205 | 150 | over |
| outp2 | 141 | 150 | within |
| inp | 42 | 10 | over |
| inn | 44 | 10 | over |
| ptail | 135 | 80 | over |
| ntail | 54 | 80 | within |
| zd, zg | 59 | 20 | over |
| out | 116 | 100 | over |

These figures come from `make budgets` in the same `make test`. Ten of the twelve nets are over their budget. Most of each excess is inside the wide devices, in the coupling of every source and drain strip to its own gate and to its neighbour: the 1000 um top sources put 92 fF between outn1 and vbq, and the 240 um bottom cascode puts 50 fF between gn and outp1. Each MIM adds about 5 % of its value between its plates (25 fF from out to outn1 and to outp1), and the ptail n-well holds 50 fF to the substrate. The rows carry this wiring with margin (phase margin 65.1 degrees at worst against 55, channel_ugf 56.3 MHz against 50), and the zener capacitor was cut to 18 fF because the zg wiring now carries most of that node. The dummy fingers add junction area that the schematic does not carry, 5.9 um2 on outn1 and outn2 and 21.7 um2 on outp1 and outp2.

## Blocks

Every block is a hand-written SPICE subcircuit under spice/, on nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt (L of 0.35 um or more), res_high_po and cap_mim_m3_1.

| Cell | File | Ports |
|---|---|---|
| kowhai_bias | spice/bias.spice | vdd vss ibias vbp vbpc vbn vbnc vbtp vbtn |
| kowhai_input | spice/input_stage.spice | vdd vss inp inn vbp vbtp vbtn outn1 outn2 outp1 outp2 zd zg |
| kowhai_summing | spice/summing.spice | vdd vss outn1 outn2 outp1 outp2 vbp vbpc vbn vbnc gp gn cmp cmn |
| kowhai_output | spice/output_stage.spice | vdd vss vbp gp gn cmp cmn out |
| kowhai_core | spice/core.spice | vdd vss inp inn out vbp vbpc vbn vbnc vbtp vbtn |
| kowhai_rc | spice/rc_network.spice | in inp out vss |
| kowhai_opamp | spice/opamp.spice | vdd vss ibias inp inn out |
| kowhai_channel | spice/channel.spice | vdd vss ibias vin vout |

The channel has no logic and no enable. It takes 10 uA into ibias and runs from 1.7 to 1.9 V and from 0 to 85 C.

## Testbenches

Each bench is a plain ngspice deck under benches/ and prints its figures as `name = number`. A bench drives the channel or op-amp input through Rs = 100 ohm, takes {vdd} for the supply, feeds 10 uA into ibias, and loads vout with a 3 pF cap_mim_m3_1 that follows the capacitor corner. channel_tran ramps the supply and the bias current together from zero over 1 us, and the two power-up benches start from zero as well. The other benches start from the operating point, which ngspice reaches by stepping the supply and the bias current up together.

| Bench | What it does | Figures |
|---|---|---|
| filter_ac | channel .ac from 1 kHz to 100 MHz | f3db_mhz |
| filter_thd | channel, 1 MHz 1.2 Vpp tone at vdd/2, harmonics 2 to 10 over four periods after 3 us | thd_dbc |
| filter_noise | channel .noise from 10 kHz to 10 MHz, with the shares of the network, the source and the op-amp | noise_uvrms |
| opamp_loop | follower loop into 3 pF, opened by a series source at inn, Vcm from 0.35 V to vdd - 0.35 V in 50 mV steps; worst point | ugf_mhz, pm_deg |
| channel_loop | the same loop inside the channel, with kowhai_rc in place and the input driven through Rs; worst point | ugf_mhz, pm_deg |
| opamp_step | follower step 0.35 V to 1.35 V and back into 3 pF; last exit from a 1 mV band, worse edge; Miller node excursions | settle_ns |
| core_loop | kowhai_core alone as a follower into 3 pF at mid-supply, bias block from its own file, for signoff/core.toml | pm_deg |
| opamp_bias | op-amp wired from the bias block and the three core blocks' own files, as a follower into 3 pF; operating point at vdd/2, then the step of opamp_step | iq_out_ua, stack_source_margin_v, stack_sink_margin_v, branch_min_ua |
| input_gm | bias and input stage with its extracted wiring, folding nodes held; gm against Vcm from 0.2 V to vdd - 0.2 V in 25 mV steps, tail margins and pair currents at vdd/2, inp capacitance over the range | gm_dev_pct |
| zener_loop | bias and input stage with its extracted wiring, zener loop opened between zd and zg by voltage and current injection; vdd/2 and both edges of the zener's range | pm_deg |
| offset | follower at Vcm 0.2 V, vdd/2 and vdd - 0.2 V, one mismatch sample a run | vos_low_mv, vos_mid_mv, vos_high_mv |
| power | channel idle at vdd/2, supply current averaged over 1 us | power_mw |
| channel_tran | supply ramp, then 1 MHz and 20 MHz tones of 0.3 Vpp each at vdd/2 | pass_db, reject_db, startup_us |
| sar_kick | channel at 1.35 V switched onto a 3 pF capacitor precharged to 0.35 V through transmission gates; vout and the sampled node against a 1 mV band | settle_ns |
| powerup_late_bias | supply ramp over 1 us, bias current 2 us later; time from the bias reaching 90 % to vout within 10 mV of its input | startup_us |
| powerup_slow_supply | supply, bias current and input level ramped together over 100 us; time from the supply reaching 90 % to vout within 10 mV of its input, 0 if it already follows | startup_us |
| model_check | command bench: block runs give the model's parameters, the model runs in Verilator against the transistor channel (see Model) | f3db_error_pct, thd_error_db, f3db_step_pct, rc_admittance_error_pct, sfdr_dbc |

THD and tone gains, settling times, the gm deviation and the loop crossings are taken by scripts/chan_tones.py, scripts/settle.py, scripts/gm_profile.py and scripts/loop_margin.py from records that the decks write. scripts/model_tones.py takes the model's tone amplitudes, its f3dB by bisection, and the SFDR and THD of its long record by an FFT, and scripts/block_params.py reads the block runs of model_check. These scripts use the Python standard library only and are tested in tests/, the block runs on behavioural and ideal circuits of known answers.

Every bench that holds kowhai_core simulates its extraction, in which Magic renumbers the devices, so a bench on the core probes nets only. Device figures of the core (the output stage's quiescent current and stack margins, the summing branch currents) come from opamp_bias, which stays on the schematic.

input_gm and zener_loop hold the input stage alone, from its own file, because zd and zg are one net in the drawn core. They include benches/input_wiring.spice, the wiring capacitance of the input stage's nets in the extraction, written by scripts/input_wiring.py. A capacitor between two nets of the input stage stays between the bench's nodes of those nets, and one to any other net (supplies, bias lines, the rest of the core) goes to ground. The list is committed, so it must be made again with `make wiring` after a layout change. `make budgets` runs scripts/net_budget.py, which prints from the extraction the wiring capacitance of each net budgeted in kowhai-drive architecture (Layout of the core), beside its budget, and the junction area that the drawn fingers add to the schematic's. A net over budget is printed as over and does not fail the target. Both scripts use the standard library and are tested in tests/ on small netlists.

## Use

The project needs:

- `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at every corner and holds each figure to the specification. Only a run that ends SIGNOFF PASS is signed off.
- ngspice 45 and the SKY130 PDK (sky130A under $PDK_ROOT).
- KLayout's Python module under $PYTHON_EXE, which runs layout/core.py, and Magic and Netgen, which signoff runs for DRC, LVS and extraction.
- Verilator 5 (`verilator --binary --timing`), which builds and runs the model, and a C++ compiler for it.
- Python 3 with venv. `make test` installs pytest and matplotlib into build/venv from PyPI. The plotting script of the datasheet runs there.

| Command | What it does |
|---|---|
| `make` | the channel benches (filter_ac, channel_tran, filter_thd, power) at tt through `signoff sim`, printing the figures; `make CORNER=slow` for another corner |
| `make corners` | every bench at every corner, one at a time |
| `make layout` | the drawn core, build/layout/kowhai_core.gds, from layout/core.py |
| `make layout-plot` | doc/plots/core_layout.png from the built GDS |
| `make crossings` | every bench once at each of the five crossings of sweeps/crossings.toml; fails at the end if a binding row was missed |
| `make mismatch` | 30 mismatch samples at slow on the channel and op-amp benches, and the offset bench on 300 samples at each corner, by sweeps/mismatch.toml; fails at the end if a sample missed a row |
| `make wiring` | extraction of the core, then the input stage's wiring list benches/input_wiring.spice |
| `make budgets` | extraction of the core, then the capacitance budget table |
| `make model-test` | lint of the model and its benches, then the model's self-checking bench |
| `make datasheet` | filter_ac, input_gm and model_check at every corner, opamp_step at tt and filter_thd at tt and 1.7 V through `signoff sim`, then the datasheet's curves in doc/plots from scripts/datasheet_plots.py and the picture of the drawn core |
| `make test` | the open items, the layout, a check that the input stage's wiring list is that of the current layout, the budget table, `signoff run` on every configuration in signoff/, the model bench and the unit tests |

The test command of the project is `make test`, which .ci/run calls on a clean clone.

Design failures and their fixes are kept in doc/failures.md, and the review of the plan with the runs that cover it in doc/design_review.rst. The planted faults are under tests/faults/. One moves the Miller capacitors to the summing outputs gp and gn in the schematic and in the drawn core alike, so that LVS still matches, and `signoff run signoff/kowhai.toml` expects spec:phase_margin to fail with it (50.7 degrees at slow on the extraction). The other wires the last inp finger of the lower NMOS pair row to the other drain, and `signoff run signoff/core.toml` expects LVS to fail. The third, tests/faults/c1_to_vss.patch, returns C1 of the Sallen-Key to vss in spice/channel.spice, so the transistor channel becomes a buffered two-pole RC ladder while the model, whose parameters come from kowhai_rc and the op-amp alone, keeps its cutoff. `signoff run signoff/kowhai.toml` expects spec:model_f3db to fail with it, and its fault run reads 148.5 to 148.8 % over the three corners. On a patched copy, `signoff sim signoff/kowhai.toml model_check` reads a transistor f3dB of 1.933, 1.556 and 2.445 MHz and an f3db_error_pct of 148.8, 148.8 and 148.5 % at tt, slow and fast.
