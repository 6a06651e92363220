# kowhai-drive

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. It is a unity-gain Sallen-Key low-pass (second-order Butterworth, about 4.75 MHz) around a rail-to-rail op-amp. A static input, narrow, halves the cutoff to about 2.4 MHz by switching a second, equal bank onto each capacitor of the network. The op-amp output drives the 3 pF sampling capacitor of the SAR ADC directly and settles a 1 V step on it to 0.1 % within 50 ns.

The op-amp has complementary lvt input pairs whose total transconductance is held constant by an electronic zener. Two diode-connected replicas of the input devices and a control transistor fix the sum of the NMOS and PMOS gate-source voltages, so the loop gain and the compensation hold across most of the input range. A folded-cascode summing circuit with a floating current source drives a class-AB common-source output with cascoded Miller compensation. The class-AB diode stacks take their current from the bias block's vbp line, so the output quiescent current follows the 10 uA bias current through the translinear loops.

The narrow banks are C1n, equal to C1 from mid to the switched node bank1, and C2n, equal to C2 from inp to bank2, all four built of one 8 pF cap_mim_m3_1 unit, so that C1/C2 is 2 and Q stays 0.707 in both modes. With narrow high, S1 (an lvt transmission gate) ties bank1 to out and S2 (an nfet_01v8) ties bank2 to vss. With narrow low, T1 and T2 (least-size lvt gates) tie each bank's lower plate to its upper plate's node, so the idle banks carry no charge and no node floats. Two inverters inside kowhai_rc drive the switch gates.

The channel is drawn as one cell, kowhai_channel, 287.6 by 270.3 um (0.078 mm2), from three drawn leaves: the op-amp core, the bias block and the network. Each leaf passes DRC and LVS on its own and is simulated from its Magic extraction in every bench, and the whole channel passes DRC and LVS and meets its cutoff on its own extraction.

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

