.include cmfb.spice

.subckt ota_core VDD VSS INP INN OUTP OUTN CMC IBIAS

* BIAS
xb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 1 uA reference unit
xb1 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 1 uA for the PMOS unit
xb2 PC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 1 uA for the PMOS cascode bias
xpb PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ PMOS unit, strong inversion for low noise
xpc PC PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ narrow diode sets the cascode gate about 0.25 V below the folding sources' saturation
xpn NC PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ 1 uA into the NMOS cascode bias
xnn NC NC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ narrow diode sets the NMOS cascode gate

* INPUT PAIR
xt TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 6 uA tail
xip FN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=6 ad=23.2 as=23.2 pd=160.58 ps=160.58       $ 480 um2, because its flicker noise leads the AP noise budget
xin FP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=80 l=6 ad=23.2 as=23.2 pd=160.58 ps=160.58       $ copy of xip
xdl TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ dummy finger at the left end of the pair, off
xdr TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=6 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ dummy finger at the right end

* FOLDING SOURCES
xsp FP PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 4 uA, long and large so that their gm and flicker noise stay low
xsn FN PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=16 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ copy of xsp

* CASCODES
xcp OUTP PC FP VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 1 uA, gain near 40 from its gm times ro
xcn OUTN PC FN VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ copy of xcp
xkp OUTP NC SP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ 1 uA
xkn OUTN NC SN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ copy of xkp

* OUTPUT SINKS
xop SP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ twice the feedback diode, 1 uA, large area for flicker
xon SN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ copy of xop

.ends

.subckt ota VDD VSS INP INN OUTP OUTN VCM IBIAS
xcore VDD VSS INP INN OUTP OUTN CMC IBIAS ota_core
xcmfb VDD VSS OUTP OUTN VCM IBIAS CMC cmfb
.ends
