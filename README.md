# kowhai-drive

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. It is a unity-gain Sallen-Key low-pass (second-order Butterworth, about 4.75 MHz) around a rail-to-rail op-amp. A static input, narrow, halves the cutoff to about 2.4 MHz by switching a second, equal bank onto each capacitor of the network. The op-amp output drives the 3 pF sampling capacitor of the SAR ADC directly and settles a 1 V step on it to 0.1 % within 50 ns.

The op-amp has complementary lvt input pairs whose total transconductance is held constant by an electronic zener. Two diode-connected replicas of the input devices and a control transistor fix the sum of the NMOS and PMOS gate-source voltages, so the loop gain and the compensation hold across the input range. A folded-cascode summing circuit with a floating current source drives a class-AB common-source output with cascoded Miller compensation. The class-AB diode stacks take their current from the bias block's vbp line, so the output quiescent current follows the 10 uA bias current through the translinear loops.

The narrow banks are C1n, equal to C1 from mid to the switched node bank1, and C2n, equal to C2 from inp to bank2, all four built of one 8 pF cap_mim_m3_1 unit, so that C1/C2 is 2 and Q stays 0.707 in both modes. With narrow high, S1 (an lvt transmission gate) ties bank1 to out and S2 (an nfet_01v8) ties bank2 to vss. With narrow low, T1 and T2 (least-size lvt gates) tie each bank's lower plate to its upper plate's node, so the idle banks carry no charge and no node floats. Two inverters inside kowhai_rc drive the switch gates.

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
| f3db | 3.75 to 6.25 | 4.750 | 3.829 | 5.979 | MHz | extracted core |
| thd (1.7 V) | at most -55 | -60.1 | -59.1 | -63.0 | dBc | extracted core |
| ugf | at least 50 | 72.2 | 67.6 | 72.3 | MHz | extracted core |
| phase_margin | at least 55 | 66.3 | 65.3 | 65.1 | deg | extracted core |
| settling | at most 50 | 16.8 | 20.0 | 10.8 | ns | extracted core |
| zener_pm | at least 45 | 89.8 | 89.6 | 90.0 | deg | schematic, extracted wiring |
| gm_flatness | at most 20 | 8.2 | 10.7 | 7.6 | % | schematic, extracted wiring |
| offset_low, sigma of 30 samples | at most 4 | 2.71 | | | mV | extracted core |
| offset_mid, sigma of 30 samples | at most 4 | 2.51 | | | mV | extracted core |
| offset_high, sigma of 30 samples | at most 4 | 2.56 | | | mV | extracted core |
| power | at most 3.6 | 3.04 | | | mW | extracted core |
| function_pass | -0.5 to 0.5 | 0.013 | 0.007 | 0.009 | dB | extracted core |
| function_reject | at least 15 | 25.7 | 29.2 | 22.0 | dB | extracted core |
| startup | at most 5 | 0.24 | 0.33 | 0.14 | us | extracted core |
| sar_kick (project row) | at most 50 | 10.7 | 12.4 | 19.4 | ns | extracted core |
| startup_late_bias (project row) | at most 5 | 0.44 | 0.67 | 0.35 | us | extracted core |
| startup_slow_supply (project row) | at most 5 | 0 | 0 | 0 | us | extracted core |
| channel_ugf (project row) | at least 50 | 60.2 | 57.8 | 56.5 | MHz | extracted core |
| channel_pm (project row) | at least 55 | 69.7 | 68.6 | 69.3 | deg | extracted core |
| stack_source_margin (project row) | at least 0 | 0.285 | 0.118 | 0.464 | V | schematic |
| stack_sink_margin (project row) | at least 0 | 0.602 | 0.285 | 0.974 | V | schematic |
| f3db_narrow (project row) | 1.875 to 3.125 | 2.422 | 1.943 | 3.059 | MHz | extracted core |
| thd_narrow (project row, 0.5 MHz, 1.7 V) | at most -55 | -66.6 | -65.5 | -69.6 | dBc | extracted core |
| channel_ugf_narrow (project row) | at least 50 | 63.6 | 60.7 | 60.8 | MHz | extracted core |
| channel_pm_narrow (project row) | at least 55 | 67.4 | 66.3 | 67.2 | deg | extracted core |
| mode_change (project row) | at most 2000 | 493 | 611 | 492 | ns | extracted core |
| startup_narrow (project row) | at most 5 | 0.27 | 0.48 | 0.20 | us | extracted core |
| switch_s1 (project row) | at most 100 | 52.7 | 87.4 | 41.2 | ohm | schematic network |
| switch_s2 (project row) | at most 120 | 97.2 | 96.4 | 109.7 | ohm | schematic network |
| inp_junction_slope (project row) | at most 5 | 3.23 | 3.76 | 2.37 | fF/V | schematic network |
| noise (stretch) | at most 120 | 162.8 | 146.4 | 191.2 | uVrms | extracted core |
| noise_narrow (stretch) | at most 120 | 149.2 | 132.2 | 179.9 | uVrms | extracted core |
| gm_flatness_stretch (stretch) | at most 10 | 8.2 | 10.7 | 7.6 | % | schematic, extracted wiring |
| model_f3db | at most 3 | 0.077 | 0.058 | 0.102 | % | model against extracted core |
| model_f3db_narrow (project row) | at most 3 | 0.003 | 0.002 | 0.026 | % | model against extracted core |
| model_thd (project row) | at most 3 | 0.55 | 0.25 | 0.43 | dB | model against extracted core |
| model_harmonics (project row) | at most 3 | 1.88 | 0.73 | 2.65 | dB | model against extracted core |
| model_stop_band (project row) | at most 1.5 | 0.096 | 0.142 | 0.092 | dB | model against extracted core |
| model_f3db_step (project row) | at most 0.2 | 0.037 | 0 | 0.037 | % | model |
| model_rc (project row) | at most 0.2 | 0.020 | 0.023 | 0.017 | % | model against schematic network |
| model_rc_narrow (project row) | at most 0.2 | 0.019 | 0.021 | 0.018 | % | model against schematic network |
| model_sfdr (stretch, reported only) | none | 65.7 | 63.2 | 67.4 | dBc | model |

