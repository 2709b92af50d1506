# Design notes

Each entry is a failure met while building the channel, with its cause and its fix, in
the order met. Figures name the run that gave them. Every run here is on the schematic,
with estimated wire loads, because no block is drawn yet.

## Departures from the plan

- The pseudo-resistor unit has a VSS port. Its two PMOS devices share a well at their
  midpoint, and their gate is driven by an nfet source follower from that midpoint, with its
  body at its source in a deep n-well and its current set by VTUNE. A gate held at a fixed
  VTUNE gave a conductance that moved by about 250 times at 0.2 V of swing. With the
  follower, four units in series keep the large-signal conductance at ±0.25 V within 0.61
  to 0.71 of its small-signal value at tt, and within 0.46 to 0.78 over the three corners
  (pseudores_swing, VTUNE held at 0.45 and 0.65 V). The one value past 2x is ss_cold at
  −0.25 V in the AP band.
- The band is chosen by the ratio of follower currents, not by a wider replica. Twenty
  copies of the unit PMOS in a diode at 2 nA set the gate voltage at which a unit device
  carries 100 pA, and a servo holds the replica follower's source there. A copy of the unit
  sink at the servo's output feeds a diode of 60 unit sinks, whose gate gives each unit
  follower about a fiftieth of the replica follower's current, and MODE passes one of the
  two gate voltages to VTUNE. The unit conductance then falls by about 150 in LFP, because
  the PMOS slope factor is below the NMOS one, and the servo never changes state with the
  band (see Corners and overload of the LNA and its bias).
- The controller is co-simulated in ngspice as a Verilator model built by ngspice's vlnggen.
  The Icarus shim cannot roll back after a rejected analog step. It then prints a time
  reversal error, which voids the run, and it did so in every channel run longer than about
  0.3 ms. The controller's reset test and its self-checking bench still run in Icarus.
- The counter clock reaches the controller as XSPICE digital events (d_osc). An analog
  clock added about 14,000 edges of breakpoints to the channel run and took it to about six
  minutes at typical. The control lines still reach the analog blocks through bridges with
  2 ns edges and the IP's own CMOS buffers.
- The frame that starts as SETTLE falls gives no code. At its hold edge the LNA is still
  settling from the switches' release, and its code was 6.8 LSB off the fitted sine in the
  first channel run (tt). The channel run converts 22 frames in the LFP band and gives 21
  codes.

## Failures and fixes

- Operating point NaN at ss in the bias block. The nfet_01v8 model for W = 0.42 um and
  L = 20 um gives NaN at ss. Followers and sinks use L = 8 um.
- VCM 29 mV low at ss_cold. The stacked PMOS diodes carried only a few nA there, and the
  replica's source current pulled VCM down. The diodes are W = 4 L = 1 um.
- AP noise of 6.6 uVrms (tt, ap). Flicker noise of the input pair (W·L = 200 um²) and the
  output sinks led. The pair is 80/6 um (480 um²), the sinks and folding sources are
  2/16 um units. The estimate fell to 4.7 uVrms at tt and 5.1 uVrms worst.
- LFP corner of 0.46 Hz (tt, lfp). With 150 sinks in the LFP bank the conductance fell
  by 525 times, not 150, because of the slope factors. The bank is 50 sinks, giving 1.3 to
  3.3 Hz over corners.
- Start-up of 137 us (tt, startup). VTUNE was buffered by a source follower, so the loop
  node had to rise by a threshold at 4 nA before VTUNE moved. The buffer is gone, the loop
  node is VTUNE itself, the replica runs at 2 nA and the mirror at D is eight times and
  short. settle_us fell to 20 us at tt and 25 us at ss_cold, and a change of band settles
  VTUNE in 12 to 20 us.
- Wrong operating point in LFP mode at ss, 0 C, 1.62 V (lfp). The transient operating
  point left the input nodes 0.68 V below VCM, because the pseudo-resistors are too slow
  to follow it. The LNA benches start the search with the inputs and outputs at VDD/2.
- Common mode 160 mV low and 1.5% THD at full swing (tt, swing). The CMFB's weak-inversion
  sense pairs saturate beyond about 70 mV. Degenerating them by 600 kOhm kept the loop
  linear (THD 0.83%) but left a static common-mode error of 140 mV.
- That error is the proportional loop's. The sinks need a fixed current, and a degenerated
  sense pair of about 1.5 uA/V delivers the last 0.2 uA only with 0.15 V of error (swing,
  tt: −155 mV at rest). The CMFB now adds an integrating path: one eighth of each load
  current is compared in a unit mirror whose output charges a 1 pF MIM capacitor, and that
  node trims the sinks through a degenerated nfet.
- The degeneration was first drawn in high-resistance poly, which is not one of the
  channel's devices. Four nfet units in triode with their gates at VDD gave a common mode
  of up to 22 mV at full swing at tt and 29 mV at ss_cold (swing), because their
  resistance follows the pair's input common mode, which moves with the signal. Their
  gate is now a PMOS source follower above the chain's midpoint and their well is that
  midpoint, so the resistance stays put. The common mode is −1.1 mV at rest and within
  2.6 mV over the full swing at tt, 5.7 mV at ss_cold and 2.4 mV at ff_hot, with THD 0.98,
  0.76 and 0.71% (swing).
- Common-mode phase margin of 60 deg at ff_hot with SETTLE high (loop). SETTLE adds C1 to
  the output load, the common-mode crossover falls to about 21 kHz and meets the
  integrator's zero. The integrator's degeneration is doubled to about 1 MOhm, which gives
  71 deg at tt, 78 at ss_cold and 68 at ff_hot.
- DM phase margin of 52 deg with SETTLE high at ss_cold (loop). The 0.42/0.5 um SETTLE
  switch has about 29 kOhm there, and with C1 and the input pair it makes a pole near
  230 kHz, only a little above the follower's 190 kHz crossover. The switches are
  1.5/0.5 um, which gives 80 deg. The larger junctions pull the LFP input node 40 mV
  below VCM at 70 C through their leakage and move the LFP corner at ff_hot from 3.3 to
  4.2 Hz (lfp), inside its 10 Hz limit.
- Channel residual of 2.5 LSB at ss_cold (channel) once the output common mode sat at VCM.
  At 1.62 V and 0 C neither switch of the track-and-hold conducts well between about 0.85
  and 1.05 V, and the ramp's reset kicks the held node about 0.3 V above its input as
  tracking starts. With switches of 0.84 and 2 um the node was still 16 to 32 mV high at
  the hold edge. They are 4 and 16 um wide, the error at the hold edge is within 2 mV,
  and the residual is 0.49 LSB at ss_cold and 0.32 LSB at tt. The held pedestal now grows
  with the signal, which raises the code amplitude at tt from 0.999 to 1.018 (channel).
- In ngspice's control language `<` and `>` redirect. Comparisons are written `lt` and
  `gt`.
- A vector made after one analysis is not visible from the next plot's expressions. The
  loop bench keeps the plot name and reads `{$plot}.tv`.
- The full-swing bench first read its harmonics from a zero-padded FFT whose bins missed
  1 kHz, and showed 3.2% of second harmonic. Each harmonic is now read by correlation over
  four whole periods.

## Converter and controller

- Comparator: a PMOS bias diode wired with its source on the nfet drain left the block
  dead; cascodes of 2/0.5 um starved the sinks; a mirror-loaded first stage was 3.5 clocks
  slow, so the first stage has diode loads and a small second node.
- Comparator offset. The first cut had an offset sigma of 5.3 mV at tt and 6.5 mV at
  ss_cold and a delay of about 2 clocks (adc_cmp, 30 samples), against a budget of 1.5 mV
  and one clock. With an ideal comparator in its place the converter's mid-scale sigma at
  ss_cold fell from 2.3 to 0.69 LSB (adc_frame, 30 samples), so the comparator was most of
  the channel's offset, and offset_sigma was 2.2 to 2.6 LSB at ss_cold (offset). Its first
  stage had diode loads and no voltage gain, so the second stage's pfets and mirror each
  counted at about their own threshold mismatch. The first stage now has loads and sink
  degeneration in triode devices, which have no threshold to mismatch at a volt of
  overdrive, and a gain near 6 in front of an nfet second stage. The pair is 56/0.5 um,
  a compromise between its own mismatch and the gate capacitance it adds to the held
  nodes (about 19 fF a side, which lowers the bottom-plate coupling and the converter
  gain by about 2%). A first version with poly resistors met the same figures but used a
  device outside the channel's set.
- Comparator, figures now (adc_cmp, 30 samples): offset sigma 1.80 mV at tt, 1.58 mV at
  ss_cold and 2.29 mV at ff_hot, mean delay 0.0, 0.65 and −0.56 clocks, supply 2.8 uA. The
  budget of 1.5 mV is not reached. Three attempts are recorded (adc_cmp, 30 samples at
  each corner). Poly loads and poly degeneration gave 1.85 to 1.90 mV but used a device
  outside the channel's set. Triode pfet loads of two 1/12 um gave 6.3 mV at ss_cold,
  because the loads left triode there and the first stage lost its gain; two 1/10 um
  loads restore it. Sinks made of two stacked 14/20 um devices in place of triode
  degeneration gave 2.7 mV at tt and 3.7 mV at ff_hot, and at ss_cold some samples never
  tripped. The pair's own mismatch is about 1.6 mV at 28 um2, and a larger pair costs
  converter gain through its gate capacitance, so 1.5 mV needs a different first stage. The channel meets its rows with margin: offset_sigma is
  1.03, 1.68 and 1.07 LSB (offset, 30 samples).
- No operating point in the LFP bench at 0 C and 1.62 V once the comparator had its new
  loads (lfp, tt and ss_cold). Every DC method failed and the fallback transient found the
  LNA's second, latched state with its inputs near ground. The comparator's inputs follow
  the LNA outputs through the tracking switches, and with both inputs above its range its
  balanced second stage kept the joint Newton iteration from settling at gmin = 1e-15.
  With the inputs driven from ideal sources it converged. A 25 nA pfet source into the
  second stage now sets the output while the pair is nearly off, and every LFP run
  converges. It moves the trip point by a few mV, which also cancels part of the delay.
- One offset sample at ss_cold (seed 15) still found no operating point (offset). The
  whole-channel benches allow 2000 Newton iterations a step, where the default of 100 ran
  out. The failure showed only under the sign-off tool's start-up file, which selects the
  HSPICE compatibility mode, so such runs are repeated in that mode.
- Start-up of 92 us at ss_cold (startup). The comparator's reference diode now sits on a
  source node shared by every copy in it, so its pin voltage also followed the slow
  settling of the comparator's internal currents. The bench reads the diode across its
  own source node, and the settled time is 67 us at ss_cold, set by the output common mode
  through the CMFB's integrator.
- Ramp: unit sinks of 1/20 um gave a mid-scale sigma of 1.5 LSB. Three 1.5/20 um devices in
  series give 0.49 LSB (adc_ramp, tt, 30 samples). The model has no nfet_01v8 over
  L = 20 um.
- Ramp: its gain follows the MIM corner, by −10% at ss_cold and +15% at ff_hot (adc_frame).
  The code amplitude is therefore held to typical only, and the channel bench accepts 0.8
  to 1.2 elsewhere. After the wider hold switches and the new comparator the amplitude at
  tt was 1.041, and the ramp capacitors were trimmed from 43.65 to 42.78 um a side, which
  gives 1.000 at tt, 1.136 at ss_cold and 0.885 at ff_hot (channel).
- Track-and-hold: switches of 0.42/1 um left 82 mV of tracking error at ss, 1.62 V near
  VCM + 0.25 V. They became nfet 0.84/0.5 um and pfet 2/0.5 um, and later 4 and 16 um
  wide (see the channel residual above).
- Controller: MODE flip-flops reset to 0 made a MODE of 1 at release look like a change and
  added a SETTLE frame. They have no reset and sample the pin during reset.
- Controller: Icarus treats an unknown `if` condition as false, so the reset test also runs
  on a Yosys gate netlist.

## Runs named by the design review

