# Crossings and mismatch

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot and low passives. We also run every bench once at the crossings that the specification's ranges allow, and the channel and op-amp benches on mismatch samples. Neither run is part of CI, and both are recorded here with every miss.

Every figure below is from the schematic with estimated wire loads. The circuit and benches are those of commit b3ff549, and the runs were made by the targets as committed in a1ee39b (`make crossings` and `make mismatch`), unless another command is named.

## Configurations

sweeps/crossings.toml and sweeps/mismatch.toml each include signoff/kowhai.toml. Included files add up, so every cell, bench and locked row comes in unchanged and only the new parts are written. Both files stay outside signoff/, so `make test` and CI never run them.

- sweeps/crossings.toml adds the five crossings as corners. The locked corners come in as well, so the target runs each bench with `signoff sim --corner CROSSING`. Note that `--corner` replaces the corners of every row, so the rows held at tt (power, function_pass_tt, function_reject_tt) are judged at the crossings too. THD keeps its own 1.7 V supply.
- sweeps/mismatch.toml adds one row for each figure of filter_thd, opamp_loop, opamp_step and power, with the limit of the locked row, `samples = 30` and the slow corner. Every sample must hold, and signoff names the worst sample. The locked rows judge the nominal run beside them. The offset bench runs with `--samples 300`, which the locked offset rows (sigma) take in place of their 30.
- channel_loop joins `make mismatch` once benches/channel_loop.spice exists. The target then fails until sweeps/mismatch.toml has sample rows for its figures.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_hot | ss | 1.7 V | 85 C | high |
| fast_cold | ff | 1.9 V | 0 C | low |
| fast_low | ff | 1.7 V | 85 C | low |
| slow_rclow | ss | 1.7 V | 0 C | low |
| fast_rchigh | ff | 1.9 V | 85 C | high |

`make crossings` takes about 4 minutes (55 runs on one core each, one at a time, the offset bench on its 30 samples). `make mismatch` takes about 6 minutes on two cores.

## Crossings

Figures marked "missed" fail their row. Every other figure meets it. function_pass_tt and function_reject_tt read the same as function_pass and function_reject.

| Row | Limit | slow_hot | fast_cold | fast_low | slow_rclow | fast_rchigh | Unit |
|---|---|---|---|---|---|---|---|
| f3db | 3.75 to 6.25 | 3.699 missed | 6.332 missed | 6.051 | 6.428 missed | 3.627 missed | MHz |
| thd (1.7 V) | at most -55 | -57.4 | -60.8 | -61.1 | -60.5 | -59.5 | dBc |
| ugf | at least 50 | 60.3 | 93.3 | 74.4 | 93.5 | 58.5 | MHz |
| phase_margin | at least 55 | 62.9 | 64.2 | 63.7 | 59.6 | 61.1 | deg |
| settling | at most 50 | 18.2 | 8.8 | 12.7 | 15.5 | 13.8 | ns |
| zener_pm | at least 45 | 90.8 | 91.1 | 91.0 | 90.5 | 91.3 | deg |
| gm_flatness | at most 20 | 12.0 | 9.3 | 6.5 | 10.7 | 7.6 | % |
| offset_low, sigma of 30 | at most 4 | 3.50 | 3.68 | 4.01 missed | 3.66 | 4.25 missed | mV |
| offset_mid, sigma of 30 | at most 4 | 3.25 | 3.30 | 3.52 | 3.29 | 3.34 | mV |
| offset_high, sigma of 30 | at most 4 | 3.51 | 3.48 | 3.60 | 3.41 | 3.37 | mV |
| power (row at tt) | at most 3.6 | 2.49 | 3.70 missed | 3.10 | 2.76 | 3.17 | mW |
| function_pass | -0.5 to 0.5 | 0.020 | 0.015 | 0.014 | 0.016 | -0.002 | dB |
| function_reject | at least 15 | 29.8 | 20.9 | 22.0 | 20.6 | 30.3 | dB |
| startup | at most 5 | 0.27 | 0.31 | 0.24 | 0.36 | 0.20 | us |
| sar_kick | at most 50 | 13.2 | 8.4 | 20.6 | 9.6 | 13.1 | ns |
| noise (stretch) | at most 120 | 176.2 missed | 155.6 missed | 198.3 missed | 154.6 missed | 175.7 missed | uVrms |
| gm_flatness_stretch (stretch) | at most 10 | 12.0 missed | 9.3 | 6.5 | 10.7 missed | 7.6 | % |

