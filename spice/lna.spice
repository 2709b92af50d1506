.include ota.spice
.include pseudores.spice
.include mim_arrays.spice

.subckt lna VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE
xloop VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE GP GN GP GN CMC CMC lna_loops
.ends

* The loop bench breaks the differential loop between GP/GN and the OTA gates AP/AN,
* and the common-mode loop between the CMFB output CMCO and the output sinks' gates CMCI.
.subckt lna_loops VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE GP GN AP AN CMCO CMCI

* AMPLIFIER
xcore VDD VSS AP AN OUTP OUTN CMCI IBIAS ota_core
xcmfb VDD VSS OUTP OUTN VCM IBIAS CMCO cmfb

* INPUT CAPACITORS
xc1p GP INP mim_bank_100                                   $ C1, 20 pF, top plates on the OTA input
xc1n GN INN mim_bank_100                                   $ copy of xc1p

* FEEDBACK CAPACITORS
xc2p GP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ C2, one unit, so the gain is a count of 100 against 1
xc2n GN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10          $ copy of xc2p

* FEEDBACK RESISTORS
* Four units in series keep each pair within about 60 mV at full-scale swing, so the
* large-signal conductance stays within 2x of the small-signal one.
xrp1 GP RP1 VTUNE VDD VSS pseudores
xrp2 RP1 RP2 VTUNE VDD VSS pseudores
xrp3 RP2 RP3 VTUNE VDD VSS pseudores
xrp4 RP3 OUTN VTUNE VDD VSS pseudores
xrn1 GN RN1 VTUNE VDD VSS pseudores
xrn2 RN1 RN2 VTUNE VDD VSS pseudores
xrn3 RN2 RN3 VTUNE VDD VSS pseudores
xrn4 RN3 OUTP VTUNE VDD VSS pseudores

* LOAD CAPACITORS
* The top plates are on VSS, so they shield the output plates beneath them.
xclp VSS OUTP mim_bank_25                                  $ 5 pF, five hold capacitors, sets the low-pass corner and the common-mode load
xcln VSS OUTN mim_bank_25                                  $ copy of xclp

* SETTLE SWITCHES
* Each switch closes the OTA input onto the output that feeds it back, so the offset
* is stored on C1 and the outputs start near VCM when SETTLE falls.
xsp GP SETTLE OUTN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ about 8 kOhm at ss_cold, so its pole with C1 sits four times above the follower crossover; about 1 fC on 20 pF
xsn GN SETTLE OUTP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ copy of xsp

.ends
