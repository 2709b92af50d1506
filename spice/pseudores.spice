.subckt pseudores A B VTUNE VDD VSS

* BACK-TO-BACK PAIR
xma A G M M sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ short channel, so 100 pA needs only 0.47 V of source-gate voltage at tt and 0.61 V at sf and 0 C
xmb B G M M sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ copy of xma, its well shared at the midpoint

* GATE FOLLOWER
xmf VDD M G G sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ in deep n-well with its body at its source, so the gate tracks the midpoint with unity gain
xms G VTUNE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ four times the follower's W/L, so it stays saturated with the gate near 0.1 V at sf and 0 C

* MIDPOINT CAPACITOR
* Without it the midpoint's only capacitance is to the gate, so its charge holds the
* follower's gate-source voltage. When VTUNE falls at a change to LFP, the gate and the
* midpoint then rise together towards VDD instead of the gate alone rising by 0.15 V.
xcm VSS M VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ about 30 fF, several times the gate-to-midpoint capacitance

.ends
