.subckt track_hold VDD VSS INP INN TRK BOTP BOTN HOLDP HOLDN

* TRACK COMPLEMENT
xinv_n trk_b TRK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, drives the two pfet gates in about 2 ns
xinv_p trk_b TRK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice the nfet width for a mid-rail threshold

* SWITCHES
* At ss, 1.62 V and 0 C neither device is strong anywhere near VCM, and the ramp's reset
* kicks each held node about 0.3 V past its input as tracking starts. The switches are
* wide, so that kick settles to 1 mV within the 28 clocks of tracking.
* L = 0.5 um keeps the off current at 70 C low enough for a droop of about 0.5 mV per frame.
xsw_pn HOLDP TRK INP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ conducts the lower half of the range
xsw_pp HOLDP trk_b INP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ carries the kick down from above VCM at ss, 1.62 V
xsw_nn HOLDN TRK INN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ copy of xsw_pn
xsw_np HOLDN trk_b INN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of xsw_pp

* HOLD CAPACITORS
* The MIM top plate is the held node and the bottom plate goes to the ramp or step node.
xcap_p HOLDP BOTP sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcap_n HOLDN BOTN sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ESTIMATED WIRE AND PLATE LOAD
cwire_p HOLDP VSS 10f
cwire_n HOLDN VSS 10f

.ends
