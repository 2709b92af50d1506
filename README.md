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

The figures below come from `signoff run signoff/dawrel.toml` and `signoff run
signoff/lna.toml`, run whole by CI (.ci/run) on a clean clone of this revision. The LNA
core is drawn: every bench that holds it simulates its capacitance extraction, while the
bias, track-and-hold, ramp and comparator are simulated from their schematics with
estimated wire loads. The loop rows break the loops inside the schematic's lna_loops,
which the extraction does not contain, so they stay on the schematic, and the closed-loop
step rows show the drawn core's stability. The last column says which LNA each row
simulates. The corners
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

### The drawn LNA core

layout/lna.py draws the whole cell lna (OTA, CMFB, eight pseudo-resistor units, C1, C2,
the load capacitors and the SETTLE switches) with klayout.db, and `make gds` writes
build/gds/lna.gds. Its own configuration, signoff/lna.toml, passes DRC with the kit's
KLayout deck and Magic's full rules, LVS against spice/lna.spice, and capacitance
extraction, and judges the core's gain on the extraction with the bias block as the
bench's fixture. Resistance is not extracted and antennas are not checked.

| Figure | Limit | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
{{CORE}}

{{CORE_TEXT}}

![LNA core layout](doc/plots/lna_layout.png)

## Using it

On a fresh machine with the tools below:

```
make typical    # the whole channel at tt: a 1 kHz sine of 4 mV, its 21 codes and its figures
make test       # the controller's Icarus benches, the measurement tests and a co-simulation smoke test
```

`make gds` draws the LNA core, `make blocks` runs each block's own bench at the five corners, `make crossings` runs the
block benches and the shortest channel benches once at the four crossings that the corners
leave out, and `make plots` redraws the plots below. CI runs `.ci/run`, which builds from source, runs `make test`, prints
signoff/pending and signs off every configuration in signoff/.

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, Python 3 with
numpy, pytest and the klayout module, Magic and Netgen (which `signoff` runs for DRC, LVS
and extraction), the SKY130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

The plots come from `make plots`, which runs lfp, ap and channel at tt with the extracted
LNA core, and draws the core's layout.

![LNA response](doc/plots/lna_response.png)

![Channel codes](doc/plots/channel_codes.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | lna.py, the script that draws the LNA core |
| spice/ | One block a file: ota, cmfb, pseudores, lna, bias, track_hold, ramp, comparator, and afe, the analog top |
| rtl/ | The controller and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off rows, the trim bench, and the crossings configuration; benches/blocks holds the block benches |
| measure/ | The sine fit of the channel bench, the full-scale trim search and the extracted coupling of the LNA core |
| signoff/ | The sign-off configurations of the channel and of the drawn LNA core, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and plots |
| tests/ | Logic benches, measurement tests, planted faults |