The figures below come from one `signoff run` of each configuration in signoff/ on this revision, made by `make test` on a clean clone (report in build/signoff/NAME/report.json, per-corner values in build/signoff/NAME/spec/values.csv). Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The THD row runs every corner at 1.7 V.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| f3db | 3.75 to 6.25 | 4.741 | 3.824 | 5.964 | MHz | extracted leaves |
| thd (1.7 V) | at most -55 | -60.2 | -59.2 | -62.9 | dBc | extracted leaves |
| ugf | at least 50 | 72.1 | 67.5 | 72.2 | MHz | extracted leaves |
| phase_margin | at least 55 | 66.3 | 65.2 | 65.2 | deg | extracted leaves |
| settling | at most 50 | 16.7 | 19.9 | 10.8 | ns | extracted leaves |
| zener_pm | at least 45 | 89.8 | 89.6 | 90.0 | deg | schematic input stage, extracted wiring and bias |
| gm_flatness | at most 20 | 8.2 | 10.7 | 7.6 | % | schematic input stage, extracted wiring, bias and network |
| offset_low, sigma of 30 samples | at most 4 | 2.81 | | | mV | extracted leaves |
| offset_mid, sigma of 30 samples | at most 4 | 2.51 | | | mV | extracted leaves |
| offset_high, sigma of 30 samples | at most 4 | 3.03 | | | mV | extracted leaves |
| power | at most 3.6 | 3.04 | | | mW | extracted leaves |
| function_pass | -0.5 to 0.5 | 0.013 | 0.008 | 0.009 | dB | extracted leaves |
| function_reject | at least 15 | 25.8 | 29.3 | 22.1 | dB | extracted leaves |
| startup | at most 5 | 0.24 | 0.33 | 0.14 | us | extracted leaves |
| sar_kick (project row) | at most 50 | 10.6 | 12.4 | 19.3 | ns | extracted leaves |
| startup_late_bias (project row) | at most 5 | 0.43 | 0.68 | 0.35 | us | extracted leaves |
| startup_slow_supply (project row) | at most 5 | 0 | 0 | 0 | us | extracted leaves |
| channel_ugf (project row) | at least 50 | 60.1 | 57.7 | 56.4 | MHz | extracted leaves |
| channel_pm (project row) | at least 55 | 69.2 | 68.1 | 68.8 | deg | extracted leaves |
| stack_source_margin (project row) | at least 0 | 0.285 | 0.118 | 0.464 | V | schematic op-amp blocks, extracted bias |
| stack_sink_margin (project row) | at least 0 | 0.602 | 0.285 | 0.974 | V | schematic op-amp blocks, extracted bias |
| f3db_narrow (project row) | 1.875 to 3.125 | 2.426 | 1.947 | 3.064 | MHz | extracted leaves |
| thd_narrow (project row, 0.5 MHz, 1.7 V) | at most -55 | -66.6 | -65.6 | -69.6 | dBc | extracted leaves |
| channel_ugf_narrow (project row) | at least 50 | 63.5 | 60.6 | 60.7 | MHz | extracted leaves |
| channel_pm_narrow (project row) | at least 55 | 66.9 | 65.8 | 66.8 | deg | extracted leaves |
| mode_change (project row) | at most 2000 | 492 | 610 | 494 | ns | extracted leaves |
| startup_narrow (project row) | at most 5 | 0.23 | 0.47 | 0.20 | us | extracted leaves |
| switch_s1 (project row) | at most 100 | 52.8 | 88.0 | 41.2 | ohm | extracted network |
| switch_s2 (project row) | at most 120 | 97.7 | 97.1 | 109.8 | ohm | extracted network |
| inp_junction_slope (project row) | at most 5 | 3.23 | 3.76 | 2.37 | fF/V | extracted network |
| noise (stretch) | at most 120 | 163.5 | 147.0 | 192.3 | uVrms | extracted leaves |
| noise_narrow (stretch) | at most 120 | 150.0 | 132.8 | 181.0 | uVrms | extracted leaves |
| gm_flatness_stretch (stretch) | at most 10 | 8.2 | 10.7 | 7.6 | % | as gm_flatness |
| model_f3db | at most 3 | 0.006 | 0.021 | 0.031 | % | model against extracted leaves |
| model_f3db_narrow (project row) | at most 3 | 0.023 | 0.002 | 0.025 | % | model against extracted leaves |
| model_thd (project row) | at most 3 | 0.54 | 0.24 | 0.46 | dB | model against extracted leaves |
| model_harmonics (project row) | at most 3 | 1.92 | 0.71 | 2.47 | dB | model against extracted leaves |
| model_stop_band (project row) | at most 1.5 | 0.095 | 0.074 | 0.079 | dB | model against extracted leaves |
| model_f3db_step (project row) | at most 0.2 | 0 | 0 | 0 | % | model |
| model_rc (project row) | at most 0.2 | 0.051 | 0.056 | 0.045 | % | model against extracted network |
| model_rc_narrow (project row) | at most 0.2 | 0.045 | 0.048 | 0.041 | % | model against extracted network |
| model_sfdr (stretch, reported only) | none | 65.7 | 63.2 | 67.4 | dBc | model |

The other configurations of signoff/ judge each drawn cell alone, and the whole channel:

| Configuration | Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|---|
| signoff/core.toml | core_pm | at least 55 | 71.3 | 70.0 | 69.3 | deg | extracted core, schematic bias |
| signoff/bias.toml | line_error | at most 20 | 13.2 | 15.7 | 9.2 | % | extracted bias block |
| signoff/rc.toml | rc_f3db | 3.75 to 6.25 | 4.757 | 3.836 | 5.986 | MHz | extracted network, schematic op-amp |
| signoff/rc.toml | rc_f3db_narrow | 1.875 to 3.125 | 2.430 | 1.950 | 3.069 | MHz | extracted network, schematic op-amp |
| signoff/channel.toml | channel_f3db | 3.75 to 6.25 | 4.740 | 3.824 | 5.963 | MHz | extracted channel |
| signoff/channel.toml | channel_f3db_narrow | 1.875 to 3.125 | 2.426 | 1.947 | 3.064 | MHz | extracted channel |

