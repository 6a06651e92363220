# kowhai-drive datasheet

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. A unity-gain Sallen-Key low-pass (second-order Butterworth, 4.75 MHz at the typical corner, or 2.42 MHz with narrow high) is built around a rail-to-rail op-amp whose output drives the 3 pF sampling capacitor of the SAR ADC directly. The op-amp's complementary lvt input pairs keep a constant transconductance through an electronic zener, so the loop gain and the compensation hold across the input range, and the output settles a 1 V step on the 3 pF load to 0.1 % in 11 to 20 ns. The static input narrow halves the cutoff by switching a second, equal bank onto each capacitor of the network, so that Q stays 0.707. The channel has no enable.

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

Unless a row says otherwise, a figure comes from one `signoff run signoff/kowhai.toml` on this revision, made by `make test` on a clean clone, with kowhai_core simulated from its Magic extraction (capacitance only) and the bias block and the network as schematics. That is "extracted core" below. "Schematic" marks the benches that hold the blocks' own files (the input stage with its extracted wiring, the op-amp of opamp_bias), and "model" the real-number model. The crossings columns come from `make crossings` on commit f31eeb0, with the narrow banks in place, also on the extracted core, and the mismatch figures from `make mismatch` on an earlier revision without the banks (see Crossings and mismatch in the README).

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

With vdd at 0 V, a level on vin forward-biases the network's PMOS junctions on mid and inp into their n-wells (T1 and T2), and S1 and T1 conduct into the op-amp's output. Through 100 ohm, vin draws 8.3 to 30.5 uA at 0.9 V and 0.20 to 0.27 mA at 1.8 V (slow to fast), all of it out of the vdd pin. At 1.8 V and tt, 165.5 uA flows through T1's junctions and 51.8 uA through T2's. Source: `signoff sim signoff/kowhai.toml supply_off --corner C` at tt, slow and fast, extracted core with the schematic network.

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
| -3 dB frequency * | narrow low | 3.829 | 4.750 | 5.979 | 3.611 | 6.340 | 3.75 to 6.25 | MHz | extracted core |
| Gain at 1 MHz | 0.3 Vpp, two-tone transient from power-up | 0.007 | 0.013 | 0.013 | 0.003 | 0.012 | -0.5 to 0.5 | dB | extracted core |
| Rejection of 20 MHz | against 1 MHz, same transient | 22.0 | 25.7 | 29.2 | 20.7 | 30.4 | at least 15 | dB | extracted core |
| THD | 1 MHz, 1.2 Vpp at vdd/2, vdd 1.7 V | -63.0 | -60.1 | -59.1 | -63.0 | -56.6 | at most -55 | dBc | extracted core |
| Output noise * | 10 kHz to 10 MHz, .noise | 146.4 | 162.8 | 191.2 | 156.0 | 194.2 | at most 120 (stretch) | uVrms | extracted core |
| Op-amp unity-gain frequency | follower into 3 pF, worst Vcm | 67.6 | 72.2 | 72.3 | 56.0 | 87.1 | at least 50 | MHz | extracted core |
| Op-amp phase margin | follower into 3 pF, worst Vcm | 65.1 | 66.3 | 66.3 | 60.3 | 68.2 | at least 55 | deg | extracted core |
| Loop unity-gain frequency in the channel * | network in place, worst Vcm | 56.5 | 60.2 | 60.2 | 46.9 | 71.0 | at least 50 (project row) | MHz | extracted core |
| Loop phase margin in the channel | network in place, worst Vcm | 68.6 | 69.7 | 69.7 | 65.8 | 71.3 | at least 55 (project row) | deg | extracted core |
| Settling to 0.1 % | follower step 0.35 to 1.35 V and back, 3 pF | 10.8 | 16.8 | 20.0 | 9.3 | 21.4 | at most 50 | ns | extracted core |
| Settling after the SAR samples | 3 pF precharged 1 V below vout, to 1 mV | 10.7 | 10.7 | 19.4 | 9.2 | 23.3 | at most 50 (project row) | ns | extracted core |
| Slew rate, rising | follower step, steepest slope over 1 ns | 246 | 273 | 273 | | | | V/us | extracted core (model_check) |
| Slew rate, falling | follower step, steepest slope over 1 ns | 418 | 507 | 507 | | | | V/us | extracted core (model_check) |
| Output low | follower, input at 0 V | 1.0 | 3.9 | 19.4 | | | | mV | extracted core (model_check) |
| Output high, below vdd | follower, input at vdd | 1.2 | 1.6 | 3.2 | | | | mV | extracted core (model_check) |
| Input offset, sigma | Vcm 0.2 V, 30 samples | | 2.71 | | 2.71 | 2.99 | at most 4 | mV | extracted core |
| Input offset, sigma | Vcm vdd/2, 30 samples | | 2.51 | | 2.49 | 2.67 | at most 4 | mV | extracted core |
| Input offset, sigma | Vcm vdd - 0.2 V, 30 samples | | 2.56 | | 2.55 | 2.77 | at most 4 | mV | extracted core |
| Input gm deviation * | Vcm 0.2 V to vdd - 0.2 V, from mid-range | 7.6 | 8.2 | 10.7 | 6.5 | 12.0 | at most 20 (10 stretch) | % | schematic, extracted wiring |
| Zener loop phase margin | vdd/2 and both edges of its range | 89.6 | 89.8 | 90.0 | 89.4 | 90.2 | at least 45 | deg | schematic, extracted wiring |
| Supply power | idle, input at vdd/2 | | 3.04 | | 2.55 | 3.69 | at most 3.6 at tt | mW | extracted core |
| Start-up | supply ramp over 1 us, to 10 mV of the input | 0.14 | 0.24 | 0.33 | 0.16 | 0.28 | at most 5 | us | extracted core |
| Start-up, bias 2 us after the supply | from the bias at 90 % | 0.35 | 0.44 | 0.67 | 0.33 | 0.55 | at most 5 (project row) | us | extracted core |

