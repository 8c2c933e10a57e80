BUILD ?= build
SIGNOFF_CONFIG ?= signoff/buttress_gear.toml

.PHONY: all test check signoff clean
all:
test:

include meas/meas.mk
include rtl/rtl.mk
include model/model.mk
include tests/logic/logic.mk

# SIGN-OFF
# signoff exits 0 for PASS and OPEN, 1 for FAIL
signoff: all
	signoff run $(SIGNOFF_CONFIG)

check: test
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)

# TRANSISTOR LOOP
# One corner runs for over an hour, so the loop stays out of CI and its
# results are recorded in doc/loop.rst.
CORNER ?= tt
.PHONY: loop
loop: all
	signoff sim benches/loop.toml loop --corner $(CORNER)

# CROSSINGS
# Each block's shortest bench at the corners that the sign-off leaves out (slow and
# cold, fast and hot, passives against transistors). The detector and duty rows take a
# few mismatch samples, the others run once. Results are recorded in doc/crossings.rst.
CROSSING_CORNERS = ss_cold,ff_hot,ss_low_passives,ff_high_passives
CROSSING_BENCHES = divider detector duty bias d2s ref_buffer standby dco_start dco
CROSSING_SAMPLES = 4
JOBS ?= 4
.PHONY: crossings
crossings: all
	status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	    --samples $(CROSSING_SAMPLES) -j $(JOBS) --out $(BUILD)/crossings/$$bench || status=1; \
	done; exit $$status

# LOOP BENCH
# The two-run loop bench of the sign-off at one corner.
.PHONY: loop-bench
loop-bench: all
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

# RING NOISE
# L(1 MHz) of the ring at 800 MHz at one corner of benches/dev/dac_corners.lib
.PHONY: ring-noise
ring-noise:
	python3 benches/ring_noise.py --corner $(CORNER) --out $(BUILD)/ring_noise/$(CORNER)

# BENCH ARITHMETIC TESTS
PYTHON_TESTS = ring-noise dco-pairs dac-steps bias-settle duty-search loop-start logic-bench loop-compare
.PHONY: $(PYTHON_TESTS:%=%-test)
test: $(PYTHON_TESTS:%=%-test)
$(PYTHON_TESTS:%=%-test): %-test:
	python3 -B tests/test_$(subst -,_,$*).py
