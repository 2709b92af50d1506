lna differential and common-mode loop gain
.include $ROOT/spice/lna.spice
* The loops are broken inside the LNA and measured by double injection (R. D. Middlebrook,
* Measurement of loop gain in feedback systems, Int. J. Electronics, 1975), which keeps
* the closed loop's bias and loading.

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 1u
vmode mode 0 0
xbias vdd 0 iref mode 0 vdd 0 vcm vtune iblna ibcmp ibramp bias
vcmp ibcmp 0 0.6
vrmp ibramp 0 0.6

* ELECTRODES
vsp sp 0 0
vsn sn 0 0
rsp sp ep 10k
rsn sn en 10k
cep ep inp 100n
cen en inn 100n
rep ep inp 100meg
ren en inn 100meg

* LNA WITH ITS LOOPS OPEN
vsettle_level settle_level 0 0
bsettle settle 0 v = v(vdd) * v(settle_level)
xlna vdd 0 inp inn outp outn vcm vtune iblna settle gp gn ap an cmco cmci lna_loops

* INJECTION
* The voltage sources point from the return side to the amplifier side, and the
* current sources feed the amplifier side.
vip ap gp dc 0 ac 0
vin an gn dc 0 ac 0
iip 0 ap dc 0 ac 0
iin 0 an dc 0 ac 0
vic cmci cmco dc 0 ac 0
iic 0 cmci dc 0 ac 0

* TRACK-AND-HOLD LOAD
vtrk_level trk_level 0 1
btrk trk 0 v = v(vdd) * v(trk_level)
xth vdd 0 outp outn trk vdd vdd holdp holdn track_hold

.control
set num_threads=1
let dm_worst = 180
let cm_worst = 180
* TRK high, TRK low, then both again with SETTLE high, which closes each OTA input
* onto its output and makes the differential loop a unity-gain one.
set states = ( trk1 trk0 settle_trk0 settle_trk1 )
foreach index 1 2 3 4
  set state = $states[$index]
  if $index = 2
    alter vtrk_level dc = 0
  end
  if $index = 3
    alter vsettle_level dc = 1
  end
  if $index = 4
    alter vtrk_level dc = 1
  end

  * DIFFERENTIAL, VOLTAGE THEN CURRENT
  alter @vip[acmag] = 1
  alter @vin[acmag] = -1
  ac dec 20 10 100meg
  let tv = -(v(gp) - v(gn)) / (v(ap) - v(an))
  set voltage_plot = $curplot
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @iip[acmag] = 1
  alter @iin[acmag] = -1
  ac dec 20 10 100meg
  let return_current = i(vip) - i(vin)
  let ti = return_current / (2 - return_current)
  alter @iip[acmag] = 0
  alter @iin[acmag] = 0
  let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_mag = db(t)
  let loop_phase = 180 / pi * cph(t)
  meas ac dm_crossover_hz when loop_mag=0 fall=last
  meas ac dm_phase find loop_phase at=dm_crossover_hz
  meas ac dm_phase_1k find loop_phase at=1k
  meas ac dm_loop_gain_1k_db find loop_mag at=1k
  let dm_pm = 180 + dm_phase - 360 * floor((dm_phase_1k + 180) / 360)
  echo "dm_pm_$state = $&dm_pm"
  echo "dm_crossover_hz_$state = $&dm_crossover_hz"
  echo "dm_loop_gain_1k_db_$state = $&dm_loop_gain_1k_db"
  if dm_pm lt dm_worst
    let dm_worst = dm_pm
  end

  * COMMON MODE, VOLTAGE THEN CURRENT
  alter @vic[acmag] = 1
  ac dec 20 10 100meg
  let tv = -v(cmco) / v(cmci)
  set voltage_plot = $curplot
  alter @vic[acmag] = 0
  alter @iic[acmag] = 1
  ac dec 20 10 100meg
  let ti = i(vic) / (1 - i(vic))
  alter @iic[acmag] = 0
  let t = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_mag = db(t)
  let loop_phase = 180 / pi * cph(t)
  meas ac cm_crossover_hz when loop_mag=0 fall=last
  meas ac cm_phase find loop_phase at=cm_crossover_hz
  meas ac cm_phase_1k find loop_phase at=1k
  let cm_pm = 180 + cm_phase - 360 * floor((cm_phase_1k + 180) / 360)
  echo "cm_pm_$state = $&cm_pm"
  echo "cm_crossover_hz_$state = $&cm_crossover_hz"
  if cm_pm lt cm_worst
    let cm_worst = cm_pm
  end
end
let dm_pm_deg = dm_worst
let cm_pm_deg = cm_worst
echo "dm_pm_deg = $&dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
