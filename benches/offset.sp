channel offset at zero input
.include $ROOT/spice/afe.spice
.include $ROOT/benches/controller.inc

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 1u

* ELECTRODES AT ZERO
vsp sp 0 0
vsn sn 0 0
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
save v(vdd) v(comp) v(settle) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 20n 152u 0 20n
let half = v(vdd)[0] / 2

* TRIP IN FRAME 2
* Frame 2 starts at edge 648 and its ramp at edge 712 (111.25 us).
meas tran trip_time when v(comp)=$&half fall=1 from=111.25u to=151.25u
let offset_lsb = (trip_time - 111.25u) / 156.25n - 128
meas tran settle_at_hold find v(settle) at=105.6u

* CODE PRESENTED IN FRAME 3
* VALID is high for clock 2 of frame 3 (edge 970).
meas tran valid_level find v(valid) at=151.64u
let code = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level_data$bit find v(data$bit) at=151.64u
  let code = code + weight * (level_data$bit gt half)
  let weight = weight / 2
end
let code_error = code - 128 - offset_lsb
echo "offset_code = $&code"
echo "offset_lsb = $&offset_lsb"
echo "code_error_lsb = $&code_error"
if valid_level lt half
  echo "Error: no VALID at clock 2 of frame 3"
end
if settle_at_hold gt half
  echo "Error: SETTLE is high at the hold edge of frame 2"
end
if abs(code_error) gt 1
  echo "Error: the code differs from 128 plus the trip offset by more than one count"
end
.endc
.end
