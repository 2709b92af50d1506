# Dawrel datasheet

Dawrel is one recording channel: a capacitive-feedback LNA with a gain of 100, a
track-and-hold and a single-slope converter, run by a synchronous controller. It gives an
8-bit code every 50 us from a 6.4 MHz clock. The analog top is `afe` in spice/afe.spice, and
the controller is `controller` in rtl/controller.sv.

## Ports of the analog top

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | Electrodes, AC-coupled by the 20 pF input capacitors |
| IREF | input | 1.00 uA sunk from a reference tied to VDD |
| MODE | input | 1 for the AP band, 0 for the LFP band |
| FS_TRIM0 to FS_TRIM2 | input | Static full-scale trim, FS_TRIM0 the LSB, code 2 nominal |
| SETTLE | input | High: each OTA input is closed onto its output |
| TRK | input | High: the hold capacitors track the LNA outputs |
| RST | input | High: the ramp and step nodes are held at VDD |
| STEP | input | High: four unit sinks discharge the step node |
| RAMP | input | High: one unit sink discharges the ramp node |
| COMP | output | High while the held positive side is above the negative side |

Control inputs are full-swing CMOS levels, buffered inside the IP.

## Ports of the controller

| Port | Direction | Description |
|---|---|---|
| clk | input | 6.4 MHz |
| rst_n | input | Asynchronous reset, active low, released synchronously |
| mode | input | Band, synchronised by two flip-flops |
| comp | input | Comparator output, synchronised by two flip-flops |
| trk, rst, step, ramp, settle | output | Control lines of the analog top |
| data[7:0] | output | Code of the frame before |
| valid | output | One clock high at clock 2 of a frame when data is new |

## Frame

| Clocks of a frame | TRK | RST | STEP | RAMP | Action |
|---|---|---|---|---|---|
| 0 to 27 | 1 | 1 | 0 | 0 | Track, step and ramp nodes at VDD |
| 28 to 29 | 0 | 1 | 0 | 0 | Hold edge at clock 28 |
| 30 to 61 | 0 | 0 | 1 | 0 | Step node falls by 128 unit steps |
| 62 to 63 | 0 | 0 | 0 | 0 | Guard |
| 64 to 319 | 0 | 0 | 0 | 1 | Ramp falls until the comparator trips |
| 0 to 2 of the next frame | 1 | 1 | 0 | 0 | Late trips seen, DATA and VALID at clock 2 |

The code is n when COMP falls during ramp clock n, 0 when COMP is low as the ramp starts
and 255 when it never falls. SETTLE is high during reset and for one frame after it, and
again for one whole frame after any change of MODE. No code is given for a frame in which
SETTLE was high, nor for the frame that starts as SETTLE falls, because the LNA is still
settling from the switches' release at that frame's hold edge. The release also keeps the
electrode signal of that instant on C1. With a signal present, the codes that follow carry
it, times the gain, as an offset that decays with the band's high-pass time constant. In
LFP this lasts far longer than a frame, and a large signal can clip.

## Full-scale trim

The converter's step follows the MIM capacitance, while its unit current follows IREF, so
the untrimmed full scale moves with the capacitor corner. FS_TRIM scales the ramp's bias
current, and with it every unit sink of the ramp and the step, to (14 + code)/16 of
nominal. Code 2 is nominal. The ratio of step to ramp, and so mid-scale, does not change
with the code.

The trim is set once per part. The code is the lowest one whose code amplitude of a 1 kHz
sine, in the band where it is larger, is at most 117/128 of ideal, which leaves room inside
±5 mV for the 10 LSB of untrimmed offset that the offset limits allow. The full scale of
each band at that code is 5 mV × 117 / (128 × ratio), with the ratio the fitted peak
amplitude of that band's codes over 102.4. The trim bench finds the code at each corner by
simulation, converting the sine in both bands. Every other figure in this datasheet is
taken at code 2.

| | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Code amplitude at code 2, LFP and AP | 0.997, 1.095 | 1.132, 1.237 | 0.875, 0.967 | 1.128, 1.229 | 0.884, 0.969 |
| Trim code | 6 | 7 | 3 | 7 | 3 |
| Full scale at the trim code, LFP and AP | 5.71, 5.20 mV | 5.28, 4.84 mV | 5.53, 5.02 mV | 5.30, 4.85 mV | 5.48, 5.01 mV |

The AP band stands about 0.8 dB above the LFP band at 1 kHz, so it sets the code at every
corner, and at ss_cold and sf_cold the 3-bit trim runs out of codes before the AP full
scale reaches 5.0 mV. At the higher codes the comparator's crossing falls below ground near
the top codes (−0.10 V at tt carried to count 255, −0.13 V at sf_cold), outside its
budgeted range, while the codes still follow the sine. Both stand on signoff/pending.

## Performance

The figures below come from `signoff run signoff/dawrel.toml` and `signoff run
signoff/lna.toml`, run whole by CI (.ci/run) on a clean clone of this revision. The last
column says what each figure comes from:

- extracted: transistors, with the capacitance extraction of the drawn LNA core and the
  other blocks from their schematics with estimated wire loads;
- schematic: transistors, all from the schematics (the loop rows break loops that exist
  only in the schematic's lna_loops);
- model: the real-number model, with parameters from block runs at the same corner;
- RTL: the controller in Icarus, around the model or alone;
- routed: the controller after the stock OpenROAD flow, with the flow's parasitics.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ff_hot (ff, 1.98 V, 70 C),
sf_cold (sf, 1.62 V, 0 C) and fs_hot (fs, 1.98 V, 70 C), with the passives high at the
cold corners and low at the hot ones. The LNA rows also run at both supply ends and at 0
and 70 C within each corner, and cmrr and offset run 30 fixed-seed mismatch samples at
every corner. Power and the code amplitude are judged at tt only, and the logic rows run
once, because no analog corner bears on them. The two stretch goals on the LNA are
missed. Noise is the .noise estimate. Every row is taken with the full-scale trim at code
2, except full_scale_lfp and full_scale_ap, which the trim bench takes at the code that its
search picks. The AP band stands 0.75 to 0.82 dB above the LFP band at 1 kHz, so the search
picks on AP, and at ss_cold and sf_cold even the top code leaves the AP full scale under
5.0 mV. That row is the one item on signoff/pending that fails, and the channel's
configuration ends SIGNOFF OPEN. signoff/pending lists everything that is not met or not
built.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Bench | From |
|---|---|---|---|---|---|---|---|---|
| LFP gain at 1 kHz (lfp_gain), range over the ends | 39 to 41 dB | 39.87 to 39.97 dB | 39.86 to 39.97 dB | 39.88 to 39.97 dB | 39.87 to 39.96 dB | 39.89 to 39.97 dB | lfp | extracted |
| LFP high-pass corner (lfp_highpass), range over the ends | at most 10 Hz | 2.68 to 4.34 Hz | 2.25 to 3.87 Hz | 3.18 to 4.97 Hz | 0.88 to 2.58 Hz | 5.10 to 6.26 Hz | lfp | extracted |
| LFP high-pass corner, stretch goal (lfp_highpass_stretch) | at most 1 Hz | 4.34 Hz, missed | 3.87 Hz, missed | 4.97 Hz, missed | 2.58 Hz, missed | 6.26 Hz, missed | lfp | extracted |
| AP high-pass corner (ap_highpass), range over the ends | 150 to 600 Hz | 303 to 338 Hz | 266 to 299 Hz | 348 to 386 Hz | 254 to 282 Hz | 364 to 407 Hz | ap | extracted |
| AP low-pass corner (ap_lowpass), worst end | at least 5 kHz | 8.5 kHz | 7.8 kHz | 9.2 kHz | 7.7 kHz | 9.3 kHz | ap | extracted |
| AP input noise, 300 Hz to 5 kHz, .noise estimate (ap_noise), worst end | at most 6 uVrms | 4.97 uVrms | 4.90 uVrms | 5.04 uVrms | 4.87 uVrms | 5.08 uVrms | ap | extracted |
| AP input noise, stretch goal (ap_noise_stretch) | at most 4 uVrms | 4.97 uVrms, missed | 4.90 uVrms, missed | 5.04 uVrms, missed | 4.87 uVrms, missed | 5.08 uVrms, missed | ap | extracted |
| CMRR at 1 kHz, worst of 30 samples (cmrr) | at least 50 dB | 66.5 dB | 64.2 dB | 65.3 dB | 66.1 dB | 64.0 dB | cmrr | extracted |
| Differential phase margin, worst state (dm_stability) | at least 60 deg | 91.2 deg | 80.3 deg | 91.2 deg | 91.2 deg | 91.1 deg | loop | schematic |
| Common-mode phase margin, worst state (cm_stability) | at least 60 deg | 71.0 deg | 77.9 deg | 68.2 deg | 74.2 deg | 65.7 deg | loop | schematic |
| Start-up, bias currents within 5 %, VTUNE within 10 mV, LNA input and output common mode within 20 mV (startup) | at most 100 us | 29.8 us | 77.1 us | 57.6 us | 62.1 us | 65.0 us | startup | extracted |
| Band change, LFP to AP, VTUNE and unit gates within 10 mV, zero input (mode_change_to_ap) | at most 100 us | 7.0 us | 7.2 us | 7.8 us | 8.5 us | 23.6 us | startup | extracted |
| Band change, AP to LFP, VTUNE and unit gates within 10 mV, zero input (mode_change_to_lfp) | at most 100 us | 3.4 us | 1.5 us | 11.9 us | 0.2 us | 94.8 us | startup | extracted |
| AP gain change at full scale (ap_swing_gain) | at most 1 dB | 0.02 dB | 0.03 dB | 0.08 dB | 0.08 dB | 0.08 dB | swing | extracted |
| AP distortion at full scale (ap_swing_distortion) | at most 4% | 0.89% | 0.75% | 0.91% | 0.64% | 1.15% | swing | extracted |
| Offset, mean of 30 samples (offset_mean) | −4 to 4 LSB | −0.30 LSB | 0.32 LSB | −0.84 LSB | 0.32 LSB | −1.19 LSB | offset | extracted |
| Offset, sigma of 30 samples (offset_sigma) | at most 2 LSB | 0.75 LSB | 0.72 LSB | 0.74 LSB | 0.70 LSB | 0.91 LSB | offset | extracted |
| Power, larger of the two bands (power) | at most 45 uW at tt | 34.7 uW | 28.5 uW, not judged | 42.8 uW, not judged | 31.7 uW, not judged | 43.4 uW, not judged | channel | extracted |
| Code amplitude over ideal, code 2 (function_typical) | 0.9 to 1.1 at tt | 0.992 | 1.124, not judged | 0.871, not judged | 1.120, not judged | 0.880, not judged | channel | extracted |
| Residual of the sine fit (function) | at most 2 LSB | 0.37 LSB | 0.49 LSB | 0.29 LSB | 0.44 LSB | 0.33 LSB | channel | extracted |
| Step overshoot, LFP, worse of TRK high and low (lna_step_overshoot) | at most 8.8% | 0.000% | 0.002% | 0.000% | 0.002% | 0.000% | lna_step | extracted |
| Step settling to 1% (lna_step_settling) | at most 74 us | 57.6 us | 67.7 us | 55.5 us | 69.0 us | 55.3 us | lna_step | extracted |
| Step overshoot with SETTLE high (lna_settle_step_overshoot) | at most 8.8% | 0.001% | 0.251% | 0.060% | 0.001% | 0.043% | lna_step | extracted |
| Step settling with SETTLE high (lna_settle_step_settling) | at most 3.1 us | 2.49 us | 2.04 us | 2.41 us | 2.91 us | 2.33 us | lna_step | extracted |
| Full scale in LFP at the trim code (full_scale_lfp) | at least 5.0 mV | 5.71 mV, code 6 | 5.28 mV, code 7 | 5.53 mV, code 3 | 5.30 mV, code 7 | 5.48 mV, code 3 | trim | extracted |
| Full scale in AP at the trim code (full_scale_ap) | at least 5.0 mV | 5.20 mV, code 6 | 4.84 mV, code 7, missed, pending | 5.02 mV, code 3 | 4.85 mV, code 7, missed, pending | 5.01 mV, code 3 | trim | extracted |
| LFP gain at 1 kHz from the model (model_gain) | 39 to 41 dB | 39.95 dB | 39.92 dB | 39.95 dB | 39.92 dB | 39.96 dB | model | model |
| Model against transistors, code amplitude of a 4 mV, 1 kHz sine in LFP at code 2 (model_agreement) | at most 0.5 dB | 0.051 dB | 0.063 dB | 0.077 dB | 0.036 dB | 0.037 dB | model | model and extracted |
| SNDR of a 1 kHz sine in AP mode, with the LNA's distortion, stretch (model_sndr) | none | 41.8 dB | 44.0 dB | 40.6 dB | 44.5 dB | 40.5 dB | model | model |
| Failures of the logic bench around the model, comparator delay none and two clocks (logic_bench) | 0 | 0 of 1,095,302 checks | | | | | logic | RTL |
| Unknown outputs after reset, RTL and gate netlist (logic_reset) | 0 | 0 | | | | | reset | RTL |
| Routing and DRC violations (flow_violations) | 0 | 0 | | | | | flow | routed |
| Worst slack, slow corner, 5% derate (flow_slack_slow) | at least 0 ns | 0.157 ns | | | | | flow | routed |
| Worst slack, fast corner, 5% derate (flow_slack_fast) | at least 0 ns | 0.112 ns | | | | | flow | routed |
| Logic power at 6.4 MHz, stretch (logic_power) | none | 21.2 uW | | | | | flow | routed |

## Power

Analog and logic power are given apart. The analog figure is the average supply current of
the whole channel over whole frames in the channel bench, times VDD, including IREF. The
logic figure is the controller's, from the routed layout.

| Supply | Figure at tt | From |
|---|---|---|
| Analog, LFP band | 34.6 uW | extracted, channel bench |
| Analog, AP band | 34.7 uW | extracted, channel bench |
| Logic, controller at 6.4 MHz | 21.2 uW | routed, typical Liberty (25 C, 1.80 V) |

The logic figure is OpenROAD's report_power with an input activity of 0.1 and a duty of
0.5 on every input, not an activity recorded from a simulation. The analog limit (45 uW)
applies to the analog figure alone.

## Channel model

model/channel_model.sv is a real-number SystemVerilog model of the channel around the
controller of rtl/controller.sv, which it instantiates. The LNA is a first-order high-pass
and a first-order low-pass around a mid-band gain, stepped at every clock edge, with a
white input noise from a seeded generator. In AP its output passes a memoryless
polynomial, v + k2·v² + k3·v³ + k5·v⁵, that carries the LNA's measured distortion. The
track-and-hold keeps the LNA output times its gain plus a pedestal at the hold edge. The
top-plate difference then rises during STEP and falls during RAMP at the measured slopes,
and COMP falls after the comparator's delay once that difference crosses the
comparator's offset.

The model bench (benches/model.py) sets its seventeen parameters at each corner from block
runs at that corner: the LNA with its bias and the track-and-hold as load (.ac and .noise
in both bands, and a full-scale 1 kHz transient in AP for the polynomial, extracted core),
and the converter (bias, track-and-hold, ramp and comparator, schematic) over two frames
and a DC sweep. It also runs the transistor channel at trim code 2 with a 4 mV, 1 kHz sine
in LFP, and the model converts the same stimulus with its noise off. gain_error_db is the
difference of the two fitted code amplitudes, in dB. The model then gives gain_1k_db (its
LNA output at 1 kHz in LFP) and sndr_db (256 codes of a sine near 1 kHz at 0.9 of full
scale in AP, with noise and distortion, fitted by measure/sndr.py).

| Parameter | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| LFP gain, high-pass, low-pass | 99.73, 2.83 Hz, 12.6 kHz | 99.48, 1.96 Hz, 10.6 kHz | 99.72, 4.19 Hz, 13.0 kHz | 99.58, 0.77 Hz, 10.4 kHz | 99.85, 5.28 Hz, 13.0 kHz |
| AP gain, high-pass, low-pass | 113.8, 340 Hz, 9.15 kHz | 112.2, 291 Hz, 8.06 kHz | 115.9, 395 Hz, 9.05 kHz | 112.3, 275 Hz, 7.88 kHz | 116.5, 423 Hz, 8.98 kHz |
| Input noise density | 70.9 nV/√Hz | 66.9 nV/√Hz | 76.7 nV/√Hz | 65.7 nV/√Hz | 76.9 nV/√Hz |
| AP polynomial k3, k5 | −0.152 V⁻², 0.106 V⁻⁴ | −0.136 V⁻², 0.107 V⁻⁴ | −0.148 V⁻², 0.096 V⁻⁴ | −0.121 V⁻², 0.099 V⁻⁴ | −0.070 V⁻², −0.175 V⁻⁴ |
| Held gain | 1.012 | 1.007 | 1.023 | 1.007 | 1.024 |
| Step and ramp slopes | 0.1004, 0.02508 V/us | 0.0878, 0.02189 V/us | 0.1149, 0.02881 V/us | 0.0883, 0.02202 V/us | 0.1140, 0.02869 V/us |
| Comparator trip point and delay | 4.68 mV, 241 ns | 1.98 mV, 232 ns | 6.76 mV, 270 ns | 2.00 mV, 231 ns | 6.43 mV, 269 ns |
| Code amplitude, transistors and model | 102.10, 102.70 | 115.92, 116.77 | 89.63, 90.43 | 115.53, 116.00 | 90.53, 90.91 |

These come from the model bench in the CI sign-off run. The gains are the mid-band gains of
a first-order band fitted to each response, not its peak. The AP band's corners are close
enough that such a band loses about 0.3 dB at its centre, so its gain of 113.8 (41.1 dB at
tt) lies above the response's peak. k2 is under 0.001 V⁻¹ at every corner. The
comparator's trip point is its static offset without mismatch, which moves with the input
pair's skew. The transistors' codes lag the model's by 1.4 to 1.9 degrees, because each
hold capacitor pulls the LNA output as tracking starts and the LNA does not quite recover
by the hold edge, a memory that the model leaves out.

Records too long for CI run as make targets with the tt parameters:

| Record | Command | Result |
|---|---|---|
| 2048 codes of a 4.16 mV sine at 1005.9 Hz, AP mode, model | `make model-spectrum` | SNDR 42.0 dB, ENOB 6.69, third harmonic −44.9 dBFS |
| Code transfer over the whole range, LFP mode, model | `make model-transfer` | no missing code, DNL within ±0.21 LSB except code 1 (−0.59 LSB), INL within ±0.59 LSB |
| 128 codes of a 4.16 mV sine at 1015.6 Hz, AP mode, transistors beside the model with its noise off | `make channel-sndr` | transistors 41.40 dB, model 42.35 dB |

Code 1 is narrow because the comparator's delay, counted from its static trip, is 1.54
clocks, while counting starts two clocks into the ramp. The model's converter is linear,
so near the ends of the range its codes can differ from the transistors' by about half an
LSB, and the converter's own second and fifth harmonics, which the transistor record
shows, are not in the model (the design notes give the detail).

## Controller

The controller is checked three ways. The logic bench (tests/logic/channel_logic_tb.sv,
`make logic-bench`) runs it inside the model with nominal, noise-free parameters, once with
no comparator delay and once with two whole clocks, and checks the outputs three times a clock against the frame table, SETTLE after reset and
after each change of MODE, VALID, and every code from 0 to 255 against the code that the
model's input asks for, including an input beyond full scale with no trip. The reset test
(`make reset-bench`) fails on any unknown output after reset, on the RTL and on a generic
gate netlist. The flow bench (`make flow-bench`, scripts in flow/) takes rtl/controller.sv
through the stock OpenROAD flow for sky130hd at 6.4 MHz, with slow (ss, 100 C, 1.60 V)
and fast (ff, −40 C, 1.95 V) Liberty, and times the routed layout one corner at a time
with a 5% derate.

| Figure | Value | From |
|---|---|---|
| Flip-flops, instances (with fill and taps) | 42, 685 | routed |
| Die | 73.5 um square | routed |
| Worst setup slack, slow and fast | 30.7 ns, 31.1 ns | routed |
| Worst hold slack, slow and fast | 0.157 ns, 0.112 ns | routed |
| Longest register path at slow | 5.9 ns | routed |

The setup slack is set by the 31.25 ns bound on the asynchronous inputs (rst_n, mode and
comp), each of which meets two flip-flops first. The kit has no 1.98 V fast view, so the
fast corner is at 1.95 V. The routed netlist is not simulated, and the controller has no
LVS of its own.

## LNA core layout

The cell lna is drawn by layout/lna.py and checked in its own configuration,
signoff/lna.toml: DRC with the kit's KLayout deck and Magic's full rules, LVS against
spice/lna.spice, and capacitance extraction all pass in the CI run. The core's gain is
taken on the extraction, with the bias block from its schematic as the bench's fixture.

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| Gain at 1 kHz in LFP, core and bias alone (lna_gain), range over the ends | 39 to 41 dB | 39.87 to 39.97 dB | 39.87 to 39.97 dB | 39.88 to 39.97 dB | 39.87 to 39.96 dB | 39.89 to 39.98 dB |
| Coupling GP to OUTN, extracted C elements, C2 excluded | none; about 0.043 dB per fF | 9.66 fF | 9.66 fF | 9.66 fF | 9.66 fF | 9.66 fF |
| Coupling GN to OUTP | none | 9.96 fF | 9.96 fF | 9.96 fF | 9.96 fF | 9.96 fF |
| Coupling GP to OUTP | none | 0.14 fF | 0.14 fF | 0.14 fF | 0.14 fF | 0.14 fF |
| Coupling GN to OUTN | none | 0.43 fF | 0.43 fF | 0.43 fF | 0.43 fF | 0.43 fF |

The core measures 83,369 um² (lna.area_um2, from LVS) and its extraction holds
4,622 fF of wiring capacitance (lna.wiring_fF), both from the CI sign-off run. Most of
both the wiring figure and the GP-to-OUTN and GN-to-OUTP couplings is Magic's extra
capacitance of about 10 fF between the plates of every MIM unit, which C1 and C2 carry in
the same proportion, so the gain is 0.03 to 0.07 dB above the schematic's. The cross
couplings (GP to OUTP, GN to OUTN) are the wiring alone. The design notes give the detail.

![LNA core layout](plots/lna_layout.png)

## Plots

The LNA's response and the channel's codes come from `make plots`, which runs lfp, ap and
channel at tt with the extracted LNA core. The spectrum comes from `make model-spectrum`.

![LNA response in both bands](plots/lna_response.png)

![Channel codes of a 4 mV sine at tt](plots/channel_codes.png)

![SNDR spectrum from the model](plots/model_spectrum.png)