- Simulator floor. lfp was run at tt and ff_hot with gmin = 1e-16 and abstol = 1e-17, ten
  times below the benches' settings, from a private copy of the configuration. The
  high-pass corner moved by at most 0.15% (3.2766 against 3.2770 Hz at tt, 70 C, 1.98 V,
  and 4.2324 against 4.2320 Hz at ff_hot, 70 C, 1.98 V), the gain at 1 kHz by less than
  0.001 dB, and the input node against VCM by at most 0.4 mV. The LFP figures therefore do
  not rest on the simulator's floor. This ran before the CMFB's degeneration moved to
  triode nfets, which changes neither the pseudo-resistors nor the bias.
- CPU time. Each bench was timed on one thread at ss_cold with `signoff sim`, as user time
  summed over its runs: lfp 6.2 s (four supply and temperature ends), ap 4.5 s, loop
  2.7 s, startup 4.0 s, swing 4.0 s, channel 24.9 s, and at tt cmrr 29 s and offset
  213 s for their 30 samples. The channel bench is far inside its five minutes, and the
  planted fault reruns ap alone.

## Block benches

`make blocks` was run once on the final circuit. It is not a sign-off run, and every
figure is on the schematic.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ota_open_loop, A0 | 85.4 dB | 82.6 dB | 84.6 dB |
| ota_open_loop, unity-gain frequency | 1.98 MHz | 1.90 MHz | 1.81 MHz |
| pseudores_swing, worst large-signal over small-signal conductance | 0.70 | 0.63 | 0.76 |
| adc_cmp, delay (nominal) | 0.07 clocks | 0.77 clocks | −0.46 clocks |
| adc_ramp, mid-scale error | −0.05 LSB | −0.06 LSB | 0.23 LSB |
| adc_th, droop of the held positive side in 40 us | −0.49 mV | −0.46 mV | −0.51 mV |
| adc_th, pedestal at full scale, differential | 7.2 mV | 4.0 mV | 12.3 mV |
| adc_frame, mid-scale error | −0.18 LSB | 0.52 LSB | −0.83 LSB |
| cosim_smoke, code | 173 | 173 | 173 |

The pseudo-resistor's 0.46 at ss_cold is past the 2x target, at −0.25 V in the AP band.
The full-swing rows still hold there (ap_swing_gain 0.03 dB, ap_swing_distortion 0.76%).

## Full-scale trim and power in both bands

The trim bench runs the channel bench's own circuit and stimulus at one FS_TRIM code at a
time. It reads the channel deck, sets the three trim sources, and stops at 1.152 ms, where
that deck changes band. Each run is fitted by the channel's sine fit, with the channel's
ratio window of 0.8 to 1.2 scaled to the code. Every unit sink copies IB_RAMP, so the code
amplitude at code c is close to the one at code 2 times 16/(14 + c). The search runs code
2, runs the code that this predicts, and steps one code up while a run measures above
117/128 = 0.914 of ideal. It steps down when a measured ratio predicts that the code below
meets the limit too, and it stops after four runs. full_scale_mv is 5 mV × 117 / (128 ×
ratio) at the code picked. Every locked row stays at code 2.

- The pick is the lowest code whose code amplitude is at most 0.914, which gives the
  largest amplitude under it, because the amplitude falls as the code rises. The Dawrel
  channel architecture (Signal chain) words its rule as the highest such code, which would
  be code 7 wherever any code meets the limit, while its own examples (code 6 at ss_cold,
  code 2 at ff_hot) are the lowest. We follow the examples.
- The prediction holds to within 0.6% (trim, ss_cold: 1.1202 at code 2 predicts 0.8962 at
  code 6, which measures 0.8989), so every corner needed one or two runs.

| Corner | Ratio at code 2 | Code | Ratio at code | full_scale_mv | Runs |
|---|---|---|---|---|---|
| tt | 0.9817 | 4 | 0.8744 | 5.23 | 2 |
| ss_cold | 1.1202 | 6 | 0.8989 | 5.08 | 2 |
| ff_hot | 0.8667 | 2 | 0.8667 | 5.27 | 1 |
| sf_cold | 1.1073 | 6 | 0.8912 | 5.13 | 2 |
| fs_hot | 0.8710 | 2 | 0.8710 | 5.25 | 1 |

All figures are from the trim bench on the schematic. The bench also reads the
comparator's input common mode at each trip (the mean of the held nodes) and the ramp node
R where each ramp stops, at the picked code. A 4 mV sine never trips at the top count, so
both are also carried to it along a line through the trips. At sf_cold the line fits the
crossings within 3.3 mV and R within 1.1 mV, and a quadratic moves the crossing at count
255 by 10 mV (trim, sf_cold).

| Corner, code | Crossing, lowest seen | Crossing at count 255 | R, lowest seen | R after 256 clocks |
|---|---|---|---|---|
| tt, 4 | 0.088 V | −0.006 V | 0.734 V | 0.559 V |
| ss_cold, 6 | 0.013 V | −0.072 V | 0.583 V | 0.429 V |
| ff_hot, 2 | 0.165 V | 0.063 V | 0.893 V | 0.702 V |
| sf_cold, 6 | 0.008 V | −0.087 V | 0.602 V | 0.424 V |
| fs_hot, 2 | 0.178 V | 0.078 V | 0.901 V | 0.717 V |

- The ramp ends at least 0.42 V above ground at every corner, well above the sink stack's
  0.25 V.
- The crossing falls below ground at the top codes at the high-capacitance corners once
  trimmed. At ss_cold and code 6 the crossing moves by 2.28 mV a count, so the step of 128
  counts is about 0.59 V and the crossing at count 255 is near VCM − 0.88 V, where the hand
  estimate gave 0.04 V. The held top plates go below ground by as much for an input in
  range. A scratch run at ss_cold and code 6 with a 5.2 mV sine reached code 247 with the
  crossing at −0.044 V, and the codes still followed the sine (ratio 0.8956 against 0.8989
  at 4 mV, residual 0.62 LSB). The comparator therefore still resolves there, but outside
  the 0 to 0.56 V that its budget names. The comparator and the converter are not changed
  here.

The channel bench now also draws supply in the AP band. After frame 22's code is out, MODE
goes to AP at 1.152 ms, the controller holds SETTLE to the end of frame 24, and supply is
averaged over frames 26 and 27 (1.30125 to 1.40125 ms), which start 149 us after the change.
The LFP average stays over frames 1 to 21. power_uw is the larger of power_lfp_uw and
power_ap_uw, and the sine fit takes only the codes held before 1.152 ms. That now includes
frame 22's code, so the fit has 21 codes.

| Corner | power_lfp_uw | power_ap_uw | VTUNE drift over the AP frames |
|---|---|---|---|
| tt | 35.23 | 36.54 | −0.001 mV |
| ss_cold | 28.72 | 30.11 | −0.09 mV |
| ff_hot | 43.26 | 43.94 | 0.00 mV |
| sf_cold | 28.66 | 32.36 | 74.8 mV |
| fs_hot | 44.08 | 44.24 | 0.00 mV |

- The power row is judged at tt, 36.5 uW against 45 uW (channel, tt). AP is the larger band
  at every corner.
- With MODE held at LFP, a scratch copy of the channel deck drew 35.47 uW at tt over the same
  two frames, so the AP band itself adds 1.07 uW (0.60 uA). That fits the eight unit
  followers running at the replica follower's current in AP.
- At sf_cold VTUNE still rises from 1.140 to 1.214 V across the AP frames, so the bias has
  not settled there 250 us after the change of band (design review L2 and L5). power_ap_uw
  at that corner is therefore not a settled figure. Power is judged at tt only.

Channel figures with 21 codes (channel, schematic): amplitude_ratio 0.9817, 1.1202, 0.8667,
1.1073 and 0.8710 at tt, ss_cold, ff_hot, sf_cold and fs_hot, and residual_lsb 0.33, 0.48,
0.35, 1.94 and 0.35 LSB. At sf_cold the residual was 1.90 LSB with the first 20 codes. Its
first two codes after SETTLE lie 4.6 and 5.9 LSB below the fitted sine while the ramp slope
stays within 0.1% over those frames, and at code 6 the same corner fits to 0.55 LSB (trim,
sf_cold). The cause lies outside the trim and the fit, and is still open.

CPU time on one thread, as user time of `signoff sim` with other work on the machine: the
channel bench (1.4015 ms) took 67 s at ss_cold, 74 s at tt and 80 s at sf_cold. The trim
bench took 112 to 150 s at ss_cold over two runs of 53 to 76 s each, and 107 s at sf_cold.
With its bound of four runs it takes at most about five minutes of CPU at a corner.

The pseudores_swing and ota_open_loop rows were rerun after the rework in the next section,
with VTUNE from the replica bias. The other rows are from the circuit before it.

## Corners and overload of the LNA and its bias

The pseudo-resistor units and the replica bias were reworked for the skewed corners, where
the review found slow settling, a gate with no room to swing and a bench that stopped in a
state far from the working one. Every figure here is from the schematic, and names the
bench and the corner that gave it. A run named a probe is a private deck on the same
configuration that is not committed.

### Pseudo-resistor unit

- No room for the gate at sf, 0 C and 1.62 V. The 0.42/8 um PMOS needed 0.77 V of
  source-gate voltage for 100 pA there (0.66 V at tt, 27 C), against a VCM of 0.81 V, so
  the unit gates rested at 39 mV, the replica follower ran at 339 nA in strong inversion
  and VTUNE sat at 1.26 V (ap, sf_cold). A gate that must follow its midpoint 0.22 V down
  at full swing could not, which gave 1.016 dB and 4.05% (swing, sf_cold). A probe of
  single pfet_01v8 devices at 100 pA showed that width hardly matters (1, 2 and 4 um at
  L = 0.5 um are within 5 mV of each other) while length does. The unit PMOS is now
  1/0.35 um, which needs 0.47 V at tt and 0.61 V at sf, 0 C. The gate rests at 0.19 V at
  sf_cold (replica_gate_v, ap) and the follower replica carries 225 nA there.
- The unit sink has four times the follower's W/L, so it stays saturated with its drain
  near 0.1 V. With 1/0.5 um devices and a sink of equal W/L, pseudores_swing gave 0.41 at
  sf_cold in the AP band, and 0.44 with the wider sink. With 1/0.35 um devices it gives
  0.70 (tt), 0.63 (ss_cold), 0.76 (ff_hot), 0.55 (sf_cold) and 0.76 (fs_hot), and 0.74 at
  ss, 70 C, 1.62 V and 0.65 at ff, 0 C, 1.62 V. The bench now takes VTUNE from the
  replica bias in both bands instead of two fixed values.
- Midpoint pumped above VDD at a change of band. A midpoint had no capacitance of its own
  except to its gate, so its charge held the follower's gate-source voltage. When the unit
  sinks dropped to a fiftieth at a change to LFP, gate and midpoint rose together towards
  VDD. A startup probe saved the stack nodes: 2.47 V on a midpoint at 1.98 V (fs_hot, on
  the circuit before the rework) and 2.13 V at 1.62 V (sf_cold, with the new units and
  before the capacitor). In LFP the units then stay off for milliseconds. Each midpoint
  now has a 2/2 um nfet capacitor to VSS, about 30 fF, and in the same probe the end
  units' midpoints move by at most 35 mV at either change of band.
- The inner nodes of each stack start from ground at power-up and come up at the
  saturated current of the units beside them. At sf_cold the middle node is still 140 mV
  below VCM 450 us after power-up (startup probe), and in LFP such a node can take
  milliseconds. The circuit before the rework did the same (0.13 V on the first inner node
  at 149 us, fs_hot). The operating point they reach is the working one.

### Replica bias

- Slow settling at both skews. The loop's pull-up was 16 nA into about 2 pF of sink gates
  while its pull-down through the 8x mirror was unbounded. At fs_hot in LFP VTUNE wandered
  by about 50 mV with a period near 40 us, and at the change to LFP it fell to ground and
  took 148 us to return (startup probe, fs_hot). At sf_cold the strong-inversion follower
  made VTUNE move by 0.6 V between bands. With the shorter PMOS the same loop oscillated
  between 0.03 and 0.32 V at fs_hot in LFP, since the follower replica carries only
  0.25 nA there at 70 C.
