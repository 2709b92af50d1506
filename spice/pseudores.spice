.subckt pseudores A B VTUNE VDD VSS

* BACK-TO-BACK PAIR
xma A G M M sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ long and narrow, so 80 pA of forward current gives 3 nS at a source-gate voltage near 0.65 V
xmb B G M M sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ copy of xma, its well shared at the midpoint

* GATE FOLLOWER
xmf VDD M G G sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ in deep n-well with its body at its source, so the gate tracks the midpoint with unity gain
xms G VTUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ same size as the replica's sink, so VTUNE sets the same follower current

.ends
