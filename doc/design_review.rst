Design review
=============

The channel plan was reviewed before design work, from the requirements and the plan
alone, by working concrete cases through reading and arithmetic. A second review of the
plan added cases S1 to S5 after the first circuits existed. A review of the first working
channel at all five corners and at the crossings added L1 to L9, and a review of the revised
plan against its budgets added B1 to B3. Every fix keeps the specification's rows as they are. Where a finding changed
the plan, the circuit follows the fix, and the run named last covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A PMOS input pair needs about 1.0 V of source-gate voltage at 3 uA and ss, 0 C, so
       with inputs at VCM = 0.81 V its source would sit above a 1.62 V supply.
     - blocker
     - NMOS input pair with a PMOS folding branch.
     - lfp and ap at every corner and supply end; ota_open_loop prints the tail
       drain-source voltage and A0.
   * - R2
     - SETTLE held for reset plus four frames swallows the two-frame offset run, and a
       sine value frozen on C1 at SETTLE's fall clips 40% of the channel codes.
     - blocker
     - SETTLE is reset plus one frame. The sine starts at zero phase as SETTLE falls, the
       offset run converts two frames after SETTLE, the channel run is 23 frames and its fit
       fails on fewer than 20 codes. Codes are placed at their hold edges.
     - channel at every corner (valid_codes); offset fails when SETTLE is high at the
       hold edge it measures.
   * - R3
     - A PMOS pseudo-resistor with its gate pulled to VSS has only VCM of drive against a
       threshold near 1.1 V, so the input nodes would take 12 ms to 0.26 s to settle.
     - major
     - One nfet_01v8 switch per side, closed by SETTLE, with the pseudo-resistor gates
       left at their band bias. The switch was later moved onto the OTA output (case S1).
     - startup at every corner prints the input node against VCM as SETTLE falls.
   * - R4
     - A 0.5 Hz LFP corner needs about 16 fA per device, below the simulator's gmin
       currents and the kit's junction leakage at 70 C.
     - blocker
     - LFP centred near 2 Hz. The replica runs at 2 nA (100 pA a device) in both bands, and
       the band is chosen by the ratio of follower currents, never by a smaller replica
       current. Benches holding the LNA or bias set gmin = 1e-15 and abstol = 1e-16.
     - lfp at every corner; lfp once with both ten times lower (Design notes, Runs named
       by the design review).
   * - R5
     - At an OTA gain of 60 dB the loop costs 0.86 dB and the gain at 1 kHz falls to
       38.97 dB at the worst corner.
     - major
     - A0 of at least 70 dB at typical and 66 dB at every corner.
     - lfp gain at every corner; ota_open_loop prints A0.
   * - R6
     - With the LNA's in-phase gain of 0.957 and a ramp slope 10% high, the code amplitude
       is 0.87 of ideal.
     - major
     - The ramp capacitors are trimmed at typical so that the code amplitude matches the
       LNA's in-phase gain.
     - channel at typical (function_typical).
   * - R7
     - With a differential load capacitor the common-mode load changes 5.4 times between
       track and hold, and a loop tuned to 60 deg in track falls to about 18 deg in hold.
     - major
     - Grounded 5 pF load capacitors on each output.
     - loop at every corner with TRK high and low.
   * - R8
     - Sinks switched at their drains give up about 25 fC at turn-on, and S sees three more
       such events than R, so mid-scale moves by about 4.8 LSB.
     - major
     - Every unit sink conducts all the time and is steered between its node and VDD.
     - adc_ramp and adc_frame print the charge per event and the mid-scale error;
       offset_mean.
   * - R9
     - Ten-minute channel and offset runs, with faults rerun at every corner, overrun the
       CI budget.
     - major
     - The channel run stays under five minutes a corner, and the planted fault aims at a
       small-signal row.
     - CPU time of each bench (Design notes, Runs named by the design review).
   * - R10
     - A trip at count 254 or 255 reaches the second synchroniser flip-flop after clock
       319 and reads as 255.
     - minor
     - The controller watches COMP for two clocks into the next frame and presents DATA at
       clock 2.
     - controller_tb with COMP edges at counts 250 to 255.
   * - S1
     - SETTLE ties both OTA inputs to VCM and opens the differential loop, so the OTA offset
       drives the outputs to the rails and leaves them there for the 80 ms LFP time
       constant.
     - major
     - Each SETTLE switch closes the OTA input onto the output that feeds it back, so the
       offset is stored on C1. The first code after SETTLE is dropped.
     - loop with SETTLE high; startup prints the output difference; offset_sigma over the
       mismatch run.
   * - S2
     - No bench swings the pseudo-resistors in AP mode, so a stack whose gates stop
       following its terminals would pass every row.
     - major
     - A full-scale 1 kHz transient in AP mode at every corner, with rows on the gain change
       and the distortion that a 2x conductance change allows.
     - swing (ap_swing_gain, ap_swing_distortion).
   * - S3
     - A channel that ignores its input fits an amplitude near 0 and a residual near 0, and
       passes the function row at slow and fast corners.
     - major
     - The fit fails at any corner where the amplitude ratio lies outside 0.8 to 1.2. The
       weak tracking switch the case names was real at ss_cold, 1.62 V, and is fixed by
       wider switches (Design notes, Failures and fixes).
     - channel at every corner; test_command_ratio_range.
   * - S4
     - The offset row judges the comparator's trip time, so a controller that counts two
       clocks late passes it.
     - major
     - The offset bench fails when DATA differs from 128 plus offset_lsb by more than one
       count.
     - offset at every sample.
   * - S5
     - At 100 pA a replica about 1 pF wide needs milliseconds to move VTUNE after a change of
       band, and the start-up row does not look at VTUNE.
     - major
     - VTUNE is driven by the replica loop at 16 nA, the replica current does not change
       with the band, and settle_us includes VTUNE.
     - startup (settle_us, mode_change_to_ap, mode_change_to_lfp).
   * - L1
     - Offset at sf_cold over 30 samples: sigma 3.65 LSB against 2, worst −13.9 LSB, and a
       sample whose code and trip time disagree by six counts.
     - blocker
     - The path to the comparator was clean (held difference within 1 mV of the LNA output).
       The comparator's first-stage loads saturate below the sink current at 1.62 V, 0 C
       and slow pfet, and the far load node recovers by 1 V about 30 mV before the
       crossing, so COMP fell early. Two nfet diodes across the load nodes limit that
       swing, and the second stage's rest level is held 100 mV or more from the output
       inverter's threshold by matching the inverter nfet to the reference diode.
     - offset at every corner (30 samples); adc_cmp from a 150 mV run-in prints out_falls;
       adc_frame prints comp_falls.
   * - L2
     - The bias settles slowly at the skewed corners: settle_us 134 us at fs_hot, band changes
       136 to 148 us at sf_cold and fs_hot.
     - major
     - The replica loop is rebuilt as a diode replica of the unit PMOS, a servo that holds the
       follower replica's source at its gate voltage, and a divider of unit sinks for
       the LFP band, with MODE selecting VTUNE. Each unit midpoint has a capacitor, so a
       change of band no longer pumps it above VDD. A band change is now judged on VTUNE
       and on the unit gates at the OTA inputs.
     - startup at every corner (startup, mode_change_to_ap, mode_change_to_lfp); bias_servo.
   * - L3
     - Pseudo-resistor linearity at sf_cold: 1.016 dB of gain change and 4.05% THD at full
       swing.
     - major
     - The unit PMOS is 1/0.35 um, which needs 0.61 V of source-gate voltage for 100 pA at sf
       and 0 C where the 0.42/8 um device needed 0.77 V, and each unit sink has four
       times its follower's W/L, so the gates can follow the full swing at every corner.
     - swing at every corner (ap_swing_gain, ap_swing_distortion); pseudores_swing at every
       corner.
   * - L4
     - The lfp bench at sf, 0 C, 1.62 V lands with the OTA inputs 755 mV below VCM and stops.
     - major
     - The LNA with SETTLE low has no second equilibrium: from that state the inputs climb at
       about 7 mV/s and the LNA recovers. The bench's state came from gmin stepping,
       which drags the picoampere feedback nodes to ground. The LNA benches now start
       the search from the state that SETTLE leaves (every node of the feedback network
       at VDD/2) and fail when the gain is under 30 dB. The comparator's 25 nA lift
       stays, because it gives COMP a defined level while the held inputs are above its
       range, and because lfp fails at 0 C and 1.62 V without it.
     - lfp at every corner and supply and temperature end; the overload runs in the design
       notes.
   * - L5
     - VTUNE at 1.14 to 1.26 V in AP mode at sf_cold, with the replica loop at its rail.
     - minor
     - Fixed with L3: the unit and replica gates rest at 0.19 V at sf_cold, VTUNE is 0.58 V and
       the servo error is under 1 mV.
     - ap and startup at sf_cold, printing VTUNE and the replica gate.
   * - L6
     - The full scale follows the MIM corner, so ±5 mV clips near ±4.4 mV at the high-
       capacitance corners.
     - major
     - A static 3-bit FS_TRIM scales the ramp current, and with it every unit sink, from 14/16
       to 21/16, code 2 nominal. A trim search picks the code and prints full_scale_mv.
       Every locked row stays at code 2.
     - trim at every corner (full_scale); tests of the search.
   * - L7
     - The mismatch rows ran at the typical corner only.
     - major
     - cmrr, offset_mean and offset_sigma run 30 samples at each of the five corners.
     - cmrr and offset in CI.
   * - L8
     - The LFP corner spreads with the skew (0.27 to 7.2 Hz), and the input node sits 110 mV
       below VCM at sf and 70 C.
     - minor
     - None needed for the limit. After the rework of L3 the spread is 0.91 to 6.33 Hz and the
       input node sits 52 mV below VCM there.
     - lfp at sf_cold and fs_hot.
   * - L9
     - The loop bench breaks loops inside lna_loops, which an extraction of lna does not
       contain.
     - major
     - A closed-loop step on the extracted core, in normal operation and with SETTLE high,
       comes with the drawn core. The core is not drawn yet, so this is open.
     - Not run yet; listed on the pending list with the drawn core.
   * - B1
     - A trim search to 0.95 of ideal leaves about 2 codes above mid-scale, which the 10 LSB of
       untrimmed offset that the offset rows allow would clip.
     - major
     - The search picks the code with the largest code amplitude at most 117/128 = 0.914 of
       ideal, and full_scale_mv = 5 mV × 117 / (128 × ratio).
     - trim at every corner, printing the ratio, the code and full_scale_mv.
   * - B2
     - C2 at the centre of the array forces each output about 100 um under the met4 input
       grid, about 23 fF of coupling against the 19 fF between the schematic's gain and the
       39 dB limit.
     - major
     - C1 takes whole rows whose met4 fingers reach a GP spine on the left and a GN spine on
       the right. C2P and C2N are the outer units of the row nearest the OTA, beside their
       spines. Each output reaches its C2 from the load capacitors at the far end on met2
       beneath the C1 bottom plates, and never runs beside or under an input net.
     - lna at every corner, printing gain_1k_db and the extracted coupling from each OTA
       input to each output.
   * - B3
     - follower_body_to_ground patched spice/pseudores.spice, which stops being simulated
       once the core is drawn, so it no longer reached ap_highpass.
     - major
     - The fault ties the body of the replica follower in spice/bias.spice to ground, which
       stays on the schematic; it moves the AP corner to 9 to 57 Hz. A layout fault, the
       deep n-well left out under the pseudo-resistor followers, is caught by LVS.
     - the fault check of both configurations in CI.