Each f3dB row's bench prints its margin to both ends of its window. The least are 2.09 % in the normal mode (slow, to 3.75 MHz) and 2.12 % in the narrow mode (fast, to 3.125 MHz), because both cutoffs share R1 and R2 and are centred together.

The same run judges the drawn core alone through `signoff run signoff/core.toml`, which ends SIGNOFF PASS: zero DRC errors in both decks, an LVS match, and core_pm of 71.3, 70.0 and 69.3 degrees at tt, slow and fast. input_gm reads the input capacitance with kowhai_rc attached in the normal mode, 73.6, 69.7 and 83.5 fF peak to peak over its sweep at tt, slow and fast. The op-amp's own switched step is budgeted at 80 fF and read 70.5, 62.8 and 76.8 fF with the input stage alone before the network was attached (the input stage has not changed since). The network's junctions add a smooth slope, budgeted by the project row inp_junction_slope, and take the sum over 80 fF at fast.

The netlist column of values.csv reads "schematic" for every row of signoff/kowhai.toml, a configuration of kind models, including the rows whose benches hold kowhai_core. Those benches simulate the Magic extraction all the same, as each run's cells.spice shows (build/signoff/kowhai/spec/BENCH/CORNER/cells.spice begins with "kowhai_core, extracted by Magic"), so the Source column above is the one to read, and values.csv is not to be read alone. model_check's rows compare the model with the transistor channel on the extracted core. model_rc compares the model's four network elements with kowhai_rc's schematic.

The stretch rows noise, noise_narrow and gm_flatness_stretch are missed (gm_flatness_stretch at slow only). signoff/pending lists every open item with its reason.

## Model

