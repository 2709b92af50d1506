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
xtp0 TB0 FS_TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ static inverter, twice the nfet for a mid-rail threshold
xtn0 TB0 FS_TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, the trim pins are static
xtp1 TB1 FS_TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ copy of xtp0
xtn1 TB1 FS_TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ copy of xtn0
xtp2 TB2 FS_TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ copy of xtp0
xtn2 TB2 FS_TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ copy of xtn0

* COMMON-MODE REFERENCE
xpv1 VCM VCM VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ equal diodes, each well at its own source, so VCM is VDD/2
xpv2 VSS VSS VCM VCM sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ copy of xpv1
xcv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                                 $ 0.8 pF holds VCM against the SETTLE and CMFB kicks

* MODE
xpm MODEB MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, MODE is static between changes of band
xnm MODEB MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, MODE is static between changes of band

* REPLICA
* Twenty copies of the unit's PMOS in a diode at 2 nA set VP, the gate voltage at which a
* unit device carries 100 pA. The servo moves VTA until the follower replica's source GR
* sits at VP, so in AP mode every unit follower carries the replica follower's current.
xmr1 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr2 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr3 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr4 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr5 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr6 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr7 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr8 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr9 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr10 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr11 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr12 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr13 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr14 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr15 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr16 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr17 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr18 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr19 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xmr20 VP VP VCM VCM sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of the unit PMOS
xnp VP PN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ sinks 2 nA from the replica
xnq PN PN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ diode for xnp
xpq PN PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ one 2 nA unit
xnr PR IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ 100 nA
xpr PR PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=50 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fifty units of 2 nA

* FOLLOWER REPLICA
xmfr VDD VCM GR GR sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ copy of the unit follower, deep n-well, body at source
xmsa GR VTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ copy of the unit sink

* SERVO
* GR carries only a few fF, so its pole stays above the servo's crossover near 35 kHz
* even at fs and 70 C, where the follower replica runs at 0.25 nA.
xat AT PR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 24 nA tail, about 20 mV/us of slew at VTA
xag NA GR AT AT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ small, to keep the capacitance on GR low
xav VTA VP AT AT sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ copy of xag
xla NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ mirror load, saturated down to VTA near 0.15 V
xlb VTA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ copy of xla
xcvt VTA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                        $ about 1 pF, sets the crossover

* LFP DIVIDER
* A copy of the unit sink at VTA carries the replica follower's current into a diode of
* unit sinks, so a unit sink at VTL carries a fiftieth of it and the unit conductance
* falls by about 150. The diode holds 60 copies rather than 50, because the unit sinks
* sit at a higher drain voltage than the diode and carry more through drain-induced
* barrier lowering.
xsn X VTA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ copy of the unit sink
xdd X X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ mirror diode, 0.25 nA to 0.23 uA over the corners
xdm VTL X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ copy of xdd
xmsl VTL VTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 m=60 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 60 copies of the unit sink

* BAND SELECT
xsa VTUNE MODE VTA VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ VTA stays below 0.6 V, so one nfet passes it
xsl VTUNE MODEB VTL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ copy of xsa

.ends