Narrow mode, narrow high (project rows, except the switch rows, which hold kowhai_rc alone):

| Parameter | Conditions | Min | Typ | Max | Crossings min | Crossings max | Limit | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| -3 dB frequency * | | 1.943 | 2.422 | 3.059 | 1.838 | 3.230 | 1.875 to 3.125 | MHz | extracted core |
| THD | 0.5 MHz, 1.2 Vpp at vdd/2, vdd 1.7 V | -69.6 | -66.6 | -65.5 | -69.6 | -62.9 | at most -55 | dBc | extracted core |
| Output noise * | 10 kHz to 10 MHz, .noise | 132.2 | 149.2 | 179.9 | 148.5 | 182.7 | at most 120 (stretch) | uVrms | extracted core |
| Loop unity-gain frequency in the channel * | network in place, worst Vcm | 60.7 | 63.6 | 63.6 | 49.5 | 75.6 | at least 50 | MHz | extracted core |
| Loop phase margin in the channel | network in place, worst Vcm | 66.3 | 67.4 | 67.4 | 62.8 | 69.3 | at least 55 | deg | extracted core |
| Mode change | input at vdd/2, 5 ns edge of narrow, to 1 mV of the final level, worse edge | 492 | 493 | 611 | 370 | 798 | at most 2000 | ns | extracted core |
| Start-up | supply ramp over 1 us with narrow ramping alongside, to 10 mV of the input | 0.20 | 0.27 | 0.48 | 0.22 | 0.39 | at most 5 | us | extracted core |
| S1 resistance | bank1 to out, out 0.25 to 1.45 V, largest | 41.2 | 52.7 | 87.4 | 37.9 | 87.4 | at most 100 | ohm | schematic network |
| S2 resistance * | bank2 to vss | 96.4 | 97.2 | 109.7 | 79.7 | 133.3 | at most 120 | ohm | schematic network |
| Capacitance slope on inp | normal mode, 0.25 to 1.45 V, mid held | 2.37 | 3.23 | 3.76 | 2.37 | 3.85 | at most 5 | fF/V | schematic network |

