# Crossings and mismatch

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot and low passives. We also run every bench once at the crossings that the specification's ranges allow, and the channel and op-amp benches on mismatch samples. Neither run is part of CI, and both are recorded here with every miss.

Every crossing figure below is from the extracted leaves (kowhai_core, kowhai_bias and kowhai_rc each simulated from its Magic extraction), except zener_pm, gm_flatness and the stack margins, whose benches hold the input stage or the op-amp blocks from their own files beside the extracted bias block (input_gm and zener_loop with the input stage's extracted wiring). The crossings were run by `make -j 5 crossings` on the revision that drew the bias block and the network, with R1 = R2 at 10.915 um. The mismatch runs were made by `make mismatch` on commit f253b37, and filter_thd was run again on its samples after each of the two later changes that moved it (commands below).

## Configurations

sweeps/crossings.toml and sweeps/mismatch.toml each include signoff/kowhai.toml. Included files add up, so every cell, bench and locked row comes in unchanged and only the new parts are written. Both files stay outside signoff/, so `make test` and CI never run them.

- sweeps/crossings.toml adds the five crossings as corners. The locked corners come in as well, so the target runs each bench with `signoff sim --corner CROSSING`. Note that `--corner` replaces the corners of every row, so the rows held at tt (power, function_pass_tt, function_reject_tt) are judged at the crossings too. THD keeps its own 1.7 V supply. The narrow rows keep their `at = {narrow = 1}`, so filter_ac, filter_noise, channel_loop and channel_tran run once in each mode at every crossing.
- sweeps/mismatch.toml adds one row for each figure of filter_thd, opamp_loop, opamp_step, channel_loop and power, with the limit of the locked or project row, `samples = 30` and the slow corner. Every sample must hold, and signoff names the worst sample. The locked rows judge the nominal run beside them. The offset bench runs with `--samples 300`, which the locked offset rows (sigma) take in place of their 30.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.7 V | 85 C | high |
| fast_cold | ff | 1.9 V | 0 C | low |
| fast_low | ff | 1.7 V | 85 C | low |
| slow_rclow | ss | 1.7 V | 0 C | low |
| fast_rchigh | ff | 1.9 V | 85 C | high |

`make crossings` runs the benches of BENCHES on one core each, the offset bench on its 30 samples and four benches in both modes. One crossing after another it took 37 minutes, and `make -j 5 crossings` takes about 14 minutes with the crossings side by side. `make mismatch` takes about 35 minutes on two cores.

## Crossings

Figures marked "missed" fail their row. Every other figure meets it. function_pass_tt and function_reject_tt read the same as function_pass and function_reject. The narrow rows are those of the narrow mode, with narrow at vdd.

| Row | Limit | slow_hot | fast_cold | fast_low | slow_rclow | fast_rchigh | Unit |
|---|---|---|---|---|---|---|---|
| f3db | 3.75 to 6.25 | 3.664 missed | 6.235 | 5.956 | 6.324 missed | 3.607 missed | MHz |
| f3db_narrow | 1.875 to 3.125 | 1.866 missed | 3.205 missed | 3.056 | 3.234 missed | 1.842 missed | MHz |
| thd (1.7 V) | at most -55 | -56.6 | -62.3 | -62.9 | -60.6 | -58.7 | dBc |
| thd_narrow (0.5 MHz, 1.7 V) | at most -55 | -62.9 | -68.8 | -69.6 | -67.0 | -60.7 | dBc |
| ugf | at least 50 | 55.9 | 87.1 | 68.8 | 85.4 | 57.2 | MHz |
| phase_margin | at least 55 | 67.1 | 64.3 | 64.0 | 60.3 | 67.7 | deg |
| channel_ugf | at least 50 | 46.7 missed | 71.1 | 52.6 | 68.5 | 47.7 missed | MHz |
| channel_pm | at least 55 | 69.8 | 67.8 | 68.1 | 65.2 | 70.6 | deg |
| channel_ugf_narrow | at least 50 | 49.3 missed | 75.6 | 56.8 | 73.0 | 50.3 | MHz |
| channel_pm_narrow | at least 55 | 67.6 | 65.2 | 66.1 | 62.2 | 68.6 | deg |
| settling | at most 50 | 21.2 | 9.3 | 13.2 | 15.9 | 15.3 | ns |
| zener_pm | at least 45 | 89.5 | 90.2 | 90.2 | 89.4 | 90.2 | deg |
| gm_flatness | at most 20 | 12.0 | 9.3 | 6.5 | 10.7 | 7.6 | % |
| offset_low, sigma of 30 | at most 4 | 2.89 | 2.80 | 3.07 | 2.85 | 3.28 | mV |
| offset_mid, sigma of 30 | at most 4 | 2.57 | 2.52 | 2.78 | 2.54 | 2.66 | mV |
| offset_high, sigma of 30 | at most 4 | 3.08 | 3.04 | 3.13 | 3.03 | 2.99 | mV |
| power (row at tt) | at most 3.6 | 2.77 | 3.44 | 3.07 | 2.56 | 3.69 missed | mW |
| function_pass | -0.5 to 0.5 | 0.011 | 0.011 | 0.007 | 0.012 | 0.004 | dB |
| function_reject | at least 15 | 30.1 | 21.0 | 22.2 | 20.8 | 30.4 | dB |
| startup | at most 5 | 0.23 | 0.23 | 0.16 | 0.28 | 0.19 | us |
| startup_narrow | at most 5 | 0.23 | 0.26 | 0.24 | 0.38 | 0.29 | us |
| startup_late_bias | at most 5 | 0.35 | 0.39 | 0.38 | 0.55 | 0.33 | us |
| startup_slow_supply | at most 5 | 0 | 0 | 0 | 0 | 0 | us |
| mode_change | at most 2000 | 637 | 470 | 391 | 370 | 803 | ns |
| sar_kick | at most 50 | 13.5 | 9.0 | 23.5 | 10.1 | 12.9 | ns |
| stack_source_margin | at least 0 | 0.151 | 0.429 | 0.270 | 0.118 | 0.464 | V |
| stack_sink_margin | at least 0 | 0.464 | 0.804 | 0.792 | 0.285 | 0.974 | V |
| switch_s1 | at most 100 | 76.2 | 37.8 | 52.1 | 88.0 | 41.2 | ohm |
| switch_s2 | at most 120 | 134.3 missed | 79.8 | 121.3 missed | 97.1 | 109.8 | ohm |
| inp_junction_slope | at most 5 | 3.85 | 2.91 | 2.50 | 3.76 | 2.37 | fF/V |
| noise (stretch) | at most 120 | 178.6 missed | 157.0 missed | 195.3 missed | 158.8 missed | 174.9 missed | uVrms |
| noise_narrow (stretch) | at most 120 | 160.8 missed | 149.5 missed | 183.8 missed | 151.0 missed | 158.0 missed | uVrms |
| gm_flatness_stretch (stretch) | at most 10 | 12.0 missed | 9.3 | 6.5 | 10.7 missed | 7.6 | % |

The loop rows (ugf, phase_margin, channel_ugf, channel_pm, channel_ugf_narrow and channel_pm_narrow) are the worst over the input from 0.35 V to vdd - 0.35 V, which opamp_loop and channel_loop sweep. Toward 0.2 V and vdd - 0.2 V the unity-gain frequencies fall, and ugf misses at fast_rchigh, as the datasheet gives below its first table.

The misses:

- f3db and f3db_narrow miss at the four crossings that pair a passive corner with the other end of the temperature range. With passives high at 85 C the normal mode reads 3.66 and 3.61 MHz and the narrow mode 1.87 and 1.84 MHz. With passives low at 0 C the normal mode reads 6.24 (met) and 6.32 MHz and the narrow mode 3.20 and 3.23 MHz. The normal mode spans a ratio of 1.75 over those four points and the narrow mode 1.76, against the windows' 1.67. Most of it is the R C of the untrimmed res_high_po and cap_mim_m3_1 over temperature, so no centring fits them all. Both modes share R1 and R2 and are centred together, 1.98 and 1.96 % inside their windows at the locked corners that bind them (the normal mode at slow, the narrow mode at fast), and at these crossings the narrow mode misses by 0.5 to 3.5 % and the normal mode by 1.2 to 3.8 %.
- channel_ugf reads 46.7 MHz at slow_hot and 47.7 MHz at fast_rchigh, and channel_ugf_narrow 49.3 MHz at slow_hot. All three are hot with high passives. The input gm falls by about a quarter from 0 to 85 C on the fixed 10 uA bias current, and the larger C1 loads the output. The narrow mode reads 2.6 MHz more than the normal mode at slow_hot. Cutting the Miller capacitors from 0.5 to 0.41 pF, tried on a copy of an earlier revision (xcc1 and xcc2 at 14.4 um), gave 55.5 and 56.9 MHz in the normal mode, but the op-amp's phase margin then fell to 52.6 degrees at slow_rclow, so that change was not made.
- switch_s2 reads 134.3 ohm at slow_hot and 121.3 ohm at fast_low on the extracted network, against 120 ohm. Both are hot at 1.7 V, where the nfet_01v8's mobility falls and its gate drive is least. S2 is 15 um wide so that its drain junction on inp stays small in the normal mode. At 18 um, run on the schematic network of an earlier revision (`signoff sim` of rc_switches at the two crossings and at the locked corners, filter_ac at the locked corners), S2 reads 111.0 ohm at slow_hot and 101.0 ohm at fast_low, but inp_junction_slope rises to 4.45 fF/V at slow and 4.59 fF/V at slow_hot against 5, and the narrow mode's margin at fast falls from 2.12 to 2.05 %. The 15 um device was kept for the slope's margin.
- power is held at tt only, and reads 3.69 mW at fast_rchigh because `--corner` applies it there (3.69 mW at the locked fast corner too).
- noise, noise_narrow and gm_flatness_stretch are stretch rows, already missed at the locked corners. The narrow mode reads 5 to 10 % less than the normal mode.

## Mismatch at slow

Thirty fixed-seed samples at the slow corner (ss, 1.7 V, 0 C, passives high).

| Row | Limit | Nominal | Worst sample | Range of the samples | Status | Unit |
|---|---|---|---|---|---|---|
| thd_samples (1.7 V) | at most -55 | -59.2 | -53.1 (sample 26) | -60.9 to -53.1, 7 outside | missed | dBc |
| ugf_samples | at least 50 | 67.5 | 62.3 | 62.3 to 70.3 | met | MHz |
| phase_margin_samples | at least 55 | 65.2 | 63.8 | 63.8 to 66.6 | met | deg |
| channel_ugf_samples | at least 50 | 57.7 | 52.8 | 52.8 to 60.6 | met | MHz |
| channel_pm_samples | at least 55 | 68.1 | 67.0 | 67.0 to 69.3 | met | deg |
| settling_samples | at most 50 | 19.9 | 21.3 | 19.4 to 21.3 | met | ns |
| power_samples | at most 3.6 | 2.55 | 2.76 | 2.31 to 2.76 | met | mW |

Every row is from `make mismatch` on the revision that drew the bias block and the network, with every leaf extracted and the narrow banks idle in the network. THD misses -55 dBc on 7 of the 30 samples (worst -53.1 dBc), against 4 (worst -51.3 dBc) on commit 6ff0d91, before the banks were added, from `signoff sim -j 3 --corner slow sweeps/mismatch.toml filter_thd`. On f253b37, with the first 0.13 pF zener capacitor, 19 of the 30 samples missed (worst -49.6 dBc); with the 18 fF capacitor of 169886c, 8 missed (worst -49.8 dBc); with the tail lines of 6ff0d91 built from four parallel copies, 4 missed. The sample that misses most has changed (28 then, 26 now), and the banks' idle junctions on mid and inp have not been separated from the drawn wiring as a cause of the three more misses.

The remaining spread comes from the input offset changing with the common mode. On copies of the sample decks of f253b37 whose transient was replaced by a DC sweep of the input from 0.25 to 1.45 V (vout less vin), the channel gives for sample 8 an error of -3.8 mV at 0.25 V, -1.4 mV at mid-supply and +2.8 mV at 1.45 V, so 6.6 mV over the tone's swing, and that sample read -49.6 dBc. Sample 1, whose error stays within 0.3 mV over the swing, read -55.5 dBc against -56.4 nominal on that revision. The NMOS and PMOS pairs carry offsets of their own (about 2.0 and 2.6 mV sigma), and the offset of the stage moves from one to the other through the zener's edges, which the 1.2 Vpp tone crosses at 1.7 V. The loop gain does not reduce an input offset, and the offset is untrimmed, so only larger pairs would cut it, at the cost of the switched input capacitance that finding 1 of the design review limits to 80 fF. input_gm reads it with the network attached in its normal mode: 73.6, 69.7 and 83.5 fF peak to peak at tt, slow and fast on commit 47d6e7f, against 70.5, 62.8 and 76.8 fF for the input stage alone on earlier revisions. The network's own junctions on inp and mid add their smooth slopes to the pairs' step.

## Offset on 300 samples

The locked offset rows judge the sigma. The least and greatest samples are given for reference (extracted leaves, `make mismatch` on the revision that drew the bias block and the network).

| Corner | Figure | Sigma (at most 4) | Least sample | Greatest sample |
|---|---|---|---|---|
| tt | vos_low_mv | 2.90 | -8.80 | 7.53 |
| tt | vos_mid_mv | 2.74 | -10.30 | 8.87 |
| tt | vos_high_mv | 2.93 | -10.79 | 9.27 |
| slow | vos_low_mv | 2.83 | -8.26 | 6.84 |
| slow | vos_mid_mv | 2.61 | -9.86 | 8.46 |
| slow | vos_high_mv | 2.76 | -9.96 | 8.67 |
| fast | vos_low_mv | 3.10 | -9.93 | 8.88 |
| fast | vos_mid_mv | 2.96 | -11.52 | 9.24 |
| fast | vos_high_mv | 3.11 | -12.63 | 9.43 |

Every offset sigma meets its row on 300 samples.
