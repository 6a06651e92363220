# kowhai-drive

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. It is a unity-gain Sallen-Key low-pass (second-order Butterworth, about 4.8 MHz) around a rail-to-rail op-amp. The op-amp output drives the 3 pF sampling capacitor of the SAR ADC directly and settles a 1 V step on it to 0.1 % within 50 ns.

The op-amp has complementary lvt input pairs whose total transconductance is held constant by an electronic zener. Two diode-connected replicas of the input devices and a control transistor fix the sum of the NMOS and PMOS gate-source voltages, so the loop gain and the compensation hold across the input range. A folded-cascode summing circuit with a floating current source drives a class-AB common-source output with cascoded Miller compensation. The class-AB diode stacks take their current from the bias block's vbp line, so the output quiescent current follows the 10 uA bias current through the translinear loops.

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

The figures below come from one `signoff run signoff/kowhai.toml` on this revision, made by `make test` on a clean clone (report in build/signoff/kowhai/report.json, per-corner values in build/signoff/kowhai/spec/values.csv). Every figure is from the schematic with estimated wire loads, because the core is not drawn yet. Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The THD row runs every corner at 1.7 V.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| f3db | 3.75 to 6.25 | 4.800 | 3.862 | 6.056 | MHz | schematic, `signoff run` |
| thd (1.7 V) | at most -55 | -59.8 | -59.0 | -61.4 | dBc | schematic, `signoff run` |
| ugf | at least 50 | 77.8 | 72.9 | 77.3 | MHz | schematic, `signoff run` |
| phase_margin | at least 55 | 64.7 | 63.6 | 63.6 | deg | schematic, `signoff run` |
| settling | at most 50 | 12.9 | 18.4 | 10.2 | ns | schematic, `signoff run` |
| zener_pm | at least 45 | 90.9 | 91.0 | 90.9 | deg | schematic, `signoff run` |
| gm_flatness | at most 20 | 8.2 | 10.7 | 7.6 | % | schematic, `signoff run` |
| offset_low, sigma of 30 samples | at most 4 | 3.55 | | | mV | schematic, `signoff run` |
| offset_mid, sigma of 30 samples | at most 4 | 3.23 | | | mV | schematic, `signoff run` |
| offset_high, sigma of 30 samples | at most 4 | 3.45 | | | mV | schematic, `signoff run` |
| power | at most 3.6 | 2.90 | | | mW | schematic, `signoff run` |
| function_pass | -0.5 to 0.5 | 0.020 | 0.016 | 0.013 | dB | schematic, `signoff run` |
| function_reject | at least 15 | 25.7 | 29.2 | 21.9 | dB | schematic, `signoff run` |
| startup | at most 5 | 0.28 | 0.40 | 0.21 | us | schematic, `signoff run` |
| sar_kick (project row) | at most 50 | 10.3 | 12.0 | 15.6 | ns | schematic, `signoff run` |
| startup_late_bias (project row) | at most 5 | 0.56 | 0.65 | 0.38 | us | schematic, `signoff run` |
| startup_slow_supply (project row) | at most 5 | 0 | 0 | 0 | us | schematic, `signoff run` |
| channel_ugf (project row) | at least 50 | 65.3 | 62.8 | 60.5 | MHz | schematic, `signoff run` |
| channel_pm (project row) | at least 55 | 69.0 | 67.7 | 68.9 | deg | schematic, `signoff run` |
| stack_source_margin (project row) | at least 0 | 0.285 | 0.118 | 0.464 | V | schematic, `signoff run` |
| stack_sink_margin (project row) | at least 0 | 0.601 | 0.284 | 0.973 | V | schematic, `signoff run` |
| noise (stretch) | at most 120 | 161.1 | 142.8 | 191.9 | uVrms | schematic, `signoff run` |
| gm_flatness_stretch (stretch) | at most 10 | 8.2 | 10.7 | 7.6 | % | schematic, `signoff run` |

The offset rows are judged on 30 fixed-seed mismatch samples at tt. With 300 samples (`signoff sim signoff/kowhai.toml offset --corner CORNER --samples 300`) the sigma is 3.22, 2.82 and 2.85 mV at tt, 3.13, 2.66 and 2.68 mV at slow, and 3.47, 3.08 and 3.03 mV at fast, at 0.2 V, mid-supply and vdd - 0.2 V.