- The bias now works in three parts. Twenty unit PMOS copies in a diode at 2 nA give VP,
  the gate voltage for 100 pA a device. A PMOS-pair servo drives VTA until the source of
  the follower replica equals VP. A copy of the unit sink at VTA feeds a pfet mirror into a
  diode of unit sinks, whose gate VTL carries a fiftieth of the follower current into each
  unit sink, and MODE passes VTA or VTL to VTUNE. The servo loop is the same in both
  bands, so a change of band no longer disturbs it.
- A first servo kept the LFP bank of sinks on the follower replica's node. Their drains put
  about 30 fF there, and with the 1/0.35 um units the phase margin at fs_hot was 18 to
  34 deg (loop-gain probe, servo broken at its input). With the bank moved into the
  divider and a 0.42/4 um input pair, the node carries about 3 fF, and the probe
  gives crossovers of 33 to 38 kHz with a phase margin of at least 81 deg in both bands at
  every corner. bias_servo, a 5% step of IREF, gives no overshoot at tt and sf_cold, 0.1%
  at fs_hot, and settles within 5% in 8 to 16 us.
- The divider's diode holds 60 sinks. With 50, the ratio of follower currents between the
  bands was only 36 to 48, because the unit sinks sit at a higher drain voltage than the
  diode and carry more through drain-induced barrier lowering. With 60 it is 43 at fs_hot
  and 56 at sf_cold (loop-gain probe).
- startup gives settle_us of 33.6, 66.4, 52.2, 52.5 and 74.0 us (tt, ss_cold, ff_hot,
  sf_cold, fs_hot). VTUNE is last only at fs_hot, where VTL settles with 0.25 nA. At ss,
  70 C, 1.62 V it is 82.5 us, set by the output common mode as before the rework.
  mode_to_lfp_us is 0.45, 0.15, 1.62, 0.03 and 19.0 us, and mode_to_ap_us is 4 to 6 ns,
  since VTUNE is now switched between two settled nodes.
- LFP corner. The lfp bench gives 0.91 Hz (sf, 0 C, 1.62 V) to 6.33 Hz (fs, 70 C, 1.98 V),
  and the input node sits 52 mV below VCM at sf, 70 C, 1.62 V (110 mV before). The AP
  corner spans 262.6 Hz (sf, 70 C, 1.62 V) to 424.2 Hz (fs, 0 C, 1.98 V).
- Power. The channel bench run in the AP band at tt (a private copy with MODE high) gives
  35.21 uW against 35.11 uW in LFP. Before the rework the AP band cost 36.46 uW against
  35.23 uW, mostly in sixteen unit followers at about 40 nA each.

### Overload and the operating point

- The LNA with SETTLE low has no second equilibrium, before or after the rework. A probe
  on the circuit before the rework started from the state that the lfp bench had reported
  at sf, 0 C, 1.62 V (inputs 20 to 120 mV above ground, outputs at 1.43 V, the gates of
  the three units nearest each input at ground) and ran 400 s: the inputs climbed at about
  7 mV/s, some 140 fA into 20 pF, and the LNA was back in its working state after about
  100 s. That state is a crawl, carried by a unit whose gate cannot go below ground, not
  an equilibrium.
- On the new circuit a probe holds both OTA inputs 734 mV below VCM through a switch and
  releases them at 1 ms (sf, 0 C, 1.62 V). The inputs are back within 20 mV after 0.3 s in
  AP. In LFP the outputs return between 30 and 40 s and the inputs are within 70 mV at
  60 s, because the only path is the saturated current of the unit next to each input,
  16 mV/s, or about 0.33 pA into 20 pF, against 7 mV/s before the rework. That is the
  large-signal limit of the LFP band, and SETTLE clears it within microseconds.
- An input overload of 0.5 V differential and 0.5 V common mode for 1 ms, after SETTLE as
  the controller drives it, is over within 20 mV 2.3 ms after the pulse in AP and 0.13 s
  in LFP (probe, sf_cold).
- Why the bench stopped. With gmin = 1e-15 S from every node, gmin stepping drags the
  picoampere nodes of the feedback network to ground, where the units are off and gmin
  balances their leakage. The search stalls there, source stepping starts from the same
  place, and the last fallback returns the end of a 10 us transient, which is the state
  in the review (inputs 748 mV low, VTUNE near ground). Runs in the HSPICE compatibility
  mode that sign-off uses found these settings failing: nodesets on the four LNA
  terminals at sf, 0 C, 1.62 V (lfp), a search from zero in sample 10 of cmrr at sf_cold,
  and noopiter at sf, 0 C, 1.62 V (lfp) and in two cmrr samples. itl1 = 2000 converged in
  every run of an earlier version but doubled the time of cmrr. The lfp, ap, cmrr and
  swing benches now start the search with every node of the feedback network at VDD/2,
  the state that SETTLE leaves, and each fails when its operating point is not the
  working one (gain under 30 dB). With one equilibrium this picks no state.
- The comparator's 25 nA lift is still needed. On a private copy without its four lift
  devices, lfp converged at 17 of its 20 corners and ends and failed at 0 C and 1.62 V at
  ss_cold, sf_cold and fs_hot, where the transient fallback again left a gain of −78 dB.

### Whole channel

- channel at sf_cold reads two codes 8 low, 232 for 240 at the hold edge of 355.6 us and
  196 for 204 at 455.6 us, and residual_lsb rises from 1.90 to 2.67 LSB. The LNA output at
  those hold edges differs from the run before the rework by 0.26 and 0.33 mV. In both runs
  COMP dips from 1.6 V to 0.73 V about eight clocks before the comparator trips (at
  397.62 us, with the trip at 398.83 us before the rework). The dip lasted 36 ns before the
  rework and 67 ns after it, and the controller now takes it for the trip and stops the
  ramp.
- channel at tt gives 35.1 uW, amplitude 0.983 and a residual of 0.31 LSB.

### CPU time

User time of `signoff sim` on one thread after the rework: cmrr 43 to 136 s for its
30 samples (slowest at sf_cold, against 29 s at tt before the rework), startup 9 to 29 s
(slowest at fs_hot), swing 9 to 17 s, lfp 6 to 11 s and ap 6 to 9 s for their four ends,
and loop 4 to 6 s.

## Offset at the skewed corners

Every figure here is from the schematic. Before any change, offset at sf_cold gave a mean
of −2.82 LSB and a sigma of 3.55 LSB over 30 samples, with sample 6 at −12.06 LSB, sample
26 at −11.28 LSB and eleven more between −3.7 and −7.5 LSB. Sample 16 printed code 129
against a trip offset of −7.48 LSB and failed the bench's code check. This is case L1 of the design review's
section on the first working channel.

- The path from the LNA to the comparator was clean. Over the same 30 samples (offset with
  more nodes saved, sf_cold) the held difference after the hold edge of the converted frame
  had a mean of −0.07 mV and a sigma of 0.38 mV, at most 1 mV or 0.25 LSB, and it equalled
  the LNA's output difference at the edge within 0.04 mV. The held common mode at the
  crossing was 0.25 to 0.41 V, inside the comparator's range.
- The cause was an early fall of COMP. In sample 16 COMP dipped below VDD/2 for about 20 ns
  at ramp count 120.5 in every frame, with HOLDP still 27 mV above HOLDN, and the real trip
  followed at count 129.2. The dip fell between two clock edges, so the synchroniser missed
  it while the bench's first-fall measure caught it. Where the dip spanned an edge the code
  itself came out low. With nominal devices at sf_cold the channel stopped its ramp at
  code 120 (−7.15 LSB), and the comparator alone fell 18 mV before the crossing.
- At 1.62 V and 0 C with a slow pfet, each first-stage load of the comparator (two 1/10 um
  pfets in triode) saturates near 550 nA, below the 710 nA of its sink. While HOLDP is well
  above HOLDN the pair gives fold_p nothing, so load_p fell to 0.15 V and the second stage's
  tail node to 0.22 V. When the difference came within about 30 mV, load_p came back by 1 V
  in one clock, the tail node rose by 0.5 V and carried the second-stage output past the
  inverter's threshold. At tt load_p stays above 1.5 V. ss_cold was close, at 0.17 V.
- The block benches could not see it. adc_cmp started its run-in 20 mV above the crossing,
  where the first stage has already recovered, and adc_frame took the last fall of COMP.
  adc_cmp now starts 150 mV above the crossing and prints out_falls, and adc_frame takes
  the first fall in the ramp and prints comp_falls (three expected). On the old comparator
  the new adc_cmp gives two falls and a delay of −4.31 clocks at sf_cold.
- Two diode-connected nfets of 1/0.5 um across the load nodes now hold the saturated side
  within a threshold of the other (load_p at 0.77 V at sf_cold). At balance they have no
  voltage across them and carry nothing, so they add no offset. In a run-in of the
  comparator alone from 150 mV at a common mode of 0.34 V (30 samples), early falls went
  from 16 samples at sf_cold and one at ss_cold to none. The diodes are listed last in the
  subcircuit so that every other device keeps its mismatch draw, which keeps each sample
  comparable with its earlier runs.
- With the diodes alone sample 18 read −14.18 LSB and offset_sigma at sf_cold was 2.76 LSB.
  Its COMP rested at 0.53 VDD through the ramp and crossed VDD/2 46 mV early, and it had
  rested at 0.68 VDD before the change as well. The second-stage output rests on its clamp
  at vcasc less one Vgs, and the inverter switches at the Vgs of its nfet at the 52 nA
  pull-up, so the margin between the two was a difference of weak-inversion Vgs values of
  minimum devices. In the comparator's DC transfer (30 samples) it was 101 mV on average
  and 28 mV at worst at sf_cold, and 44 mV at worst at ff_hot. The clamp is now 0.42/2 um,
  and the inverter's nfet and the reference diode xrep_n are both 2/0.3 um, one a copy of
  the other at the same current. That adds about 50 mV to the average margin, the worst of
  30 samples is now 103 mV at sf_cold and 135 mV at ff_hot, and no sample of the run-in
  rests below 0.99 VDD at any of the five corners.
- Two other fixes were tried and dropped. pfet diodes from VDD to each load node gave the
  same trip figures, but they leak at balance at the hot corners, where the loads drop
  only 0.14 V. Cutting the second-stage tail from 280 to 200 nA, below each pfet source,
  kept the tail node up, but on top of the diodes it raised the comparator's trip sigma at
  sf_cold from 1.6 mV to between 2.1 and 2.8 mV and moved its mean trip at ff_hot by 3 mV.
- The 25 nA lift into the second stage stays. While tracking, the held inputs sit above the
  comparator's range at tt and the hot corners. With the lift COMP was low in all 30
  samples at tt, ff_hot and fs_hot (operating point with both inputs at VDD/2). Without it
  7 or 8 samples at each of these corners were high and 1 or 2 sat between the rails, for
  the whole of tracking, which starts at clock 0 of the next frame. At 1.62 V and 0 C the
  inputs at VDD/2 are still inside the range, so COMP follows the sign of the held
  difference plus the comparator's offset, with or without the lift. The count is safe in
  either case, because a fall after the edge that starts clock 0 reaches the counter two
  edges later, when counting has already stopped. The lift buys a defined level at the
  synchroniser's input, and its shift of the trip cancels part of the delay.
- In LFP mode at sf_cold the replica loop of the bias before its rework (see Corners and
  overload of the LNA and its bias) spread widely over the same 30 samples. VTUNE
  was 0.49 to 0.92 V in 28 samples, 1.13 V in sample 29 and 1.58 V in sample 7, within
  42 mV of the supply. The OTA inputs sat up to 26.5 mV from VCM (sample 18), and VCM was
  11 to 29 mV below VDD/2. None of it reached the held difference above.

The offset rows now hold at all five corners (offset, 30 samples each). These runs used the
bias before its rework. After both changes were joined, offset at sf_cold gave a mean of
0.47 LSB and a sigma of 0.86 LSB (30 samples), and channel at sf_cold a residual of
0.41 LSB with no early trip.

