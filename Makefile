IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
PYTHON ?= python3
BUILD := build

RTL := rtl/controller.sv
BENCHES := controller_tb controller_reset_tb controller_reset_tb_gates

.PHONY: all cosim test clean

all: cosim $(BENCHES:%=$(BUILD)/%.vvp)

# CO-SIMULATION
cosim: $(BUILD)/controller_cosim.vvp

$(BUILD)/controller_cosim.vvp: rtl/controller_cosim.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s controller_cosim -o $@ $^

# LOGIC BENCHES
# The reset test also runs on a generic gate netlist, because an if statement
# in RTL can hide an unknown.
$(BUILD)/controller_gates.v: $(RTL) | $(BUILD)
	$(YOSYS) -q -p "read_slang $<; synth -top controller; write_verilog -noattr $@"

$(BUILD)/controller_reset_tb_gates.vvp: tests/logic/controller_reset_tb.sv $(BUILD)/controller_gates.v
	$(IVERILOG) -g2012 -s controller_reset_tb -o $@ $^

$(BUILD)/%.vvp: tests/logic/%.sv $(RTL) | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $^

$(BUILD):
	mkdir -p $@

# TESTS
test: all
	@for bench in $(BENCHES); do \
		echo "$$bench"; $(VVP) -n $(BUILD)/$$bench.vvp || exit 1; \
	done
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -f $(BUILD)/*.vvp $(BUILD)/controller_gates.v
