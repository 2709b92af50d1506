bias and lna start-up after a supply ramp, and the band change after a change of mode
.include $ROOT/spice/afe.spice

* SUPPLY RAMP
* 0 to VDD in 10 us from 1 us, so it reaches 90% at 10 us.
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
iref vdd iref 1u

* ELECTRODES
vsp sp 0 0
vsn sn 0 0
rsp sp ep 10k
rsn sn en 10k
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg
ren en inn 100meg

* FULL-SCALE TRIM AT CODE 2
* The pin high rises with the supply, as a tie to VDD does.
vtrim0 fs_trim0 0 0
btrim1 fs_trim1 0 v = v(vdd)
vtrim2 fs_trim2 0 0

* CONTROL
* The controller holds TRK, RST and SETTLE high through reset and SETTLE for one
* more frame, so SETTLE falls at 75 us. MODE goes to AP at 150 us and back at 300 us.
vsettle_gate settle_gate 0 pwl(0 1 75u 1 75.005u 0)
vmode_gate mode_gate 0 pwl(0 0 150u 0 150.005u 1 300u 1 300.005u 0)
bsettle settle 0 v = v(vdd) * v(settle_gate)
bmode mode 0 v = v(vdd) * v(mode_gate)
vstep step 0 0
vramp ramp 0 0
xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle vdd vdd step ramp comp afe

.control
set num_threads=1
save v(vdd) v(xafe.vtune) v(xafe.vcm) v(xafe.ib_lna) v(xafe.ib_cmp) v(xafe.xcmp.ref_src) v(xafe.ib_ramp)
+ v(xafe.outp) v(xafe.outn) v(xafe.xlna.gp) v(xafe.xlna.gn) v(xafe.xlna.xloop_xrp1_g) v(xafe.xlna.xloop_xrn1_g)
tran 20n 450u 0 100n

let t90 = 10u
let input_cm = (v(xafe.xlna.gp) + v(xafe.xlna.gn)) / 2
let output_cm = (v(xafe.outp) + v(xafe.outn)) / 2
* The comparator's reference diode sits on a source node that every copy in it shares.
let cmp_diode = v(xafe.ib_cmp) - v(xafe.xcmp.ref_src)

* SETTLED AT 150 US
* Bias currents are read as their diode voltages: 2 mV is 5% of the current.
set signals = ( xafe.ib_lna cmp_diode xafe.ib_ramp xafe.vtune input_cm output_cm )
set labels = ( ib_lna ib_cmp ib_ramp vtune input_cm output_cm )
set bands = ( 0.002 0.002 0.002 0.01 0.02 0.02 )
let settle_last = t90
let index = 1
repeat 6
  set signal = $signals[$&index]
  set label = $labels[$&index]
  set band = $bands[$&index]
  meas tran final_value find v($signal) at=149u
  let outside = (abs(v($signal) - final_value) gt $band) + (time lt t90)
  meas tran last_outside when outside=0.5 fall=last to=149u
  let signal_us = 1e6 * (last_outside - t90)
  echo "settle_$label = $&signal_us"
  if last_outside gt settle_last
    let settle_last = last_outside
  end
  let index = index + 1
end
let settle_us = 1e6 * (settle_last - t90)
echo "settle_us = $&settle_us"

* LNA AT THE END OF SETTLE
meas tran input_at_release find v(xafe.xlna.gp) at=74.9u
meas tran vcm_at_release find v(xafe.vcm) at=74.9u
let output_difference_v = v(xafe.outp) - v(xafe.outn)
meas tran output_difference find output_difference_v at=149u
let input_minus_vcm_mv = 1000 * (input_at_release - vcm_at_release)
let output_difference_mv = 1000 * output_difference
echo "input_minus_vcm_at_release_mv = $&input_minus_vcm_mv"
echo "output_difference_mv = $&output_difference_mv"

* BAND CHANGE
* A band has changed once VTUNE and the gates of the units next to the OTA inputs are
* within 10 mV of their new values. The gates follow VTUNE through the unit followers.
set band_signals = ( xafe.vtune xafe.xlna.xloop_xrp1_g xafe.xlna.xloop_xrn1_g )
set band_labels = ( vtune gate_p gate_n )
let ap_last = 150u
let lfp_last = 300u
let index = 1
repeat 3
  set signal = $band_signals[$&index]
  set label = $band_labels[$&index]
  meas tran final_ap find v($signal) at=299u
  meas tran final_lfp find v($signal) at=449u
  let outside_ap = (abs(v($signal) - final_ap) gt 0.01) + (time lt 150u)
  let outside_lfp = (abs(v($signal) - final_lfp) gt 0.01) + (time lt 300u)
  meas tran signal_ap_last when outside_ap=0.5 fall=last to=299u
  meas tran signal_lfp_last when outside_lfp=0.5 fall=last to=449u
  let signal_ap_us = 1e6 * (signal_ap_last - 150u)
  let signal_lfp_us = 1e6 * (signal_lfp_last - 300u)
  echo "to_ap_us_$label = $&signal_ap_us"
  echo "to_lfp_us_$label = $&signal_lfp_us"
  echo "ap_v_$label = $&final_ap"
  echo "lfp_v_$label = $&final_lfp"
  if signal_ap_last gt ap_last
    let ap_last = signal_ap_last
  end
  if signal_lfp_last gt lfp_last
    let lfp_last = signal_lfp_last
  end
  let index = index + 1
end
let mode_to_ap_us = 1e6 * (ap_last - 150u)
let mode_to_lfp_us = 1e6 * (lfp_last - 300u)
echo "mode_to_ap_us = $&mode_to_ap_us"
echo "mode_to_lfp_us = $&mode_to_lfp_us"
.endc
.end