`make crossings` runs every bench at two crossings of the ranges, fast transistors at 1.7 V and slow transistors with high passives at 85 C. Every binding row holds there except f3db, which is 3.70 MHz at slow and 85 C, because the untrimmed resistors and capacitors spread R C by 1.78 against the window's 1.67 when their corner is crossed with temperature. At the two crossings THD is -61.4 and -57.2 dBc, the phase margin 62.4 and 66.0 degrees and the settling time 12.0 and 18.4 ns. The op-amp's loop inside the channel has the least margin there, a UGF of 56.4 and 50.7 MHz against the 50 MHz row, because gm falls when hot on a fixed bias current. offset_low reads 3.86 mV on the 30 fixed seeds at fast and 1.7 V.

Both stretch rows are missed. model_f3db and model_sfdr wait for the real-number model, which is not built yet. signoff/pending lists every open item with its reason, and `signoff run` ends SIGNOFF OPEN.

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
| opamp_bias | op-amp wired from the bias block and the three core blocks' own files, as a follower into 3 pF; operating point at vdd/2, then the step of opamp_step | iq_out_ua, stack_source_margin_v, stack_sink_margin_v, branch_min_ua |
| input_gm | bias and input stage with its extracted wiring, folding nodes held; gm against Vcm from 0.2 V to vdd - 0.2 V in 25 mV steps, tail margins and pair currents at vdd/2, inp capacitance over the range | gm_dev_pct |
| zener_loop | bias and input stage with its extracted wiring, zener loop opened between zd and zg by voltage and current injection; vdd/2 and both edges of the zener's range | pm_deg |
| offset | follower at Vcm 0.2 V, vdd/2 and vdd - 0.2 V, one mismatch sample a run | vos_low_mv, vos_mid_mv, vos_high_mv |
| power | channel idle at vdd/2, supply current averaged over 1 us | power_mw |
| channel_tran | supply ramp, then 1 MHz and 20 MHz tones of 0.3 Vpp each at vdd/2 | pass_db, reject_db, startup_us |
| sar_kick | channel at 1.35 V switched onto a 3 pF capacitor precharged to 0.35 V through transmission gates; vout and the sampled node against a 1 mV band | settle_ns |
| powerup_late_bias | supply ramp over 1 us, bias current 2 us later; time from the bias reaching 90 % to vout within 10 mV of its input | startup_us |
| powerup_slow_supply | supply, bias current and input level ramped together over 100 us; time from the supply reaching 90 % to vout within 10 mV of its input, 0 if it already follows | startup_us |

THD and tone gains, settling times, the gm deviation and the loop crossings are taken by scripts/chan_tones.py, scripts/settle.py, scripts/gm_profile.py and scripts/loop_margin.py from records that the decks write. These scripts use the Python standard library only and are tested in tests/.

Every bench that holds kowhai_core simulates its extraction, in which Magic renumbers the devices, so a bench on the core probes nets only. Device figures of the core (the output stage's quiescent current and stack margins, the summing branch currents) come from opamp_bias, which stays on the schematic.

input_gm and zener_loop hold the input stage alone, from its own file, because zd and zg are one net in the drawn core. They include benches/input_wiring.spice, the wiring capacitance of the input stage's nets in the extraction, written by scripts/input_wiring.py. A capacitor between two nets of the input stage stays between the bench's nodes of those nets, and one to any other net (supplies, bias lines, the rest of the core) goes to ground. The list is committed, so it must be made again with `make wiring` after a layout change. `make budgets` runs scripts/net_budget.py, which prints from the extraction the wiring capacitance of each net budgeted in kowhai-drive architecture (Layout of the core), beside its budget, and the junction area that the drawn fingers add to the schematic's. A net over budget is printed as over and does not fail the target. Both scripts use the standard library and are tested in tests/ on small netlists.

## Use

The project needs:

- `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at every corner and holds each figure to the specification. Only a run that ends SIGNOFF PASS is signed off.
- ngspice 45 and the SKY130 PDK (sky130A under $PDK_ROOT).
- Python 3 with venv. `make test` installs pytest into build/venv from PyPI.

| Command | What it does |
|---|---|
| `make` | the channel benches (filter_ac, channel_tran, filter_thd, power) at tt through `signoff sim`, printing the figures; `make CORNER=slow` for another corner |
| `make corners` | every bench at every corner, one at a time |
| `make crossings` | every bench at fast with 1.7 V and at slow at 85 C; fails at the end if a row was missed |
| `make wiring` | extraction of the core, then the input stage's wiring list benches/input_wiring.spice |
| `make budgets` | extraction of the core, then the capacitance budget table |
| `make test` | the open items, the layout, the budget table, `signoff run` on every configuration in signoff/, and the unit tests |

The test command of the project is `make test`, which .ci/run calls on a clean clone.

Design failures and their fixes are kept in doc/failures.md, and the review of the plan with the runs that cover it in doc/design_review.rst. The planted fault under tests/faults/ moves the Miller capacitors to the summing outputs, and `signoff run` expects spec:phase_margin to fail with it.