| Corner | offset_mean | offset_sigma | Range of the samples | CPU time per sample |
|---|---|---|---|---|
| tt | 0.00 LSB | 0.83 LSB | −1.46 to 1.67 LSB | 19.0 s |
| ss_cold | 0.61 LSB | 0.79 LSB | −0.96 to 2.49 LSB | 20.8 s |
| ff_hot | −0.45 LSB | 0.91 LSB | −2.31 to 1.26 LSB | 30.4 s |
| sf_cold | 0.57 LSB | 0.79 LSB | −1.01 to 2.46 LSB | 17.8 s |
| fs_hot | −0.72 LSB | 1.25 LSB | −3.52 to 2.51 LSB | 18.5 s |

CPU time is the user time of `signoff sim` over the 30 runs, one thread each, divided by
30. The 30 samples at ff_hot took 15.2 CPU minutes, and sample 19 alone took 329 s against
18 to 35 s for the others, with time steps down to 10 ps through the ramp. All five
corners took 53 CPU minutes.

The block benches on the new comparator, one run each, nominal devices:

| Bench | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| adc_cmp, delay from a 150 mV run-in | 0.57 clocks | 1.21 clocks | 0.25 clocks | 1.19 clocks | 0.31 clocks |
| adc_cmp, output falls | 1 | 1 | 1 | 1 | 1 |
| adc_cmp, supply | 2.87 uA | 2.85 uA | 2.83 uA | 2.80 uA | 2.85 uA |
| adc_frame, mid-scale error | 0.04 LSB | 0.64 LSB | −0.45 LSB | 0.57 LSB | −0.75 LSB |
| adc_frame, COMP falls in the ramp | 3 | 3 | 3 | 3 | 3 |
| adc_ramp, mid-scale error | −0.05 LSB | −0.06 LSB | 0.23 LSB | −0.05 LSB | 0.80 LSB |
| adc_th, droop of the held positive side in 40 us | −0.49 mV | −0.46 mV | −0.51 mV | −0.56 mV | −0.37 mV |
| cosim_smoke, code | 173 | 173 | 173 | 173 | 173 |

The delay from the longer run-in includes the first stage's recovery, and the old
comparator gave 0.36 clocks at tt and 1.39 at ss_cold on the same bench. The comparator's
trip sigma in the run-in of the comparator alone is 1.85 mV at tt, 1.59 mV at ss_cold,
2.06 mV at ff_hot, 1.58 mV at sf_cold and 2.09 mV at fs_hot (30 samples each), close to
the figures recorded above and still over the 1.5 mV budget at tt.

## Crossings

`make crossings` ran each block bench and the shortest channel benches once at the four
crossings that the signed-off corners leave out: ss at 70 C and 1.62 V with low passives
(ss_hot_low), ff at 0 C and 1.62 V with high passives (ff_cold_low), ss transistors with
low passives at 0 C and 1.62 V (ss_passives_low), and ff transistors with high passives at
70 C and 1.98 V (ff_passives_high). The configuration is benches/crossings.toml. It holds
no rows, so each figure was read against the specification's limit or the block's budget.
Every figure is from the schematic, nominal devices, one run each, on the circuit after the
rework of the bias, the pseudo-resistors and the comparator. The whole run took 9.7 CPU
minutes.

| Bench, figure | ss_hot_low | ff_cold_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| lfp, gain at 1 kHz | 39.81 dB | 39.84 dB | 39.85 dB | 39.87 dB |
| lfp, high-pass corner | 4.47 Hz | 2.55 Hz | 3.04 Hz | 3.94 Hz |
| ap, high-pass corner | 357 Hz | 286 Hz | 370 Hz | 296 Hz |
| ap, low-pass corner | 10.1 kHz | 9.84 kHz | 11.3 kHz | 9.43 kHz |
| ap, input noise (.noise estimate) | 5.07 uVrms | 4.40 uVrms | 4.49 uVrms | 4.89 uVrms |
| loop, dm and cm phase margin | 84.4, 79.3 deg | 89.4, 75.2 deg | 79.1, 75.9 deg | 91.2, 68.2 deg |
| startup, settle_us | 69.2 us | 44.3 us | 55.1 us | 65.4 us |
| startup, band change to AP and to LFP | 11.1, 6.8 us | 6.6, 0.6 us | 6.7, 0.7 us | 6.4, 5.0 us |
| swing, gain change and THD | 0.09 dB, 1.73% | 0.01 dB, 0.83% | 0.10 dB, 1.11% | 0.03 dB, 0.72% |
| channel, code amplitude and residual | 0.889, 0.48 LSB | 1.102, 0.44 LSB | 0.909, 0.37 LSB | 1.056, 0.49 LSB |
| channel, power in the larger band | 29.7 uW | 30.1 uW | 29.1 uW | 43.2 uW |
| pseudores_swing, worst large-signal ratio | 0.74 | 0.65 | 0.63 | 0.76 |
| bias_servo, overshoot and settling | 0%, 14.6 us | 0%, 16.0 us | 0%, 13.2 us | 0%, 16.7 us |
| ota_open_loop, A0 | 79.3 dB | 81.1 dB | 82.6 dB | 84.6 dB |
| adc_cmp, delay and output falls | 1.26 clocks, 1 | 0.83 clocks, 1 | 1.21 clocks, 1 | 0.25 clocks, 1 |
| adc_ramp, mid-scale error | −0.07 LSB | −0.05 LSB | −0.08 LSB | 0.22 LSB |
| adc_th, droop of the held positive side | −0.59 mV | −0.45 mV | −0.57 mV | −0.40 mV |
| adc_frame, mid-scale error and COMP falls | 0.79 LSB, 3 | 0.23 LSB, 3 | 0.68 LSB, 3 | −0.64 LSB, 3 |
| cosim_smoke, code | 173 | 173 | 173 | 173 |

- No block stops working and no row is missed at a crossing, so no crossing is kept as a
  row. The code amplitude follows the MIM corner as at the signed-off corners, and the trim
  covers it.
- adc_th also drives one held node 0.3 V below ground, beyond full scale, and there it
  droops by 109 mV in a frame at ss_hot_low, through the forward-biased junctions of the
  hold switch. A trimmed channel reaches at most about −0.07 V in range (see Full-scale
  trim and power in both bands), where the junctions carry a small fraction of that
  current. The droop at −0.07 V was not run, and stays with the comparator's range on the
  pending list.

## Co-simulation after the corners were joined

- A lost control edge at ss_cold. The first whole sign-off run after the LNA, bias and
  converter work were joined gave a trim run at ss_cold and code 6 with a residual of
  30.3 LSB: in the last LFP frame RAMP never rose, so the frame read code 0, while the
  other 20 codes sat on the sine. The same deck converted cleanly outside the sign-off
  tool's HSPICE compatibility mode. The co-simulated controller cannot step back when
  ngspice rejects a time step, and the log shows "XSPICE time is behind vtime" at the
  start of that frame: an output announced in a step that was then thrown away is never
  announced again. With the controller's output delay at 0.5 ns the step cut that brings an
  output in is only 0.17 ns after it and often cannot be placed. The delay is now 5 ns, and
  the same run converts (trim, ss_cold: 0.895 at code 6, residual 0.40 LSB). Such warnings
  still appear, about 20 a run, so a lost edge can only be ruled out by its effect on the
  codes.
- The trim search read only the amplitude of each fit, so that run still printed a full
  scale of 5.35 mV. Each run of the trim bench must now also fit within the function row's
  2 LSB of residual, or the bench fails. The channel bench's residual is judged by the
  function row, and the offset bench checks each code against its own trip time.

## Peaking at the band edges

- Since the rework of the pseudo-resistor units the response peaks near each high-pass
  corner: 40.53 to 40.71 dB against 39.84 to 39.89 dB at 1 kHz in LFP (lfp, tt, 27 C), and
  40.63 to 40.71 dB in AP (ap, tt, 27 C), where the units before the rework peaked by
  about 0.02 dB. The midpoint capacitors to VSS turn each stack into an RC ladder whose
  phase lag adds to the 90 degrees of C2 near the corner. A probe with smaller midpoint
  capacitors on a private copy gave a peak of 0.2 dB at 1/1 um and 0.06 dB at 0.5/0.5 um
  (lfp and ap, tt, 27 C), but let the midpoints jump at a change to LFP by 120 mV and
  380 mV at sf_cold (startup probe), where 2/2 um holds them within 35 mV. We keep 2/2 um.
  The peak stays inside the specification's ±1 dB around 40 dB, no row bounds the
  flatness of the band. The ap bench refers its noise to the peak gain, which gives about
  8% less than referring it to 39.9 dB would, so the worst 5.11 uVrms (ap, fs_hot) would
  read about 5.5 uVrms that way, still under 6. A midpoint hold that does not load the
  ladder is open work.

## CPU time at five corners

User time on one thread per run, from `signoff sim` at each bench's slowest corner, on the
circuits of this revision or the one just before the last fix of their block.

| Bench | Slowest corner | CPU time |
|---|---|---|
| lfp, four supply and temperature ends | varies | 6 to 11 s |
| ap, four ends | varies | 6 to 9 s |
| loop | varies | 4 to 6 s |
| swing | varies | 9 to 17 s |
| startup | fs_hot | 29 s |
| cmrr, 30 samples | sf_cold | 136 s |
| channel | sf_cold | 80 s |
| trim, two or three channel runs | ss_cold | 130 to 190 s |
| offset, 30 samples | ff_hot | 15.2 min, one sample 329 s |

The whole of .ci/run on a clean clone took 10.7 minutes on 8 cores, with 70 CPU minutes,
of which the sign-off's rows took 618 s.

## Layout of the CMFB

The CMFB (subckt cmfb) is drawn as the cell lna_cmfb by draw_cmfb in layout/lna.py. It is
93.2 um wide and 35.7 um tall, and its top edge faces the OTA. The sense core takes the left
part, with the deep n-wells of the two degeneration chains along the bottom edge, and the
CMC path takes the right part under the 22 x 22 um MIM. Every device of the subckt is drawn
and no dummy is added.

| Port | Layer | Where, from the cell's origin (um) |
|---|---|---|
| VDD | met1 | rail along the top edge, y = 34.8 to 35.7 |
| VSS | met1 | rail along the bottom edge, y = 0 to 0.8 |
| OUTP | met3 | lane ending at the top edge, x = 12.0 |
| OUTN | met3 | lane ending at the top edge, x = 34.0 |
| VCM | met3 | lane ending at the top edge, x = 36.0 |
| IBIAS | met3 | lane ending at the top edge, x = 40.7 |
| CMC | met3 | lane ending at the top edge, x = 45.5 |

The lanes are 0.38 um wide. DRC (the kit's KLayout deck and Magic's full rules) and LVS
were run with `signoff run --only drc,lvs` on a test cell that holds lna_cmfb alone with its
ports labelled, against spice/cmfb.spice. Both pass, with 36 devices and 7 ports matched,
and the LVS run gives an area of 3327 um². The block is placed under the OTA in the cell
lna, and its extraction is part of the core's (see The drawn LNA core).

- Poly spacing (poly.2) between the stacked tail rows at a pitch of 2.0 um. A row's top gate
  bar ends 0.75 um above its diffusion and the next row's gates start 0.13 um below theirs,
  so rows of w = 1 um need at least 2.09 um. The tail rows are 2.1 um apart.

## The core's own bench and its coupling figures

The drawn core is signed off in signoff/lna.toml, whose bench (benches/lna.sp) holds the
core and the bias block alone (the bias by the deck's own include, as a fixture, so the
configuration judges the drawn cell alone), in LFP, with the electrode model on each input and one
hold capacitor on each output, its bottom plate at VDD as while tracking. The bench's
post script (measure/coupling.py) sums the extracted netlist's C elements between each
OTA input and each output and prints them in fF beside gain_1k_db. The C2 units are MIM
devices in that netlist, so C2 itself never counts. On the schematic the script prints no
coupling, because the schematic has no drawn wiring.

Before the core was drawn only the schematic was run:
`signoff sim signoff/lna.toml lna --corner tt --schematic`, and the same at sf_cold.

