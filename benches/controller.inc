* CLOCK AND RESET
* The counter clock drives only the controller, so it is made as digital events with
* rising edges at k * 156.25 ns. This keeps the analog time steps free of 14,000 clock
* edges. Reset is released between edges 6 and 7, so frame 0 starts at edge 8 and
* SETTLE falls at edge 328 (51.25 us).
vclk_rate clk_rate 0 1
aclock clk_rate d_clk clock
.model clock d_osc cntl_array=[0 2] freq_array=[6.4e6 6.4e6] duty_cycle=0.5 init_phase=180
+ rise_delay=100p fall_delay=100p
vrst_n rst_n 0 pwl(0 0 1u 0 1.002u {vdd})

* CONTROLLER
abridge_in [rst_n mode comp] [d_rst_n d_mode d_comp] to_digital
acontroller [d_clk d_rst_n d_mode d_comp]
+ [d_trk d_rst d_step d_ramp d_settle d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ controller
abridge_out [d_trk d_rst d_step d_ramp d_settle d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid]
+ [trk rst step ramp settle data7 data6 data5 data4 data3 data2 data1 data0 valid] to_analog
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=2n t_fall=2n
* The co-simulated controller cannot step back when ngspice rejects a time step. With an
* output delay of 0.5 ns the step cut that brings its outputs in often could not be placed,
* and at ss_cold with trim code 6 a RAMP edge was lost and a whole frame went unconverted.
* 5 ns, a slow flip-flop driving a long line, leaves the cut room.
.model controller d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=5n
