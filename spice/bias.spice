.subckt bias VDD VSS IREF MODE FS_TRIM0 FS_TRIM1 FS_TRIM2 VCM VTUNE IB_LNA IB_CMP IB_RAMP

* REFERENCE MIRROR
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ ten units of 100 nA, moderate inversion near 0.58 V
xn1 PD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 1 uA into the PMOS diode
xp0 PD PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ ten PMOS units of 100 nA

* CURRENT OUTPUTS
xp1 IB_LNA PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ 1.0 uA
xp2 IB_CMP PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ 0.5 uA

* FULL-SCALE TRIM
* IB_RAMP is 14 to 21 sixteenths of 100 nA, and code 2 gives 100 nA. Every unit sink of the
* ramp and the step copies it, so the trim scales the full scale and leaves mid-scale alone.
xnt PT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 100 nA
xpt PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ sixteen units of 6.25 nA
xpt14 IB_RAMP PT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 14/16, always on
xpt1 PT1 PT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ 1/16 for FS_TRIM0
xpt2 PT2 PT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 2/16 for FS_TRIM1
xpt4 PT4 PT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ 4/16 for FS_TRIM2
xst1 IB_RAMP TB0 PT1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ series switch, L = 0.5 um for little leakage when off at 70 C
xst2 IB_RAMP TB1 PT2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ copy of xst1
xst4 IB_RAMP TB2 PT4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ copy of xst1
xtp0 TB0 FS_TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn0 TB0 FS_TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp1 TB1 FS_TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn1 TB1 FS_TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp2 TB2 FS_TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtn2 TB2 FS_TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* COMMON-MODE REFERENCE
xpv1 VCM VCM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ equal diodes, each well at its own source, so VCM is VDD/2
xpv2 VSS VSS VCM VCM sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ copy of xpv1
xcv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                 $ 0.8 pF holds VCM against the SETTLE and CMFB kicks

* MODE
xpm MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnm MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REPLICA
* The replica follower and PMOS copy one pseudo-resistor unit at zero signal. In LFP mode the replica
* follower is sunk by 50 sinks instead of one, so each unit follower carries 50 times less current
* than the replica's. The unit conductance falls by about 150, because the PMOS slope factor is lower than the NMOS one.
xmfr VDD VCM GR GR sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ copy of the unit follower, deep n-well, body at source
xmsa GA VTUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ copy of the unit sink
xswa GA MODE GR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ AP selects one sink
xmsl GL VTUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=50 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 50 copies of the unit sink, about 150 times less unit conductance
xswl GL MODEB GR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ LFP selects the bank
xmr D GR VCM VCM sky130_fd_pr__pfet_01v8 w=0.42 l=8 m=20 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ twenty unit copies share 2 nA, 100 pA each

* REPLICA LOOP
* VTUNE is the loop's only high-impedance node, and the sinks' gates are its capacitance.
* The mirror at D is short and small, because its pole must stay far above the loop's
* crossover near 80 kHz.
xnd D D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42               $ diode for the replica current
xnx VTUNE D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=8 ad=0.12 as=0.12 pd=1.42 ps=1.42       $ eight times the replica current
xnr PR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 100 nA
xpr PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ 25 units, 4 nA each
xpx VTUNE PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 16 nA, eight times the 2 nA target

.ends
