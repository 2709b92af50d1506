lfp band gain and high-pass corner
.include $ROOT/spice/afe.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u

* ELECTRODES
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp ep 10k
rsn sn en 10k
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg
ren en inn 100meg

* FULL-SCALE TRIM AT CODE 2
vtrim0 fs_trim0 0 0
vtrim1 fs_trim1 0 {vdd}
vtrim2 fs_trim2 0 0

* CONTROL, TRACKING
vmode mode 0 0
vsettle settle 0 0
vtrk trk 0 {vdd}
vrst rst 0 {vdd}
vstep step 0 0
vramp ramp 0 0
xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe

.include $ROOT/benches/settle_state.inc

.control
set num_threads=1
save v(xafe.outp) v(xafe.outn) v(xafe.vtune) v(xafe.vcm) v(xafe.xlna.gp) v(xafe.xlna.gn) i(vdd)
+ v(xafe.xbias.vp) v(xafe.xbias.gr)
op
let vtune_v = v(xafe.vtune)
let input_offset_mv = 1000*(v(xafe.xlna.gp) - v(xafe.vcm))
let output_offset_mv = 1000*(v(xafe.outp) - v(xafe.outn))
echo "vtune_v = $&vtune_v"

* REPLICA HEADROOM
* VP is the unit gate at rest, and the follower replica's sink needs about 0.1 V there.
let replica_gate_v = v(xafe.xbias.vp)
let servo_error_mv = 1000*(v(xafe.xbias.gr) - v(xafe.xbias.vp))
let replica_follower_na = 1e9*@m.xafe.xbias.xmfr.msky130_fd_pr__nfet_01v8[id]
echo "replica_gate_v = $&replica_gate_v"
echo "servo_error_mv = $&servo_error_mv"
echo "replica_follower_na = $&replica_follower_na"
echo "input_node_minus_vcm_mv = $&input_offset_mv"
echo "output_offset_mv = $&output_offset_mv"

ac dec 20 0.01 1meg
let gain = db(v(xafe.outp) - v(xafe.outn))
set wr_singlescale
wrdata response.txt gain
meas ac gain_1k_db find gain at=1k
meas ac gain_peak_db max gain
let corner_level = gain_peak_db - 3
meas ac hp_hz when gain=corner_level rise=1
if gain_1k_db lt 30 or hp_hz lt 1e-6
  echo "lfp: measure failed"
  quit 1
end
* The band's highest gain over its gain at 1 kHz, the C1/C2 mid-band.
let peaking_db = gain_peak_db - gain_1k_db
echo "gain_1k_db = $&gain_1k_db"
echo "hp_hz = $&hp_hz"
echo "peaking_db = $&peaking_db"
.endc
.end
