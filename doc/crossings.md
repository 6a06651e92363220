# Crossings and mismatch

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot and low passives. We also run every bench once at the crossings that the specification's ranges allow, and the channel and op-amp benches on mismatch samples. Neither run is part of CI, and both are recorded here with every miss.

Every figure below is from the extracted core (kowhai_core simulated from its Magic extraction, the bias block and the network as schematics), except zener_pm, gm_flatness and the stack margins, whose benches hold the schematic blocks (input_gm and zener_loop with the input stage's extracted wiring). The crossings were run by `make crossings` on commit 3682fd3. The mismatch runs were made by `make mismatch` on commit f253b37, and filter_thd was run again on its samples after each of the two later changes that moved it (commands below).

## Configurations

sweeps/crossings.toml and sweeps/mismatch.toml each include signoff/kowhai.toml. Included files add up, so every cell, bench and locked row comes in unchanged and only the new parts are written. Both files stay outside signoff/, so `make test` and CI never run them.

- sweeps/crossings.toml adds the five crossings as corners. The locked corners come in as well, so the target runs each bench with `signoff sim --corner CROSSING`. Note that `--corner` replaces the corners of every row, so the rows held at tt (power, function_pass_tt, function_reject_tt) are judged at the crossings too. THD keeps its own 1.7 V supply.
- sweeps/mismatch.toml adds one row for each figure of filter_thd, opamp_loop, opamp_step, channel_loop and power, with the limit of the locked or project row, `samples = 30` and the slow corner. Every sample must hold, and signoff names the worst sample. The locked rows judge the nominal run beside them. The offset bench runs with `--samples 300`, which the locked offset rows (sigma) take in place of their 30.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.7 V | 85 C | high |
| fast_cold | ff | 1.9 V | 0 C | low |
| fast_low | ff | 1.7 V | 85 C | low |
| slow_rclow | ss | 1.7 V | 0 C | low |
| fast_rchigh | ff | 1.9 V | 85 C | high |

On the extracted core `make crossings` takes 31 minutes (80 runs on one core each, one at a time, the offset bench on its 30 samples), and `make mismatch` about 35 minutes on two cores.

## Crossings

Figures marked "missed" fail their row. Every other figure meets it. function_pass_tt and function_reject_tt read the same as function_pass and function_reject.

| Row | Limit | slow_hot | fast_cold | fast_low | slow_rclow | fast_rchigh | Unit |
|---|---|---|---|---|---|---|---|
| f3db | 3.75 to 6.25 | 3.704 missed | 6.336 missed | 6.050 | 6.429 missed | 3.645 missed | MHz |
| thd (1.7 V) | at most -55 | -56.6 | -62.1 | -62.9 | -60.5 | -60.1 | dBc |
| ugf | at least 50 | 56.0 | 87.2 | 68.9 | 85.6 | 57.6 | MHz |
| phase_margin | at least 55 | 67.2 | 64.2 | 63.9 | 60.2 | 68.1 | deg |
| channel_ugf | at least 50 | 46.8 missed | 70.9 | 52.6 | 68.4 | 48.2 missed | MHz |
| channel_pm | at least 55 | 70.8 | 68.8 | 69.1 | 66.5 | 71.7 | deg |
| settling | at most 50 | 21.5 | 9.0 | 13.2 | 16.2 | 13.6 | ns |
| zener_pm | at least 45 | 89.2 | 89.9 | 89.9 | 89.0 | 89.9 | deg |
| gm_flatness | at most 20 | 12.0 | 9.3 | 6.5 | 10.7 | 7.6 | % |
| offset_low, sigma of 30 | at most 4 | 3.16 | 3.23 | 3.43 | 3.28 | 3.41 | mV |
| offset_mid, sigma of 30 | at most 4 | 2.55 | 2.62 | 2.88 | 2.59 | 2.62 | mV |
| offset_high, sigma of 30 | at most 4 | 2.57 | 2.58 | 2.72 | 2.53 | 2.48 | mV |
| power (row at tt) | at most 3.6 | 2.67 | 3.33 | 2.96 | 2.45 | 3.57 | mW |
| function_pass | -0.5 to 0.5 | 0.022 | 0.016 | 0.013 | 0.017 | 0.015 | dB |
| function_reject | at least 15 | 30.0 | 20.9 | 22.1 | 20.7 | 30.4 | dB |
| startup | at most 5 | 0.23 | 0.16 | 0.16 | 0.27 | 0.18 | us |
| startup_late_bias | at most 5 | 0.40 | 0.38 | 0.37 | 0.50 | 0.33 | us |
| startup_slow_supply | at most 5 | 0 | 0 | 0 | 0 | 0 | us |
| sar_kick | at most 50 | 13.5 | 9.5 | 23.8 | 10.1 | 13.0 | ns |
| stack_source_margin | at least 0 | 0.151 | 0.429 | 0.270 | 0.118 | 0.464 | V |
| stack_sink_margin | at least 0 | 0.464 | 0.804 | 0.792 | 0.285 | 0.974 | V |
| noise (stretch) | at most 120 | 179.3 missed | 157.2 missed | 195.7 missed | 159.2 missed | 175.4 missed | uVrms |
| gm_flatness_stretch (stretch) | at most 10 | 12.0 missed | 9.3 | 6.5 | 10.7 missed | 7.6 | % |

The misses:

- f3db misses at the four crossings that pair a passive corner with the other end of the temperature range. With passives high at 85 C it reads 3.70 and 3.64 MHz, and with passives low at 0 C it reads 6.34 and 6.43 MHz. f3db spans a ratio of 1.76 over those four points against the window's 1.67. Most of it is the R C of the untrimmed res_high_po and cap_mim_m3_1 over temperature, so no centring fits them all, and the transistors add 1.5 to 2 % between the two crossings of each passive corner.
- channel_ugf reads 46.8 MHz at slow_hot and 48.2 MHz at fast_rchigh. Both are hot with high passives. The input gm falls by about a quarter from 0 to 85 C on the fixed 10 uA bias current, and the larger C1 loads the output. The bare follower keeps 56.0 and 57.6 MHz there. Cutting the Miller capacitors from 0.5 to 0.41 pF, tried on a copy (xcc1 and xcc2 at 14.4 um), gave 55.5 and 56.9 MHz, but the op-amp's phase margin then fell to 52.6 degrees at slow_rclow and 58.9 at slow, so that change was not made.
- noise and gm_flatness_stretch are stretch rows already listed as missed at the locked corners.

## Mismatch at slow

Thirty fixed-seed samples at the slow corner (ss, 1.7 V, 0 C, passives high).

| Row | Limit | Nominal | Worst sample | Range of the samples | Status | Unit |
|---|---|---|---|---|---|---|
| thd_samples (1.7 V) | at most -55 | -59.2 | -51.3 (sample 28) | -60.4 to -51.3, 4 outside | missed | dBc |
| ugf_samples | at least 50 | 67.7 | 59.9 | 59.9 to 71.3 | met | MHz |
| phase_margin_samples | at least 55 | 65.2 | 63.4 | 63.4 to 67.4 | met | deg |
| channel_ugf_samples | at least 50 | 57.9 | 50.6 | 50.6 to 61.5 | met | MHz |
| channel_pm_samples | at least 55 | 69.1 | 67.6 | 67.6 to 70.9 | met | deg |
| settling_samples | at most 50 | 20.3 | 22.5 | 19.0 to 22.5 | met | ns |
| power_samples | at most 3.6 | 2.45 | 2.67 | 2.23 to 2.67 | met | mW |

The THD row is from `signoff sim -j 3 --corner slow sweeps/mismatch.toml filter_thd` on commit 6ff0d91. On f253b37, with the first 0.13 pF zener capacitor, 19 of the 30 samples missed (worst -49.6 dBc); with the 18 fF capacitor of 169886c, 8 missed (worst -49.8 dBc); with the tail lines of 6ff0d91 built from four parallel copies, 4 miss. The other rows are from `make mismatch` on f253b37.

The remaining spread comes from the input offset changing with the common mode. On copies of the sample decks of f253b37 whose transient was replaced by a DC sweep of the input from 0.25 to 1.45 V (vout less vin), the channel gives for sample 8 an error of -3.8 mV at 0.25 V, -1.4 mV at mid-supply and +2.8 mV at 1.45 V, so 6.6 mV over the tone's swing, and that sample read -49.6 dBc. Sample 1, whose error stays within 0.3 mV over the swing, read -55.5 dBc against -56.4 nominal on that revision. The NMOS and PMOS pairs carry offsets of their own (about 2.0 and 2.6 mV sigma), and the offset of the stage moves from one to the other through the zener's edges, which the 1.2 Vpp tone crosses at 1.7 V. The loop gain does not reduce an input offset, and the offset is untrimmed, so only larger pairs would cut it, at the cost of the switched input capacitance that finding 1 of the design review limits to 80 fF (76.8 fF at fast today).

## Offset on 300 samples

The locked offset rows judge the sigma. The least and greatest samples are given for reference (extracted core, `make mismatch` on f253b37).

| Corner | Figure | Sigma (at most 4) | Least sample | Greatest sample |
|---|---|---|---|---|
| tt | vos_low_mv | 2.97 | -10.04 | 7.40 |
| tt | vos_mid_mv | 2.68 | -10.89 | 6.99 |
| tt | vos_high_mv | 2.82 | -11.03 | 6.81 |
| slow | vos_low_mv | 2.92 | -10.11 | 7.39 |
| slow | vos_mid_mv | 2.56 | -10.56 | 6.67 |
| slow | vos_high_mv | 2.66 | -10.27 | 6.39 |
| fast | vos_low_mv | 3.18 | -11.49 | 8.34 |
| fast | vos_mid_mv | 2.91 | -12.67 | 7.05 |
| fast | vos_high_mv | 2.98 | -13.20 | 6.52 |

Every offset sigma meets its row on 300 samples.
