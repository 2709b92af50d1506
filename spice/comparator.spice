.subckt comparator VDD VSS INP INN IBIAS OUT

* BIAS
xbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ 500 nA reference, long for matching the fold sinks
xbias_p pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78   $ one fifth, 100 nA for the pfet bias
xbias_pd pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail unit, 100 nA
xbias_pc vcasc pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ copy of xbias_pd, 100 nA into the cascode bias
* The W = 0.42 um bin at L = 20 um has a negative pclm at ss and stops the operating point, so the stack uses W = 0.5 um.
xbias_cda vcasc vcasc casc_a VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ stack of three sets vcasc about 0.3 V above a cascode Vgs
xbias_cdb casc_a vcasc casc_b VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ stack copy
xbias_cdc casc_b vcasc VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ stack copy

* INPUT PAIR
* The pair works in deep weak inversion so that its sources stay low enough for inputs near
* 0.56 V at 1.62 V. Its well follows the common source, which also removes body effect.
xtail_1 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ six copies of xbias_pd give 600 nA
xtail_2 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail copy
xtail_3 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail copy
xtail_4 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail copy
xtail_5 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail copy
xtail_6 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ tail copy
xin_p fold_p INP tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ W/L = 80 for weak inversion, 20 um2 for offset
xin_n fold_n INN tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ matched to xin_p

* FOLDED CASCODE
* Each sink carries more than the whole tail, so the pair drains stay on the cascode sources
* and the hold capacitors see almost no kickback from them.
xsink_p fold_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ 800 nA, 1.6 times xbias
xsink_n fold_n IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=20 ad=1.392 as=1.392 pd=10.18 ps=10.18   $ matched to xsink_p
xcasc_p load_p vcasc fold_p VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ weak inversion, low Vgs for headroom
xcasc_n load_n vcasc fold_n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ matched to xcasc_p
xload_p load_p load_p VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ diode load, 500 nA at balance, strong inversion and 36 um2 so its mismatch refers small
xload_n load_n load_n VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ matched to xload_p

* SECOND STAGE
* Both halves are mirrored into one high-impedance node, so the whole pair current
* difference charges it while the first-stage nodes barely move.
xgain_p mirror load_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half of xload_p, 250 nA
xgain_n second load_n VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ half of xload_n, small drain on second
xmirror_d mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ strong inversion for matching
xmirror_o second mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ matched to xmirror_d

* OUTPUT INVERTER
* The inverter is skewed to a low threshold because second rests near VSS and is charged
* by a small current, so every 0.1 V of travel costs delay.
xout_n OUT second VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the pfet, small gates keep second fast
xout_p OUT second VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum

.ends
