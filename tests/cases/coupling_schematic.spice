* The cells of bench lna
.subckt lna_loops VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE GP GN AP AN CMCO CMCI
xc2p GP OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2n GN OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwfp GP OUTN 1f
cwfn GN OUTP 1f
.ends lna_loops

.subckt lna VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE
xloop VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE GP GN GP GN CMC CMC lna_loops
.ends lna