model/kowhai_channel.sv is a real-number SystemVerilog model of the channel for chip-level simulation in Verilator. It holds the channel's own circuit as equations: the source resistance, the network's elements in the mode that narrow selects, and the op-amp as a follower with a unity-gain frequency, a second pole, slew limits, swing limits, a static error, a lag at the zener edges and its closed-loop output impedance. The op-amp's loop gain (wu), second pole (wp2), input capacitance (cin), static error (vos) and lags (lag_rise, lag_fall) are tables over its input voltage from 0.2 V to vdd - 0.2 V in 25 mV steps, so the model distorts through the same mechanisms as the transistors.

    i1 = (vin - vmid) / (rs + r1)
    i2 = (vmid - vinp) / r2
    ib1 = (vmid - q1 - vout) / rs1,  ib2 = (vinp - q2) / rs2     (narrow mode; 0 otherwise)
    c1 d(vmid - vout)/dt + cmid dvmid/dt = i1 - i2 - ib1
    (c2 + cin(vinp)) dvinp/dt            = i2 - ib2
    c1n dq1/dt = ib1,  c2n dq2/dt = ib2
    dx/dt  = clamp(wu(vinp) (vinp + vos(vinp) + lag(vinp) dvinp/dt - vf), -slew_fall, slew_rise)
    dvf/dt = wp2(vinp) (x - vf)
    vout   = vf + zout(s) iout,  iout = c1 d(vmid - vout)/dt + ib1 - cout dvout/dt
    zout(s) = (zout_num1 s + zout_num0) / (s^2 + zout_den1 s + zout_den0)

lag is lag_rise while vinp rises and lag_fall while it falls. The network's elements (r1, r2, c1, c2, cmid, cout) have one set for each mode, and the banks c1n and c2n with their switch resistances rs1 and rs2 take part in narrow mode only. Each rising edge of clk advances the model by the parameter tstep in Runge-Kutta sub-steps, with vin interpolated linearly from the previous edge. There are at least the parameter substeps (8) of them, and more where an upper bound on the model's fastest rate (the loop, the output impedance and the fastest network node added) needs them to keep each sub-step stable, so any clock is stable. The model stops with $fatal if more than 100,000 sub-steps an edge would be needed. x is held within vout_min to vout_max after every sub-step, so it cannot wind up on overload. The first stage has no leak, and the static error, finite DC gain included, is all in vos. The tables are interpolated by a cubic (Catmull-Rom) through their points and held at their end values outside them. The first edge sets the state to the DC solution of the present vin in the present mode.

narrow is sampled at each rising edge and holds until the next one. When it rises, the banks start empty and share charge with mid and inp through rs1 and rs2, as the transistors' C2n shares inp's charge when S2 closes. When it falls, the banks' voltages are set to zero, as T1 and T2 short each bank and its plates' charges cancel, so mid and inp keep their levels.

| Port | Type | Meaning |
|---|---|---|
| clk | input logic | each rising edge advances the model by tstep |
| vin | input real | source voltage in V, behind the parameter rs |
| narrow | input logic | high selects the narrow cutoff, sampled at each rising edge of clk |
| vout | output real | output voltage in V |

The clock must run at least 20 times faster than the highest frequency in vin, because the linear interpolation of vin is a first-order hold (1 ns covers the stop band up to 50 MHz, 0.5 ns up to 100 MHz). A slower clock is stable but loses accuracy (the model bench reads f3dB 0.65 % lower at 10 ns than at 1 ns). A user who wants samples at the SAR's rate reads vout at that rate and still clocks the model fast. The module's default parameters are the tt set with each table reduced to its middle entry. The full set of a corner is the header kowhai_params.svh that model_check writes into its run folder (build/signoff/kowhai/spec/model_check/CORNER/), with one macro for the corner's own supply and one for 1.7 V:

    `include "kowhai_params.svh"
    kowhai_channel #(`KOWHAI_PARAMS_CORNER, .tstep(1e-9)) channel (.clk(clk), .vin(vin), .narrow(narrow), .vout(vout));

`make model-test` lints the model and both model benches with `verilator --lint-only -Wall`, then builds and runs tests/model/tb_kowhai_channel.sv, a self-checking bench of the model alone that `make unit` runs (31 checks): the f3dB of an ideal op-amp against the analytic Sallen-Key value (within 0.2 %) in both modes, unequal slew rates in both orders, the swing limits and the recovery from 2 us at each rail (under 1 us), the DC output at points of an unequal offset table, the f3dB at half the sub-step, the stop band through the output impedance against its closed form, two cycles of mode changes, the slope offset in both directions, and the default set at a 10 ns clock against 1 ns.