The going-narrow edge is the slower one. C2n, empty while idle, shares inp's charge when S2 closes, so vout dips by 429, 408 and 447 mV (tt, slow, fast) and recovers with the narrow filter's time constants. On the return edge T2 shorts the bank, and vout moves by 6.3, 4.8 and 7.3 mV and recovers within 117 to 172 ns. Both cutoffs share R1 and R2 and are centred together: the least margins to the windows are 2.09 % in the normal mode (slow, to 3.75 MHz) and 2.12 % in narrow mode (fast, to 3.125 MHz).

The offset sigma on 300 samples is at most 3.18 mV at any corner (`make mismatch`). THD holds -55 dBc on 26 of 30 mismatch samples at slow and misses on 4, worst -51.3 dBc. Supply power is held at tt only; the crossings' column shows its range at the crossings.

## Curves

![Frequency response](plots/frequency_response.png)

![Frequency response, narrow](plots/frequency_response_narrow.png)

Frequency response of the channel at tt, slow and fast with narrow low (upper) and high (lower): the transistors' .ac (lines, filter_ac, extracted core) and the model's 1 mV tones at a 0.5 ns clock (markers, model_check), from `make datasheet`.

Above about 30 MHz the transistors' response turns up again, because the op-amp's closed-loop output impedance rises with frequency and the input reaches vout through R1 and C1. The least gain is -34.2, -35.4 and -30.9 dB near 42, 37 and 42 MHz (tt, slow, fast) with narrow low and -38.2, -39.8 and -34.8 dB near 27, 23 and 27 MHz with narrow high, and -29.9, -30.1 and -26.8 dB (narrow low) at 100 MHz. The model carries that output impedance, fitted over 30 to 50 MHz, and follows the transistors within 0.1 dB up to 42 MHz with narrow low and within 0.2 dB with narrow high. Above 50 MHz it reads up to 1.3 dB (narrow low) and 1.4 dB (narrow high) less rejection than the transistors at 100 MHz, so there it errs on the side of the leakage.

![Step response](plots/step_response.png)

The op-amp as a follower into 3 pF, 0.35 V to 1.35 V and back, at tt (opamp_step, extracted core).

![THD spectrum](plots/thd_spectrum.png)

Harmonics of a 1 MHz 1.2 Vpp tone at 1.7 V and tt: the transistors' 7 us record over four periods (filter_thd, extracted core), and the model's 65,536-sample record at 10 MS/s (model_check).

![gm profile](plots/gm_profile.png)

Input transconductance against common mode at tt, slow and fast (input_gm, schematic input stage with its extracted wiring).

![Drawn core](plots/core_layout.png)

The drawn op-amp core, 127 by 212 um (`make layout-plot`).

## Model

model/kowhai_channel.sv is the channel's real-number model for Verilator (`verilator --binary --timing`, Verilator 5). Its ports are below. Each rising edge of clk advances the model by the parameter tstep, in at least 8 Runge-Kutta sub-steps, with vin interpolated linearly from the previous edge. The model raises the count from tstep so that every sub-step stays stable, and stops with $fatal if more than 100,000 would be needed.

| Port | Type | Description |
|---|---|---|
| clk | input logic | each rising edge advances the model by tstep |
| vin | input real | source voltage in V, behind the parameter rs |
| narrow | input logic | high selects the narrow cutoff; sampled at each rising edge of clk |
| vout | output real | output voltage in V |

The clock must run at least 20 times faster than the highest frequency in vin. Between edges vin is a straight line, so a slower clock loses the stop band's rejection (a 1 ns clock covers up to 50 MHz, 0.5 ns up to 100 MHz). A slower clock stays stable: at 10 ns the model's f3dB reads 0.65 % below its value at 1 ns (model bench, default set). To take samples at the SAR's rate, read vout at that rate and keep the model's clock fast. Set rs to the real source impedance. When narrow changes, the model moves charge between the banks as the switches do and does not restart. The module's defaults are the tt set with each table reduced to its middle entry, and the full set of a corner is the header that model_check writes (see the README, Model).