| Corner | 0 C, 1.62 V | 0 C, 1.98 V | 70 C, 1.62 V | 70 C, 1.98 V |
|---|---|---|---|---|
| tt | 39.850 dB | 39.894 dB | 39.806 dB | 39.880 dB |
| sf_cold | 39.864 dB | 39.895 dB | 39.810 dB | 39.880 dB |

These agree with the lfp bench on the whole channel, which gave 39.80 to 39.89 dB at tt in
the last CI sign-off run. The figures of the extracted core are in The drawn LNA core.

- Magic counts metal4 over a MIM unit as coupling to that unit's own bottom plate. We
  extracted one 10 x 10 um unit on a toy cell (`signoff extract`, parasitics "c"). With a
  9 x 9 um metal4 pad over the top plate, the netlist holds 8.73 fF between the plates
  beside the MIM device, and with a 1 x 1 um pad over the one via only 0.35 fF (8.31 and
  0.34 fF with the metal3 enclosure cut from 1 to 0.3 um). Magic's stack for the kit puts
  the capm layer below metal3, so nothing shields metal4 from the bottom plate in its
  model. Across C2 this shows up in coupling_gp_outn_ff and coupling_gn_outp_ff, and it
  lowers the simulated gain by about 0.043 dB per fF unless every C1 unit carries the same
  share. The layout therefore draws the same metal4 over every unit of C1 and C2.
  coupling_gp_outn_ff and coupling_gn_outp_ff then still hold the C2 pad's own share,
  which is no wiring fault.

## Closed-loop step of the LNA core

The loop bench breaks the loops inside lna_loops, which the extracted core does not
contain, so the lna_step bench steps the closed loop of the cell lna itself. It holds lna
and the bias as the loop bench does, with the electrode model, in the LFP band. The load
is the loop bench's track-and-hold with its bottom plates at VDD. The benches built on the
analog top add the comparator's inputs on the held nodes and 20 fF of wire estimate on
each output, about 40 fF against 6 pF. The transient runs once with TRK high and once with
TRK low, and each row takes the worse of the two.

- Normal operation. A differential step of 0.5 mV at the electrodes at 5 us gives 49.4 mV
  at the outputs. Overshoot and settling are read on the output difference against its
  mean from 145 to 155 us. The high-pass decay over that window is below 0.002% at every
  corner (overshoot_pct).
- SETTLE high. SETTLE rises at 155 us. No port then sets the differential output, so at
  165 us a current of 125 nA is driven into one output and drawn from the other. The OTA
  inputs (GP and GN) move by 4.0 to 4.3 mV, and overshoot and settling are read there
  against their mean from 180 to 185 us.

Settling means staying within 1% of the step, counted from the step.

### Limits from the phase margin

The loop rows ask for 60 deg. We take a two-pole loop, an integrator with a second pole
at ωp, whose crossover is ωc. At 60 deg ωp = √3 ωc, so the closed loop has ωn = √2 ωc and
a damping of √3/(2√2) = 0.61. Its step overshoots by exp(−πζ/√(1 − ζ²)) = 8.8%, and the
envelope of its error, exp(−ζωn t) with ζωn = 0.87 ωc, falls to 1% after
ln(100)/(0.87 ωc) = 0.85/fc.

The loop bench gives these crossovers on the schematic (loop, each corner, TRK high and
low):

| Corner | Normal, TRK high | Normal, TRK low | SETTLE, TRK high | SETTLE, TRK low |
|---|---|---|---|---|
| tt | 13.8 kHz | 16.5 kHz | 366 kHz | 385 kHz |
| ss_cold | 11.6 kHz | 13.8 kHz | 271 kHz | 289 kHz |
| ff_hot | 14.5 kHz | 17.4 kHz | 390 kHz | 409 kHz |
| sf_cold | 11.4 kHz | 13.6 kHz | 296 kHz | 311 kHz |
| fs_hot | 14.5 kHz | 17.4 kHz | 387 kHz | 407 kHz |

At the lowest crossover, 11.4 kHz in normal operation and 271 kHz with SETTLE high, 0.85/fc
is 74 us and 3.1 us. These are the rows' limits, with 8.8% on both overshoots.

- A one-pole loop at the same crossover settles in ln(100)/ωc = 0.73/fc, and the exact
  step of the 60 deg loop in 0.71/fc. A loop that keeps its crossover and falls below
  58.5 deg, where its first undershoot leaves the 1% band, takes at least 0.92/fc. The
  settling limit therefore separates the two cases at the slowest corner only, and the
  overshoot limit holds everywhere.
- A one-pole loop at the slowest crossover sits 13% under the settling limit, so the
  margin in normal operation cannot be larger than that.

### Results on the schematic

| Corner | overshoot_pct | settle_us | settle_overshoot_pct | settle_settle_us |
|---|---|---|---|---|
| tt | 0.0002% | 53.5 us | 0.0006% | 2.38 us |
| ss_cold | 0.0009% | 63.4 us | 0.11% | 2.05 us |
| ff_hot | 0.0002% | 51.0 us | 0.05% | 2.28 us |
| sf_cold | 0.0011% | 64.6 us | 0.0007% | 2.80 us |
| fs_hot | 0.0002% | 51.0 us | 0.07% | 2.23 us |
| Limit | 8.8% | 74 us | 8.8% | 3.1 us |

Each figure is from lna_step (one run at each corner) and is the worse of TRK high and
low. TRK high is the slower state in normal operation at every corner. In normal
operation the settling time lies within 1.5% of 0.73/fc at the loop bench's crossover in
both TRK states, as a one-pole loop with its 91 deg would. Each run took 7.7 to 9.3 s of
user time on one thread.

- A probe added capacitance to ground at the OTA's folding nodes (a private copy of the
  OTA, tt). With 200 pF a side, the loop bench gave 52.8 deg (TRK low) and 55.6 deg
  (TRK high) in normal operation and 13 deg with SETTLE high. lna_step gave overshoots of
  15.7% and 13.0% in normal operation, close to the 15.4% and 12.7% of two-pole loops at
  those margins, with a settling time of 105 us, and 101% and 17 us with SETTLE high.
  With 60 pF the margins were 73 and 23 deg, the normal step overshot by 0.6% and the
  SETTLE step by 210%.
- The first runs above were made before the core was drawn. In the CI sign-off run on
  the extracted core, settle_us is 55.3 to 69.0 us (limit 74 us, sf_cold the highest) and
  settle_settle_us 2.04 to 2.91 us (limit 3.1 us), with overshoot under 0.3% in both
  states: the extraction lowers the crossover a little, as expected, and every row holds.

### Failures met

- The first SETTLE step raised SETTLE while the outputs still held the 50 mV of the normal
  step, and read the outputs. At ss_cold they crossed their final value by 7.8% of the
  step, while the loop bench gives 80 deg there. The figure was the same at half the step
  and with a 5 ns time step. A step in series with the OTA inputs of lna_loops (probe,
  ss_cold, SETTLE and TRK high) gave 65% at the outputs and 0.1% at the inputs.
  The output is the OTA input plus the drop across the switch, and the current that
  charges C1 through it adds a zero. The bench now steps a current into the outputs and
  reads the OTA inputs, where the response has the loop's poles alone.
- The first cut held the analog top and drove SETTLE and TRK through behavioural sources
  scaled by VDD. At sf_cold the operating point search failed and its transient fallback
  left the OTA inputs at 18 mV and the outputs at 1.43 V, so the outputs did not move with
  the step. With plain sources it converged. The bench now holds the blocks directly,
  because the current step needs the LNA outputs at the top level, and its search
  converges from zero at all five corners without a nodeset. The nodeset of the other LNA
  benches names the hierarchy of the analog top. The bench fails when either step is far
  from its expected size.

### The circuit fault, re-aimed

follower_body_to_ground now ties the body of the follower replica xmfr in the bias to
ground instead of its source. The bias stays on its schematic once the core is drawn, so
the fault still reaches the ap bench. The replica follower's current at the voltage that
the servo holds falls (22.6 nA to 5.2 nA at tt, 0 C, 1.62 V), VTUNE falls with it (0.515
to 0.459 V), and every unit follower carries less.

| Corner | ap_highpass, clean | ap_highpass, with the fault |
|---|---|---|
| tt, four supply and temperature ends | 313 to 350 Hz | 9.3 to 55 Hz |
| ss_cold, four ends | 273 to 306 Hz | 9.7 to 57 Hz |

Both runs are ap on the schematic, the faulted one on a private copy with the patch
applied. The row's window is 150 to 600 Hz, so the fault keeps `fails = "spec:ap_highpass"`.
The fault check of `signoff run` was not run.

## The drawn LNA core

The cell lna is drawn by layout/lna.py, which `make gds` runs into build/gds/lna.gds. The
OTA sits under the capacitor array with its input pair nearest it, and the CMFB sits under
the OTA. The P side of the feedback network (GP and OUTN) is on the left and the N side
mirrors it on the right.

- The array is 12 columns by 28 rows of 10 x 10 um units at a pitch of 11.6 by 11.8 um,
  which keeps every capm 1.34 um from metal3 of another net. C1P and C1N take whole rows
  in the pattern NPPNNPPNNP, mirrored, so both share one centroid and every column. Each
  row's top plates form one met4 finger that reaches the GP spine on the left or the GN
  spine on the right, so the two input nets interleave as combs on met4 and never cross.
  The bottom plates join the same way on met3 under the spines and leave at the top.
- C2P and C2N are the outer units of the row nearest the OTA, beside their spines. Each
  output rises outside the array to its load capacitors in the five rows at the far end,
  and returns on met2 beneath the C1 bottom plates to its C2 unit.
- The load capacitors now have their top plate on VSS (spice/lna.spice follows), so a
  VSS sheet covers the output plates, and no output needs met4.
- A ring of dummy units, both plates on VSS, closes the array, and the dummies between C2P
  and C2N fill the rest of their row. LVS drops them as shorted.
- The input pair is ABBA in two-finger units with an off dummy finger at each end on TAIL,
  and its substrate ring. The dummies are in the schematic (spice/ota.spice), because LVS
  keeps a transistor whose drain and source are tied together. The folding sources are
  AABBBBAA with the PB diode and the NC feeder at the ends of the same diffusion, and the
  output sinks are ABBA.
- Each chain of four pseudo-resistor units is folded two by two beside the input pair,
  under its input net's run to the spine. Each follower has its own deep n-well with its
  p-well tap on its source, and each pair its own n-well on its midpoint.
- Each net in the OTA's routing channels has a met2 track at a height chosen by hand; pins
  drop straight onto it. The script refuses two nets whose drops would meet.

The core's configuration (signoff/lna.toml) checks it with the kit's KLayout deck and
Magic's full rules, LVS against spice/lna.spice, and capacitance extraction. Resistance
is not extracted, as the tool notes advise for the MIM array, and antennas are not checked.

Magic's extraction puts about 10.5 fF between the plates of every MIM unit beside the MIM
device (1.047 pF from INP to GP over the 100 units of C1P, 9.67 fF from GP to OUTN at the
one unit of C2P), the effect found on a single unit before the core was drawn. Every unit
carries the same met4, so C1 and C2 both grow by about 5% and their ratio holds: the
extracted LFP gain is 0.03 to 0.07 dB above the schematic's at tt. The same effect makes
most of coupling_gp_outn_ff and coupling_gn_outp_ff, which therefore read about 10 fF; the
cross terms, GP to OUTP and GN to OUTN, are 0.14 and 0.43 fF. The extracted wiring
capacitance that sign-off reports is dominated by it too.

Failures met while drawing, each with its fix:

- PC and NC shorted in channel A: a gate pad dropping up to PC and one dropping down to NC
  sat at the same x. The NMOS row now starts 2 um to the right, and the script refuses any
  two drops of different nets closer than 0.45 um whose spans overlap.
- LVS named a device that reached VSS only through the substrate: the tap rail over the
  NMOS row is li1 only, so TAIL can cross it on met1, and nothing joined it to the VSS
  track. It now has mcons and met1 to the track at both ends.
- Met1 spacing (met1.2) between two 0.32 um pads joined by a 0.29 um wire, a notch of
  0.015 um. Wires between pads are 0.32 um wide.
