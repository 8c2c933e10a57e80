RTL_SOURCES := rtl/reset_sync.sv rtl/feedback_counter.sv rtl/feedback_sampler.sv \
	rtl/slip_detector.sv rtl/register_file.sv rtl/band_search.sv rtl/sequencer.sv \
	rtl/loop_filter.sv rtl/gear_control.sv rtl/fine_decoder.sv rtl/controller.sv

IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: cosim rtl-test rtl-lint logic-reset dev-test

all: cosim
test: rtl-test logic-reset

# CO-SIMULATION
# d_cosim loads this file through ngspice's Icarus shim (simulation="ivlng")
cosim: $(BUILD)/cosim/controller.vvp

$(BUILD)/cosim/controller.vvp: rtl/controller_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s controller_cosim -o $@ $^

# UNIT TESTBENCH
$(BUILD)/rtl/controller_tb.vvp: rtl/tb/controller_tb.sv rtl/controller_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s controller_tb -o $@ $^

rtl-test: $(BUILD)/rtl/controller_tb.vvp
	$(VVP) -n $<

# RESET TEST
# Passes only on a finished run that printed no unknown output bit
$(BUILD)/rtl/reset_tb.vvp: rtl/tb/reset_tb.sv $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s reset_tb -o $@ $^

logic-reset: $(BUILD)/rtl/reset_tb.vvp
	$(VVP) -n $< > $(BUILD)/rtl/reset.log; status=$$?; cat $(BUILD)/rtl/reset.log; \
	test $$status -eq 0 && grep -qx 'unknown_outputs = 0' $(BUILD)/rtl/reset.log

# LINT AND SYNTHESIS READ
# abc can hang under a long TMPDIR or a dumb terminal
rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module controller $(RTL_SOURCES)
	$(VERILATOR) --lint-only -Wall --top-module controller_cosim rtl/controller_cosim.sv $(RTL_SOURCES)
	@mkdir -p $(BUILD)/rtl
	TMPDIR=/tmp TERM=xterm $(YOSYS) -q -l $(BUILD)/rtl/yosys.log \
		-p 'read_slang rtl/controller.sv -y rtl; synth -top controller; check -assert'

# BEHAVIOURAL LOOP HELPERS
dev-test:
	python3 -B benches/dev/test_loop_behavioural.py
