IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
PYTHON ?= python3
NGSPICE ?= ngspice
BUILD := build

RTL := rtl/controller.sv
BENCHES := controller_tb controller_reset_tb controller_reset_tb_gates

.PHONY: all cosim gds model test typical blocks crossings plots reset-bench logic-bench flow-bench model-spectrum model-transfer channel-sndr clean

all: cosim gds model $(BENCHES:%=$(BUILD)/%.vvp) $(BUILD)/channel_logic_tb.vvp

# LAYOUT
# The LNA core, drawn by its script; the GDS is never committed.
gds: $(BUILD)/gds/lna.gds

$(BUILD)/gds/lna.gds: layout/lna.py
	mkdir -p $(BUILD)/gds
	$(PYTHON) layout/lna.py $@

# CO-SIMULATION
# ngspice runs the controller as a Verilator model. Its Icarus shim cannot roll back
# after a rejected analog step and reports a time reversal, which voids the run.
# vlnggen takes one .v file and names the library after it.
cosim: $(BUILD)/cosim/controller_cosim.so

$(BUILD)/cosim/controller_cosim.so: $(RTL) rtl/controller_cosim.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cat $^ > $(BUILD)/cosim/controller_cosim.v
	cd $(BUILD)/cosim && $(NGSPICE) vlnggen controller_cosim.v > vlnggen.log 2>&1
	test -f $@ || (cat $(BUILD)/cosim/vlnggen.log; exit 1)

# LOGIC BENCHES
# The reset test also runs on a generic gate netlist, because an if statement
# in RTL can hide an unknown.
$(BUILD)/controller_gates.v: $(RTL) | $(BUILD)
	$(YOSYS) -q -p "read_slang $<; synth -top controller; write_verilog -noattr $@"

$(BUILD)/controller_reset_tb_gates.vvp: tests/logic/controller_reset_tb.sv $(BUILD)/controller_gates.v
	$(IVERILOG) -g2012 -s controller_reset_tb -o $@ $^

$(BUILD)/%.vvp: tests/logic/%.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

$(BUILD)/channel_logic_tb.vvp: $(RTL) model/channel_model.sv tests/logic/channel_logic_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s channel_logic_tb -o $@ $^

$(BUILD):
	mkdir -p $@

# CHANNEL MODEL
# The real-number model around the controller, with its stimulus top. The model bench
# compiles its own copy in its run folder.
MODEL := $(BUILD)/model/channel_model.vvp

model: $(MODEL)

$(MODEL): $(RTL) model/channel_model.sv model/channel_model_tb.sv
	mkdir -p $(BUILD)/model
	$(IVERILOG) -g2012 -Wall -s channel_model_tb -o $@ $^

# LONG RECORDS ON THE MODEL
# Too long for CI. Each takes the parameters of a fresh model run at tt and is recorded in
# the design notes.
MODEL_RUN := $(BUILD)/signoff/dawrel.sim.model/spec/model/tt

model-spectrum: model
	signoff sim signoff/dawrel.toml model --corner tt
	$(PYTHON) scripts/model_records.py spectrum $(MODEL_RUN)/model_params.txt --model $(MODEL) \
		--out $(BUILD)/model/spectrum --plot doc/plots/model_spectrum.png --corner tt

model-transfer: model
	signoff sim signoff/dawrel.toml model --corner tt
	$(PYTHON) scripts/model_records.py transfer $(MODEL_RUN)/model_params.txt --model $(MODEL) \
		--out $(BUILD)/model/transfer

# LONG RECORD ON THE TRANSISTORS
# The channel's own SNDR in AP at tt beside the model's, on the same tone and frames. About
# 15 minutes of one thread; not in CI.
RECORD_RUN := $(BUILD)/signoff/records/spec/channel_sndr/tt

channel-sndr: cosim gds
	signoff sim benches/records.toml channel_sndr --corner tt --out $(BUILD)/signoff/records
	@grep ' = ' $(RECORD_RUN)/command.log

