# kowhai-drive datasheet

kowhai-drive is the anti-alias filter and SAR driver of one baseband channel of a low-power sub-GHz IoT receiver, on SKY130. A unity-gain Sallen-Key low-pass (second-order Butterworth, 4.8 MHz at the typical corner) is built around a rail-to-rail op-amp whose output drives the 3 pF sampling capacitor of the SAR ADC directly. The op-amp's complementary lvt input pairs keep a constant transconductance through an electronic zener, so the loop gain and the compensation hold across the input range, and the output settles a 1 V step on the 3 pF load to 0.1 % in 11 to 20 ns. The channel has no logic and no enable.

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

## Sources of the figures

Unless a row says otherwise, a figure comes from one `signoff run signoff/kowhai.toml` on this revision, made by `make test` on a clean clone, with kowhai_core simulated from its Magic extraction (capacitance only) and the bias block and the network as schematics. That is "extracted core" below. "Schematic" marks the benches that hold the blocks' own files (the input stage with its extracted wiring, the op-amp of opamp_bias), and "model" the real-number model. The crossings columns come from `make crossings` on commit 3682fd3, also on the extracted core, and the mismatch figures from `make mismatch` (see Crossings and mismatch in the README).

Corners are tt (1.8 V, 27 C), slow (ss, 1.7 V, 0 C, resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low). The crossings are slow_hot (ss, 1.7 V, 85 C, passives high), fast_cold (ff, 1.9 V, 0 C, low), fast_low (ff, 1.7 V, 85 C, low), slow_rclow (ss, 1.7 V, 0 C, low) and fast_rchigh (ff, 1.9 V, 85 C, high).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | supply | ground |
| ibias | input | bias current, 10 uA into the pin |
| vin | input | signal input, 0.2 V to vdd - 0.2 V |
| vout | output | filtered output, drives the SAR's sampling capacitor |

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
| -3 dB frequency * | | 3.866 | 4.805 | 6.059 | 3.645 | 6.429 | 3.75 to 6.25 | MHz | extracted core |
| Gain at 1 MHz | 0.3 Vpp, two-tone transient from power-up | 0.015 | 0.021 | 0.021 | 0.013 | 0.022 | -0.5 to 0.5 | dB | extracted core |
| Rejection of 20 MHz | against 1 MHz, same transient | 21.9 | 25.7 | 29.2 | 20.7 | 30.4 | at least 15 | dB | extracted core |
| THD | 1 MHz, 1.2 Vpp at vdd/2, vdd 1.7 V | -62.9 | -60.1 | -59.2 | -62.9 | -56.6 | at most -55 | dBc | extracted core |
| Output noise * | 10 kHz to 10 MHz, .noise | 147.2 | 163.8 | 192.7 | 157.2 | 195.7 | at most 120 (stretch) | uVrms | extracted core |
| Op-amp unity-gain frequency | follower into 3 pF, worst Vcm | 67.6 | 72.2 | 72.3 | 56.0 | 87.2 | at least 50 | MHz | extracted core |
| Op-amp phase margin | follower into 3 pF, worst Vcm | 65.1 | 66.3 | 66.3 | 60.2 | 68.1 | at least 55 | deg | extracted core |
| Loop unity-gain frequency in the channel * | network in place, worst Vcm | 56.3 | 60.0 | 60.0 | 46.8 | 70.9 | at least 50 (project row) | MHz | extracted core |
| Loop phase margin in the channel | network in place, worst Vcm | 69.2 | 70.2 | 70.2 | 66.5 | 71.7 | at least 55 (project row) | deg | extracted core |
| Settling to 0.1 % | follower step 0.35 to 1.35 V and back, 3 pF | 10.8 | 16.8 | 20.0 | 9.0 | 21.5 | at most 50 | ns | extracted core |
| Settling after the SAR samples | 3 pF precharged 1 V below vout, to 1 mV | 10.8 | 10.8 | 20.4 | 9.5 | 23.8 | at most 50 (project row) | ns | extracted core |
| Slew rate, rising | follower step, steepest slope over 1 ns | 246 | 273 | 273 | | | | V/us | extracted core (model_check) |
| Slew rate, falling | follower step, steepest slope over 1 ns | 418 | 507 | 507 | | | | V/us | extracted core (model_check) |
| Output low | follower, input at 0 V | 1.0 | 3.9 | 19.4 | | | | mV | extracted core (model_check) |
| Output high, below vdd | follower, input at vdd | 1.2 | 1.6 | 3.2 | | | | mV | extracted core (model_check) |
| Input offset, sigma | Vcm 0.2 V, 30 samples | | 2.71 | | 3.16 | 3.43 | at most 4 | mV | extracted core |
| Input offset, sigma | Vcm vdd/2, 30 samples | | 2.51 | | 2.55 | 2.88 | at most 4 | mV | extracted core |
| Input offset, sigma | Vcm vdd - 0.2 V, 30 samples | | 2.56 | | 2.48 | 2.72 | at most 4 | mV | extracted core |
| Input gm deviation * | Vcm 0.2 V to vdd - 0.2 V, from mid-range | 7.6 | 8.2 | 10.7 | 6.5 | 12.0 | at most 20 (10 stretch) | % | schematic, extracted wiring |
| Zener loop phase margin | vdd/2 and both edges of its range | 89.6 | 89.8 | 90.0 | 89.0 | 89.9 | at least 45 | deg | schematic, extracted wiring |
| Supply power | idle, input at vdd/2 | | 3.04 | | 2.45 | 3.57 | at most 3.6 at tt | mW | extracted core |
| Start-up | supply ramp over 1 us, to 10 mV of the input | 0.14 | 0.25 | 0.33 | 0.16 | 0.27 | at most 5 | us | extracted core |
| Start-up, bias 2 us after the supply | from the bias at 90 % | 0.34 | 0.44 | 0.68 | 0.33 | 0.50 | at most 5 (project row) | us | extracted core |