Each ends SIGNOFF PASS, with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match. "Extracted leaves" means that kowhai_core, kowhai_bias and kowhai_rc are each simulated from their own Magic extraction (capacitance only) and joined as in spice/channel.spice. "Extracted channel" means the assembled kowhai_channel, flattened and extracted whole, so that the wiring between the leaves is in the figure. On filter_ac the two agree within 0.02 % at every corner in both modes, so the wires between the leaves cost the cutoff almost nothing.

Each f3dB row's bench prints its margin to both ends of its window. The least are 1.98 % in the normal mode (slow, to 3.75 MHz) and 1.96 % in the narrow mode (fast, to 3.125 MHz), because both cutoffs share R1 and R2 and are centred together. The plan asked for 2 % a side, which the drawn network's loads leave just out of reach (listed as cutoff_margin).

input_gm reads the input capacitance with kowhai_rc attached in the normal mode, 73.6, 69.8 and 83.4 fF peak to peak over its sweep at tt, slow and fast. The op-amp's own switched step is budgeted at 80 fF and read 70.5, 62.8 and 76.8 fF with the input stage alone before the network was attached (the input stage has not changed since). The network's junctions add a smooth slope, budgeted by the project row inp_junction_slope, and take the sum over 80 fF at fast.

The netlist column of values.csv reads "configured" for every row of signoff/kowhai.toml, a configuration of kind models. Each run's cells.spice names what was simulated (build/signoff/kowhai/spec/BENCH/CORNER/cells.spice begins with "kowhai_rc, extracted by Magic", then the bias block and the core), so the Source column above is the one to read. The rows' about texts name the extracted core, as the locked rows do, and the Source column names every extracted leaf. Benches that include a block's own file (input_gm, zener_loop and opamp_bias the input stage or the op-amp blocks) run that block as its schematic beside the extracted leaves.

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
| model_f3db_mhz | 4.7407 | 3.8249 | 5.9624 | MHz |
| transistor_f3db_mhz | 4.7411 | 3.8241 | 5.9643 | MHz |
| f3db_error_pct (row model_f3db, at most 3) | 0.006 | 0.021 | 0.031 | % |
| model_f3db_narrow_mhz | 2.4269 | 1.9473 | 3.0646 | MHz |
| transistor_f3db_narrow_mhz | 2.4263 | 1.9473 | 3.0639 | MHz |
| f3db_narrow_error_pct (row model_f3db_narrow, at most 3) | 0.023 | 0.002 | 0.025 | % |
| stop_band_error_db, 10 to 50 MHz (row model_stop_band, at most 1.5) | 0.095 | 0.074 | 0.079 | dB |
| stop_band_transistor_least_db | -34.20 at 42.2 MHz | -35.42 at 37.6 MHz | -30.95 at 42.2 MHz | dB |
| stop_band_model_there_db | -34.18 | -35.47 | -30.94 | dB |
| stop_band_narrow_error_db (printed) | 0.157 | 0.172 | 0.185 | dB |
| model_thd_dbc, 1.7 V | -60.70 | -59.40 | -63.38 | dBc |
| transistor_thd_dbc, 1.7 V | -60.16 | -59.17 | -62.92 | dBc |
| thd_error_db (row model_thd, at most 3) | 0.54 | 0.24 | 0.46 | dB |
| harmonics_error_db (row model_harmonics, at most 3) | 1.92 (H6) | 0.71 (H6) | 2.47 (H4) | dB |
| sfdr_dbc, long record (stretch row model_sfdr) | 65.7 | 63.2 | 67.4 | dBc |
| long_thd_dbc, long record | -60.70 | -59.40 | -63.38 | dBc |
| overload_recovery_ns | 355 | 435 | 287 | ns |
| rc_admittance_error_pct (row model_rc, at most 0.2) | 0.051 | 0.056 | 0.045 | % |
| rc_narrow_admittance_error_pct (row model_rc_narrow, at most 0.2) | 0.045 | 0.048 | 0.041 | % |

