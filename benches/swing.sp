ap band at full-scale swing
.include $ROOT/spice/afe.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u

* ELECTRODES
* A full-scale 1 kHz sine, 5 mV differential, 0.25 V a side at the LNA outputs.
vsp sp 0 dc 0 sin(0 2.5m 1k) ac 0.5
vsn sn 0 dc 0 sin(0 -2.5m 1k) ac -0.5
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

* CONTROL, AP BAND, TRACKING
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
save v(xafe.outp) v(xafe.outn) v(xafe.vcm)
* Output common mode at rest, against VCM.
op
let cm_rest_mv = 1000 * ((v(xafe.outp) + v(xafe.outn)) / 2 - v(xafe.vcm))
ac lin 1 1k 1k
let small_gain = abs(v(xafe.outp) - v(xafe.outn)) / 1
if small_gain lt 30
  echo "swing: the operating point is not the working one"
  quit 1
end

* The high-pass corner settles within 3 ms. Four whole periods from 4 ms are kept,
* and each harmonic is read by correlation at its own frequency. The run stops one
* step short of 8 ms, because the point at 8 ms repeats the first phase and would
* bias every correlation by about 7e-5 V, twice the second harmonic.
tran 2u 7.998m 4m 2u
linearize v(xafe.outp) v(xafe.outn) v(xafe.vcm)
let out = v(xafe.outp) - v(xafe.outn)
let phase = 2 * pi * 1k * time
let fundamental = 2 * sqrt(mean(out * sin(phase))^2 + mean(out * cos(phase))^2)
let harmonics = 0
foreach order 2 3 4 5 6 7 8 9 10
  let harmonics = harmonics + 4 * (mean(out * sin($order * phase))^2 + mean(out * cos($order * phase))^2)
end
let thd_pct = 100 * sqrt(harmonics) / fundamental
let hd2_pct = 100 * 2 * sqrt(mean(out * sin(2 * phase))^2 + mean(out * cos(2 * phase))^2) / fundamental
let hd3_pct = 100 * 2 * sqrt(mean(out * sin(3 * phase))^2 + mean(out * cos(3 * phase))^2) / fundamental
* Output common mode over the swing: its worst distance from VCM.
let cm = 1000 * ((v(xafe.outp) + v(xafe.outn)) / 2 - v(xafe.vcm))
let cm_swing_mv = vecmax(abs(cm))
let cm_rest_abs_mv = abs(op1.cm_rest_mv)
let large_gain = fundamental / 5m
let gain_change_db = abs(db(large_gain) - db(ac1.small_gain))
echo "large_signal_gain = $&large_gain"
echo "gain_change_db = $&gain_change_db"
echo "thd_pct = $&thd_pct"
echo "hd2_pct = $&hd2_pct"
echo "hd3_pct = $&hd3_pct"
echo "cm_rest_mv = $&op1.cm_rest_mv"
echo "cm_rest_abs_mv = $&cm_rest_abs_mv"
echo "cm_swing_mv = $&cm_swing_mv"
.endc
.end