Review of the signed-off channel
--------------------------------

The channel that first signed off was reviewed again from its netlists, benches, layout,
model and logic. The rows below are the findings that the model, the trim, the logic bench
and the fault mix answer, and one on the documents (D1). That review numbers its own
findings from S1 again, so its S1 to S3 are not the S1 to S3 above. A review of the
revised plan against its budgets added P2 and P5. The findings on the LNA's noise,
flatness, mismatch and layout (S3's band, S4 to S10, S13, S14) and on the comparator (S6)
are answered by the LNA's rebuild and the drawing of the converter, and have no row here
yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * -
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1
     - The model-agreement row compared the model's LFP gain with the same .ac sweep that the
       model was fitted to. With C2 doubled the model's gain fell by 6 dB and the row still
       read 0.003 dB.
     - blocker
     - The model bench runs the transistor channel at trim code 2 with the channel bench's
       4 mV, 1 kHz sine in LFP and fits its 21 codes. The model converts the same stimulus
       from the bench's own block runs, and the same frames go through the same fit.
       gain_error_db is the magnitude of the ratio of the two code amplitudes. The .ac
       comparison is only printed. A planted slip in the model's equations (the ramp's
       slope taken from the step) reads 12 dB.
     - model at every corner in CI (model_agreement); the fault ramp_slope_from_step in CI.
   * - S2
     - The model was linear, so its SNDR of 46.4 to 47.0 dB left out the LNA's 0.65 to 1.17%
       of distortion at full scale.
     - major
     - The swing bench prints hd2_pct and hd3_pct. The model's LNA carries in AP a
       memoryless polynomial with second, third and fifth-order terms, fitted at its own
       corner to the harmonics of its own full-scale swing run. `make channel-sndr` runs the
       transistor channel at tt on the model's SNDR tone for 128 frames beside the model
       with its noise off.
     - model at every corner in CI (model_sndr, stretch); the channel-sndr record at tt
       (Design notes, Distortion in the model).
   * - S3
     - The AP band stands about 0.8 dB above the LFP band, and the trim was searched in LFP
       only, so the AP full scale was 4.6 to 4.8 mV.
     - blocker
     - The trim converts the sine in both bands at code 2 and at its pick, picks on the
       larger code amplitude, and prints each band's full scale, which rows hold at 5.0 mV.
       The 3-bit trim cannot reach 5.0 mV in AP at ss_cold and sf_cold while the band
       peaks; that row stays on the pending list with its figures until the LNA's band is
       flat.
     - trim at every corner in CI (full_scale_lfp, full_scale_ap).
   * - S11
     - The logic bench gave the comparator 90 ns, where it measures 231 to 270 ns.
     - minor
     - The logic bench runs twice, with no delay and with two whole clocks, the longest
       that the comparator's budget allows. Inputs asked for codes that a long delay leaves
       out of reach are aimed before the ramp and must read 0.
     - logic in CI (logic_bench).
   * - S12
     - Only one planted fault patched a netlist.
     - major
     - lna_on_comparator_bias crosses the LNA's and the comparator's bias lines in the
       analog top, which stays a schematic when every block is drawn. It halves the OTA's
       currents, moves the model's LNA band, and fails ap_lowpass.
     - the fault check of the channel's configuration in CI.
   * - P2
     - With AP 0.8 dB above LFP the trim runs out of codes in AP, and the plan's "highest
       code" contradicted its own examples.
     - major
     - The search takes the lowest code whose larger code amplitude meets the limit, and
       the AP full scale is printed at once and held pending where it is short.
     - trim at ss_cold and sf_cold in CI.
   * - P5
     - A whole-chain run in the model bench, rerun by every fault aimed at the model, and a
       trim in both bands would take CI past 30 minutes.
     - major
     - c2_two_units now fails lfp_gain, which sees the halved gain in seconds, so the only
       fault that reruns the model bench is the model's own slip. The trim stays a bench
       of its own, so that slip does not rerun the trim's AP and picked-code runs. The
       netlist slip fails ap_lowpass, a small-signal row.
     - CPU time of each bench at its slowest corner (Design notes, CPU time after the model
       and trim changes).
   * - D1
     - Documents gave codes after SETTLE and band-change times that hold at zero input
       only, left start-up undefined, and said band corners hold over mismatch.
     - minor
     - The datasheet, README and controller comment now say so.
     - none; documents only.