Harmonics 2 to 9 of the 7 us records at 1.7 V, model against transistors, in dBc:

| Harmonic | tt | slow | fast |
|---|---|---|---|
| 2 | -67.89 / -67.92 | -63.22 / -63.13 | -69.53 / -69.44 |
| 3 | -73.67 / -73.81 | -74.02 / -74.39 | -77.45 / -77.96 |
| 4 | -71.33 / -71.13 | -73.68 / -73.53 | -74.75 / -72.29 |
| 5 | -65.69 / -64.90 | -72.43 / -72.78 | -67.39 / -67.17 |
| 6 | -76.40 / -74.48 | -79.28 / -78.57 | -78.89 / -78.14 |
| 7 | -66.53 / -65.79 | -66.27 / -65.78 | -78.04 / -79.36 |
| 8 | -77.70 / -76.94 | -75.80 / -75.38 | -71.32 / -70.62 |
| 9 | -75.08 / -75.00 | -66.30 / -65.89 | -85.56 / -85.41 |

The transistor f3dB that model_check prints equals filter_ac's at the same corner, and its transistor THD equals filter_thd's (compare the results table above, from the same `signoff run`), because both come from the same decks. The long record is 65,536 samples of vout at 10 MS/s after 20 us, a tone of 6553 cycles (about 1.000 MHz, 1.2 Vpp at 0.85 V) with the 1.7 V set, rectangular window, and SFDR excludes DC.

The odd harmonics of the transistors come from the op-amp's input pairs. Block runs at tt and 1.7 V, made outside model_check while the lag was added, show it: kowhai_rc behind an ideal follower gives harmonics 3 to 9 below -92 dBc, the output load (1, 3 or 10 pF) moves none of them by more than 0.1 dB, and the follower's DC error is smooth within 0.26 mV, but on the tone its error has glitches of 0.7 to 0.9 mV where the input enters the zener's range, because the pair that turns on lags the input. The lag tables carry that, and the model's follower alone then matches the transistors' harmonics within 0.3 dB. The stop band above about 30 MHz, where the transistors' response turns up again through R1, C1 and the op-amp's rising closed-loop output impedance, is carried by zout(s).

## Crossings and mismatch

`make crossings` and `make mismatch` run outside CI, and their results are recorded with every miss in doc/crossings.md. Both were last run on this revision, with every leaf extracted, in both modes. Every binding row holds at the five crossings of the ranges except f3db and f3db_narrow where a passive corner meets the other end of the temperature range (3.61 to 6.32 MHz and 1.84 to 3.23 MHz; fast_cold now holds the normal mode at 6.235 MHz), which the untrimmed res_high_po and cap_mim_m3_1 set, channel_ugf with hot transistors and high passives (46.7 MHz at slow_hot and 47.7 MHz at fast_rchigh, and channel_ugf_narrow 49.3 MHz at slow_hot), and switch_s2 hot at 1.7 V (134.3 ohm at slow_hot and 121.3 ohm at fast_low). The loop rows are the worst over the input from 0.35 V to vdd - 0.35 V; toward 0.2 V and vdd - 0.2 V the unity-gain frequencies fall, and ugf misses at fast_rchigh, as the datasheet gives below its first table. On 30 mismatch samples at slow every row held except THD, which missed -55 dBc on 7 samples (worst -53.1 dBc), because the untrimmed input offset moves between the two pairs' across the zener edges. The offset sigma on 300 samples is at most 3.11 mV at any corner. All of these misses are open items.

## Layout

Every block is drawn by a klayout.db script of its own, run by $PYTHON_EXE: layout/core.py, layout/bias.py and layout/rc.py draw the leaves kowhai_core, kowhai_bias and kowhai_rc, and layout/channel.py places them as instances in kowhai_channel and draws the wires between them. `make layout` writes all four into build/layout. The GDS and the extractions are built from the scripts in every run and are never committed. layout/draw.py holds the drawing functions: a MOS row of fingers with its contacts, gate straps, dummies and body taps, a MIM with its top plate strapped over the whole plate or over a few via3 rows only, a res_high_po, the metal 2 channel above each row, and the placement of rows and their metal 3 trunks. Each script holds the device table and the placement of its own cell.

