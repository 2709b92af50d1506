.subckt ctlbuf VDD VSS IN OUT
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum input load on the controller's output
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ twice the nfet for a mid-rail threshold
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ edges near 1 ns into 50 fF
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ copy of xn2 at twice the width
.ends

.subckt afe VDD VSS INP INN IREF MODE FS_TRIM0 FS_TRIM1 FS_TRIM2 SETTLE TRK RST STEP RAMP COMP

* CONTROL BUFFERS
xbm VDD VSS MODE MODE_B ctlbuf
xbs VDD VSS SETTLE SETTLE_B ctlbuf
xbt VDD VSS TRK TRK_B ctlbuf
xbr VDD VSS RST RST_B ctlbuf
xbp VDD VSS STEP STEP_B ctlbuf
xba VDD VSS RAMP RAMP_B ctlbuf

* SIGNAL CHAIN
xbias VDD VSS IREF MODE_B FS_TRIM0 FS_TRIM1 FS_TRIM2 VCM VTUNE IB_LNA IB_CMP IB_RAMP bias
xlna VDD VSS INP INN OUTP OUTN VCM VTUNE IB_LNA SETTLE_B lna
xth VDD VSS OUTP OUTN TRK_B R S HOLDP HOLDN track_hold
xramp VDD VSS IB_RAMP RST_B STEP_B RAMP_B R S ramp
xcmp VDD VSS HOLDP HOLDN IB_CMP COMP comparator

* WIRE ESTIMATES
* Control lines cross the channel, about 200 um each. Replaced by extraction once drawn.
cwm MODE_B VSS 30f
cws SETTLE_B VSS 30f
cwt TRK_B VSS 30f
cwr RST_B VSS 30f
cwp STEP_B VSS 30f
cwa RAMP_B VSS 30f
cwo OUTP VSS 20f
cwn OUTN VSS 20f
cwc COMP VSS 10f

.ends
