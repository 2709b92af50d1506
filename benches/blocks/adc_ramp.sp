ramp and step: step size, ramp slope, mid-scale and steering charge
.include ../../spice/ramp.spice
.option gmin=1e-15 abstol=1e-16
.param tclk=156.25n tedge=3n

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 100n

* FRAME
* RAMP runs 269 clocks, 5% past the 256 of a frame, to show the spare range.
vrst rst 0 pulse(0 {vdd} -1n {tedge} {tedge} {30*tclk} 1)
vstep step 0 pulse(0 {vdd} {30*tclk} {tedge} {tedge} {32*tclk-tedge} 1)
vramp ramp 0 pulse(0 {vdd} {64*tclk} {tedge} {tedge} {269*tclk-tedge} 1)

xdut vdd 0 ibias rst step ramp r s ramp

.control
set num_threads=1
save v(r) v(s) v(vdd) i(vdd)
tran 2n 52.1u 0 5n
let tclk = 156.25n
let cnode = 3.72p

* STEP AND RAMP
meas tran r_start find v(r) at=9.995u
meas tran s_end find v(s) at=9.85u
meas tran r_128 find v(r) at=30u
meas tran r_256 find v(r) at=50u
meas tran r_250 find v(r) at=49.0625u
meas tran r_269 find v(r) at=52.03u
let step_v = r_start - s_end
let ramp_128_v = r_start - r_128
let slope_mv = 1000*(r_start - r_256)/256
let mid_count = 128*step_v/ramp_128_v
let mid_error_lsb = mid_count - 128
let tail_slope_ratio = (r_250 - r_269)/19/(slope_mv/1000)
echo "step_v = $&step_v"
echo "slope_mv_per_clock = $&slope_mv"
echo "mid_count = $&mid_count"
echo "mid_error_lsb = $&mid_error_lsb"
echo "ramp_floor_v = $&r_269"
echo "tail_slope_ratio = $&tail_slope_ratio"

* STEERING CHARGE
* Each event is the jump between the level before the edge and the ramp line extrapolated to the edge centre.
meas tran ra find v(r) at=10.5u
meas tran rb find v(r) at=12.5u
let r_line = ra + (ra - rb)*(0.5u - 1.5n)/2u
let q_ramp_on_fc = 1e15*cnode*(r_line - r_start)
echo "q_ramp_on_fc = $&q_ramp_on_fc"
meas tran sa find v(s) at=7.1875u
meas tran sb find v(s) at=9.1875u
meas tran s_after find v(s) at=10.1875u
let s_line = sb + (sb - sa)*(0.5u + 1.5n)/2u
let q_step_off_fc = 1e15*cnode*(s_after - s_line)/4
echo "q_step_off_fc = $&q_step_off_fc"
meas tran s_c find v(s) at=5.1875u
meas tran s_d find v(s) at=7.1875u
meas tran r_rel find v(r) at=5.0u
let s_line0 = s_c + (s_c - s_d)*(0.5u - 1.5n)/2u
let q_step_on_fc = 1e15*cnode*(s_line0 - r_rel)/4
echo "q_step_on_fc = $&q_step_on_fc"

* POWER
meas tran ivdd_avg avg i(vdd) from=0 to=50u
let ramp_supply_ua = -ivdd_avg*1e6
meas tran vsupply avg v(vdd) from=0 to=50u
let ramp_power_uw = -ivdd_avg*vsupply*1e6
echo "supply_ua = $&ramp_supply_ua"
echo "power_uw = $&ramp_power_uw"
.endc
.end
