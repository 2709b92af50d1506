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

RESULTS_TABLE

Every figure comes from `signoff run signoff/dawrel.toml` on the schematic, with estimated
wire loads, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff,
1.98 V, 70 C). Rows marked "every corner" also run at both ends of the supply and
temperature ranges at each process corner. No block is drawn yet, so no figure comes from
an extracted layout, although several rows of the specification ask for one. Noise is an
estimate from .noise. What is not met or not built is listed in signoff/pending.

## Using it

On a fresh machine with the tools below:

```
make typical    # the whole channel at tt: a 1 kHz sine of 4 mV, its 20 codes and its figures
make test       # the controller's Icarus benches, the measurement tests and a co-simulation smoke test
```

`make blocks` runs each block's own bench at the three corners, and `make plots` redraws the
plots below. CI runs `.ci/run`, which builds from source, runs `make test`, prints
signoff/pending and signs off every configuration in signoff/.

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys, Python 3 with
numpy and pytest, the SKY130A PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off
tool. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending.

![LNA response](doc/plots/lna_response.png)

![Channel codes](doc/plots/channel_codes.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One block a file: ota, cmfb, pseudores, lna, bias, track_hold, ramp, comparator, and afe, the analog top |
| rtl/ | The controller and its co-simulation wrapper |
| benches/ | ngspice decks of the sign-off rows; benches/blocks holds the block benches |
| measure/ | The sine fit of the channel bench |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| doc/ | Datasheet, design review, design notes and plots |
| tests/ | Logic benches, measurement tests, planted faults |
