ap band corners and input-referred noise
.include $ROOT/spice/afe.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u

* ELECTRODES
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp ep 10k noisy=0
rsn sn en 10k noisy=0
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg noisy=0
ren en inn 100meg noisy=0

* FULL-SCALE TRIM AT CODE 2
vtrim0 fs_trim0 0 0
vtrim1 fs_trim1 0 {vdd}
vtrim2 fs_trim2 0 0

* CONTROL, TRACKING
vmode mode 0 {vdd}
vsettle settle 0 0
vtrk trk 0 {vdd}
vrst rst 0 {vdd}
vstep step 0 0
vramp ramp 0 0
xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe

.include $ROOT/benches/settle_state.inc

.control
set num_threads=1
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

ac dec 20 1 1meg
let gain = db(v(xafe.outp) - v(xafe.outn))
set wr_singlescale
wrdata response.txt gain
meas ac gain_peak_db max gain
let corner_level = gain_peak_db - 3
meas ac hp_hz when gain=corner_level rise=1
meas ac lp_hz when gain=corner_level fall=last
if gain_peak_db lt 30 or hp_hz lt 1 or lp_hz lt 1
  echo "ap: measure failed"
  quit 1
end
echo "hp_hz = $&hp_hz"
echo "lp_hz = $&lp_hz"

* The noise is an estimate from .noise, integrated from 300 Hz to 5 kHz and referred
* to the input by the mid-band gain.
noise v(xafe.outp, xafe.outn) vsp dec 20 300 5000
setplot noise2
let gain_mid = 10^(ac1.gain_peak_db/20)
let noise_uvrms = 1e6*onoise_total/gain_mid
echo "noise_uvrms = $&noise_uvrms"

* PEAKING
* The band's highest gain over the LFP gain at 1 kHz, the C1/C2 mid-band, from a second
* operating point in the LFP band.
alter vmode = 0
op
ac lin 1 1k 1k
let lfp_gain_1k_db = db(v(xafe.outp) - v(xafe.outn))
let peaking_db = ac1.gain_peak_db - lfp_gain_1k_db
echo "lfp_gain_1k_db = $&lfp_gain_1k_db"
echo "peaking_db = $&peaking_db"
.endc
.end
