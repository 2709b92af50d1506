# Dawrel

Dawrel is a neural recording channel IP for SKY130. It amplifies the difference between two
electrodes by 100 and converts it to 8-bit codes at 20 kS/s, with a full scale of ±5 mV at
the input. A mode pin selects the action-potential band (AP, high-pass corner near 300 Hz)
or the local-field-potential band (LFP, corner near 2 Hz). The LNA's feedback resistors are
PMOS pseudo-resistors whose gates follow their own terminals and are tuned by a replica
bias, so each band's corner holds from 0 to 70 C at every process corner. It is not held
over local mismatch, and in a mismatch run some samples fall outside the band's window.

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

Analog and logic power are given apart:

| Supply | Figure at tt | From |
|---|---|---|
| Analog, LFP band | 34.6 uW | extracted, channel bench |
| Analog, AP band | 34.7 uW | extracted, channel bench |
| Logic, controller at 6.4 MHz | 21.2 uW | routed, typical Liberty (25 C, 1.80 V) |

The logic figure assumes an input activity of 0.1, and the 45 uW limit applies to the
analog figure alone. doc/datasheet.md gives the ports, the frame, the trim, the model's
parameters at each corner, the controller's flow and the plots.

The model is held to the transistors on the whole chain. The model bench runs the
transistor channel at trim code 2 with the channel bench's 4 mV, 1 kHz sine in LFP, and
the model converts the same stimulus from the bench's own block runs, so a slip in the
model's equations fails model_agreement (the planted slip reads 12 dB). The model's LNA
carries the distortion that its own swing run measures, so its SNDR includes it. On the
model's SNDR tone at tt the transistor channel (extracted LNA core, the other blocks on
their schematics) reads 41.40 dB and the model, with its noise off, 42.35 dB (`make
channel-sndr`, a run outside CI, recorded in the design notes).

No row bounds the band's flatness yet. The ap and lfp benches print peaking_db, each
band's highest gain over the LFP gain at 1 kHz: 0.70 to 0.90 dB in LFP and 0.80 to 1.02 dB
in AP over the corners and ends, on the extracted LNA core, from the same CI run.

### The drawn LNA core

layout/lna.py draws the whole cell lna (OTA, CMFB, eight pseudo-resistor units, C1, C2,
the load capacitors and the SETTLE switches) with klayout.db, and `make gds` writes
build/gds/lna.gds. Its own configuration, signoff/lna.toml, passes DRC with the kit's
KLayout deck and Magic's full rules, LVS against spice/lna.spice, and capacitance
extraction, and judges the core's gain on the extraction with the bias block as the
bench's fixture. Resistance is not extracted and antennas are not checked.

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

![LNA core layout](doc/plots/lna_layout.png)

## Using it

On a fresh machine with the tools below:

```
make typical    # the whole channel at tt: a 1 kHz sine of 4 mV, its 21 codes and its figures
make test       # the controller's Icarus benches, the measurement tests and a co-simulation smoke test
```

`make gds` draws the LNA core, `make blocks` runs each block's own bench at the five corners, `make crossings` runs the
block benches and the shortest channel benches once at the four crossings that the corners
leave out, `make flow-bench` takes the controller through the stock OpenROAD flow and prints its
violations, slack and power, `make logic-bench` runs the controller's self-checking bench around
the model at the comparator's shortest and longest delay, `make model-spectrum` and
`make model-transfer` make the long records on the model, `make channel-sndr` runs the
long SNDR record on the transistor channel at tt beside the model (about 12 minutes),
and `make plots` redraws the plots below. CI runs `.ci/run`, which builds from source, runs `make test`, prints
signoff/pending and signs off every configuration in signoff/.

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, Python 3 with
numpy, pytest and the klayout module, Magic and Netgen (which `signoff` runs for DRC, LVS
and extraction), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and KLayout for
the controller's flow, the SKY130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

The plots come from `make plots`, which runs lfp, ap and channel at tt with the extracted
LNA core and draws the core's layout, and from `make model-spectrum`, on the model.

![LNA response](doc/plots/lna_response.png)

![Channel codes](doc/plots/channel_codes.png)

![SNDR spectrum from the model](doc/plots/model_spectrum.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| layout/ | lna.py, the script that draws the LNA core |
| spice/ | One block a file: ota, cmfb, pseudores, lna, bias, track_hold, ramp, comparator, and afe, the analog top |
| rtl/ | The controller and its co-simulation wrapper |
| model/ | The real-number model of the channel and its stimulus testbench |
| flow/ | The controller's configuration, constraints and scripts for the stock OpenROAD flow |
| benches/ | ngspice decks of the sign-off rows, the trim and model benches, the crossings configuration and the configuration of the long transistor record; benches/blocks holds the block benches |
| measure/ | The sine fit of the channel bench, the SNDR fit and code transfer of the model, the full-scale trim search, the extracted coupling of the LNA core and the figures of the controller's flow |
| signoff/ | The sign-off configurations of the channel and of the drawn LNA core, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and plots |
| tests/ | Logic benches, measurement tests, planted faults |
