replica servo step response
.include $ROOT/spice/pseudores.spice

* SUPPLY AND BIAS
* A 5% step of the reference moves the replica's gate by about 1.5 mV, a small-signal
* step for the servo.
vdd vdd 0 {vdd}
iref vdd iref pwl(0 1u 20u 1u 20.005u 1.05u)
vmode_level mode_level 0 1
bmode mode 0 v = v(vdd) * v(mode_level)
xbias vdd 0 iref mode 0 vdd 0 vcm vtune iblna ibcmp ibramp bias
vlna iblna 0 0.6
vcmp ibcmp 0 0.6
vrmp ibramp 0 0.6

* UNIT LOADS
* The sixteen units of the LNA load VTUNE with their sinks.
x1 vcm vcm vtune vdd 0 pseudores
x2 vcm vcm vtune vdd 0 pseudores
x3 vcm vcm vtune vdd 0 pseudores
x4 vcm vcm vtune vdd 0 pseudores
x5 vcm vcm vtune vdd 0 pseudores
x6 vcm vcm vtune vdd 0 pseudores
x7 vcm vcm vtune vdd 0 pseudores
x8 vcm vcm vtune vdd 0 pseudores
x9 vcm vcm vtune vdd 0 pseudores
x10 vcm vcm vtune vdd 0 pseudores
x11 vcm vcm vtune vdd 0 pseudores
x12 vcm vcm vtune vdd 0 pseudores
x13 vcm vcm vtune vdd 0 pseudores
x14 vcm vcm vtune vdd 0 pseudores
x15 vcm vcm vtune vdd 0 pseudores
x16 vcm vcm vtune vdd 0 pseudores

.control
set num_threads=1
save v(xbias.vta)
let worst_overshoot = 0
set bands = ( ap lfp )
foreach index 1 2
  set band = $bands[$index]
  if $index = 2
    alter vmode_level dc = 0
  end
  tran 10n 100u
  meas tran before find v(xbias.vta) at=19.9u
  meas tran after find v(xbias.vta) at=99u
  meas tran peak max v(xbias.vta) from=20u to=99u
  meas tran dip min v(xbias.vta) from=20u to=99u
  let step_v = after - before
  * The overshoot is read past the final value in the direction of the step.
  if step_v gt 0
    let overshoot_pct = 100 * (peak - after) / step_v
  else
    let overshoot_pct = 100 * (after - dip) / (-step_v)
  end
  let outside = abs(v(xbias.vta) - after) gt 0.05 * abs(step_v)
  meas tran last_outside when outside=0.5 fall=last from=20u to=99u
  let settle_us = 1e6 * (last_outside - 20u)
  let step_mv = 1000 * step_v
  echo "step_mv_$band = $&step_mv"
  echo "overshoot_pct_$band = $&overshoot_pct"
  echo "settle_us_$band = $&settle_us"
  if overshoot_pct gt worst_overshoot
    let worst_overshoot = overshoot_pct
  end
end
echo "worst_overshoot_pct = $&worst_overshoot"
.endc
.end