### model_check

model_check is the command bench that gives the model its parameters and compares it with the transistors (scripts/model_check.py, with scripts/block_params.py for the block runs and scripts/model_tones.py and scripts/chan_tones.py for the measurements). At each corner it writes its decks into the run folder with the corner's header and netlist, so kowhai_core is its extraction there as in every other bench, and runs ngspice on one thread. Both modes are taken in the same run, and the op-amp's block runs are shared by them.

| Parameters | Block run, at the corner's supply and again at 1.7 V |
|---|---|
| r1, r2, c1, c2, cmid, cout | kowhai_rc alone at vdd/2 in each mode, each element from its own terminal voltages and current with v(xrc.mid) read: R at DC, C at 1 MHz, cmid from the current balance at mid and cout from the out-driven run; the values must give back the three port admittances at 1 MHz (rows model_rc and model_rc_narrow) |
| c1n, rs1, c2n, rs2 | the same runs in narrow mode, each bank from its own branch with v(xrc.bank1) and v(xrc.bank2) read |
| wu, wp2 | the op-amp's loop into 3 pF, opened as opamp_loop opens it, at each table point; both solved together in closed form so that the model's loop wu wp2 / (s (s + wp2)) has the measured gain at 1 MHz and the measured phase margin |
| cin | the follower's inp admittance at 1 MHz at each table point, in the same deck |
| zout_num1, zout_num0, zout_den1, zout_den0 | the follower into 3 pF at vdd/2 with an AC current into out from 1 to 100 MHz; the resistance from the 1 MHz point and the other three coefficients by least squares over 30 to 50 MHz |
| lag_rise, lag_fall | the follower on a 1 MHz 1.2 Vpp tone at vdd/2: its error beyond what the model's own loop gives, per unit input slope, averaged at each table point for each direction |
| vos, vout_min, vout_max | the follower swept from 0 V to vdd in 25 mV steps: vout - vin at the table points, vout at 0 V and at vdd |
| slew_rise, slew_fall | the follower step of opamp_step, steepest slope of each edge over 1 ns |

It then writes the header, builds the model and its bench model/kowhai_channel_run.sv with Verilator in the run folder, and runs it. The model's f3dB in each mode comes from 1 mV tones at vdd/2, each amplitude from a single-bin DFT over whole periods after 2 us, relative to a 10 kHz tone, with the -3.01 dB point found by bisection to 0.05 % at a 1 ns clock, and again at a 0.5 ns clock with the same 8 sub-steps a clock (row model_f3db_step). The transistors' f3dB and THD come from benches/filter_ac.spice (run with narrow low and high) and benches/filter_thd.spice themselves, run as decks that include the corner's header and netlist, so the channel is kowhai_channel from spice/channel.spice. The stop band compares the model's tones with every fifth point of filter_ac's record from 10 to 50 MHz (row model_stop_band in the normal mode, the narrow mode printed). The model's THD and harmonics 2 to 9 are taken from its own 7 us record at 1.7 V by scripts/chan_tones.py over the window of filter_thd, as the transistors' are, and model_harmonics is the largest difference over the harmonics that the transistors have above -80 dBc. Every failed step stops the bench with a non-zero exit, and the run folder keeps the decks, logs, records, the header and the Verilator build. One run takes 298, 189 and 274 CPU seconds at tt, slow and fast (cpu_s).

| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| model_f3db_mhz | 4.7460 | 3.8263 | 5.9734 | MHz |
| transistor_f3db_mhz | 4.7496 | 3.8285 | 5.9794 | MHz |
| f3db_error_pct (row model_f3db, at most 3) | 0.077 | 0.058 | 0.102 | % |
| model_f3db_narrow_mhz | 2.4216 | 1.9431 | 3.0579 | MHz |
| transistor_f3db_narrow_mhz | 2.4215 | 1.9430 | 3.0587 | MHz |
| f3db_narrow_error_pct (row model_f3db_narrow, at most 3) | 0.003 | 0.002 | 0.026 | % |
| stop_band_error_db, 10 to 50 MHz (row model_stop_band, at most 1.5) | 0.096 | 0.142 | 0.092 | dB |
| stop_band_transistor_least_db | -34.15 at 42.2 MHz | -35.39 at 37.6 MHz | -30.89 at 42.2 MHz | dB |
| stop_band_model_there_db | -34.20 | -35.50 | -30.94 | dB |
| stop_band_narrow_error_db (printed) | 0.204 | 0.221 | 0.222 | dB |
| model_thd_dbc, 1.7 V | -60.68 | -59.37 | -63.42 | dBc |
| transistor_thd_dbc, 1.7 V | -60.13 | -59.12 | -62.99 | dBc |
| thd_error_db (row model_thd, at most 3) | 0.55 | 0.25 | 0.43 | dB |
| harmonics_error_db (row model_harmonics, at most 3) | 1.88 (H6) | 0.73 (H6) | 2.65 (H4) | dB |
| sfdr_dbc, long record (stretch row model_sfdr) | 65.7 | 63.2 | 67.4 | dBc |
| long_thd_dbc, long record | -60.68 | -59.37 | -63.42 | dBc |
| overload_recovery_ns | 354 | 434 | 286 | ns |
| rc_admittance_error_pct (row model_rc, at most 0.2) | 0.020 | 0.023 | 0.017 | % |
| rc_narrow_admittance_error_pct (row model_rc_narrow, at most 0.2) | 0.019 | 0.021 | 0.018 | % |

Harmonics 2 to 9 of the 7 us records at 1.7 V, model against transistors, in dBc:

| Harmonic | tt | slow | fast |
|---|---|---|---|
| 2 | -67.98 / -67.91 | -63.22 / -63.06 | -69.57 / -69.49 |
| 3 | -73.06 / -73.32 | -73.12 / -73.56 | -77.67 / -78.32 |
| 4 | -71.46 / -71.31 | -73.90 / -73.78 | -75.58 / -72.93 |
| 5 | -65.70 / -64.92 | -72.47 / -72.86 | -67.41 / -67.21 |
| 6 | -76.15 / -74.27 | -79.44 / -78.71 | -78.47 / -77.80 |
| 7 | -66.47 / -65.74 | -66.26 / -65.77 | -78.15 / -79.40 |
| 8 | -77.58 / -76.83 | -75.91 / -75.50 | -71.18 / -70.49 |
| 9 | -75.05 / -74.97 | -66.27 / -65.87 | -85.14 / -85.01 |

The transistor f3dB that model_check prints equals filter_ac's at the same corner, and its transistor THD equals filter_thd's (compare the results table above, from the same `signoff run`), because both come from the same decks. The long record is 65,536 samples of vout at 10 MS/s after 20 us, a tone of 6553 cycles (about 1.000 MHz, 1.2 Vpp at 0.85 V) with the 1.7 V set, rectangular window, and SFDR excludes DC.

The odd harmonics of the transistors come from the op-amp's input pairs. Block runs at tt and 1.7 V, made outside model_check while the lag was added, show it: kowhai_rc behind an ideal follower gives harmonics 3 to 9 below -92 dBc, the output load (1, 3 or 10 pF) moves none of them by more than 0.1 dB, and the follower's DC error is smooth within 0.26 mV, but on the tone its error has glitches of 0.7 to 0.9 mV where the input enters the zener's range, because the pair that turns on lags the input. The lag tables carry that, and the model's follower alone then matches the transistors' harmonics within 0.3 dB. The stop band above about 30 MHz, where the transistors' response turns up again through R1, C1 and the op-amp's rising closed-loop output impedance, is carried by zout(s).

## Crossings and mismatch

