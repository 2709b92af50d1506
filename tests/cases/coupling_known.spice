* lna, extracted by Magic

* A neighbour's capacitors between the same net names must not count
.subckt bias GP OUTN
C0 GP OUTN 100f
.ends bias

.subckt lna VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE
X0 GP OUTN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 GN OUTP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 OUTN SETTLE GP VSS sky130_fd_pr__nfet_01v8 ad=0.44 as=0.44 l=0.5 pd=3.58 ps=3.58 w=1.5
Cw0 GP OUTN 1.5f
Cw1 OUTN GP 0.5e-15
Cw2 GN OUTP 2.5e-15
Cw3 OUTP
* a comment line may stand inside a continued statement
+ gn 0.0005p
Cw4 Gp OuTp 250a $ in mixed case
Cw5 GN OUTN 7e-16
Cw6 GP VSS 30f
Cw7 GP OUTNB 4f
Cw8 GN VCM 12.5fF
Rfloat0 OUTNB 0 1e15
.ends lna

* A later definition of the cell is not the one that ngspice simulates
.subckt lna VDD VSS INP INN OUTP OUTN VCM VTUNE IBIAS SETTLE
C0 GP OUTN 100f
.ends lna
