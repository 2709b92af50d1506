controller co-simulation smoke test, one code through the bridges

.param vdd=1.8
.param period=156.25n

* CLOCK, RESET, MODE AND COMP
* Reset is released between clock edges 6 and 7, so frame 0 starts at edge 8.
* COMP falls once in the SETTLE frame and in ramp clock 100 of frame 1, whose
* codes must not appear, and in the middle of ramp clock 173 of frame 2 (edge 885).
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd})
vmode mode 0 {vdd}
vcomp comp 0 pwl(0 {vdd} 16.4u {vdd} 16.402u 0 53u 0 53.002u {vdd} 76.95u {vdd} 76.952u 0
+ 102.8u 0 102.802u {vdd} 138.36u {vdd} 138.362u 0)

* CONTROLLER
* signoff replaces $ROOT with the project root, so the deck is run by signoff sim.
abridge_in [clk rst_n mode comp] [d_clk d_rst_n d_mode d_comp] to_digital
adut [d_clk d_rst_n d_mode d_comp]
+ [d_trk d_rst d_step d_ramp d_settle d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ controller
abridge_out [d_trk d_ramp d_settle d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ [trk ramp settle data7 data6 data5 data4 data3 data2 data1 data0 valid] to_analog

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.model controller d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=500p

.control
set num_threads=1
save v(vdd) v(trk) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 10n 152u

* WAVEFORMS FOR THE DECODER
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(trk) v(valid) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)

* CODE AT VALID
let half = v(vdd)[0] / 2
meas tran valid_rise when v(valid)=$&half rise=1
meas tran valid_fall when v(valid)=$&half fall=1
let middle = (valid_rise + valid_fall) / 2
let code = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level_data$bit find v(data$bit) at=$&middle
  let code = code + weight * (level_data$bit gt half)
  let weight = weight / 2
end

* ONE VALID ONLY
let valid_high = v(valid) gt half
meas tran valid_time integ valid_high from=0 to=152u
let pulses = valid_time / 156.25e-9
echo "smoke_code = $&code"
if code <> 173
  echo "Error: smoke_code is $&code, expected 173"
end
if pulses < 0.5 or pulses > 1.5
  echo "Error: $&pulses VALID pulses, expected one"
end
.endc
.end