# TESTS
test: all
	@for bench in $(BENCHES); do \
		echo "$$bench"; $(VVP) -n $(BUILD)/$$bench.vvp || exit 1; \
	done
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# WHOLE CHANNEL AT TYPICAL
# A 1 kHz sine of 4 mV through the transistor channel and the co-simulated controller.
CHANNEL_RUN := $(BUILD)/signoff/dawrel.sim.channel/spec/channel/tt

typical: cosim
	signoff sim signoff/dawrel.toml channel --corner tt
	$(PYTHON) measure/sinefit.py $(CHANNEL_RUN)/channel_codes.txt --t0 51.25e-6 --vdd 1.8 --before 1.152e-3 --print-codes

# PLOTS
# The README's plots, from the typical corner with the extracted LNA core, and the
# core's layout. Needs matplotlib.
plots: cosim gds
	$(PYTHON) scripts/plot_layout.py
	signoff sim signoff/dawrel.toml lfp --corner tt
	signoff sim signoff/dawrel.toml ap --corner tt
	signoff sim signoff/dawrel.toml channel --corner tt
	$(PYTHON) scripts/plot_results.py

# BLOCK BENCHES
# Each block's own bench at the five corners. These are not sign-off rows.
BLOCK_BENCHES := pseudores_swing bias_servo ota_open_loop adc_cmp adc_ramp adc_th adc_frame cosim_smoke

blocks: cosim
	@for bench in $(BLOCK_BENCHES); do for corner in tt ss_cold ff_hot sf_cold fs_hot; do \
		signoff sim benches/blocks/blocks.toml $$bench --corner $$corner | head -1; \
	done; done

# CROSSINGS
# The block benches and the shortest channel benches, once at each crossing that the
# signed-off corners leave out. Run by hand, and recorded in the design notes.
CROSSING_BENCHES := $(BLOCK_BENCHES) lfp ap loop startup swing channel

crossings: cosim gds
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --out $(BUILD)/signoff/crossings

# Reset test on the RTL and on the gate netlist, printed as figures for sign-off.
reset-bench: $(BUILD)/controller_reset_tb.vvp $(BUILD)/controller_reset_tb_gates.vvp
	@$(VVP) -n $(BUILD)/controller_reset_tb.vvp
	@$(VVP) -n $(BUILD)/controller_reset_tb_gates.vvp

# The controller around the channel model, on nominal parameter files of its own, once with
# the comparator's shortest delay and once with its longest. Each run's figures are printed
# under its delay, and failures and checks are the sums, which need both runs' lines.
LOGIC_DELAYS := shortest longest

logic-bench: $(BUILD)/channel_logic_tb.vvp
	@status=0; \
	for delay in $(LOGIC_DELAYS); do \
		$(VVP) -n $< +params=tests/cases/logic_params_$${delay}_delay.txt > $(BUILD)/logic_$$delay.log 2>&1 || status=1; \
		grep '^FAIL' $(BUILD)/logic_$$delay.log; \
		sed -n "s/^\(failures\|checks\|codes\) = /\1_$${delay}_delay = /p" $(BUILD)/logic_$$delay.log; \
	done; \
	awk '/^failures = /{failures += $$3; runs++} /^checks = /{checks += $$3; counted++} \
		END {if (runs != $(words $(LOGIC_DELAYS)) || counted != $(words $(LOGIC_DELAYS))) exit 1; print "failures = " failures; print "checks = " checks}' \
		$(LOGIC_DELAYS:%=$(BUILD)/logic_%.log) || status=1; \
	exit $$status

# STOCK FLOW
# The controller through OpenROAD-flow-scripts at 6.4 MHz, in build/flow, printed as
# figures for sign-off. FLOW_CORES sets the flow's threads (2 by default).
flow-bench:
	@bash flow/run.sh

clean:
	rm -f $(BUILD)/*.vvp $(BUILD)/controller_gates.v $(MODEL)
