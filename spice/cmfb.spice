.subckt cmfb VDD VSS OUTP OUTN VCM IBIAS CMC

* SENSE PAIRS
xtp TP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ half of the 1 uA reference unit, 0.5 uA
xtn TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ copy of xtp
xap Y OUTP TP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ weak inversion, 0.25 uA, gm near 7 uS
xar Z VCM TP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copy of xap
xan Y OUTN TN VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ copy of xap
xas Z VCM TN VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ copy of xap

* LOADS
xly Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ low gm diode keeps the pole at Y far above the loop crossover
xlz Z Z VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ copy of xly, balances the pairs

* CONTROL
xpc CMC Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ copies the sensed 0.5 uA
xnc CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ half of one output sink

.ends
