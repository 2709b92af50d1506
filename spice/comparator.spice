.subckt comparator VDD VSS INP INN IBIAS OUT

* BIAS
xbias IBIAS IBIAS ref_src VSS sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58                       $ 500 nA reference, long for matching
xrref ref_src VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58                         $ triode, about 175 kOhm, lifts the sources of every nfet copy by 0.12 V
xbias_pa pbias IBIAS bias_p1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58                  $ four in series make one 2.5/80 um copy, 52 nA into pbias
xbias_pb bias_p1 IBIAS bias_p2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ stack copy
xbias_pc bias_p2 IBIAS bias_p3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ stack copy
xbias_pd bias_p3 IBIAS ref_src VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58                $ stack copy
xbias_da bias_d pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ two in series, pbias diode
xbias_db pbias pbias bias_d VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ stack copy
xbias_ca bias_c pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ copy of the pbias diode, 52 nA into the cascode bias
xbias_cb vcasc pbias bias_c VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ stack copy
xrep_c vcasc vcasc rep_m VSS sky130_fd_pr__nfet_01v8 w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18                   $ cascode replica in weak inversion
xrep_n rep_m rep_m VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ short diode, keeps the folding nodes about 0.4 V up; the output inverter's nfet is its copy
xbias_qa pbias2 IBIAS bias_q1 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58                   $ four in series make one 3/80 um copy, 64 nA into pbias2
xbias_qb bias_q1 IBIAS bias_q2 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58                  $ stack copy
xbias_qc bias_q2 IBIAS bias_q3 VSS sky130_fd_pr__nfet_01v8 w=3.0 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58                  $ stack copy
xbias_qd bias_q3 IBIAS ref_src VSS sky130_fd_pr__nfet_01v8 w=3.0 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58                  $ stack copy
xbias_ra bias_r1 pbias2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98                   $ four in series, pbias2 diode of 1.2/80 um
xbias_rb bias_r2 pbias2 bias_r1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98               $ stack copy
xbias_rc bias_r3 pbias2 bias_r2 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98               $ stack copy
xbias_rd pbias2 pbias2 bias_r3 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98                $ stack copy

* FIRST STAGE
* The pair works in deep weak inversion so that its sources stay low enough for inputs near
* 0.56 V at 1.62 V. Its well follows the common source, which also removes body effect.
* Sinks and loads are triode-degenerated or triode, which keeps threshold mismatch out.
xtail_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ six single units against the two-high pbias diode give 560 nA
xtail_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ tail copy
xtail_3 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ tail copy
xtail_4 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ tail copy
xtail_5 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ tail copy
xtail_6 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ tail copy
xin_p fold_p INP tail tail sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58                    $ W/L = 112 for weak inversion, 28 um2 for offset
xin_n fold_n INN tail tail sky130_fd_pr__pfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58                    $ matched to xin_p
xsink_p fold_p IBIAS sink_p VSS sky130_fd_pr__nfet_01v8 w=6.2 l=20 ad=1.798 as=1.798 pd=12.98 ps=12.98                 $ 710 nA, more than the whole tail, long for matching
xrs_pa sink_p VDD sink_p_d VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ triode degeneration, two in series, about 220 kOhm at 1 V of overdrive
xrs_pb sink_p_d VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ copy of xrs_pa
xsink_n fold_n IBIAS sink_n VSS sky130_fd_pr__nfet_01v8 w=6.2 l=20 ad=1.798 as=1.798 pd=12.98 ps=12.98                 $ matched to xsink_p
xrs_na sink_n VDD sink_n_d VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ copy of xrs_pa
xrs_nb sink_n_d VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ copy of xrs_pa
xcasc_p load_p vcasc fold_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ weak inversion, low gate voltage for headroom
xcasc_n load_n vcasc fold_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ matched to xcasc_p
xrl_pa load_p_r VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ triode load, gate at VSS, two in series; a diode load has a threshold to mismatch
xrl_pb load_p VSS load_p_r VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ copy of xrl_pa
xrl_na load_n_r VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ copy of xrl_pa
xrl_nb load_n VSS load_n_r VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ copy of xrl_pa

* SECOND STAGE
xtail2 tail2 IBIAS ref_src VSS sky130_fd_pr__nfet_01v8 w=3.0 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58                      $ 280 nA, 0.6 of the reference
xamp_p drive_p load_p tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ nfet pair on the load nodes, weak inversion
xamp_n drive_n load_n tail2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ matched to xamp_p
xsrc_p drive_p pbias2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98                     $ 265 nA, four times pbias2
xsrc_n drive_n pbias2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20 ad=0.348 as=0.348 pd=2.98 ps=2.98                     $ matched to xsrc_p
xcp_p mirror pbias2 drive_p VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58                  $ folding cascode into the mirror
xcp_n second pbias2 drive_n VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58                  $ matched to xcp_p
xmirror_d mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ strong inversion for matching
xmirror_o second mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ matched to xmirror_d
xclamp VDD vcasc second VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     $ holds second about 0.15 V below the inverter's threshold, so it recovers fast
* While tracking, the held inputs sit above the input range at tt and the hot corners and
* the pair is nearly off. A small current into second then holds the output low. Without
* it the idle second stage leaves the output to its mismatch, and a few samples in 30 sat
* between the rails for all of tracking. A balanced second stage also left the LFP bench's
* operating-point search without a solution at 0 C and 1.62 V.
xlift_a lift_1 pbias2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                     $ four in series make one 0.5/80 um copy of pbias2, about 25 nA into second
xlift_b lift_2 pbias2 lift_1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ stack copy
xlift_c lift_3 pbias2 lift_2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ stack copy
xlift_d second pbias2 lift_3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ stack copy

* OUTPUT INVERTER
xout_sa out_sa pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ two in series, limit the pull-up to 52 nA
xout_sb out_s pbias out_sa VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ stack copy
xout_p OUT second out_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ minimum, small load on second
xout_n OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ copy of xrep_n at the same current, so its threshold follows the clamp on second

* FIRST-STAGE SWING LIMIT
* At 1.62 V and 0 C with a slow pfet the loads saturate below the sink current. The side
* whose input is well above the other then fell to about 0.15 V and came back with a 1 V
* step some 30 mV before the crossing, which tripped the second stage early. These two
* diodes hold that side within a threshold of the other and carry no current at balance.
* They are listed last so that every other device keeps its mismatch draw.
xlimit_p load_p load_n load_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ conducts from load_n when load_p is a threshold below it
xlimit_n load_n load_p load_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58                   $ matched to xlimit_p
.ends
