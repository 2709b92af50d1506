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
settling from the switches' release at that frame's hold edge.

## Full-scale trim

The converter's step follows the MIM capacitance, while its unit current follows IREF, so
the untrimmed full scale moves with the capacitor corner. FS_TRIM scales the ramp's bias
current, and with it every unit sink of the ramp and the step, to (14 + code)/16 of
nominal. Code 2 is nominal. The ratio of step to ramp, and so mid-scale, does not change
with the code.

The trim is set once per part. The code is the one that brings the code amplitude of a
1 kHz sine as close to 117/128 of ideal as it can without exceeding it, which leaves room
inside ±5 mV for the 10 LSB of untrimmed offset that the offset limits allow. The full
scale at that code is 5 mV × 117 / (128 × ratio). The trim bench finds the code at each
corner by simulation. Every other figure in this datasheet is taken at code 2.

## Performance

The figures below come from `signoff run signoff/dawrel.toml` and `signoff run
signoff/lna.toml`, run whole by CI (.ci/run) on a clean clone of this revision. Every
bench that holds the LNA simulates the capacitance extraction of the drawn core, and the
other blocks are simulated from their schematics with estimated wire loads. The loop rows
stay on the schematic, because they break loops that exist only there. The last column
says which LNA each row simulates. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C), ff_hot (ff, 1.98 V, 70 C), sf_cold (sf,
1.62 V, 0 C) and fs_hot (fs, 1.98 V, 70 C), with the passives high at the cold corners and
low at the hot ones. The LNA rows also run at both supply ends and at 0 and 70 C within
each corner, and cmrr and offset run 30 fixed-seed mismatch samples at every corner. Power
and the code amplitude are judged at tt only, and the two stretch goals are missed. Noise
is the .noise estimate. Every row is taken with the full-scale trim at code 2, except
full_scale, which the trim bench takes at the code that its search picks. What is not met
or not built is listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot | Bench | LNA |
|---|---|---|---|---|---|---|---|---|
| LFP gain at 1 kHz (lfp_gain), range over the ends | 39 to 41 dB | 39.80 to 39.89 dB | 39.81 to 39.90 dB | 39.80 to 39.88 dB | 39.81 to 39.89 dB | 39.81 to 39.89 dB | lfp |
| LFP high-pass corner (lfp_highpass), range over the ends | at most 10 Hz | 2.78 to 4.44 Hz | 2.32 to 3.87 Hz | 3.33 to 5.15 Hz | 0.91 to 2.66 Hz | 5.33 to 6.33 Hz | lfp |
| LFP high-pass corner, stretch goal (lfp_highpass_stretch) | at most 1 Hz | 4.44 Hz, missed | 3.87 Hz, missed | 5.15 Hz, missed | 2.66 Hz, missed | 6.33 Hz, missed | lfp |
| AP high-pass corner (ap_highpass), range over the ends | 150 to 600 Hz | 313 to 350 Hz | 273 to 306 Hz | 364 to 403 Hz | 263 to 292 Hz | 379 to 424 Hz | ap |
| AP low-pass corner (ap_lowpass), worst end | at least 5 kHz | 9.4 kHz | 8.5 kHz | 10.3 kHz | 8.4 kHz | 10.4 kHz | ap |
| AP input noise, 300 Hz to 5 kHz, .noise estimate (ap_noise), worst end | at most 6 uVrms | 5.00 uVrms | 4.92 uVrms | 5.07 uVrms | 4.89 uVrms | 5.11 uVrms | ap |
| AP input noise, stretch goal (ap_noise_stretch) | at most 4 uVrms | 5.00 uVrms, missed | 4.92 uVrms, missed | 5.07 uVrms, missed | 4.89 uVrms, missed | 5.11 uVrms, missed | ap |
| CMRR at 1 kHz, worst of 30 samples (cmrr) | at least 50 dB | 63.3 dB | 62.3 dB | 62.6 dB | 68.7 dB | 61.9 dB | cmrr |
| Differential phase margin, worst state (dm_stability) | at least 60 deg | 91.2 deg | 80.2 deg | 91.1 deg | 91.2 deg | 91.1 deg | loop |
| Common-mode phase margin, worst state (cm_stability) | at least 60 deg | 71.0 deg | 77.9 deg | 68.2 deg | 74.2 deg | 65.6 deg | loop |
| Start-up (startup) | at most 100 us | 33.6 us | 66.4 us | 52.2 us | 52.6 us | 73.9 us | startup |
| Band change, LFP to AP (mode_change_to_ap) | at most 100 us | 6.3 us | 6.9 us | 6.2 us | 7.5 us | 10.4 us | startup |
| Band change, AP to LFP (mode_change_to_lfp) | at most 100 us | 1.4 us | 0.7 us | 5.0 us | 0.1 us | 58.0 us | startup |
| AP gain change at full scale (ap_swing_gain) | at most 1 dB | 0.06 dB | 0.01 dB | 0.11 dB | 0.04 dB | 0.12 dB | swing |
| AP distortion at full scale (ap_swing_distortion) | at most 4% | 0.95% | 0.83% | 0.97% | 0.73% | 1.02% | swing |
| Offset, mean of 30 samples (offset_mean) | −4 to 4 LSB | −0.10 LSB | 0.54 LSB | −0.62 LSB | 0.50 LSB | −0.93 LSB | offset |
| Offset, sigma of 30 samples (offset_sigma) | at most 2 LSB | 0.79 LSB | 0.85 LSB | 0.79 LSB | 0.86 LSB | 1.07 LSB | offset |
| Power, larger of the two bands (power) | at most 45 uW at tt | 35.3 uW | 29.1 uW, not judged | 43.2 uW, not judged | 32.1 uW, not judged | 44.1 uW, not judged | channel |
| Code amplitude over ideal, code 2 (function_typical) | 0.9 to 1.1 at tt | 0.983 | 1.117, not judged | 0.865, not judged | 1.110, not judged | 0.871, not judged | channel |
| Residual of the sine fit (function) | at most 2 LSB | 0.40 LSB | 0.43 LSB | 0.23 LSB | 0.41 LSB | 0.33 LSB | channel |
| Full scale at the trim code (full_scale) | at least 5.0 mV | 5.22 mV, code 4 | 5.11 mV, code 6 | 5.29 mV, code 2 | 5.12 mV, code 6 | 5.25 mV, code 2 | trim |

