.subckt cmfb VDD VSS OUTP OUTN VCM IBIAS CMC

* SENSE PAIRS
xtpa SPA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 0.29 uA, steady against the 1 uA unit at every corner
xtpb SPB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ copy of xtpa
xtna SNA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ copy of xtpa
xtnb SNB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ copy of xtpa
xap Y OUTP SPA VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ weak inversion, low gate voltage for the low side of the swing
xar Z VCM SPB VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ copy of xap
xan Y OUTN SNA VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ copy of xap
xas Z VCM SNB VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58          $ copy of xap
xrp SPA SPB VSS sky130_fd_pr__res_high_po_0p35 l=600                                         $ 1.2 MOhm, full steering near 0.42 V
xrn SNA SNB VSS sky130_fd_pr__res_high_po_0p35 l=600                                         $ copy of xrp

* LOADS
xly Y Y VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58           $ wide, so Y stays high enough at 1.62 V
xlz Z Z VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58           $ copy of xly

* PROPORTIONAL PATH
xpc CMC Y VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58         $ copy of xly
xnc CMC CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ half of one output sink

* INTEGRAL PATH
xwy D Y VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ one eighth of xly
xwz W Z VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58              $ one eighth of xlz
xmd D D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ unit mirror into W
xmw W D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ copy of xmd
xcw W VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                               $ 2 pF
xws CMC W SW VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ trims the sinks' current by up to 0.3 uA
xrw SW VSS VSS sky130_fd_pr__res_high_po_0p35 l=500                                          $ 1 MOhm

.ends
