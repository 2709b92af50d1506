.subckt ramp_sink VDD VSS IBIAS NODE ON OFF

* SINK
* Three L = 20 um devices in series, because the model has no longer nfet_01v8.
xa X IBIAS A VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ 100 nA with the overdrive and area for 0.3% matching
xb A IBIAS B VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58     $ copy of xa
xc B IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ copy of xa

* STEERING
* Off the node the sink is steered into VDD through a saturated nfet, which parks its
* drain at VDD - Vgs, close to where the node sits at turn-on.
xon NODE ON X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ minimum, gate feedthrough near 0.2 fC
xoff VDD OFF X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42     $ copy of xon

.ends

.subckt ramp VDD VSS IBIAS RST STEP RAMP R S

* CONTROL COMPLEMENTS
xrstn RST_B RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ minimum inverter into two gates
xrstp RST_B RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26    $ twice the nfet for a mid-rail threshold
xstepn STEP_B STEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstepp STEP_B STEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrampn RAMP_B RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrampp RAMP_B RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* BIAS
xba IBIAS IBIAS BA VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ same stack as every unit sink
xbb BA IBIAS BB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbc BB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* UNIT SINKS
* Four units step S and one ramps R, so mid-scale rests on the 4:1 ratio of like sinks.
xs1 VDD VSS IBIAS S STEP STEP_B ramp_sink
xs2 VDD VSS IBIAS S STEP STEP_B ramp_sink
xs3 VDD VSS IBIAS S STEP STEP_B ramp_sink
xs4 VDD VSS IBIAS S STEP STEP_B ramp_sink
xs5 VDD VSS IBIAS R RAMP RAMP_B ramp_sink

* RESET
xrr R RST_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ R and S get identical switches so their release charge cancels
xrs S RST_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ copy of xrr

* RAMP CAPACITORS
* The side of these squares is the converter's gain trim. It is set so that the code
* amplitude of a 1 kHz sine matches the LNA's in-phase gain at typical.
xcr R VSS sky130_fd_pr__cap_mim_m3_1 w=42.78 l=42.78     $ 3.7 pF, trimmed so that the code amplitude at tt matches the LNA gain
xcs S VSS sky130_fd_pr__cap_mim_m3_1 w=42.78 l=42.78     $ copy of xcr

* WIRE ESTIMATES
cwr R VSS 20f
cws S VSS 20f

.ends