Parameter sets at the corners' own supplies, from model_check in the same `signoff run` (block runs on the extracted core and the schematic network). The network's elements are read in each mode from kowhai_rc's own block run in that mode. The tables run from 0.2 V to vdd - 0.2 V in 25 mV steps, and the first, middle and last entries are given.

| Parameter | Mode | tt | slow | fast | Unit |
|---|---|---|---|---|---|
| r1, r2 | both | 2804.4 | 3127.8 | 2488.3 | ohm |
| c1 | normal | 16.05 | 17.95 | 14.24 | pF |
| c2 | normal | 8.10 | 9.05 | 7.20 | pF |
| cmid | normal | 211 | 215 | 207 | fF |
| cout | normal | 78 | 83 | 73 | fF |
| c1 | narrow | 15.95 | 17.87 | 14.13 | pF |
| c2 | narrow | 8.36 | 9.42 | 7.40 | pF |
| cmid | narrow | 22 | 23 | 22 | fF |
| cout | narrow | 861 | 726 | 886 | fF |
| c1n | narrow | 16.16 | 18.04 | 14.36 | pF |
| rs1 | narrow | 47.1 | 78.7 | 37.4 | ohm |
| c2n | narrow | 7.70 | 8.54 | 6.86 | pF |
| rs2 | narrow | 101.4 | 101.2 | 114.0 | ohm |
| zout at 1 MHz | both | 0.51 | 0.50 | 2.08 | ohm |
| zout_num1 | both | 1.572e11 | 1.512e11 | 1.808e11 | ohm/s |
| zout_num0 | both | 4.488e17 | 3.911e17 | 1.535e18 | ohm/s^2 |
| zout_den1 | both | 1.045e9 | 9.760e8 | 9.882e8 | 1/s |
| zout_den0 | both | 8.769e17 | 7.898e17 | 7.370e17 | 1/s^2 |
| slew_rise | both | 272.6 | 246.4 | 266.6 | V/us |
| slew_fall | both | 507.5 | 417.7 | 496.3 | V/us |
| vout_min | both | 0.0039 | 0.0010 | 0.0194 | V |
| vout_max | both | 1.7984 | 1.6988 | 1.8968 | V |
| Table points | both | 0.2, 0.9, 1.6 | 0.2, 0.85, 1.5 | 0.2, 0.95, 1.7 | V |
| wu / 2 pi | both | 80.4, 74.2, 69.8 | 79.3, 69.0, 71.7 | 62.1, 74.8, 60.6 | MHz |
| wp2 / 2 pi | both | 278, 208, 145 | 238, 178, 135 | 258, 185, 136 | MHz |
| cin | both | 84.7, 59.9, 124.8 | 76.9, 65.9, 127.1 | 104.6, 58.8, 132.2 | fF |
| vos | both | -0.52, -0.40, -0.31 | -0.58, -0.44, -0.28 | -0.51, -0.84, -1.06 | mV |
| lag_rise, largest | both | 0.37 at 0.625 V | 0.55 at 0.7 V | 0.26 at 0.55 V | ns |
| lag_fall, largest | both | 0.37 at 1.225 V | 0.53 at 0.975 V | 0.20 at 1.525 V | ns |

The 1.7 V sets, which the THD and long records use, differ from these by a few percent in wu and wp2 (at tt 79.4, 72.9 and 68.8 MHz and 257, 196 and 140 MHz). At slow the two sets are one. In narrow mode the bank2 node's own capacitance sits between C2n and S2, and the two-element branch takes it into the split of c2 and c2n, which is why they differ although both are one unit. The port admittances hold within 0.02 %.