The offset sigma on 300 samples is at most 3.18 mV at any corner (`make mismatch`). THD holds -55 dBc on 26 of 30 mismatch samples at slow and misses on 4, worst -51.3 dBc. Supply power is held at tt only; the crossings' column shows its range at the crossings.

## Curves

![Frequency response](plots/frequency_response.png)

Frequency response of the channel at tt, slow and fast: the transistors' .ac (lines, filter_ac) and the model's 1 mV tones (markers, model_check), from `make datasheet`.

The model follows the transistors within 0.4 dB up to 24 MHz. Above about 30 MHz the transistors' response turns up again, to a least gain of -34.1, -35.4 and -30.9 dB (tt, slow, fast) and -30.0, -30.2 and -26.8 dB at 100 MHz, because the op-amp's closed-loop output impedance rises with frequency and the input reaches vout through R1 and C1. The model's op-amp output has no impedance, so the model keeps falling and reads 4 to 7 dB too much rejection at 42 MHz (-38.8 against -34.1 dB at tt). Stop-band leakage above 30 MHz must be taken from the transistors.

![Step response](plots/step_response.png)

The op-amp as a follower into 3 pF, 0.35 V to 1.35 V and back, at tt (opamp_step, extracted core).

![THD spectrum](plots/thd_spectrum.png)

Harmonics of a 1 MHz 1.2 Vpp tone at 1.7 V and tt: the transistors' 7 us record over four periods (filter_thd, extracted core), and the model's 65,536-sample record at 10 MS/s (model_check).

![gm profile](plots/gm_profile.png)

Input transconductance against common mode at tt, slow and fast (input_gm, schematic input stage with its extracted wiring).

![Drawn core](plots/core_layout.png)

The drawn op-amp core, 127 by 212 um (`make layout-plot`).

## Model

model/kowhai_channel.sv is the channel's real-number model for Verilator (`verilator --binary --timing`, Verilator 5). Its ports are below. Each rising edge of clk advances the model by the parameter tstep, in 8 Runge-Kutta sub-steps, with vin interpolated linearly from the previous edge.

| Port | Type | Description |
|---|---|---|
| clk | input logic | each rising edge advances the model by tstep |
| vin | input real | source voltage in V, behind the parameter rs |
| vout | output real | output voltage in V |

The clock must run at least 20 times faster than the highest frequency in vin. Between edges vin is a straight line, so a slower clock loses the stop band's rejection (a 1 ns clock covers up to 50 MHz). To take samples at the SAR's rate, read vout at that rate and keep the model's clock fast. Set rs to the real source impedance. The module's defaults are the tt set with each table reduced to its middle entry, and the full set of a corner is the header that model_check writes (see the README, Model).

