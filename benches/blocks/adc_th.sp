track-and-hold: tracking, pedestal and droop over a frame
.include ../../spice/track_hold.spice
.option gmin=1e-15 abstol=1e-16
.param tclk=156.25n tedge=3n vcm={vdd/2}

* SUPPLY
vdd vdd 0 {vdd}

* LNA OUTPUT STAND-IN
* Full-scale jump from -0.5 V to +0.5 V differential at the start of tracking.
vsrc_p src_p 0 pwl(0 {vcm-0.25} 10n {vcm+0.25})
vsrc_n src_n 0 pwl(0 {vcm+0.25} 10n {vcm-0.25})
rsrc_p src_p outp 20k
rsrc_n src_n outn 20k
cload_p outp 0 5p
cload_n outn 0 5p

* FRAME
* The bottom plates follow an ideal step of 0.5 V and an ideal ramp of 1 V.
vtrk trk 0 pwl(0 {vdd} {28*tclk} {vdd} {28*tclk+tedge} 0)
vbot_p botp 0 pwl(0 {vdd} {64*tclk} {vdd} {320*tclk} {vdd-1})
vbot_n botn 0 pwl(0 {vdd} {30*tclk} {vdd} {62*tclk} {vdd-0.5})
xdut vdd 0 outp outn trk botp botn holdp holdn track_hold

* A second copy holds the opposite input, so its HOLDP ends below ground.
xlow vdd 0 outn outp trk botp botn holdp_low holdn_low track_hold

.control
set num_threads=1
save v(holdp) v(holdn) v(outp) v(outn) v(botp) v(holdp_low) v(vdd) i(vdd)
tran 5n 50u 0 20n

* TRACKING
meas tran dp find v(holdp) at=4.37u
meas tran dn find v(holdn) at=4.37u
meas tran sp find v(outp) at=4.37u
meas tran sn find v(outn) at=4.37u
let track_error_mv = 1000*((dp - dn) - (sp - sn))
echo "track_error_mv = $&track_error_mv"

* PEDESTAL
meas tran hp find v(holdp) at=4.6u
meas tran hn find v(holdn) at=4.6u
let pedestal_diff_mv = 1000*((hp - hn) - (dp - dn))
let pedestal_cm_mv = 1000*((hp + hn) - (dp + dn))/2
echo "pedestal_diff_mv = $&pedestal_diff_mv"
echo "pedestal_cm_mv = $&pedestal_cm_mv"

* DROOP
* HOLDN is read after the step has ended. HOLDP is compared with its start less k times the ramp.
meas tran n_start find v(holdn) at=10.2u
meas tran n_end find v(holdn) at=49.5u
let droop_n_mv = 1000*(n_end - n_start)
echo "droop_n_mv = $&droop_n_mv"
meas tran p_a find v(holdp) at=10.05u
meas tran p_b find v(holdp) at=12.05u
meas tran b_a find v(botp) at=10.05u
meas tran b_b find v(botp) at=12.05u
meas tran p_end find v(holdp) at=49.5u
meas tran b_end find v(botp) at=49.5u
let coupling = (p_a - p_b)/(b_a - b_b)
let droop_p_mv = 1000*(p_end - (p_a - coupling*(b_a - b_end)))
echo "coupling = $&coupling"
echo "droop_p_mv = $&droop_p_mv"
meas tran l_a find v(holdp_low) at=10.05u
meas tran l_end find v(holdp_low) at=49.5u
let droop_low_mv = 1000*(l_end - (l_a - coupling*(b_a - b_end)))
echo "holdp_low_end_v = $&l_end"
echo "droop_low_mv = $&droop_low_mv"

* POWER
meas tran ivdd avg i(vdd) from=0 to=50u
let supply_na = -ivdd*1e9
echo "supply_na = $&supply_na"
.endc
.end