- MiM cap spacing to via2 (capm.8): a via2 0.1 um from capm fails Magic, which measures
  from the via2's own enclosure. The bottom plate's lower edge is 0.45 um wide and the
  via2s sit 0.15 um from capm.
- Metal3 area (met3.6) at via stacks: 0.38 um pads are under 0.24 um². A stack draws a
  0.5 um pad on met3.
- The core's lna_gain row was reported as met only on the schematic while the bias block
  was a listed cell without a layout. The bias is now the bench's fixture by its own
  include, and the configuration judges the drawn cell alone.
- Benches that name inner nets (benches/settle_state.inc, benches/startup.sp) failed on
  the flat extraction, where x1/n becomes x1_n. They use the extracted names. The crossings
  configuration (benches/crossings.toml) still held the LNA on its schematic, where those
  names do not exist, so it now gives lna the same layout key; lfp at ss_hot_low runs on
  the extracted core (39.89 dB at 1 kHz, 0 C). The table in Crossings was run on the
  schematic before the core was drawn.
- Start-up failed at fs_hot on the first extracted run, 128 us against the limit of 100
  us (CI, before this fix). The VTUNE and SETTLE lines ran side by side across the OTA,
  0.3 um apart, with 14.5 fF between them. In LFP mode VTUNE is the node of the 60-unit
  sink diode, which carries the replica follower's 0.25 nA at fs and 70 C, so the kick of
  SETTLE's fall took 128 us to recover. SETTLE now runs over the input pair, 25 um from
  VTUNE, and start-up at fs_hot is 65 us. The move also halves the mismatch of SETTLE's
  coupling to GP and GN, now 1.16 and 1.06 fF.
- mode_change_to_lfp at fs_hot rose from 58 us on the schematic to 95 us on the
  extracted core, against its limit of 100 us. In LFP each unit follower carries a
  fiftieth of 0.25 nA there, and the extraction adds about 2.5 fF of wiring to each unit
  gate (6 fF in all, 2.8 fF of it to VDD, where the gate line crosses the deep n-well's
  ring). The row is met, with 5% margin at that corner.


## The logic bench around the model

The logic bench (tests/logic/channel_logic_tb.sv, `make logic-bench`, sign-off bench
logic) runs the controller inside the channel model twice, with
tests/cases/logic_params_shortest_delay.txt and logic_params_longest_delay.txt. These are
test inputs with nominal values, no noise or offsets and high-pass corners of 1 uHz, so
that a DC input converts, and a comparator delay of zero and of two whole clocks. The
comparator measures 231 to 270 ns on transistors (model bench), and its budget allows up to
two clocks at any corner (see The comparator's delay in the logic bench, below). The bench takes the parameters from
the model once it has read them, and works out, for every input, the ramp clock in which COMP must fall and the code that
follows. Each checked input sits at the centre of its code's part of a clock, so the
expected code is never in doubt.

We check the outputs three times a clock against the frame table, SETTLE and VALID, and
the data that VALID presents. RAMP must fall at the third clock after the fall of COMP
that the model gives, and DATA must carry the code of that fall. For each checked frame
COMP must also fall in the ramp clock that the input asks for, and DATA must be that code.
The run covers:

- reset at power-up in LFP mode, and a reset in the middle of a ramp followed by a run
  in AP mode, with the outputs checked during reset and after its release;
- every code from 0 to 255 in LFP mode upwards and in AP mode downwards, a positive
  input beyond full scale (code 255, COMP never falls) and a negative one (code 0, COMP
  low before the ramp);
- MODE changes in both directions, in the middle of a frame, at the last clock that its
  frame sees, and twice in a row with the second change while SETTLE is high.

The Dawrel channel architecture (Signal chain) says that VALID stays low until the first
frame that starts after SETTLE falls. The controller reads that frame as the first one
whose start comes after the fall, so the frame that starts with the fall gives no code. After reset the first VALID carries the
code of frame 2, at clock 2 of frame 3, and the bench holds it to that rule.

A run takes about 10 s, so the bench is not part of `make test`. The tests of its inputs
(tests/test_logic_bench.py) are: no parameter file, a file that does not exist or a
garbled one stops the run with a non-zero exit, and so does a file with noise, which
prints `failures = 1`.

### Failures met

- COMP fell in the ramp's first clock in every frame, so every code read 0 (1040
  failures, two for each checked frame whose code is not 0). The model
  plans each change of COMP in an automatic task that forks a waiting process, and the
  process reads the task's own plan number and level after its delay. Under Icarus 13 a
  process forked by one call of an automatic task sees the variables of the next call.
  The model plans twice at a clock edge, once for the edge and once for the controller's
  new outputs, so the first plan fires after the comparator's delay with the level of the
  second. At the ramp's first edge that is a fall 90 ns later. A short case shows the
  same: two calls of a task that forks `#(wait) if (plan == this_plan) out = level`, with
  waits of 90 and 500 ns, change `out` at 90 ns. The model now keeps the time and level
  of the latest plan in module variables, and a waiting process acts only if its wake-up
  time is still the latest plan's. The comparator's delay has meanwhile moved out of the
  plan into a transport delay (see The channel model), which by itself had hidden the
  fault at this bench's 90 ns delay.
- The positive input beyond full scale was first followed by the negative one. The LNA
  output was already negative when the next frame started to track, so COMP fell in its
  clock 0, inside the two clocks that the controller still watches. The code was 255 as
  it should be, but the frame was not a case without a trip. The input above full scale
  is now followed by a positive one.

### Results

| Run | Model | failures | checks | codes checked |
|---|---|---|---|---|
| `signoff sim signoff/dawrel.toml logic`, first model | each plan in the forking task | 1040 | 547651 | 524 |
| `make -s logic-bench` | plan in module variables, delay after the plan | 0 | 547651 | 524 |
| the same on a copy with count_from_ramp_start applied | as above | 529792 | 547651 | 524 |

All three are model runs. On an earlier scratch copy of the model the bench also failed
each of these changes to the controller: VALID allowed in the frame that starts with
SETTLE's fall (4800 failures), no extension of SETTLE after a MODE change in the middle
of a frame (3999), RAMP not stopped at the trip (213840), DATA and VALID at clock 3
(3854), and MODE changes ignored (10758). Those changes were not rerun on the model as
it now stands. The fault check of `signoff run` is in CI.

## The controller in the stock flow

`make flow-bench` takes rtl/controller.sv through OpenROAD-flow-scripts on sky130hd at
6.4 MHz, in build/flow, and then times the routed result one corner at a time. The flow
loads the slow view (ss_100C_1v60) and the fast view (ff_n40C_1v95) together, so that its
repairs see both, and it repairs hold with 0.1 ns to spare. The kit has no view at the top
of the supply, so the fast corner is at 1.95 V, not 1.98 V. After the flow, one openroad
session for each corner reads 6_final.odb with that corner's Liberty and the flow's own
extraction (6_final.spef), derates every delay by 5% early and late, and writes the
reports that measure/flow_figures.py reads.

Ports that are timed against the clock get a fifth of the period on the far side. RST_N,
MODE and COMP are asynchronous and meet two flip-flops first, so they have a max delay of
the same 31.25 ns and no hold check.

The violations figure adds up the router's DRC markers on the final layout (its checker
run again on 6_final.odb), the flow's KLayout DRC markers on 6_final.gds, the nets that
break the antenna rule, and the pins over a slew, capacitance or fanout limit at each of
the two corners. Power is taken at tt_025C_1v80 with the inputs toggling 0.1 times a
clock period at a duty of 0.5, which OpenSTA carries through the logic.

### Results

From `signoff sim signoff/dawrel.toml flow`, on the routed layout with the flow's
extracted parasitics. A second run gave the same figures.

| Figure | Value | Row |
|---|---|---|
| violations | 0 | flow_violations |
| slack_slow_ns | 0.157 (hold; setup 30.66) | flow_slack_slow |
| slack_fast_ns | 0.112 (hold; setup 31.07) | flow_slack_fast |
| power_uw | 21.2 | logic_power (stretch) |

The setup figure is set by the 31.25 ns bound on the asynchronous inputs. The longest
register path at the slow corner takes 5.9 ns, with 150.6 ns of slack. The flow found no
hold miss to repair.
The layout holds 42 flip-flops and 685 instances, 420 of them fill and 67 taps, on a die
73.5 um square. Of the power, the clock network takes 9.9 uW and the flip-flops 11.1 uW,
mostly at their clock pins, so the figure hardly depends on the assumed input activity.

Not run: an LVS of the controller, a simulation of the routed netlist, power from a
recorded activity, and timing at the typical corner.

### Failures met

- The first run counted no fanout violation because Liberty sets no fanout limit. Timed
  with a limit of 10, nine pins were over it and one buffer drove 23 loads. The SDC now
  sets a limit of 16, and the flow's repair splits those nets.
- The first run left COMP and MODE's first flip-flops as unconstrained endpoints, and
  three inputs without an input delay, because the asynchronous inputs had only a max
  delay. They now have an input delay of zero, and the max delay still replaces the setup
  check.
- Synthesis ties the D input of the reset synchroniser's first stage high with a
  sky130_fd_sc_hd__conb_1, and that cell can break npc.2 when it is placed against some
  cells. The first layout passed the flow's KLayout DRC without any change, but the tie
  cell is now padded by one site on each side before every legalisation
  (flow/tie_padding.tcl), and the KLayout markers count towards the violations figure.

## The channel model

This section records the first model bench. Its agreement row compared the model's LFP
gain with the same .ac sweep that the model was fitted to, so it could not fail (design
review S1). The bench as it stands is in The model against the transistor channel, below.

The model bench (`model`, benches/model.py) sets the fourteen parameters of the real-number
model from block runs at the corner being judged, writes them to model_params.txt in its
run folder, and runs the model around the controller in Icarus. Each block run is one
ngspice thread, with the LNA on its extraction and the converter on its schematic, at trim
code 2.

| Parameter | Block run | Reading |
|---|---|---|
| lfp_gain, lfp_hp_hz, lfp_lp_hz | the lfp bench's circuit, .ac from 0.01 Hz to 1 MHz | first-order band fitted to the response |
| ap_gain, ap_hp_hz, ap_lp_hz | the ap bench's circuit, .ac from 1 Hz to 1 MHz | the same |
| noise_v_per_rthz | the ap bench's circuit, .noise from 300 Hz to 5 kHz | white input density that gives the same output noise through the fitted AP band, an estimate |
| lna_offset_v | the operating points of both | mean of the LFP and AP differential output offsets |
| th_gain, th_offset_v | the converter with its bias over two frames, at +0.3 V and −0.3 V from a 20 kΩ, 5 pF stand-in for the LNA output | held difference 1.5 clocks after the hold edge against the input |
| step_slope_v_per_us | the same | rise of HOLDP − HOLDN from that point to the start of the ramp's line, over 32 clocks |
| ramp_slope_v_per_us | the same | line fitted to HOLDP − HOLDN from 6 ramp clocks to 4 clocks before the trip, mean of both frames |
| cmp_offset_v | DC sweep of the comparator with its bias at each frame's crossing common mode | mean of the two static trip points |
| cmp_delay_ns | the converter run | COMP's fall after the ramp's line crosses the static trip point, mean of both frames |

The band is fitted as the model computes it, a first-order high-pass and low-pass. The gain
is read at the geometric centre of the −3 dB corners and divided by the first-order
roll-off there, and the corners and the gain are iterated together. The response peaks
near the high-pass corner (see Peaking at the band edges), 0.79 dB above its gain at 1 kHz
in LFP at tt, so a gain read at the peak would miss the agreement row on its own. The step
and the ramp's start are read from the top plates, so the charge of the reset release and
of the sinks' steering is inside step_slope_v_per_us.

The model then gives two figures. gain_1k_db is the amplitude of lna_out at the hold edges,
fitted at 1 kHz in LFP mode over 20 frames after the first four, for a 4 mV sine. sndr_db
comes from 256 codes in AP mode after 5 ms, with the model's noise at seed 1, fitted by
measure/sndr.py. The tone is 13/256 of the frame rate (1015.6 Hz), so each code falls at its
own phase of the sine, and its amplitude is set from the model's own parameters to 0.9 of
the code range (115.2 codes).

