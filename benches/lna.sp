lna core gain at 1 kHz in lfp mode
.include $ROOT/spice/bias.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 1u
vmode mode 0 0
xbias vdd 0 iref mode 0 vdd 0 vcm vtune iblna ibcmp ibramp bias
vcmp ibcmp 0 0.6
vrmp ibramp 0 0.6

* ELECTRODES
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp ep 10k
rsn sn en 10k
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg
ren en inn 100meg

* LNA
vsettle settle 0 0
xlna vdd 0 inp inn outp outn vcm vtune iblna settle lna

* TRACK-AND-HOLD LOAD
* While tracking, each output carries one hold capacitor whose bottom plate is reset to VDD.
xholdp outp vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xholdn outn vdd sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* SETTLE STATE
* The operating point search starts where SETTLE leaves the core, with every node of the
* feedback network at VCM, as in the channel benches. The names are those of the
* extracted core.
.nodeset v(xlna.gp)={vdd/2} v(xlna.gn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
+ v(xlna.xloop_rp1)={vdd/2} v(xlna.xloop_rp2)={vdd/2} v(xlna.xloop_rp3)={vdd/2} v(xlna.xloop_rn1)={vdd/2} v(xlna.xloop_rn2)={vdd/2} v(xlna.xloop_rn3)={vdd/2}
+ v(xlna.xloop_xrp1_m)={vdd/2} v(xlna.xloop_xrp2_m)={vdd/2} v(xlna.xloop_xrp3_m)={vdd/2} v(xlna.xloop_xrp4_m)={vdd/2}
+ v(xlna.xloop_xrn1_m)={vdd/2} v(xlna.xloop_xrn2_m)={vdd/2} v(xlna.xloop_xrn3_m)={vdd/2} v(xlna.xloop_xrn4_m)={vdd/2}

.control
set num_threads=1
save v(outp) v(outn) v(vtune) v(vcm) v(xlna.gp)
op
let vtune_v = v(vtune)
let input_offset_mv = 1000*(v(xlna.gp) - v(vcm))
echo "vtune_v = $&vtune_v"
echo "input_node_minus_vcm_mv = $&input_offset_mv"

ac dec 20 100 10k
let gain = db(v(outp) - v(outn))
meas ac gain_1k_db find gain at=1k
if gain_1k_db lt 30
  echo "lna: gain below 30 dB, the core is not in its working state"
  quit 1
end
echo "gain_1k_db = $&gain_1k_db"
.endc
.end