### The core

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

### The bias block

kowhai_bias is 50.7 by 39.3 um (1,989 um2), in three rows: the 15 kohm strip of the vbnc line, the NMOS devices and the PMOS devices. The two mirrors, the seven devices on the ibias gate and the nine on vbp, have one finger a device, each on its own island with its source on the left, so that every finger of a mirror has one orientation. The master and the parallel copies of each line sit about the row's centre with a dummy island at each end, so that a gradient along the row moves every line alike. The vbpc cascode sits beside its triode device. Each finger keeps its schematic device's width, so that the extraction stays in the schematic's model bins, and only devices of 7 um or more are split. Its ports are on metal 3 and it has no metal 4, so the channel's wires run over it.

signoff/bias.toml judges it alone: DRC, LVS and the row line_error on benches/bias_lines.spice, each of the six lines into a replica of the device that it feeds, at the line's density and with the drain at the level that the device sees in the op-amp at rest, worst deviation from 10 uA at most 20 %. The short tail devices' output conductance holds vbtp and vbtn 8 to 16 % low there by design, so the row catches a missing copy, a short device or a line on the wrong diode, but not every lost diode of a tail line (design review D3).

### The network

kowhai_rc is 156.6 by 201.6 um (31,566 um2). The six 8 pF MIM units form an array of two columns and three rows, C1 and C1n on the diagonals of the outer rows so that their centroids meet at the array's centre, and C2 and C2n side by side in the middle row. C2's lower plate is on vss and C1's on out. Each top plate is strapped on metal 4 only over a few via3 rows, joined outside the metal 3 plates, so that Magic's count of the strap over the lower plate stays at 0.08 to 0.56 % of each capacitor (design review N1). R1 and R2 are one strip each, 1.41 by 10.915 um, side by side in one direction between two dummy strips on vss. The switches, the inverters and the resistors sit in a column at the array's right edge, beside the banks, and inp runs on metal 4 in the gap between the array's lower and middle rows, so that it crosses no plate. `make budgets` prints the wiring that the drawing adds to inp, 24.7 fF against a budget of 30 fF.

tests/test_mim_unit.py extracts one drawn unit with `signoff extract` and holds its capacitance, the card's value for its extracted size plus the wiring between its plates, within 1.5 % of the card's value for the drawn size: 8070.2 fF against 8026.4 fF (+0.55 %). Magic names the strips sky130_fd_pr__res_high_po_1p41, which the sign-off's models map to the generic card at w = 1.41 um, so the schematic and the extraction read the same resistance.

signoff/rc.toml judges it alone: DRC, LVS and the rows rc_f3db and rc_f3db_narrow on benches/rc_cutoff.spice, the channel with the drawn network and the op-amp and its bias from their own schematics, against the locked windows of both modes.

### The channel

![Drawn channel](doc/plots/channel_layout.png)

kowhai_channel is 287.6 by 270.3 um (0.0777 mm2). The network is on the left, the core to its right with the bottoms aligned, and the bias block above the core's input side. inp runs straight across on metal 4 from the network's right edge to the core's inp trunk, about 12 um. The network's out comes down the gap between the two to a metal 4 line under the bias lines' landings, which joins the core's inn and out trunks and carries the vout label. Each bias line leaves its pin on metal 4, crosses to its column on a metal 3 track between the core and the bias block, and comes down over the core to its landing, where a via3 meets the core's metal 3. The supplies join under the channel, vss on a metal 3 strap and vdd on a metal 4 strap, to the lower plate tabs of the core's xcnf (vss) and xcpf (vdd), and the bias block's supplies land on the core's trunks from above. vin and narrow come down to the channel's lower edge, ibias leaves at the top.

