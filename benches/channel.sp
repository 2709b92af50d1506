whole channel converting a 1 khz sine in the lfp band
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
vmode mode 0 0
xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe

* Some mismatch samples at ss_cold find no operating point unaided, so the search starts
* with the OTA inputs and outputs at VDD/2 and may take more Newton iterations a step.
.option itl1=2000
.nodeset v(xafe.xlna.gp)={vdd/2} v(xafe.xlna.gn)={vdd/2} v(xafe.outp)={vdd/2} v(xafe.outn)={vdd/2}

.control
set num_threads=1
save v(vdd) i(vdd) v(trk) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 50n 1.1515m

* CODES FOR THE SINE FIT
set wr_singlescale
set wr_vecnames
wrdata channel_codes.txt v(trk) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* POWER OVER WHOLE FRAMES
* Frames 1 to 21 run from edge 328 to edge 7048.
meas tran supply_current avg i(vdd) from=51.25u to=1.10125m
meas tran supply_voltage avg v(vdd) from=51.25u to=1.10125m
let power_uw = -1e6 * supply_current * supply_voltage
echo "power_uw = $&power_uw"
.endc
.end
