ota open-loop gain, unity-gain frequency and headroom
.include $ROOT/spice/ota.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ib vdd ib 1u
xo vdd 0 inp inn outp outn vcm ib ota

* DC FEEDBACK
* 10 TOhm closes the loop for the operating point only, and 1 F couples the signal in.
rfp outn inp 1e13
rfn outp inn 1e13
cip inp sp 1
cin inn sn 1
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5

* LOAD
clp outp 0 5p
cln outn 0 5p
.control
set num_threads=1
op
let tail_vds_v = v(xo.xcore.tail)
let output_cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let supply_ua = -1e6 * i(vdd)
echo "tail_vds_v = $&tail_vds_v"
echo "output_cm_error_mv = $&output_cm_error_mv"
echo "supply_ua = $&supply_ua"
ac dec 20 1 100meg
let a = db(v(outp)-v(outn))
let ph = 180/pi*cph(v(outp)-v(outn))
meas ac a0_db find a at=1
meas ac unity_hz when a=0
meas ac phase_at_unity find ph when a=0
.endc
.end
