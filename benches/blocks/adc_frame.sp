converter front end over one frame at -0.2, 0 and +0.2 V differential
.include ../../spice/track_hold.spice
.include ../../spice/ramp.spice
.include ../../spice/comparator.spice
.option gmin=1e-15 abstol=1e-16
.param tclk=156.25n tedge=3n vcm={vdd/2}

* SUPPLIES
* Each block has its own supply source so that its current can be read alone.
vdd vdd 0 {vdd}
vdd_th vdd_th 0 {vdd}
vdd_ramp vdd_ramp 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}

* FRAME
vtrk trk 0 pulse(0 {vdd} -1n {tedge} {tedge} {28*tclk} 1)
vrst rst 0 pulse(0 {vdd} -1n {tedge} {tedge} {30*tclk} 1)
vstep step 0 pulse(0 {vdd} {30*tclk} {tedge} {tedge} {32*tclk-tedge} 1)
vramp ramp 0 pulse(0 {vdd} {64*tclk} {tedge} {tedge} {256*tclk-tedge} 1)

* CHANNEL AT -0.2 V
vsrc_p_neg src_p_neg 0 {vcm+-0.1}
vsrc_n_neg src_n_neg 0 {vcm--0.1}
rsrc_p_neg src_p_neg outp_neg 20k
rsrc_n_neg src_n_neg outn_neg 20k
cload_p_neg outp_neg 0 5p
cload_n_neg outn_neg 0 5p
iramp_neg vdd ibr_neg 100n
icmp_neg vdd ibc_neg 500n
xth_neg vdd_th 0 outp_neg outn_neg trk r_neg s_neg holdp_neg holdn_neg track_hold
xramp_neg vdd_ramp 0 ibr_neg rst step ramp r_neg s_neg ramp
xcmp_neg vdd_cmp 0 holdp_neg holdn_neg ibc_neg comp_neg comparator
cbridge_neg comp_neg 0 30f $ controller input bridge and estimated wire

* CHANNEL AT +0.0 V
vsrc_p_mid src_p_mid 0 {vcm+0.0}
vsrc_n_mid src_n_mid 0 {vcm-0.0}
rsrc_p_mid src_p_mid outp_mid 20k
rsrc_n_mid src_n_mid outn_mid 20k
cload_p_mid outp_mid 0 5p
cload_n_mid outn_mid 0 5p
iramp_mid vdd ibr_mid 100n
icmp_mid vdd ibc_mid 500n
xth_mid vdd_th 0 outp_mid outn_mid trk r_mid s_mid holdp_mid holdn_mid track_hold
xramp_mid vdd_ramp 0 ibr_mid rst step ramp r_mid s_mid ramp
xcmp_mid vdd_cmp 0 holdp_mid holdn_mid ibc_mid comp_mid comparator
cbridge_mid comp_mid 0 30f $ controller input bridge and estimated wire

* CHANNEL AT +0.2 V
vsrc_p_pos src_p_pos 0 {vcm+0.1}
vsrc_n_pos src_n_pos 0 {vcm-0.1}
rsrc_p_pos src_p_pos outp_pos 20k
rsrc_n_pos src_n_pos outn_pos 20k
cload_p_pos outp_pos 0 5p
cload_n_pos outn_pos 0 5p
iramp_pos vdd ibr_pos 100n
icmp_pos vdd ibc_pos 500n
xth_pos vdd_th 0 outp_pos outn_pos trk r_pos s_pos holdp_pos holdn_pos track_hold
xramp_pos vdd_ramp 0 ibr_pos rst step ramp r_pos s_pos ramp
xcmp_pos vdd_cmp 0 holdp_pos holdn_pos ibc_pos comp_pos comparator
cbridge_pos comp_pos 0 30f $ controller input bridge and estimated wire

.control
set num_threads=1
save v(comp_neg) v(holdp_neg) v(holdn_neg) v(comp_mid) v(holdp_mid) v(holdn_mid) v(comp_pos) v(holdp_pos) v(holdn_pos) v(vdd) i(vdd_th) i(vdd_ramp) i(vdd_cmp)
tran 5n 50.05u 0 10n
let tclk = 156.25n
meas tran vsupply avg v(vdd) from=0 to=50u

* TRIP COUNTS
* A count is the fractional clock after the ramp start at which COMP first falls.
meas tran high_neg find v(comp_neg) at=9.99u
meas tran t_neg when v(comp_neg)=vsupply/2 fall=1 from=10u
let count_neg = (t_neg - 64*tclk)/tclk
echo "count_neg = $&count_neg"
meas tran min_neg min v(holdp_neg) from=10u to=50u
meas tran high_mid find v(comp_mid) at=9.99u
meas tran t_mid when v(comp_mid)=vsupply/2 fall=1 from=10u
let count_mid = (t_mid - 64*tclk)/tclk
echo "count_mid = $&count_mid"
meas tran min_mid min v(holdp_mid) from=10u to=50u
meas tran high_pos find v(comp_pos) at=9.99u
meas tran t_pos when v(comp_pos)=vsupply/2 fall=1 from=10u
let count_pos = (t_pos - 64*tclk)/tclk
echo "count_pos = $&count_pos"
meas tran min_pos min v(holdp_pos) from=10u to=50u

* FALLS DURING THE RAMP
* Each channel must fall exactly once, so three in all.
let samples = length(time)
let in_ramp = time[1,samples-1] gt 10u
let comp_falls = 0
foreach side neg mid pos
  let high = v(comp_$side) gt vsupply/2
  let falling = ((high[0,samples-2] - high[1,samples-1]) gt 0) * in_ramp
  let comp_falls = comp_falls + mean(falling) * length(falling)
end
echo "comp_falls = $&comp_falls"

let ks_mv = 1000*0.4/(count_pos - count_neg)
let gain_error_pct = 100*(ks_mv/3.85 - 1)
let mid_error_lsb = count_mid - 128
echo "ks_mv = $&ks_mv"
echo "gain_error_pct = $&gain_error_pct"
echo "mid_error_lsb = $&mid_error_lsb"
let holdp_min_v = min_neg
echo "holdp_min_v = $&holdp_min_v"

* POWER
* Three channels share each supply source.
meas tran i_th avg i(vdd_th) from=0 to=50u
meas tran i_ramp avg i(vdd_ramp) from=0 to=50u
meas tran i_cmp avg i(vdd_cmp) from=0 to=50u
let th_ua = -i_th*1e6/3
let ramp_ua = -i_ramp*1e6/3
let cmp_ua = -i_cmp*1e6/3
let front_power_uw = (th_ua + ramp_ua + cmp_ua + 0.6)*vsupply
echo "th_ua = $&th_ua"
echo "ramp_ua = $&ramp_ua"
echo "cmp_ua = $&cmp_ua"
echo "front_power_uw = $&front_power_uw"
.endc
.end
