lna closed-loop step in normal operation and in the settle state

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 1u
vmode mode 0 0
xbias vdd 0 iref mode 0 vdd 0 vcm vtune iblna ibcmp ibramp bias
vcmp ibcmp 0 0.6
vrmp ibramp 0 0.6

* ELECTRODES
* 0.5 mV differential from 5 us, 50 mV at the outputs.
vsp sp 0 pwl(0 0 5u 0 5.01u 0.25m)
vsn sn 0 pwl(0 0 5u 0 5.01u -0.25m)
rsp sp ep 10k
rsn sn en 10k
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg
ren en inn 100meg

* LNA
vsettle settle 0 pwl(0 0 155u 0 155.002u {vdd})
xlna vdd 0 inp inn outp outn vcm vtune iblna settle lna

* SETTLE-STATE STEP
* With SETTLE high no port sets the differential output, and an electrode step only puts
* a charge on C1 that the switches take away again. The loop is stepped instead by 125 nA
* into one output and out of the other from 165 us. It is read at the OTA inputs, whose
* response has the closed loop's poles alone, because at the outputs the switch and C1
* add a zero.
iop 0 outp pwl(0 0 165u 0 165.002u 125n)
ion 0 outn pwl(0 0 165u 0 165.002u -125n)

* TRACK-AND-HOLD LOAD
vtrk trk 0 {vdd}
xth vdd 0 outp outn trk vdd vdd holdp holdn track_hold

.control
set num_threads=1
save v(outp) v(outn) v(xlna.gp) v(xlna.gn)
let band = 0.01
let overshoot_worst = 0
let settle_worst = 0
let settle_overshoot_worst = 0
let settle_settle_worst = 0

* TRK high, then TRK low, as in the loop bench
set states = ( trk1 trk0 )
foreach index 1 2
  set state = $states[$index]
  if $index = 2
    alter vtrk dc = 0
  end
  tran 10n 185u 0 50n
  let out = v(outp) - v(outn)
  let input = v(xlna.gp) - v(xlna.gn)

  * NORMAL OPERATION
  meas tran rest avg out from=1u to=5u
  meas tran normal_final avg out from=145u to=155u
  let normal = (out - rest) / (normal_final - rest)
  meas tran normal_peak max normal from=5u to=155u
  let normal_error = abs(normal - 1)
  meas tran normal_last when normal_error=band cross=last from=5u to=155u
  let step_mv = 1000 * (normal_final - rest)
  let overshoot = 100 * (normal_peak - 1)
  let settle_time = 1e6 * (normal_last - 5u)

  * SETTLE HIGH
  meas tran input_rest avg input from=160u to=165u
  meas tran input_final avg input from=180u to=185u
  let stepped = (input - input_rest) / (input_final - input_rest)
  meas tran stepped_peak max stepped from=165u to=185u
  let stepped_error = abs(stepped - 1)
  meas tran stepped_last when stepped_error=band cross=last from=165u to=185u
  let settle_step_mv = 1000 * (input_final - input_rest)
  let settle_overshoot = 100 * (stepped_peak - 1)
  let settle_settle = 1e6 * (stepped_last - 165u)

  * A step far from its expected size means the run left the working operating point.
  if step_mv lt 40 or step_mv gt 60 or abs(settle_step_mv) lt 1 or abs(settle_step_mv) gt 20
    echo "lna_step: steps of $&step_mv mV and $&settle_step_mv mV with $state"
    quit 1
  end
  echo "step_mv_$state = $&step_mv"
  echo "overshoot_pct_$state = $&overshoot"
  echo "settle_us_$state = $&settle_time"
  echo "settle_step_mv_$state = $&settle_step_mv"
  echo "settle_overshoot_pct_$state = $&settle_overshoot"
  echo "settle_settle_us_$state = $&settle_settle"
  if overshoot gt overshoot_worst
    let overshoot_worst = overshoot
  end
  if settle_time gt settle_worst
    let settle_worst = settle_time
  end
  if settle_overshoot gt settle_overshoot_worst
    let settle_overshoot_worst = settle_overshoot
  end
  if settle_settle gt settle_settle_worst
    let settle_settle_worst = settle_settle
  end
end

let overshoot_pct = overshoot_worst
let settle_us = settle_worst
let settle_overshoot_pct = settle_overshoot_worst
let settle_settle_us = settle_settle_worst
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
echo "settle_overshoot_pct = $&settle_overshoot_pct"
echo "settle_settle_us = $&settle_settle_us"
.endc
.end
