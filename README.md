# Dawrel

Dawrel is a neural recording channel IP for SKY130. It amplifies the difference between two
electrodes by 100 and converts it to 8-bit codes at 20 kS/s, with a full scale of ±5 mV at
the input. A mode pin selects the action-potential band (AP, high-pass corner near 300 Hz)
or the local-field-potential band (LFP, corner near 2 Hz). The LNA's feedback resistors are
PMOS pseudo-resistors whose gates follow their own terminals and are tuned by a replica
bias, so each band's corner holds from 0 to 70 C and across process.

```
            electrode model                LNA core                       track-and-hold          comparator
 source ──── 10k ── 100nF∥100M ── INP ── C1 ──┬── OTA + CMFB ── OUTP ─── TG ─┬─ HOLDP ──┬── +
 source ──── 10k ── 100nF∥100M ── INN ── C1 ──┤   C2 ∥ Rpseudo ── OUTN ─── TG ─┼─ HOLDN ──┼── − ──▶ COMP
                                              │                               │          │
 IREF, MODE ──▶ replica bias ── VTUNE, VCM, bias currents   SETTLE ──▶ LNA     Ch─R ramp  Ch─S step
                                                                                   ▲
 CLK, RST_N ──▶ controller (SV) ── TRK RST STEP RAMP SETTLE ───────────────────────┘      DATA[7:0], VALID ◀── controller
```

## Results

The figures below come from `signoff sim signoff/dawrel.toml BENCH --corner CORNER`, run
for each bench at each corner on this revision. They are all from the schematic, with
estimated wire loads; no figure comes from an extracted layout, because no block is drawn
yet. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V,
70 C), and the LNA benches also run at both supply ends and at 0 and 70 C within each
process corner. Power and the code amplitude are judged at tt only, and the two stretch
goals are missed. Noise is the .noise estimate. The sign-off verdict itself is what
`signoff run signoff/dawrel.toml` prints in CI, and what is not met or not built is listed
in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| LFP gain at 1 kHz (lfp_gain), worst of the supply and temperature ends | 39 to 41 dB | 39.77 dB | 39.77 dB | 39.76 dB | lfp |
| LFP high-pass corner (lfp_highpass), worst end | at most 10 Hz | 3.28 Hz | 2.51 Hz | 4.23 Hz | lfp |
| LFP high-pass corner, stretch goal (lfp_highpass_stretch) | at most 1 Hz | 3.28 Hz, missed | 2.51 Hz, missed | 4.23 Hz, missed | lfp |
| AP high-pass corner (ap_highpass), range over the ends | 150 to 600 Hz | 318 to 385 Hz | 287 to 348 Hz | 358 to 432 Hz | ap |
| AP low-pass corner (ap_lowpass), worst end | at least 5 kHz | 11.9 kHz | 10.5 kHz | 13.5 kHz | ap |
| AP input noise, 300 Hz to 5 kHz (ap_noise), worst end | at most 6 uVrms | 5.05 uVrms | 4.97 uVrms | 5.12 uVrms | ap |
| AP input noise, stretch goal (ap_noise_stretch) | at most 4 uVrms | 5.05 uVrms, missed | 4.97 uVrms, missed | 5.12 uVrms, missed | ap |
| CMRR at 1 kHz, worst of 30 samples (cmrr) | at least 50 dB | 76.9 dB | 65.5 dB | 78.0 dB | cmrr |
| Differential phase margin, worst state (dm_stability) | at least 60 deg | 91.1 deg | 80.2 deg | 91.0 deg | loop |
| Common-mode phase margin, worst state (cm_stability) | at least 60 deg | 71.0 deg | 77.9 deg | 68.2 deg | loop |
| Start-up (startup) | at most 100 us | 33.6 us | 67.1 us | 52.2 us | startup |
| VTUNE after LFP to AP (mode_change_to_ap) | at most 100 us | 19.6 us | 27.4 us | 17.9 us | startup |
| VTUNE after AP to LFP (mode_change_to_lfp) | at most 100 us | 13.7 us | 10.0 us | 20.7 us | startup |
| AP gain change at full scale (ap_swing_gain) | at most 1 dB | 0.26 dB | 0.03 dB | 0.24 dB | swing |
| AP distortion at full scale (ap_swing_distortion) | at most 4% | 0.97% | 0.76% | 0.71% | swing |
| Offset, mean of 30 samples (offset_mean) | −4 to 4 LSB | −0.27 LSB | 0.05 LSB | −1.03 LSB | offset |
| Offset, sigma of 30 samples (offset_sigma) | at most 2 LSB | 1.03 LSB | 1.68 LSB | 1.07 LSB | offset |
| Power (power) | at most 45 uW at tt | 35.0 uW | 28.6 uW, not judged | 43.0 uW, not judged | channel |
| Code amplitude over ideal (function_typical) | 0.9 to 1.1 at tt | 1.000 | 1.136, not judged | 0.885, not judged | channel |
| Residual of the sine fit (function) | at most 2 LSB | 0.44 LSB | 0.59 LSB | 0.31 LSB | channel |

## Using it

On a fresh machine with the tools below:

```
make typical    # the whole channel at tt: a 1 kHz sine of 4 mV, its 21 codes and its figures
make test       # the controller's Icarus benches, the measurement tests and a co-simulation smoke test
```

`make blocks` runs each block's own bench at the five corners, `make crossings` runs the
block benches and the shortest channel benches once at the four crossings that the corners
leave out, and `make plots` redraws the plots below. CI runs `.ci/run`, which builds from source, runs `make test`, prints
signoff/pending and signs off every configuration in signoff/.

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, Python 3 with
numpy and pytest, the SKY130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

The plots come from `make plots`, which runs lfp, ap and channel at tt on the schematic.

![LNA response](doc/plots/lna_response.png)

![Channel codes](doc/plots/channel_codes.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: ota, cmfb, pseudores, lna, bias, track_hold, ramp, comparator, and afe, the analog top |
| rtl/ | The controller and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off rows, the trim bench, and the crossings configuration; benches/blocks holds the block benches |
| measure/ | The sine fit of the channel bench and the full-scale trim search |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and plots |
| tests/ | Logic benches, measurement tests, planted faults |
