.subckt ramp VDD VSS IBIAS RST STEP RAMP R S

* CONTROL COMPLEMENTS
xinv_rst_n rst_b RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter, edges well under 1 ns into two gates
xinv_rst_p rst_b RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet width for a mid-rail threshold
xinv_step_n step_b STEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter, edges well under 1 ns into two gates
xinv_step_p step_b STEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet width for a mid-rail threshold
xinv_ramp_n ramp_b RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum inverter, edges well under 1 ns into two gates
xinv_ramp_p ramp_b RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet width for a mid-rail threshold

* BIAS
xbiasa IBIAS IBIAS bias_a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ 100 nA reference, same geometry as every unit sink
xbiasb bias_a IBIAS bias_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xbiasc bias_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um

* UNIT SINKS
* Each unit conducts all the time. Off the node it is steered into VDD through a saturated
* nfet, which parks the sink drain at VDD - Vgs, close to where the node sits at turn-on.
xsink1a x1 IBIAS sink1_a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ long channel for current matching and output resistance
xsink1b sink1_a IBIAS sink1_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xsink1c sink1_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xon1 S STEP x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch keeps gate feedthrough near 0.2 fC
xdump1 VDD step_b x1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ copy of the node switch
xsink2a x2 IBIAS sink2_a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ long channel for current matching and output resistance
xsink2b sink2_a IBIAS sink2_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xsink2c sink2_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xon2 S STEP x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch keeps gate feedthrough near 0.2 fC
xdump2 VDD step_b x2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ copy of the node switch
xsink3a x3 IBIAS sink3_a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ long channel for current matching and output resistance
xsink3b sink3_a IBIAS sink3_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xsink3c sink3_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xon3 S STEP x3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch keeps gate feedthrough near 0.2 fC
xdump3 VDD step_b x3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ copy of the node switch
xsink4a x4 IBIAS sink4_a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ long channel for current matching and output resistance
xsink4b sink4_a IBIAS sink4_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xsink4c sink4_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xon4 S STEP x4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch keeps gate feedthrough near 0.2 fC
xdump4 VDD step_b x4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ copy of the node switch
xsink5a x5 IBIAS sink5_a VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ long channel for current matching and output resistance
xsink5b sink5_a IBIAS sink5_b VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xsink5c sink5_b IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ stack of three sets L = 60 um
xon5 R RAMP x5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum switch keeps gate feedthrough near 0.2 fC
xdump5 VDD ramp_b x5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ copy of the node switch

* RESET
xreset_r R rst_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ R and S get identical switches so their release charge cancels
xreset_s S rst_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ R and S get identical switches so their release charge cancels

* RAMP CAPACITORS
* Ramp slope knob: the count of 0.1 pF units on each node (37 now). One unit moves k*s by about 2.7%.
xcr1 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr2 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr3 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr4 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr5 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr6 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr7 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr8 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr9 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr10 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr11 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr12 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr13 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr14 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr15 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr16 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr17 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr18 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr19 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr20 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr21 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr22 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr23 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr24 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr25 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr26 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr27 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr28 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr29 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr30 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr31 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr32 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr33 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr34 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr35 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr36 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcr37 R VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs1 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs2 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs3 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs4 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs5 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs6 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs7 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs8 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs9 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs10 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs11 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs12 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs13 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs14 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs15 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs16 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs17 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs18 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs19 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs20 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs21 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs22 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs23 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs24 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs25 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs26 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs27 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs28 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs29 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs30 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs31 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs32 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs33 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs34 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs35 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs36 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcs37 S VSS sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ESTIMATED WIRE AND PLATE LOAD
cwire_r R VSS 20f
cwire_s S VSS 20f

.ends
