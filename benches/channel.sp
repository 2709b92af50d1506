whole channel converting a 1 khz sine in the lfp band, then drawing supply in the ap band
.include $ROOT/spice/afe.spice
.include $ROOT/benches/controller.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u

* ELECTRODES
* 4 mV differential from SETTLE's fall at 51.25 us, zero phase there.
vsp sp 0 sin(0 2m 1k 51.25u)
vsn sn 0 sin(0 -2m 1k 51.25u)
rsp sp ep 10k
rsn sn en 10k
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg
ren en inn 100meg

* FULL-SCALE TRIM AT CODE 2
vtrim0 fs_trim0 0 0
vtrim1 fs_trim1 0 {vdd}
vtrim2 fs_trim2 0 0

* CHANNEL
* MODE goes to AP just after frame 22's code is out (1.152 ms), and the controller holds
* SETTLE to the end of frame 24. Only the LFP codes are fitted.
vmode mode 0 pwl(0 0 1.152m 0 1.152002m {vdd})
xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe

* Some mismatch samples at ss_cold find no operating point unaided, so the search starts
* with the OTA inputs and outputs at VDD/2 and may take more Newton iterations a step.
.option itl1=2000
.nodeset v(xafe.xlna.gp)={vdd/2} v(xafe.xlna.gn)={vdd/2} v(xafe.outp)={vdd/2} v(xafe.outn)={vdd/2}

.control
set num_threads=1
save v(vdd) i(vdd) v(trk) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(xafe.vtune)
tran 50n 1.4015m

* CODES FOR THE SINE FIT
set wr_singlescale
set wr_vecnames
wrdata channel_codes.txt v(trk) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* POWER OVER WHOLE FRAMES
* LFP over frames 1 to 21 (edges 328 to 7048), AP over frames 26 and 27 (edges 8328 to
* 8968), which start 149 us after the change of band.
meas tran current_lfp avg i(vdd) from=51.25u to=1.10125m
meas tran supply_lfp avg v(vdd) from=51.25u to=1.10125m
meas tran current_ap avg i(vdd) from=1.30125m to=1.40125m
meas tran supply_ap avg v(vdd) from=1.30125m to=1.40125m
meas tran vtune_ap_start find v(xafe.vtune) at=1.30125m
meas tran vtune_ap_end find v(xafe.vtune) at=1.40125m
let power_lfp_uw = -1e6 * current_lfp * supply_lfp
let power_ap_uw = -1e6 * current_ap * supply_ap
let power_uw = power_lfp_uw
if power_ap_uw gt power_lfp_uw
  let power_uw = power_ap_uw
end
let vtune_drift_ap_mv = 1e3 * (vtune_ap_end - vtune_ap_start)
echo "power_lfp_uw = $&power_lfp_uw"
echo "power_ap_uw = $&power_ap_uw"
echo "power_uw = $&power_uw"
echo "vtune_drift_ap_mv = $&vtune_drift_ap_mv"
.endc
.end
