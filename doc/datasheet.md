# kowhai-drive datasheet

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. A unity-gain Sallen-Key low-pass (second-order Butterworth, 4.75 MHz at the typical corner, or 2.42 MHz with narrow high) is built around a rail-to-rail op-amp whose output drives the 3 pF sampling capacitor of the SAR ADC directly. The op-amp's complementary lvt input pairs keep a constant transconductance through an electronic zener, so the loop gain and the compensation hold across most of the input range, and the output settles a 1 V step on the 3 pF load to 0.1 % in 11 to 20 ns. The static input narrow halves the cutoff by switching a second, equal bank onto each capacitor of the network, so that Q stays 0.707. The channel has no enable.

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

 narrow banks, inside kowhai_rc:
   mid --C1n (= C1)-- bank1 --S1-- out     T1 shorts bank1 to mid when narrow is low
   inp --C2n (= C2)-- bank2 --S2-- vss     T2 shorts bank2 to inp when narrow is low
```

## Sources of the figures

Unless a row says otherwise, a figure comes from one `signoff run signoff/kowhai.toml` on this revision, made by `make test` on a clean clone, with kowhai_core, kowhai_bias and kowhai_rc each simulated from its own Magic extraction (capacitance only). That is "extracted leaves" below, and "extracted network" where the bench holds kowhai_rc alone. The benches that hold the input stage from its own file (with its extracted wiring) mark it as a schematic, and "model" marks the real-number model. The whole channel, drawn and extracted as one cell, gives the same -3 dB frequency within 0.02 % (signoff/channel.toml, see Layout). The crossings columns come from `make -j 5 crossings` on this revision, also on the extracted leaves, and the mismatch figures from `make mismatch` on this revision (see Crossings and mismatch in the README).

Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The crossings are slow_hot (ss, 1.7 V, 85 C, passives high), fast_cold (ff, 1.9 V, 0 C, low), fast_low (ff, 1.7 V, 85 C, low), slow_rclow (ss, 1.7 V, 0 C, low) and fast_rchigh (ff, 1.9 V, 85 C, high).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |
| ibias | input | bias current, 10 uA into the pin |
| vin | input | signal input, 0.2 V to vdd - 0.2 V |
| vout | output | filtered output, drives the SAR's sampling capacitor |
| narrow | input | cutoff select, CMOS level from vdd: low for the 5 MHz cutoff, high for 2.5 MHz; static, never left floating |

## Absolute ratings

| Parameter | Rating |
|---|---|
| vin, narrow, with vdd up | vss to vdd |
| vin with vdd at 0 V | current limited by the source; see below |
| Supply | not characterised above 1.9 V; every device is a 1.8 V device of the kit (01v8) |

With vdd at 0 V, a level on vin forward-biases the network's PMOS junctions on mid and inp into their n-wells (T1 and T2), and S1 and T1 conduct into the op-amp's output. Through 100 ohm, vin draws 8.3 to 30.6 uA at 0.9 V and 0.20 to 0.27 mA at 1.8 V (slow to fast), all of it out of the vdd pin. At 1.8 V and tt, 166.1 uA flows through T1's junctions and 52.0 uA through T2's. Source: `signoff sim --schematic signoff/kowhai.toml supply_off --corner C` at tt, slow and fast, which reads the network's devices by name. At DC the capacitance-only extractions differ from the schematics in nothing, since the schematics' junction areas follow the drawn fingers.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage | 1.7 | 1.8 | 1.9 | V |
| Temperature | 0 | 27 | 85 | C |
| Bias current into ibias | | 10 | | uA |
| Load capacitance on vout | | 3 | | pF |
| Source resistance at vin (benches) | | 100 | | ohm |

## Electrical characteristics

Min and max are taken over tt, slow and fast. Typ is tt. The last two columns give the least and greatest value over the five crossings. A row marked with a star misses the specification somewhere, and the miss is listed under Open items.

| Parameter | Conditions | Min | Typ | Max | Crossings min | Crossings max | Specification | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| -3 dB frequency * | narrow low | 3.824 | 4.741 | 5.964 | 3.607 | 6.324 | 3.75 to 6.25 | MHz | extracted leaves |
| Gain at 1 MHz | 0.3 Vpp, two-tone transient from power-up | 0.008 | 0.013 | 0.013 | 0.004 | 0.012 | -0.5 to 0.5 | dB | extracted leaves |
| Rejection of 20 MHz | against 1 MHz, same transient | 22.1 | 25.8 | 29.3 | 20.8 | 30.4 | at least 15 | dB | extracted leaves |
| THD | 1 MHz, 1.2 Vpp at vdd/2, vdd 1.7 V | -62.9 | -60.2 | -59.2 | -62.9 | -56.6 | at most -55 | dBc | extracted leaves |
| Output noise * | 10 kHz to 10 MHz, .noise | 147.0 | 163.5 | 192.2 | 157.0 | 195.3 | at most 120 (stretch) | uVrms | extracted leaves |
| Op-amp unity-gain frequency | follower into 3 pF, worst Vcm from 0.35 V to vdd - 0.35 V | 67.5 | 72.1 | 72.2 | 55.9 | 87.1 | at least 50 | MHz | extracted leaves |
| Op-amp phase margin | follower into 3 pF, worst Vcm from 0.35 V to vdd - 0.35 V | 65.2 | 66.3 | 66.3 | 60.3 | 67.7 | at least 55 | deg | extracted leaves |
| Loop unity-gain frequency in the channel * | network in place, worst Vcm from 0.35 V to vdd - 0.35 V | 56.4 | 60.1 | 60.1 | 46.7 | 71.1 | at least 50 (project row) | MHz | extracted leaves |
| Loop phase margin in the channel | network in place, worst Vcm from 0.35 V to vdd - 0.35 V | 68.1 | 69.2 | 69.2 | 65.2 | 70.6 | at least 55 (project row) | deg | extracted leaves |
| Settling to 0.1 % | follower step 0.35 to 1.35 V and back, 3 pF | 10.8 | 16.7 | 19.9 | 9.3 | 21.2 | at most 50 | ns | extracted leaves |
| Settling after the SAR samples | 3 pF precharged 1 V below vout, to 1 mV | 10.6 | 10.6 | 19.3 | 9.0 | 23.5 | at most 50 (project row) | ns | extracted leaves |
| Slew rate, rising | follower step, steepest slope over 1 ns | 247 | 274 | 274 |  |  |  | V/us | extracted leaves (model_check) |
| Slew rate, falling | follower step, steepest slope over 1 ns | 417 | 507 | 507 |  |  |  | V/us | extracted leaves (model_check) |
| Output low | follower, input at 0 V | 1.0 | 4.0 | 19.8 |  |  |  | mV | extracted leaves (model_check) |
| Output high, below vdd | follower, input at vdd | 1.3 | 1.7 | 3.3 |  |  |  | mV | extracted leaves (model_check) |
| Input offset, sigma | Vcm 0.2 V, 30 samples |  | 2.81 |  | 2.80 | 3.28 | at most 4 | mV | extracted leaves |
| Input offset, sigma | Vcm vdd/2, 30 samples |  | 2.51 |  | 2.52 | 2.78 | at most 4 | mV | extracted leaves |
| Input offset, sigma | Vcm vdd - 0.2 V, 30 samples |  | 3.03 |  | 2.99 | 3.13 | at most 4 | mV | extracted leaves |
| Input gm deviation * | Vcm 0.2 V to vdd - 0.2 V, from mid-range, folding nodes held at 0.3 V and vdd - 0.3 V | 7.6 | 8.2 | 10.7 | 6.5 | 12.0 | at most 20 (10 stretch) | % | schematic input stage, extracted wiring and bias |
| Zener loop phase margin | vdd/2 and both edges of its range | 89.6 | 89.8 | 90.0 | 89.4 | 90.2 | at least 45 | deg | schematic input stage, extracted wiring and bias |
| Supply power | idle, input at vdd/2 |  | 3.04 |  | 2.56 | 3.69 | at most 3.6 at tt | mW | extracted leaves |
| Start-up | supply ramp over 1 us, to 10 mV of the input | 0.14 | 0.24 | 0.33 | 0.16 | 0.28 | at most 5 | us | extracted leaves |
| Start-up, bias 2 us after the supply | from the bias at 90 % | 0.35 | 0.43 | 0.68 | 0.33 | 0.55 | at most 5 (project row) | us | extracted leaves |

The loop rows cover the input from 0.35 V to vdd - 0.35 V. Toward the ends of the vin range the output nears a rail and the loop's unity-gain frequency falls. The op-amp's falls below 50 MHz at fast_rchigh (42.3 MHz), and the channel loop's below 50 MHz at fast, fast_low, slow_hot and fast_rchigh in both modes (34.0 to 48.2 MHz). The worst phase margin over the whole range stays within 0.8 degree of the rows' (least 59.7 degrees, op-amp at slow_rclow). These figures are from copies of opamp_loop and channel_loop swept from 0.2 V to vdd - 0.2 V on the extracted leaves, run with `signoff sim` outside CI at tt, slow, fast and the five crossings.

At the op-amp's own folding levels the input gm deviation at slow is larger than given.

Narrow mode, narrow high (project rows, except the switch rows, which hold kowhai_rc alone):

| Parameter | Conditions | Min | Typ | Max | Crossings min | Crossings max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| -3 dB frequency * |  | 1.947 | 2.426 | 3.064 | 1.842 | 3.234 | 1.875 to 3.125 | MHz | extracted leaves |
| THD | 0.5 MHz, 1.2 Vpp at vdd/2, vdd 1.7 V | -69.6 | -66.6 | -65.6 | -69.6 | -60.7 | at most -55 | dBc | extracted leaves |
| Output noise * | 10 kHz to 10 MHz, .noise | 132.8 | 150.0 | 181.0 | 149.5 | 183.8 | at most 120 (stretch) | uVrms | extracted leaves |
| Loop unity-gain frequency in the channel * | network in place, worst Vcm from 0.35 V to vdd - 0.35 V | 60.6 | 63.5 | 63.5 | 49.3 | 75.6 | at least 50 | MHz | extracted leaves |
| Loop phase margin in the channel | network in place, worst Vcm from 0.35 V to vdd - 0.35 V | 65.8 | 66.9 | 66.9 | 62.2 | 68.6 | at least 55 | deg | extracted leaves |
| Mode change | input at vdd/2, 5 ns edge of narrow, to 1 mV of the final level, worse edge | 492 | 492 | 610 | 370 | 803 | at most 2000 | ns | extracted leaves |
| Start-up | supply ramp over 1 us with narrow ramping alongside, to 10 mV of the input | 0.20 | 0.23 | 0.47 | 0.23 | 0.38 | at most 5 | us | extracted leaves |
| S1 resistance | bank1 to out, out 0.25 to 1.45 V, largest | 41.2 | 52.8 | 88.0 | 37.8 | 88.0 | at most 100 | ohm | extracted network |
| S2 resistance * | bank2 to vss | 97.1 | 97.7 | 109.8 | 79.8 | 134.3 | at most 120 | ohm | extracted network |
| Capacitance slope on inp | normal mode, 0.25 to 1.45 V, mid held | 2.37 | 3.23 | 3.76 | 2.37 | 3.85 | at most 5 | fF/V | extracted network |

The going-narrow edge is the slower one. C2n, empty while idle, shares inp's charge when S2 closes, so vout dips by 429, 408 and 447 mV (tt, slow, fast) and recovers with the narrow filter's time constants. On the return edge T2 shorts the bank, and vout moves by 6.3, 4.8 and 7.3 mV and recovers within 117 to 172 ns. Both cutoffs share R1 and R2 and are centred together: the least margins to the windows are 2.09 % in the normal mode (slow, to 3.75 MHz) and 2.12 % in narrow mode (fast, to 3.125 MHz).

The offset sigma on 300 samples is at most 3.11 mV at any corner (`make mismatch`). THD holds -55 dBc on 23 of 30 mismatch samples at slow and misses on 7, worst -53.1 dBc. Supply power is held at tt only; the crossings' column shows its range at the crossings.

## Curves

![Frequency response](plots/frequency_response.png)

![Frequency response, narrow](plots/frequency_response_narrow.png)

Frequency response of the channel at tt, slow and fast with narrow low (upper) and high (lower): the transistors' .ac (lines, filter_ac, extracted leaves) and the model's 1 mV tones at a 0.5 ns clock (markers, model_check), from `make datasheet`.

Above about 30 MHz the transistors' response turns up again, because the op-amp's closed-loop output impedance rises with frequency and the input reaches vout through R1 and C1. The least gain is -34.2, -35.4 and -30.9 dB near 42, 37 and 42 MHz (tt, slow, fast) with narrow low and -38.2, -39.8 and -34.8 dB near 27, 23 and 27 MHz with narrow high, and -29.8, -30.0 and -26.7 dB (narrow low) at 100 MHz. The model carries that output impedance, fitted over 30 to 50 MHz, and follows the transistors within 0.1 dB up to 42 MHz with narrow low and within 0.2 dB with narrow high. Above 50 MHz it reads up to 1.3 dB less rejection than the transistors at 100 MHz in either mode, so there it errs on the side of the leakage.

![Step response](plots/step_response.png)

The op-amp as a follower into 3 pF, 0.35 V to 1.35 V and back, at tt (opamp_step, extracted leaves).

![THD spectrum](plots/thd_spectrum.png)

Harmonics of a 1 MHz 1.2 Vpp tone at 1.7 V and tt: the transistors' 7 us record over four periods (filter_thd, extracted leaves), and the model's 65,536-sample record at 10 MS/s (model_check).

![gm profile](plots/gm_profile.png)

Input transconductance against common mode at tt, slow and fast (input_gm, schematic input stage with its extracted wiring).

## Layout

![Drawn channel](plots/channel_layout.png)

The drawn channel (`make layout-plot`): the network on the left, the op-amp core to its right and the bias block above the core's input side. It passes DRC in the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS, flattened, and its own extraction gives the -3 dB frequency of the rows below (signoff/channel.toml).

| Cell | Width | Height | Area |
|---|---|---|---|
| kowhai_channel | 287.6 um | 270.3 um | 0.0777 mm2 |
| kowhai_core | 127.0 um | 211.5 um | 0.0269 mm2 |
| kowhai_rc | 156.6 um | 201.6 um | 0.0316 mm2 |
| kowhai_bias | 50.7 um | 39.3 um | 0.0020 mm2 |

| Extracted channel | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|
| -3 dB frequency, narrow low (channel_f3db) | 4.740 | 3.824 | 5.963 | 3.75 to 6.25 | MHz |
| -3 dB frequency, narrow high (channel_f3db_narrow) | 2.426 | 1.947 | 3.064 | 1.875 to 3.125 | MHz |

| Pin | Metal | Where |
|---|---|---|
| vin, narrow | metal 4 | lower edge |
| vdd | metal 4 | strap along the lower edge |
| vss | metal 3 | strap along the lower edge |
| ibias | metal 4 | upper edge |
| vout | metal 4 | inside, between the network and the core |

![Drawn core](plots/core_layout.png)

The drawn op-amp core, 127 by 212 um.

## Model

model/kowhai_channel.sv is the channel's real-number model for Verilator (`verilator --binary --timing`, Verilator 5). Its ports are below. Each rising edge of clk advances the model by the parameter tstep, in at least 8 Runge-Kutta sub-steps, with vin interpolated linearly from the previous edge. The model raises the count from tstep so that every sub-step stays stable, and stops with $fatal if more than 100,000 would be needed.

| Port | Type | Description |
|---|---|---|
| clk | input logic | each rising edge advances the model by tstep |
| vin | input real | source voltage in V, behind the parameter rs |
| narrow | input logic | high selects the narrow cutoff; sampled at each rising edge of clk |
| vout | output real | output voltage in V |

The clock must run at least 20 times faster than the highest frequency in vin. Between edges vin is a straight line, so a slower clock loses the stop band's rejection (a 1 ns clock covers up to 50 MHz, 0.5 ns up to 100 MHz). A slower clock stays stable: at 10 ns the model's f3dB reads 0.65 % below its value at 1 ns (model bench, default set). To take samples at the SAR's rate, read vout at that rate and keep the model's clock fast. Set rs to the real source impedance. When narrow changes, the model moves charge between the banks as the switches do and does not restart. The module's defaults are the tt set with each table reduced to its middle entry, and the full set of a corner is the header that model_check writes (see the README, Model).

Parameter sets at the corners' own supplies, from model_check in the same `signoff run` (block runs on the extracted leaves). The network's elements are read in each mode from kowhai_rc's own block run in that mode. The tables run from 0.2 V to vdd - 0.2 V in 25 mV steps, and the first, middle and last entries are given.

| Parameter | Mode | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| r1, r2 | both | 2791.7 | 3113.7 | 2477.1 | ohm |
| c1 | normal | 16.18 | 18.08 | 14.37 | pF |
| c2 | normal | 8.12 | 9.07 | 7.21 | pF |
| cmid | normal | 270 | 274 | 266 | fF |
| cout | normal | 229 | 234 | 223 | fF |
| c1 | narrow | 16.25 | 18.17 | 14.45 | pF |
| c2 | narrow | 8.20 | 9.17 | 7.26 | pF |
| cmid | narrow | 52 | 52 | 51 | fF |
| cout | narrow | 1044 | 908 | 1069 | fF |
| c1n | narrow | 16.04 | 17.92 | 14.22 | pF |
| rs1 | narrow | 47.8 | 80.4 | 37.9 | ohm |
| c2n | narrow | 7.88 | 8.81 | 7.01 | pF |
| rs2 | narrow | 99.5 | 98.9 | 111.8 | ohm |
| zout at 1 MHz | both | 0.51 | 0.50 | 2.06 | ohm |
| zout_num1 | both | 1.618e+11 | 1.549e+11 | 1.847e+11 | ohm/s |
| zout_num0 | both | 4.547e+17 | 3.985e+17 | 1.545e+18 | ohm/s^2 |
| zout_den1 | both | 1.082e+09 | 1.004e+09 | 1.017e+09 | 1/s |
| zout_den0 | both | 8.970e+17 | 8.033e+17 | 7.506e+17 | 1/s^2 |
| slew_rise | both | 273.5 | 247.0 | 268.6 | V/us |
| slew_fall | both | 506.6 | 416.8 | 495.8 | V/us |
| vout_min | both | 0.0040 | 0.0010 | 0.0198 | V |
| vout_max | both | 1.7983 | 1.6987 | 1.8967 | V |
| Table points | both | 0.2, 0.9, 1.6 | 0.2, 0.85, 1.5 | 0.2, 0.95, 1.7 | V |
| wu / 2 pi | both | 80.3, 74.0, 69.7 | 79.3, 68.9, 71.6 | 61.6, 74.7, 60.5 | MHz |
| wp2 / 2 pi | both | 279, 208, 144 | 237, 177, 135 | 262, 186, 136 | MHz |
| cin | both | 85.0, 59.9, 124.8 | 77.0, 65.9, 127.1 | 106.7, 58.9, 132.2 | fF |
| vos | both | -0.47, -0.37, -0.30 | -0.56, -0.42, -0.28 | -0.44, -0.78, -1.04 | mV |
| lag_rise, largest | both | 0.37 at 0.625 V | 0.55 at 0.7 V | 0.25 at 0.55 V | ns |
| lag_fall, largest | both | 0.38 at 1.225 V | 0.54 at 0.975 V | 0.20 at 1.525 V | ns |

The 1.7 V sets, which the THD and long records use, differ from these by a few percent in wu and wp2 (at tt 79.4, 72.8 and 68.7 MHz and 258, 196 and 139 MHz). At slow the two sets are one. In narrow mode the bank2 node's own capacitance sits between C2n and S2, and the two-element branch takes it into the split of c2 and c2n, which is why they differ although both are one unit. The port admittances hold within 0.06 %.

| Model against transistors | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|
| Model f3dB | 4.7407 | 3.8249 | 5.9624 |  | MHz |
| Transistor f3dB | 4.7411 | 3.8241 | 5.9643 |  | MHz |
| f3dB error (model_f3db) | 0.006 | 0.021 | 0.031 | at most 3 | % |
| Model f3dB, narrow | 2.4269 | 1.9473 | 3.0646 |  | MHz |
| Transistor f3dB, narrow | 2.4263 | 1.9473 | 3.0639 |  | MHz |
| f3dB error, narrow (model_f3db_narrow) | 0.023 | 0.002 | 0.025 | at most 3 (project row) | % |
| Stop band 10 to 50 MHz, largest gain error (model_stop_band) | 0.095 | 0.074 | 0.079 | at most 1.5 (project row) | dB |
| Stop band 10 to 50 MHz, narrow, largest gain error | 0.157 | 0.172 | 0.185 | printed | dB |
| Port admittance error (model_rc) | 0.051 | 0.056 | 0.045 | at most 0.2 (project row) | % |
| Port admittance error, narrow (model_rc_narrow) | 0.045 | 0.048 | 0.041 | at most 0.2 (project row) | % |
| Model THD, 7 us record at 1.7 V | -60.70 | -59.40 | -63.38 |  | dBc |
| Transistor THD, same record and window | -60.16 | -59.17 | -62.92 |  | dBc |
| THD error (model_thd) | 0.54 | 0.24 | 0.46 | at most 3 (project row) | dB |
| Largest harmonic error, 2 to 9, transistors above -80 dBc (model_harmonics) | 1.92 (H6) | 0.71 (H6) | 2.47 (H4) | at most 3 (project row) | dB |
| SFDR, long record (model_sfdr) | 65.7 | 63.2 | 67.4 | reported only | dBc |
| THD, long record | -60.70 | -59.40 | -63.38 |  | dBc |
| Recovery from 2 us at vdd, to 1 mV | 355 | 435 | 287 |  | ns |

The harmonics one by one are in the README (Model). The model's mode change follows the switches' charge sharing by its equations; it is checked against known answers in the model bench, not against the transistors' mode_change bench.

SFDR and the long record's THD are for nominal devices. Under mismatch the transistors' THD spreads by several dB at slow (see above), which the model's nominal tables do not carry.

## Open items

These items of signoff/pending are open, each with its best figure.

| Item | Figure | Why |
|---|---|---|
| f3db and f3db_narrow at the crossings | normal 3.664 MHz (slow_hot), 3.607 (fast_rchigh), 6.324 (slow_rclow) against 3.75 to 6.25; narrow 1.866, 1.842, 3.205 (fast_cold) and 3.234 against 1.875 to 3.125 | the untrimmed res_high_po and cap_mim_m3_1 spread R C over temperature wider than the windows, so no centring fits |
| channel_ugf at the crossings | 46.7 MHz (slow_hot), 47.7 (fast_rchigh), narrow 49.3 (slow_hot), against 50 | hot, the input gm falls on the fixed 10 uA bias, and high passives load the output through C1 |
| S2 at the crossings | 134.3 ohm (slow_hot), 121.3 (fast_low), against 120 | the nfet_01v8 is hot at 1.7 V; a wider S2 costs the inp capacitance slope and the narrow margin |
| Margin of both cutoffs | 1.98 % (normal, slow) and 1.96 % (narrow, fast) against the plan's 2 % | the drawn network loads the normal mode more than the narrow mode, and R1 = R2 centres both |
| Normal-mode shift from the idle banks | -2.16, -1.97 and -2.35 % (tt, slow, fast) against the plan's 2 % | C1n's plates (141 fF to the substrate) and S1's junctions load mid |
| THD on mismatch samples | 7 of 30 samples at slow above -55 dBc, worst -53.1 dBc | the untrimmed offset moves between the two pairs' across the zener edges |
| Output noise (stretch) | 147 to 192 uVrms, narrow 133 to 181, against 120 | the summing circuit's folding sources referred through a gm of 0.5 to 0.6 mS |
| gm flatness (stretch) | 10.7 % at slow against 10 % | the zener reference was set for THD at 1.7 V |