| Port | Metal | Edge |
|---|---|---|
| vin, narrow | metal 4 | lower |
| vdd | metal 4 | strap under the channel |
| vss | metal 3 | strap under the channel |
| vout | metal 4 | inside, on the line between the network and the core |
| ibias | metal 4 | upper |

signoff/channel.toml judges the whole channel, flattened: DRC, LVS and filter_ac on its own extraction in both modes (rows channel_f3db and channel_f3db_narrow), so the wiring between the leaves is in the figure.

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

kowhai_core, kowhai_bias and kowhai_rc are drawn as leaves, and kowhai_channel is drawn from them (see Layout). kowhai_input, kowhai_summing, kowhai_output and kowhai_opamp are levels of the schematic only.

The channel has no enable. narrow is a static CMOS input from vdd, low for the 5 MHz cutoff and high for 2.5 MHz, and is never left floating. The channel takes 10 uA into ibias and runs from 1.7 to 1.9 V and from 0 to 85 C.

## Testbenches

Each bench is a plain ngspice deck under benches/ and prints its figures as `name = number`. A bench drives the channel or op-amp input through Rs = 100 ohm, drives narrow from a voltage source (a DC level in the static benches, low unless the bench or its row sets the deck parameter narrow to 1, a ramp with the supply in channel_tran and 5 ns edges in mode_change), takes {vdd} for the supply, feeds 10 uA into ibias, and loads vout with a 3 pF cap_mim_m3_1 that follows the capacitor corner. channel_tran ramps the supply and the bias current together from zero over 1 us, and the two power-up benches start from zero as well. The other benches start from the operating point, which ngspice reaches by stepping the supply and the bias current up together.

