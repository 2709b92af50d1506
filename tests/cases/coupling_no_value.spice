* lna, extracted by Magic
.subckt lna VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE
X0 GP OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 GN OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 GP OUTN
Cw1 GN OUTP 1.5f
.ends lna