`make crossings` and `make mismatch` run outside CI, and their results are recorded with every miss in doc/crossings.md. The crossings were last run on the network with its narrow banks, in both modes. On the extracted core every binding row holds at the five crossings of the ranges except f3db and f3db_narrow at the four crossings of a passive corner with the other end of the temperature range (3.61 to 6.34 MHz and 1.84 to 3.23 MHz), which the untrimmed res_high_po and cap_mim_m3_1 set, channel_ugf with hot transistors and high passives (46.9 MHz at slow_hot and 48.2 MHz at fast_rchigh, and channel_ugf_narrow 49.5 MHz at slow_hot), and switch_s2 hot at 1.7 V (133.3 ohm at slow_hot and 121.2 ohm at fast_low). The mismatch runs were made before the narrow banks were added. On 30 mismatch samples at slow every row held except THD, which missed -55 dBc on 4 samples (worst -51.3 dBc), because the untrimmed input offset moves between the two pairs' across the zener edges. The offset sigma on 300 samples is at most 3.18 mV at any corner. All of these misses are open items.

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
| kowhai_rc | spice/rc_network.spice | in inp out vdd vss narrow |
| kowhai_opamp | spice/opamp.spice | vdd vss ibias inp inn out |
| kowhai_channel | spice/channel.spice | vdd vss ibias vin vout narrow |

The channel has no enable. narrow is a static CMOS input from vdd, low for the 5 MHz cutoff and high for 2.5 MHz, and is never left floating. The channel takes 10 uA into ibias and runs from 1.7 to 1.9 V and from 0 to 85 C.

## Testbenches

Each bench is a plain ngspice deck under benches/ and prints its figures as `name = number`. A bench drives the channel or op-amp input through Rs = 100 ohm, drives narrow from a voltage source (a DC level in the static benches, low unless the bench or its row sets the deck parameter narrow to 1, a ramp with the supply in channel_tran and 5 ns edges in mode_change), takes {vdd} for the supply, feeds 10 uA into ibias, and loads vout with a 3 pF cap_mim_m3_1 that follows the capacitor corner. channel_tran ramps the supply and the bias current together from zero over 1 us, and the two power-up benches start from zero as well. The other benches start from the operating point, which ngspice reaches by stepping the supply and the bias current up together.