### Results

Both runs are `signoff sim signoff/dawrel.toml model --corner CORNER`, one at a time. The
transistor figure is the extracted LNA core with the bias and the track-and-hold as load;
gain_1k_db and sndr_db come from the model.

| Corner | LFP gain at 1 kHz, transistors | gain_1k_db, model | gain_error_db | sndr_db, model | CPU |
|---|---|---|---|---|---|
| tt | 39.950 dB | 39.947 dB | 0.003 dB | 46.69 dB | 28 s |
| ss_cold | 39.917 dB | 39.915 dB | 0.002 dB | 46.43 dB | 45 s |

| Parameter | tt | ss_cold |
|---|---|---|
| lfp_gain, lfp_hp_hz, lfp_lp_hz | 99.73, 2.83 Hz, 12.55 kHz | 99.48, 1.96 Hz, 10.64 kHz |
| ap_gain, ap_hp_hz, ap_lp_hz | 113.83, 340 Hz, 9.15 kHz | 112.25, 291 Hz, 8.06 kHz |
| noise_v_per_rthz | 70.9 nV/√Hz | 66.9 nV/√Hz |
| lna_offset_v | −3.9 uV | −3.9 uV |
| th_gain, th_offset_v | 1.0122, 0.0 mV | 1.0068, 0.044 mV |
| step_slope_v_per_us, ramp_slope_v_per_us | 0.1004, 0.02508 | 0.0878, 0.02189 |
| cmp_offset_v, cmp_delay_ns | 4.68 mV, 241 ns | 1.98 mV, 232 ns |

The model was not run at ff_hot, sf_cold or fs_hot, and `signoff run` was not run.

- The fitted AP gain (41.1 dB) lies above the whole AP response, which peaks at 40.85 dB
  near 1.4 kHz. The AP band is under 1.5 decades wide, so a first-order band with the
  measured corners needs that gain to pass through the measured centre. The model's AP gain
  at 1 kHz is then 40.60 dB against 40.73 dB on transistors at tt.
- The comparator's static trip point is +4.67 mV at tt and +1.98 mV at ss_cold, and moves by
  under 0.03 mV between the two crossing common modes (0.20 and 0.53 V at tt). At the ramp's
  slope COMP falls 1.5 clocks after the line passes that point, so the net trip lies 1.7 mV
  (count 205) and 1.0 mV (count 51) below zero at tt. Only that net trip reaches the codes.
- The converter on transistors is not quite linear. At tt the ramp is 3.934 mV a clock in
  the frame at +0.3 V and 3.905 mV in the frame at −0.3 V, and the step is 2.7 mV larger in
  the first. The model takes the means, so its codes can differ from the transistors' by
  about half an LSB near the ends of the range.
- sndr_db is what quantisation (0.29 LSB rms) and the model's noise (0.25 LSB rms at the
  codes, from its own parameters) predict together, 46.65 dB at tt.

### Long records

`make model-spectrum` and `make model-transfer` each run the model bench at tt first and
take that run's parameters. Neither runs in CI.

| Record | Stimulus | Result, model with the tt parameters |
|---|---|---|
| model-spectrum | AP mode, 2048 codes after 5 ms, 103/2048 of the frame rate (1005.9 Hz), 4.16 mV | SNDR 46.77 dB, ENOB 7.48, largest bin besides the tone −69.7 dBFS |
| model-transfer | LFP mode with lfp_hp_hz set to 1 uHz, a ramp from −5.47 to +5.47 mV (1.1 of the code range) over 8192 frames, 29 codes a step on average | no missing code, DNL within ±0.21 LSB except −0.59 LSB at code 1, end-point INL worst −0.59 LSB |

The spectrum is doc/plots/model_spectrum.png. The transfer is measured by measure/transfer.py
from the code density of the ramp.

Code 1 is narrow in the model because the comparator's delay, counted from its static trip,
is 1.54 clocks, while counting starts two clocks after the ramp. Code 1 would take the
inputs whose line crosses the trip point from 0.54 clocks before the ramp starts to 0.46
clocks after it. Before the ramp the top plates are still, so the first part reads 0 and
code 1 spans 0.46 LSB. The transistor channel was not run across that edge.

### Failures met

- All codes 0 in the first model run (model bench, tt). cmp_delay_ns was 240.6 ns, longer
  than a clock, and the model replans COMP at every clock edge, which cancelled the delayed
  change before it fired. COMP now follows the comparator's undelayed decision through a
  transport delay. tests/test_channel_model.py checks that a delay of one to three clocks
  adds exactly that many counts to every code.
- An offset given to the model's testbench never reached the codes. The testbench held the
  input at that offset before SETTLE fell, and SETTLE sets the high-pass state to the input.
  The input is now zero until SETTLE falls, and a test converts ±2 mV with a 1 uHz corner.
- The comparator's sweep took 75 s of CPU at tt, because every point of a 0.1 mV sweep over
  ±20 mV needed gmin stepping through the bias block's picoampere nodes. A coarse sweep in
  2 mV steps now finds the trip and a fine one in 0.1 mV steps measures it within ±2 mV of
  it. It takes 15 s at tt and 25 s at ss_cold, and gives the same trip within 1.2 uV.

### The circuit fault on the model

This section records how the fault was first aimed. It now fails lfp_gain instead (see
The fault mix, below).

c2_two_units (tests/faults/c2_two_units.patch) draws C2P and C2N as two units each in the
layout script: the outer unit of the C2 row and the dummy beside it, with their plates
joined. The extracted feedback capacitance doubles, and the model takes its gain from the
extraction.

| Run | gain_1k_db, model | gain_error_db |
|---|---|---|
| clean, tt | 39.947 dB | 0.003 dB |
| with the fault, tt | 33.963 dB | 0.003 dB |

The faulted run is `make gds` and the model bench at tt on a copy of the project in the run
folder, with the patch applied. model_gain (39 to 41 dB) fails there, so the fault has
`fails = "spec:model_gain"`. The fault check of `signoff run` was not run, nor the faulted
copy at the other corners.

## The comparator's delay in the logic bench

The first logic bench gave the model's comparator 90 ns, where the comparator measures 231
to 270 ns (model bench, schematic, five corners), about 1.5 clocks. The bench now runs
once with no delay and once with two whole clocks (312.5 ns), the longest that the
comparator's budget allows at any corner. `make logic-bench` prints each run's figures
under its delay and sums failures and checks, and it fails unless both runs print them.

With two clocks of delay a fall in ramp clock m needs a crossing m − 2 clocks into the
ramp, so codes 0 and 1 can only come from an input whose crossing lies before the ramp,
and such an input reads 0. The bench first asked for code 1 with its crossing exactly at
the ramp's first edge, where the model's decision is already low, and read two failures
(frame 6: COMP low before the ramp, code 0 against 2). An input asked for a code that the
delay leaves out of reach is now put half a clock before the ramp, where the code must be 0.

| Run | Model and controller | failures | checks |
|---|---|---|---|
| `make -s logic-bench`, no delay | as built | 0 | 547,651 |
| the same, two clocks | as built | 0 | 547,651 |
| the same, both delays | count_from_ramp_start applied | 1,050,027 | 1,095,302 |
| the same, both delays | scratch controller that stops watching COMP at the frame's last clock | 19,230 | 1,095,302 |

All four are RTL runs around the model. The last row is a scratch change that loses the
trips of ramp clocks 254 and 255 (design review R10), and it fails at both delays.

## The fault mix

The channel's configuration plants six faults, each aimed at the shortest bench that
catches it, because a fault reruns its row at every corner.

| Fault | Patches | Kind | Fails | Bench |
|---|---|---|---|---|
| follower_body_to_ground | spice/bias.spice | netlist | ap_highpass | ap |
| lna_on_comparator_bias | spice/afe.spice | netlist | ap_lowpass | ap |
| c2_two_units | layout/lna.py | layout | lfp_gain | lfp |
| follower_without_deep_nwell | layout/lna.py | layout | LVS of lna | (lna configuration) |
| count_from_ramp_start | rtl/controller.sv | logic | logic_bench | logic |
| ramp_slope_from_step | model/channel_model.sv | model | model_agreement | model |

lna_on_comparator_bias crosses the bias lines of the LNA and the comparator in the analog
top, which stays a schematic when every block is drawn. The OTA then runs from the
comparator's 0.5 uA and every current in it halves. On a patched copy the ap bench read
lp_hz 4.86 to 5.77 kHz over the four ends at tt and 4.55 to 5.41 kHz at ss_cold (ap, tt and
ss_cold, extracted LNA), against 8.5 kHz and 7.8 kHz at the worst end without it, so
ap_lowpass fails at 70 C and 1.62 V. The model takes its LNA band from the same circuit,
so its low-pass corners move with it, and its agreement with the transistors does not.

c2_two_units first failed model_gain, which reran the whole model bench at every corner.
The lfp bench sees the same halved gain in seconds: on a patched copy it read
gain_1k_db 33.93 to 33.97 dB over the four ends at tt (lfp, extracted LNA), so the fault now
fails lfp_gain.

ramp_slope_from_step lets the model's top-plate difference fall during RAMP at the step's
slope, the parameter on the line above the ramp's. The step runs four unit sinks and the
ramp one, so the model's codes shrink to a quarter around code 32 while the transistor
channel is unchanged. On a patched copy the model bench read gain_error_db 12.03 dB at tt
(model, against the extracted LNA's channel). At the other corners the step-to-ramp ratio
of the block runs is 3.97 to 4.01, so the figure is 12.0 to 12.1 dB there, and the model's
codes stay between about 4 and 63, so none clips and the fit holds. The model slip is the
only fault that reruns the model bench.

## The model against the transistor channel

The model bench now takes the agreement on the whole chain. It runs the channel bench's
circuit at trim code 2 through the run's header and netlist (LNA on its extraction, the
other blocks on their schematics, the co-simulated controller), with the 4 mV, 1 kHz sine
in LFP from SETTLE's fall at 51.25 us to the change of band at 1.152 ms, and fits the 21
codes held in that time with the channel's sine fit (measure/sinefit.py). The model, with
the parameters of the bench's own block runs, converts the same stimulus from its own
SETTLE fall, and the codes of the same 21 hold edges go through the same fit. The model's
noise is set to zero for this run, because ngspice's devices are silent in a transient.
gain_error_db is the magnitude of 20·log10 of the model's fitted code amplitude over the
transistors', and gain_ratio_db beside it keeps the sign. The .ac comparison of the first
bench stays as a printed diagnostic (ac_model_minus_transistors_db) that no row judges.
gain_1k_db is still the model's LNA output at 1 kHz in LFP, now from the same noise-free run.

| Corner | Code amplitude, transistors | Code amplitude, model | gain_ratio_db | Code phase, transistors | Code phase, model | CPU |
|---|---|---|---|---|---|---|
| tt | 102.10 | 102.70 | +0.051 | −6.05° | −4.40° | 106 s |
| ss_cold | 115.92 | 116.77 | +0.063 | −6.90° | −5.31° | 157 s |
| ff_hot | 89.63 | 90.43 | +0.077 | −5.88° | −4.08° | 124 s |
| sf_cold | 115.53 | 116.00 | +0.036 | −6.95° | −5.51° | 153 s |
| fs_hot | 90.53 | 90.91 | +0.037 | −5.81° | −3.97° | 131 s |

All from `signoff sim signoff/dawrel.toml model --corner CORNER`, one corner at a time,
before the fifth-order term of the next section was added (which acts in AP only). The
transistor column is the extracted LNA core with the other blocks on their schematics. The
channel run takes 74 to 90 s of the CPU times given, on a machine shared with other runs.
A rerun at tt with the fifth-order term gave the same gain_error_db, 0.051 dB.

