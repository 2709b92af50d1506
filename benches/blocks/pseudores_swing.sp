pseudo-resistor stack conductance against swing
.include $ROOT/spice/pseudores.spice

* STACK OF FOUR UNITS
* One end at VCM, the other swept by 0.25 V each way, as in the LNA's feedback path.
vdd vdd 0 {vdd}
va a 0 {vdd/2}
vmid mid 0 {vdd/2}
vb b mid 0
vt vt 0 0.45
x1 a n1 vt vdd 0 pseudores
x2 n1 n2 vt vdd 0 pseudores
x3 n2 n3 vt vdd 0 pseudores
x4 n3 b vt vdd 0 pseudores

.control
set num_threads=1
* VTUNE near its LFP and AP values at typical
set levels = ( 0.45 0.65 )
set bands = ( lfp ap )
foreach index 1 2
  set level = $levels[$index]
  set band = $bands[$index]
  alter vt dc = $level
  dc vb -0.25 0.25 0.005
  let conductance = -i(vb) / (v(b) - v(a) + 1e-6)
  meas dc small_signal find conductance at=0.005
  meas dc at_plus find conductance at=0.25
  meas dc at_minus find conductance at=-0.25
  let ratio_plus = at_plus / small_signal
  let ratio_minus = at_minus / small_signal
  echo "ratio_plus_$band = $&ratio_plus"
  echo "ratio_minus_$band = $&ratio_minus"
end
.endc
.end
