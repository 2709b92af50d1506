comparator delay and trip point at one LSB per clock
.include ../../spice/comparator.spice
.option gmin=1e-15 abstol=1e-16
.param cm=0.3 start=150m tclk=156.25n slope=4.2m

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
ibias vdd ibias 500n

* HOLD CAPACITORS
* The inputs float on 1 pF as they do behind the hold switches, so kickback reaches them.
* The 1 TOhm resistors only set the operating point. The run-in starts 150 mV above the
* crossing, as a mid-scale ramp does, so that the first stage starts saturated.
vbot_p bot_p 0 pwl(0 {vdd} 1u {vdd} {1u+44*tclk} {vdd-44*slope})
vbot_n bot_n 0 {vdd}
chold_p inp bot_p 1p
chold_n inn bot_n 1p
vset_p set_p 0 {cm+start}
vset_n set_n 0 {cm}
rset_p inp set_p 1e12
rset_n inn set_n 1e12

xdut vdd 0 inp inn ibias out comparator
cload out 0 30f $ controller input bridge and estimated wire

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(vdd)
tran 1n 8.4u 0 2n
meas tran vsupply avg v(vdd) from=0 to=1u
meas tran ivdd avg i(vdd) from=0.2u to=1u
let supply_ua = -ivdd*1e6
echo "supply_ua = $&supply_ua"

* UNDISTURBED CROSSING
meas tran p1 find v(inp) at=1.05u
meas tran p2 find v(inp) at=1.3u
meas tran n1 find v(inn) at=1.05u
let input_slope = (p1 - p2)/0.25u
let t_cross = 1.05u + (p1 - n1)/input_slope
let slope_mv_per_clock = 1000*input_slope*156.25n
echo "slope_mv_per_clock = $&slope_mv_per_clock"

* TRIP
meas tran t_trip when v(out)=vsupply/2 fall=1
let delay_ns = 1e9*(t_trip - t_cross)
let delay_clocks = (t_trip - t_cross)/156.25n
let trip_mv = -1000*input_slope*(t_trip - t_cross)
echo "delay_ns = $&delay_ns"
echo "delay_clocks = $&delay_clocks"
echo "trip_mv = $&trip_mv"

* OUTPUT FALLS
* Exactly one is expected. An earlier one is a glitch that the counter would take as the trip.
let out_high = v(out) gt vsupply/2
let samples = length(out_high)
let falling = (out_high[0,samples-2] - out_high[1,samples-1]) gt 0
let out_falls = mean(falling) * length(falling)
echo "out_falls = $&out_falls"
meas tran out_start find v(out) at=1u
let out_high_at_start = out_start/vsupply
echo "out_high_at_start = $&out_high_at_start"
.endc
.end