| Bench | What it does | Figures |
|---|---|---|
| filter_ac | channel .ac from 1 kHz to 100 MHz, in the mode of the deck parameter narrow; margin to both ends of the mode's window | f3db_mhz, f3db_low_margin_pct, f3db_high_margin_pct |
| filter_thd | channel, 1 MHz 1.2 Vpp tone at vdd/2, harmonics 2 to 10 over four periods after 3 us | thd_dbc |
| filter_thd_narrow | channel with narrow high, 0.5 MHz 1.2 Vpp tone at vdd/2, harmonics 2 to 10 over whole periods after settling | thd_dbc |
| filter_noise | channel .noise from 10 kHz to 10 MHz in the mode of the deck parameter narrow, with the shares of the network, the source and the op-amp (which holds the narrow switches and inverters too) | noise_uvrms |
| opamp_loop | follower loop into 3 pF, opened by a series source at inn, Vcm from 0.35 V to vdd - 0.35 V in 50 mV steps; worst point | ugf_mhz, pm_deg |
| channel_loop | the same loop inside the channel, with kowhai_rc in place in the mode of the deck parameter narrow and the input driven through Rs; worst point | ugf_mhz, pm_deg |
| opamp_step | follower step 0.35 V to 1.35 V and back into 3 pF; last exit from a 1 mV band, worse edge; Miller node excursions | settle_ns |
| core_loop | kowhai_core alone as a follower into 3 pF at mid-supply, bias block from its own file, for signoff/core.toml | pm_deg |
| opamp_bias | op-amp wired from the bias block and the three core blocks' own files, as a follower into 3 pF; operating point at vdd/2, then the step of opamp_step | iq_out_ua, stack_source_margin_v, stack_sink_margin_v, branch_min_ua |
| input_gm | bias and input stage with its extracted wiring, kowhai_rc attached in the normal mode with out on inn, folding nodes held; gm against Vcm from 0.2 V to vdd - 0.2 V in 25 mV steps, tail margins and pair currents at vdd/2, inp capacitance over the range | gm_dev_pct |
| zener_loop | bias and input stage with its extracted wiring, zener loop opened between zd and zg by voltage and current injection; vdd/2 and both edges of the zener's range | pm_deg |
| offset | follower at Vcm 0.2 V, vdd/2 and vdd - 0.2 V, one mismatch sample a run | vos_low_mv, vos_mid_mv, vos_high_mv |
| power | channel idle at vdd/2, supply current averaged over 1 us | power_mw |
| channel_tran | supply ramp, with narrow ramping alongside when the deck parameter narrow is 1, then 1 MHz and 20 MHz tones of 0.3 Vpp each at vdd/2 | pass_db, reject_db, startup_us |
| sar_kick | channel at 1.35 V switched onto a 3 pF capacitor precharged to 0.35 V through transmission gates; vout and the sampled node against a 1 mV band | settle_ns |
| powerup_late_bias | supply ramp over 1 us, bias current 2 us later; time from the bias reaching 90 % to vout within 10 mV of its input | startup_us |
| powerup_slow_supply | supply, bias current and input level ramped together over 100 us; time from the supply reaching 90 % to vout within 10 mV of its input, 0 if it already follows | startup_us |
| mode_change | channel at vdd/2 through Rs, narrow raised at 2 us and lowered at 6 us by 5 ns edges; time to vout within 1 mV of its final level, worse edge | mode_change_ns |
| rc_switches | kowhai_rc alone at its port level: S1 over 0.25 to 1.45 V and S2 by a 1 uA probe in narrow mode, then the capacitance on inp (mid held) and on mid against level in the normal mode; the switch figures are withheld unless both idle banks sit at their nodes | s1_ohm, s2_ohm, inp_slope_ff_v |
| supply_off | vdd, ibias and narrow at 0 V, vin through Rs at 0.9 V and 1.8 V; the current into vin and where it flows (no row) | vin_ua_9, vin_ua_18 |
| model_check | command bench: block runs give the model's parameters, the model runs in Verilator against the transistor channel (see Model) | f3db_error_pct, f3db_narrow_error_pct, thd_error_db, harmonics_error_db, stop_band_error_db, f3db_step_pct, rc_admittance_error_pct, rc_narrow_admittance_error_pct, sfdr_dbc |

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
| `make datasheet` | filter_ac (both modes), input_gm and model_check at every corner, opamp_step at tt and filter_thd at tt and 1.7 V through `signoff sim`, then the datasheet's curves in doc/plots from scripts/datasheet_plots.py and the picture of the drawn core |
| `make test` | the open items, the layout, a check that the input stage's wiring list is that of the current layout, the budget table, `signoff run` on every configuration in signoff/, the model bench and the unit tests |

The test command of the project is `make test`, which .ci/run calls on a clean clone.

Design failures and their fixes are kept in doc/failures.md, and the review of the plan with the runs that cover it in doc/design_review.rst. The planted faults are under tests/faults/. One moves the Miller capacitors to the summing outputs gp and gn in the schematic and in the drawn core alike, so that LVS still matches, and `signoff run signoff/kowhai.toml` expects spec:phase_margin to fail with it (50.7 degrees at slow on the extraction). The other wires the last inp finger of the lower NMOS pair row to the other drain, and `signoff run signoff/core.toml` expects LVS to fail. The third, tests/faults/c1_to_vss.patch, returns C1 of the Sallen-Key to vss in spice/channel.spice, so the transistor channel becomes a buffered two-pole RC ladder while the model, whose parameters come from kowhai_rc and the op-amp alone, keeps its cutoff. `signoff run signoff/kowhai.toml` expects spec:model_f3db to fail with it, and its fault run reads 145.2 to 146.5 % over the three corners. The fourth, tests/faults/narrow_inverters_swapped.patch, exchanges the inverter outputs at S1's and T1's gates in spice/rc_network.spice, so that C1n is tied to out in the normal mode and shorted in narrow mode, and `signoff run signoff/kowhai.toml` expects spec:f3db_narrow to fail with it. Its fault run reads f3db_narrow from 1.781 to 2.805 MHz over the three corners, below the window at slow. While kowhai_rc runs as its schematic the patch changes only spice/rc_network.spice, which every bench reads.
