pseudo-resistor stack conductance against swing
.include $ROOT/spice/pseudores.spice

* SUPPLY AND BIAS
* VTUNE comes from the replica bias, so each corner and band gets its own value.
vdd vdd 0 {vdd}
iref vdd iref 1u
vmode_level mode_level 0 0
bmode mode 0 v = v(vdd) * v(mode_level)
xbias vdd 0 iref mode 0 vdd 0 vcm vtune iblna ibcmp ibramp bias
vlna iblna 0 0.6
vcmp ibcmp 0 0.6
vrmp ibramp 0 0.6

* STACK OF FOUR UNITS
* One end at VCM, the other swept by 0.25 V each way, as in the LNA's feedback path.
ea a 0 vcm 0 1
emid mid 0 vcm 0 1
vb b mid 0
x1 a n1 vtune vdd 0 pseudores
x2 n1 n2 vtune vdd 0 pseudores
x3 n2 n3 vtune vdd 0 pseudores
x4 n3 b vtune vdd 0 pseudores

.control
set num_threads=1
let worst = 1
set bands = ( lfp ap )
foreach index 1 2
  set band = $bands[$index]
  if $index = 2
    alter vmode_level dc = 1
  end
  op
  let vtune_v = v(vtune)
  echo "vtune_$band = $&vtune_v"
  dc vb -0.25 0.25 0.005
  let conductance = -i(vb) / (v(b) - v(a) + 1e-6)
  meas dc small_signal find conductance at=0.005
  meas dc at_plus find conductance at=0.25
  meas dc at_minus find conductance at=-0.25
  let ratio_plus = at_plus / small_signal
  let ratio_minus = at_minus / small_signal
  echo "ratio_plus_$band = $&ratio_plus"
  echo "ratio_minus_$band = $&ratio_minus"
  foreach ratio $&ratio_plus $&ratio_minus
    let distance = $ratio
    if distance gt 1
      let distance = 1 / distance
    end
    if distance lt worst
      let worst = distance
    end
  end
end
* The lower of each ratio and its inverse, so 0.5 is a change of 2x either way.
echo "worst_ratio = $&worst"
.endc
.end