| Bench | What it does | Figures |
|---|---|---|
| filter_ac | channel .ac from 1 kHz to 100 MHz, in the mode of the deck parameter narrow; margin to both ends of the mode's window | f3db_mhz, f3db_low_margin_pct, f3db_high_margin_pct |
| filter_thd | channel, 1 MHz 1.2 Vpp tone at vdd/2, harmonics 2 to 10 over four periods after 3 us | thd_dbc |
| filter_thd_narrow | channel with narrow high, 0.5 MHz 1.2 Vpp tone at vdd/2, harmonics 2 to 10 over whole periods after settling | thd_dbc |
| filter_noise | channel .noise from 10 kHz to 10 MHz in the mode of the deck parameter narrow, with the source's share split off (the extracted leaves are renumbered, so the network's and the op-amp's devices are read by name with `signoff sim --schematic`) | noise_uvrms |
| opamp_loop | follower loop into 3 pF, opened by a series source at inn, Vcm from 0.35 V to vdd - 0.35 V in 50 mV steps; worst point | ugf_mhz, pm_deg |
| channel_loop | the same loop inside the channel, with kowhai_rc in place in the mode of the deck parameter narrow and the input driven through Rs; worst point | ugf_mhz, pm_deg |
| opamp_step | follower step 0.35 V to 1.35 V and back into 3 pF; last exit from a 1 mV band, worse edge; Miller node excursions | settle_ns |
| core_loop | kowhai_core alone as a follower into 3 pF at mid-supply, bias block from its own file, for signoff/core.toml | pm_deg |
| opamp_bias | op-amp wired from the bias block and the three core blocks' own files, as a follower into 3 pF; operating point at vdd/2, then the step of opamp_step | iq_out_ua, stack_source_margin_v, stack_sink_margin_v, branch_min_ua |
| input_gm | bias and input stage with its extracted wiring, kowhai_rc attached in the normal mode with out on inn, folding nodes held at 0.3 V and vdd - 0.3 V; gm against Vcm from 0.2 V to vdd - 0.2 V in 25 mV steps, tail margins and pair currents at vdd/2, inp capacitance over the range | gm_dev_pct |
| zener_loop | bias and input stage with its extracted wiring, zener loop opened between zd and zg by voltage and current injection; vdd/2 and both edges of the zener's range | pm_deg |
| offset | follower at Vcm 0.2 V, vdd/2 and vdd - 0.2 V, one mismatch sample a run | vos_low_mv, vos_mid_mv, vos_high_mv |
| power | channel idle at vdd/2, supply current averaged over 1 us | power_mw |
| channel_tran | supply ramp, with narrow ramping alongside when the deck parameter narrow is 1, then 1 MHz and 20 MHz tones of 0.3 Vpp each at vdd/2 | pass_db, reject_db, startup_us |
| sar_kick | channel at 1.35 V switched onto a 3 pF capacitor precharged to 0.35 V through transmission gates; vout and the sampled node against a 1 mV band | settle_ns |
| powerup_late_bias | supply ramp over 1 us, bias current 2 us later; time from the bias reaching 90 % to vout within 10 mV of its input | startup_us |
| powerup_slow_supply | supply, bias current and input level ramped together over 100 us; time from the supply reaching 90 % to vout within 10 mV of its input, 0 if it already follows | startup_us |
| mode_change | channel at vdd/2 through Rs, narrow raised at 2 us and lowered at 6 us by 5 ns edges; time to vout within 1 mV of its final level, worse edge | mode_change_ns |
| rc_switches | kowhai_rc alone at its port level: S1 over 0.25 to 1.45 V and S2 by a 1 uA probe in narrow mode, then the capacitance on inp (mid held) and on mid against level in the normal mode; the switch figures are withheld unless both idle banks sit at their nodes | s1_ohm, s2_ohm, inp_slope_ff_v |
| bias_lines | kowhai_bias alone: each line into a replica of the device that it feeds, at the line's density and the drain level of the op-amp at rest, for signoff/bias.toml | vbp_ua, vbpc_ua, vbn_ua, vbnc_ua, vbtn_ua, vbtp_ua, vbpc_source_vsd_v, worst_error_pct |
| rc_cutoff | the channel of filter_ac with the op-amp and its bias from their own files, so that only kowhai_rc is drawn, for signoff/rc.toml | f3db_mhz, f3db_low_margin_pct, f3db_high_margin_pct |
| supply_off | vdd, ibias and narrow at 0 V, vin through Rs at 0.9 V and 1.8 V; the current into vin and where it flows (no row; run with `signoff sim --schematic`, because it reads the network's junction currents by device name) | vin_ua_9, vin_ua_18 |
| model_check | command bench: block runs give the model's parameters, the model runs in Verilator against the transistor channel (see Model) | f3db_error_pct, f3db_narrow_error_pct, thd_error_db, harmonics_error_db, stop_band_error_db, f3db_step_pct, rc_admittance_error_pct, rc_narrow_admittance_error_pct, sfdr_dbc |

THD and tone gains, settling times, the gm deviation and the loop crossings are taken by scripts/chan_tones.py, scripts/settle.py, scripts/gm_profile.py and scripts/loop_margin.py from records that the decks write. scripts/model_tones.py takes the model's tone amplitudes, its f3dB by bisection, and the SFDR and THD of its long record by an FFT, and scripts/block_params.py reads the block runs of model_check. These scripts use the Python standard library only and are tested in tests/, the block runs on behavioural and ideal circuits of known answers.

Every bench simulates the extraction of each leaf that it holds, in which Magic renumbers the devices, so a bench probes nets only. Device figures of the core (the output stage's quiescent current and stack margins, the summing branch currents) come from opamp_bias, which holds the op-amp's blocks from their own files.

input_gm and zener_loop hold the input stage alone, from its own file, because zd and zg are one net in the drawn core. They include benches/input_wiring.spice, the wiring capacitance of the input stage's nets in the extraction, written by scripts/input_wiring.py. A capacitor between two nets of the input stage stays between the bench's nodes of those nets, and one to any other net (supplies, bias lines, the rest of the core) goes to ground. The list is committed, so it must be made again with `make wiring` after a layout change. `make budgets` runs scripts/net_budget.py, which prints from the extraction the wiring capacitance of each net budgeted in kowhai-drive architecture (Layout of the core), beside its budget, and the junction area that the drawn fingers add to the schematic's. A net over budget is printed as over and does not fail the target. Both scripts use the standard library and are tested in tests/ on small netlists.

## Use

The project needs:

- `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at every corner and holds each figure to the specification. Only a run that ends SIGNOFF PASS is signed off.
- ngspice 45 and the SKY130 PDK (sky130A under $PDK_ROOT).
- KLayout's Python module under $PYTHON_EXE, which runs the layout scripts, and Magic and Netgen, which signoff runs for DRC, LVS and extraction.
- Verilator 5 (`verilator --binary --timing`), which builds and runs the model, and a C++ compiler for it.
- Python 3 with venv. `make test` installs pytest and matplotlib into build/venv from PyPI. The plotting script of the datasheet runs there.

| Command | What it does |
|---|---|
| `make` | the channel benches (filter_ac, channel_tran, filter_thd, power) at tt through `signoff sim`, printing the figures; `make CORNER=slow` for another corner |
| `make corners` | every bench at every corner, one at a time |
| `make layout` | the drawn leaves and channel in build/layout, from layout/core.py, layout/bias.py, layout/rc.py and layout/channel.py |
| `make layout-plot` | doc/plots/core_layout.png and doc/plots/channel_layout.png from the built GDS |
| `make crossings` | every bench once at each of the five crossings of sweeps/crossings.toml; fails at the end if a binding row was missed; `make -j 5 crossings` runs the crossings side by side |
| `make mismatch` | 30 mismatch samples at slow on the channel and op-amp benches, and the offset bench on 300 samples at each corner, by sweeps/mismatch.toml; fails at the end if a sample missed a row |
| `make wiring` | extraction of the core, then the input stage's wiring list benches/input_wiring.spice |
| `make budgets` | extraction of the core and the network, then their capacitance budget tables |
| `make model-test` | lint of the model and its benches, then the model's self-checking bench |
| `make datasheet` | filter_ac (both modes), input_gm and model_check at every corner, opamp_step at tt and filter_thd at tt and 1.7 V through `signoff sim`, then the datasheet's curves in doc/plots from scripts/datasheet_plots.py and the pictures of the drawn core and channel |
| `make test` | the open items, the layout, a check that the input stage's wiring list is that of the current layout, the budget table, `signoff run` on every configuration in signoff/, the model bench and the unit tests |

The test command of the project is `make test`, which .ci/run calls on a clean clone.

Design failures and their fixes are kept in doc/failures.md, and the review of the plan with the runs that cover it in doc/design_review.rst. The planted faults are under tests/faults/. One moves the Miller capacitors to the summing outputs gp and gn in the schematic and in the drawn core alike, so that LVS still matches, and `signoff run signoff/kowhai.toml` expects spec:phase_margin to fail with it (50.7 degrees at slow on the extraction, in this revision's run). The other wires the last inp finger of the lower NMOS pair row to the other drain, and `signoff run signoff/core.toml` expects LVS to fail. The third, tests/faults/c1_to_vss.patch, returns C1 of the Sallen-Key to vss in spice/channel.spice, so the transistor channel becomes a buffered two-pole RC ladder while the model, whose parameters come from kowhai_rc and the op-amp alone, keeps its cutoff. `signoff run signoff/kowhai.toml` expects spec:model_f3db to fail with it, and its fault run reads 145.7 to 147.0 % over the three corners. The fourth, tests/faults/narrow_inverters_swapped.patch, exchanges the inverter outputs at S1's and T1's gates in spice/rc_network.spice and in layout/rc.py alike, so that LVS still matches and C1n is tied to out in the normal mode and shorted in narrow mode, and `signoff run signoff/kowhai.toml` expects spec:f3db_narrow to fail with it. Its entry rebuilds the layout (build = "make layout"), so the benches read the extraction of the faulty drawing, and its fault run reads f3db_narrow from 1.785 to 2.811 MHz over the three corners, below the window at slow.
