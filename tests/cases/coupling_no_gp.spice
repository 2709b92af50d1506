* lna, extracted by Magic, with the input net left under Magic's own name
.subckt lna VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE
X0 a_n1200_340# OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 GN OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 GN OUTP 1.5f
Cw1 OUTN a_n1200_340# 2f
.ends lna