The misses:

- f3db misses at the four crossings that pair a passive corner with the other end of the temperature range. With passives high at 85 C it reads 3.70 and 3.63 MHz, and with passives low at 0 C it reads 6.33 and 6.43 MHz. f3db spans a ratio of 1.77 over those four points against the window's 1.67. Most of it is the R C of the untrimmed res_high_po and cap_mim_m3_1 over temperature, so no centring fits them all, and the transistors add 1.5 to 2 % between the two crossings of each passive corner.
- offset_low reads 4.01 mV at fast_low and 4.25 mV at fast_rchigh on the 30 fixed seeds. On 300 samples it is 3.52 and 3.75 mV (`signoff sim -j 2 --corner CROSSING --samples 300 sweeps/crossings.toml offset`), which meets the row. The 30 seeds read above the 300-sample sigma at every corner (3.56 against 3.22 mV at tt).
- power reads 3.70 mW at fast_cold. The specification states power at tt only, and `--corner` holds the row at the crossing anyway. The locked fast corner reads 3.76 mW in the same way. The output stage's stack reference sets its current from a Vgs across res_high_po, so low resistors raise the quiescent current (3.17 mW at fast_rchigh against 3.70 mW at fast_cold). The design review replaces that reference with a copy of vbp (finding R1).
- noise and gm_flatness_stretch are stretch rows already listed as missed at the locked corners.

The headroom holds at every crossing. The least tail margin is 0.085 V (NMOS) and 0.092 V (PMOS) at slow_rclow, and the least summing-branch current during the step is 91 uA, also at slow_rclow.

## Mismatch at slow

Thirty fixed-seed samples at the slow corner (ss, 1.7 V, 0 C, passives high).

| Row | Limit | Nominal | Worst sample | Range of the samples | Status | Unit |
|---|---|---|---|---|---|---|
| thd_samples (1.7 V) | at most -55 | -59.0 | -52.0 (sample 18) | -59.2 to -52.0, 11 outside | missed | dBc |
| ugf_samples | at least 50 | 72.9 | 64.3 (sample 3) | 64.3 to 75.8 | met | MHz |
| phase_margin_samples | at least 55 | 62.1 | 59.0 (sample 18) | 59.0 to 64.8 | met | deg |
| settling_samples | at most 50 | 19.0 | 21.0 (sample 3) | 18.5 to 21.0 | met | ns |
| power_samples | at most 3.6 | 2.39 | 2.50 (sample 5) | 2.21 to 2.50 | met | mW |

THD is the one miss. The mean of the 30 samples is -55.7 dBc against -59.0 dBc for the nominal run, so mismatch worsens THD on almost every sample, not only in the tail. At tt the same 30 samples give -59.9 dBc nominal and -52.95 dBc at worst, with 3 outside (`signoff sim -j 2 --corner tt sweeps/mismatch.toml filter_thd`). The worst samples differ in their harmonics, read from the runs' thd records with the phasor of scripts/chan_tones.py. Sample 18 has H3 at -53.0 dBc (-64.6 nominal), and sample 11 has H2 at -58.1 dBc (-75.3 nominal). This fits the replicas' mismatch against the pairs, which moves the hand-over between the pairs at the zener edges and makes the two edges unequal. That cause is not confirmed yet.

## Offset on 300 samples

The locked offset rows judge the sigma. The least and greatest samples are given for reference.

| Corner | Figure | Sigma (at most 4) | Least sample | Greatest sample |
|---|---|---|---|---|
| tt | vos_low_mv | 3.22 | -9.34 | 8.60 |
| tt | vos_mid_mv | 2.82 | -7.95 | 8.31 |
| tt | vos_high_mv | 2.85 | -8.24 | 7.88 |
| slow | vos_low_mv | 3.13 | -9.11 | 8.17 |
| slow | vos_mid_mv | 2.66 | -7.40 | 7.97 |
| slow | vos_high_mv | 2.68 | -8.05 | 7.41 |
| fast | vos_low_mv | 3.48 | -9.89 | 8.73 |
| fast | vos_mid_mv | 3.08 | -9.24 | 8.16 |
| fast | vos_high_mv | 3.03 | -9.39 | 7.89 |

Every offset sigma meets its row on 300 samples.