| Model against transistors | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|
| Model f3dB | 4.7460 | 3.8263 | 5.9734 | | MHz |
| Transistor f3dB | 4.7496 | 3.8285 | 5.9794 | | MHz |
| f3dB error (model_f3db) | 0.077 | 0.058 | 0.102 | at most 3 | % |
| Model f3dB, narrow | 2.4216 | 1.9431 | 3.0579 | | MHz |
| Transistor f3dB, narrow | 2.4215 | 1.9430 | 3.0587 | | MHz |
| f3dB error, narrow (model_f3db_narrow) | 0.003 | 0.002 | 0.026 | at most 3 (project row) | % |
| Stop band 10 to 50 MHz, largest gain error (model_stop_band) | 0.096 | 0.142 | 0.092 | at most 1.5 (project row) | dB |
| Stop band 10 to 50 MHz, narrow, largest gain error | 0.204 | 0.221 | 0.222 | printed | dB |
| Port admittance error (model_rc) | 0.020 | 0.023 | 0.017 | at most 0.2 (project row) | % |
| Port admittance error, narrow (model_rc_narrow) | 0.019 | 0.021 | 0.018 | at most 0.2 (project row) | % |
| Model THD, 7 us record at 1.7 V | -60.68 | -59.37 | -63.42 | | dBc |
| Transistor THD, same record and window | -60.13 | -59.12 | -62.99 | | dBc |
| THD error (model_thd) | 0.55 | 0.25 | 0.43 | at most 3 (project row) | dB |
| Largest harmonic error, 2 to 9, transistors above -80 dBc (model_harmonics) | 1.88 (H6) | 0.73 (H6) | 2.65 (H4) | at most 3 (project row) | dB |
| SFDR, long record (model_sfdr) | 65.7 | 63.2 | 67.4 | reported only | dBc |
| THD, long record | -60.68 | -59.37 | -63.42 | | dBc |
| Recovery from 2 us at vdd, to 1 mV | 354 | 434 | 286 | | ns |

The harmonics one by one are in the README (Model). The model's mode change follows the switches' charge sharing by its equations; it is checked against known answers in the model bench, not against the transistors' mode_change bench.

SFDR and the long record's THD are for nominal devices. Under mismatch the transistors' THD spreads by several dB at slow (see above), which the model's nominal tables do not carry.

## Open items

These items of signoff/pending are open, each with its best figure.

| Item | Figure | Why |
|---|---|---|
| f3db and f3db_narrow at the crossings | normal 3.668 MHz (slow_hot), 3.611 (fast_rchigh), 6.251 (fast_cold), 6.340 (slow_rclow) against 3.75 to 6.25; narrow 1.862, 1.838, 3.199 and 3.230 there against 1.875 to 3.125 | the untrimmed res_high_po and cap_mim_m3_1 spread R C over temperature wider than the windows, so no centring fits |
| channel_ugf at the crossings | 46.9 MHz (slow_hot), 48.2 (fast_rchigh), narrow 49.5 (slow_hot), against 50 | hot, the input gm falls on the fixed 10 uA bias, and high passives load the output through C1 |
| S2 at the crossings | 133.3 ohm (slow_hot), 121.2 (fast_low), against 120 | the nfet_01v8 is hot at 1.7 V; a wider S2 costs the inp capacitance slope and the narrow margin |
| Normal-mode shift from the idle banks | -2.09 % at fast against the plan's 2 % | C1n's plates and S1's junctions load mid; both cutoffs still keep more than 2 % of margin |
| THD on mismatch samples | 4 of 30 samples at slow above -55 dBc, worst -51.3 dBc (before the narrow banks) | the untrimmed offset moves between the two pairs' across the zener edges |
| Output noise (stretch) | 146 to 191 uVrms, narrow 132 to 180, against 120 | the summing circuit's folding sources referred through a gm of 0.5 to 0.6 mS |
| gm flatness (stretch) | 10.7 % at slow against 10 % | the zener reference was set for THD at 1.7 V |
| Drawn network | not drawn | kowhai_rc runs as its schematic; its MIM extraction and the fault's layout half come with the drawing |