The model's codes lead the transistors' by 1.4 to 1.9 degrees at every corner, about 4 us
at 1 kHz. The LNA itself is not the cause: a scratch .ac run of the model bench's lfp deck
at tt gives −4.57 degrees at 1 kHz on the extracted core, against −4.40 degrees for the
fitted first-order band. A scratch transient of the channel bench's circuit at tt to
0.4 ms, saving the LNA outputs and the held nodes, shows the cause. As each frame starts
tracking, the ramp and step nodes return to VDD, and the hold capacitors pull the LNA
outputs by about 15% of the previous held value (55 mV at a 396 mV output in frame 6). The
LNA does not quite recover within the 28 clocks of tracking, so each held value keeps a
little of the one before. Its LNA output at the hold edges, fitted over frames 2 to 7, lags
the .ac phase by 1.8 degrees. The same memory accounts for the transistors' slightly
smaller code amplitude (0.04 to 0.08 dB). The model holds no such memory, and the
agreement row allows 0.5 dB.

With C2 drawn as two units (c2_two_units on a copy, `make gds`, model bench at tt) both
sides fall to about 51.4 codes, gain_error_db reads 0.010 dB and model_gain fails at
33.97 dB. A slip in a block moves both sides alike, which is what the model is for, and the
block's own rows catch it (lfp_gain here). A slip in the model's equations moves only the
model, which ramp_slope_from_step shows (see The fault mix).

## Full scale in both bands

The trim search now converts the 1 kHz, 4 mV sine in both bands at every code that it runs,
and picks the lowest code whose larger code amplitude of the two bands is at most 117/128
of ideal, with the same search as before run on the larger ratio. The code amplitude is
now the fitted peak amplitude over 102.4 codes (code_ratio from measure/sinefit.py). The AP
band leads by 13 to 21 degrees at 1 kHz, so its in-phase part would understate the peak
by 3 to 7%. The bench prints each band's ratio at code 2 and at the pick, and
full_scale_lfp_mv and full_scale_ap_mv, each 5 mV × 117 / (128 × ratio) at the pick.
Its headroom figures now come from the AP run at the pick, because AP is the larger band
at every corner.

The AP run is the channel bench with MODE high from the start. SETTLE's fall stores the
input on C1, so the AP high-pass starts from rest, and a sine that starts at zero phase
then leaves a decaying term of about G·A·sin(phi), 20 to 30 codes, which ruins a fit over
1.1 ms. We start the electrode sine at minus the high-pass lead instead, which removes
that term. The lead is taken at the same corner from a short .ac run on the ap bench's
circuit, as the AP phase at 1 kHz less the LFP phase, because the LFP band's own corner
near 2 Hz leaves only the high-pass part in that difference. A scratch AP run at code 2 at
ss_cold with the sine at zero phase read 1.160 of ideal with a residual of 3.74 LSB, which
the trim's 2 LSB rule refuses; with the −14.27 degree start it read 1.237 and 0.93 LSB.

A faster transient remains in AP, with a time constant of 25 to 70 us, which we take to be
the faster mode of the feedback ladder that makes the AP band peak; that is not shown. It
raises the first AP code by 3 to 7 LSB, so the AP fit leaves that code out (sinefit's
--after) and keeps 20. The ratio moves by less than 0.1%. The AP fit's sanity window is
the channel's 0.8 to 1.2, scaled by the code and by the AP band's gain at 1 kHz over the
LFP band's from the same .ac run, because the AP band reads 1.22 of ideal at code 2 at
ss_cold.

| | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| High-pass lead at 1 kHz (hp_lead_deg) | 16.96° | 14.27° | 19.77° | 13.30° | 21.22° |
| AP over LFP at 1 kHz (.ac) | 0.777 dB | 0.746 dB | 0.816 dB | 0.777 dB | 0.758 dB |
| Ratio at code 2, LFP and AP | 0.9971, 1.0950 | 1.1321, 1.2368 | 0.8753, 0.9671 | 1.1282, 1.2292 | 0.8841, 0.9687 |
| Pick (LFP-only pick before) | 6 (4) | 7 (6) | 3 (2) | 7 (6) | 3 (2) |
| Ratio at the pick, LFP and AP | 0.7999, 0.8791 | 0.8654, 0.9443 | 0.8266, 0.9098 | 0.8621, 0.9420 | 0.8341, 0.9119 |
| full_scale_lfp_mv | 5.714 | 5.281 | 5.529 | 5.301 | 5.479 |
| full_scale_ap_mv | 5.199 | 4.840 | 5.023 | 4.852 | 5.012 |
| Residual at the pick, LFP and AP | 0.37, 0.61 LSB | 0.46, 0.94 LSB | 0.39, 0.71 LSB | 0.42, 0.66 LSB | 0.36, 0.67 LSB |
| Crossing carried to count 255 | −0.103 V | −0.114 V | 0.008 V | −0.130 V | 0.061 V |
| CPU, whole bench | 340 s | 350 s | 300 s | 357 s | 329 s |

All from `signoff sim signoff/dawrel.toml trim --corner CORNER`, one corner at a time, on
the extracted LNA core with the other blocks on their schematics. Every corner needed two
codes, code 2 and the pick, so four channel runs of 70 to 94 s each.

- At ss_cold and sf_cold even code 7 leaves 4.84 and 4.85 mV in AP, while LFP reaches 5.28
  and 5.30 mV. The AP band stands about 0.8 dB above the LFP band, the 3-bit trim runs out
  of codes, and full_scale_ap stays on the pending list with these figures until the
  LNA's band is flat.
- The picks move up by one or two codes, so the ramp current rises and the comparator's
  crossing falls lower at the top codes. It is now below ground at count 255 at tt too
  (−0.10 V), and at ss_cold and sf_cold real trips already reach −0.03 and −0.05 V. The
  comparator_range item on the pending list carries these figures. The codes still follow
  the sine at every pick (residual at most 0.94 LSB).

## Distortion in the model

The swing bench now prints hd2_pct and hd3_pct beside thd_pct, each read by correlation at
its own frequency. Its record first ran to 8 ms inclusive, so the last point repeated the
first phase and biased every correlation by about 7e-5 V, twice the second harmonic. The
run now stops one step short of 8 ms, which moved thd_pct at tt from 0.906 to 0.894% and
hd2_pct from 0.012 to 0.007%.

| Corner | thd_pct | hd2_pct | hd3_pct | gain_change_db |
|---|---|---|---|---|
| tt | 0.894 | 0.0070 | 0.891 | 0.019 |
| ss_cold | 0.749 | 0.0177 | 0.746 | 0.034 |
| ff_hot | 0.911 | 0.0022 | 0.909 | 0.075 |
| sf_cold | 0.644 | 0.0257 | 0.641 | 0.080 |
| fs_hot | 1.146 | 0.0080 | 1.140 | 0.079 |

All from `signoff sim signoff/dawrel.toml swing --corner CORNER` on the extracted LNA, at
most 20 s of CPU (sf_cold).

In AP the model's LNA output is v + k2·v² + k3·v³ + k5·v⁵ plus the offset, with v the
linear band output (ap_k2_per_v, ap_k3_per_v2, ap_k5_per_v4). In LFP the pseudo-resistors
carry almost none of the signal current at 1 kHz, so the polynomial is left out there. The
model bench runs the swing bench's circuit itself at its corner and reads the second,
third and fifth harmonics of the output, each with its whole amplitude and the sign of its
part along the term that a memoryless polynomial gives. The LNA's distortion is not quite
memoryless: the third harmonic lies 21 to 38 degrees off that line (swing_hd3_skew_deg).

The first model carried a cubic alone, and the record below missed its aim of 1 dB. The
LNA's third harmonic grows more slowly than the square of the amplitude near full scale:
0.25% at 2.5 mV, 0.53% at 3.5 mV, 0.71% at 4.16 mV and 0.89% at 5 mV (scratch runs of the
swing circuit at tt). A cubic fitted at full scale then gives only 0.55% at the record's
4.16 mV. The fifth harmonic of the same full-scale run sets a fifth-order term that bends
the third harmonic the same way (k3 = −0.152 V⁻², k5 = 0.106 V⁻⁴ at tt), and it predicts
0.68% at 4.16 mV.

`make channel-sndr` is the long transistor record (benches/records.toml, one command bench
at tt, not in CI). It runs the model bench's block runs at tt, then the channel bench's
circuit at trim code 2 in AP, with the model's SNDR tone (13/256 of the frame rate,
1015.625 Hz, at 0.9 of the code range from the model's own parameters, 4.16 mV). The
high-pass transient from SETTLE's fall is left to decay for 80 frames (4 ms, about eight
time constants), and the next 128 codes, at 128 distinct phases, are fitted by
measure/sndr.py. The model converts the same tone with its noise off, and its codes of the
same frames go through the same fit.

| Run | Transistors | Model, noise off | Difference |
|---|---|---|---|
| cubic only (first record) | 41.40 dB, 116.54 codes, 0.70 LSB | 43.72 dB, 113.30 codes, 0.52 LSB | 2.32 dB |
| with the fifth-order term, `make channel-sndr` at tt | 41.40 dB, 116.54 codes, 0.70 LSB | 42.35 dB, 112.92 codes, 0.61 LSB | 0.95 dB |

The transistor side is the extracted LNA core with the other blocks on their schematics,
and took 706 s of CPU for its 8.4 ms. Neither side has a code at 0 or 255. The remaining
0.95 dB is mostly the converter's own harmonics, which the model does not carry: a second
harmonic of 0.115 codes and a fifth of 0.132 codes in the transistor codes, against 0.004
and 0.048 codes from the LNA alone (first record). The transistors' code amplitude is 3.1%
larger than the model's, because the fitted first-order AP band lies 0.13 dB under the
peaked response at 1 kHz and the model's polynomial compresses its fundamental a little.

With its noise on, the model's SNDR (sndr_db, stretch) is 39.7 to 45.4 dB over the five
corners with the cubic alone (model bench, first runs), against 46.4 to 47.0 dB for the
linear model. The figures with the fifth-order term are those of the CI sign-off run.

`make model-spectrum` was rerun with the fifth-order term (model bench at tt, then 2048
codes in AP): SNDR 42.0 dB and ENOB 6.69, against 46.8 dB for the linear model, with the
third harmonic at −44.9 dBFS the largest bin besides the tone, the fifth at −71.1 dBFS and
the second at −84.2 dBFS. `make model-transfer` runs in LFP, where the polynomial is left
out, and was not rerun.

## CPU time after the model and trim changes

From the CI run of .ci/run on a clean clone at 170b697 (8 cores, empty HOME), which ended
SIGNOFF OPEN for the channel, with full_scale_ap the only failing row and on the pending
list, and SIGNOFF PASS for the LNA core. It took 27.7 minutes of wall time and 134 minutes
of CPU.

| Bench | Slowest corner | ngspice CPU | Runs |
|---|---|---|---|
| trim | sf_cold | 345 s | four channel runs of 78 to 89 s (both bands, code 2 and the pick) and the .ac run |
| model | ss_cold | 147 s | lfp, ap, swing, converter and comparator runs, and the channel at code 2 (92 s) |
| channel-sndr record, outside CI | tt | 706 s | the channel in AP over 8.4 ms |

The sign-off's rows took 1015 s and its faults 600 s. Each fault runs its row on one core,
so ramp_slope_from_step ran the model bench at the five corners one after another and
set the fault phase's length, while the other four faults ended within a minute. The model
bench now runs the transistor channel beside its block runs in a second ngspice process.
At ss_cold that cut its wall time from about 150 s to 89 s (`signoff sim` at ss_cold, same
figures). The CI run of .ci/run on a clean clone at fb8ea70, with that change, took 24.8
minutes of wall time and 138 minutes of CPU: the rows 1049 s, the faults 393 s. Every
figure of the channel's sign-off was the same as at 170b697, the channel ended SIGNOFF OPEN
with full_scale_ap alone failing and on the pending list, the LNA core SIGNOFF PASS, and all
six faults were caught.

Two traps met while writing the trim bench's tests. ngspice's `sw` switch stayed open in the
operating point with its control at 1.8 V against vt = 0.9 V, so the test of the phase
measurement makes its known high-pass with a polynomial controlled current source. And
`signoff sim` empties a bench's run folder each time it runs, so a folder to be kept must
be copied first.