Parameter sets at the corners' own supplies, from model_check in the same `signoff run` (block runs on the extracted core and the schematic network). The tables run from 0.2 V to vdd - 0.2 V in 25 mV steps, and the first, middle and last entries are given.

| Parameter | tt | slow | fast | Unit |
|---|---|---|---|---|
| r1, r2 | 2827.4 | 3153.5 | 2508.8 | ohm |
| c1 | 16.04 | 17.92 | 14.24 | pF |
| c2 | 8.03 | 8.98 | 7.13 | pF |
| slew_rise | 272.6 | 246.4 | 266.6 | V/us |
| slew_fall | 507.5 | 417.7 | 496.3 | V/us |
| vout_min | 0.0039 | 0.0010 | 0.0194 | V |
| vout_max | 1.7984 | 1.6988 | 1.8968 | V |
| Table points | 0.2, 0.9, 1.6 | 0.2, 0.85, 1.5 | 0.2, 0.95, 1.7 | V |
| wu / 2 pi | 80.4, 74.2, 69.8 | 79.3, 69.0, 71.7 | 62.1, 74.8, 60.6 | MHz |
| wp2 / 2 pi | 278, 208, 145 | 238, 178, 135 | 258, 185, 136 | MHz |
| cin | 84.7, 59.9, 124.8 | 76.9, 65.9, 127.1 | 104.6, 58.8, 132.2 | fF |
| vos | -0.52, -0.40, -0.31 | -0.58, -0.44, -0.28 | -0.51, -0.84, -1.06 | mV |

The 1.7 V sets, which the THD and long records use, differ from these by a few percent in wu and wp2 (at tt 79.4, 72.9 and 68.8 MHz and 257, 196 and 140 MHz). At slow the two sets are one.

| Model against transistors | tt | slow | fast | Limit | Unit |
|---|---|---|---|---|---|
| Model f3dB | 4.8106 | 3.8699 | 6.0747 | | MHz |
| Transistor f3dB | 4.8045 | 3.8664 | 6.0592 | | MHz |
| f3dB error (model_f3db) | 0.126 | 0.092 | 0.256 | at most 3 | % |
| Model THD, 7 us record at 1.7 V | -61.46 | -60.23 | -62.58 | | dBc |
| Transistor THD, same record and window | -60.12 | -59.18 | -62.89 | | dBc |
| THD error (model_thd) | 1.34 | 1.05 | 0.30 | at most 3 (project row) | dB |
| SFDR, long record (model_sfdr) | 65.7 | 63.1 | 65.1 | reported only | dBc |
| THD, long record | -61.46 | -60.23 | -62.58 | | dBc |
| Recovery from 2 us at vdd, to 1 mV | 355 | 435 | 285 | | ns |

SFDR and the long record's THD are for nominal devices. Under mismatch the transistors' THD spreads by several dB at slow (see above), which the model's nominal tables do not carry.

## Open items

These items of signoff/pending are open, each with its best figure.

| Item | Figure | Why |
|---|---|---|
| f3db at the crossings | 3.70 MHz (slow_hot), 3.64 (fast_rchigh), 6.34 (fast_cold), 6.43 (slow_rclow), against 3.75 to 6.25 | the untrimmed res_high_po and cap_mim_m3_1 spread R C over temperature wider than the window, so no centring fits |
| channel_ugf at the crossings | 46.8 MHz (slow_hot), 48.2 (fast_rchigh), against 50 | hot, the input gm falls on the fixed 10 uA bias, and high passives load the output through C1 |
| THD on mismatch samples | 4 of 30 samples at slow above -55 dBc, worst -51.3 dBc | the untrimmed offset moves between the two pairs' across the zener edges |
| Output noise (stretch) | 147 to 193 uVrms against 120 | the summing circuit's folding sources referred through a gm of 0.5 to 0.6 mS |
| gm flatness (stretch) | 10.7 % at slow against 10 % | the zener reference was set for THD at 1.7 V |
| Model's stop band above 30 MHz | -38.8 dB against the transistors' -34.1 dB at 42 MHz at tt | the model's op-amp has no output impedance (see Curves) |
