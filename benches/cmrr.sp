cmrr at 1 khz in the lfp band
.include $ROOT/spice/afe.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u

* ELECTRODES
* Common and differential sources in series, switched between the two runs.
vcom com 0 dc 0 ac 0
vdp sp com dc 0 ac 0.5
vdn sn com dc 0 ac -0.5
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
save v(xafe.outp) v(xafe.outn)
ac lin 1 1k 1k
let dm_gain = abs(v(xafe.outp) - v(xafe.outn))
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vcom[acmag] = 1
ac lin 1 1k 1k
let cm_gain = abs(v(xafe.outp) - v(xafe.outn))
let dm_gain_db = db(ac1.dm_gain)
let cm_gain_db = db(cm_gain)
let cmrr_1k_db = dm_gain_db - cm_gain_db
if dm_gain_db lt 30
  echo "cmrr: the operating point is not the working one"
  quit 1
end
echo "dm_gain_db = $&dm_gain_db"
echo "cm_gain_db = $&cm_gain_db"
echo "cmrr_1k_db = $&cmrr_1k_db"
.endc
.end
