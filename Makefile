BUILD ?= build
SIGNOFF_CONFIG ?= signoff/buttress_gear.toml

.PHONY: all test check signoff clean
all:
test:

include meas/meas.mk
include rtl/rtl.mk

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
.PHONY: ring-noise ring-noise-test
ring-noise:
	python3 benches/ring_noise.py --corner $(CORNER) --out $(BUILD)/ring_noise/$(CORNER)

test: ring-noise-test dco-pairs-test dac-steps-test bias-settle-test duty-search-test
ring-noise-test:
	python3 -B tests/test_ring_noise.py

.PHONY: dco-pairs-test
dco-pairs-test:
	python3 -B tests/test_dco_pairs.py

.PHONY: duty-search-test
duty-search-test:
	python3 -B tests/test_duty_search.py

.PHONY: dac-steps-test
dac-steps-test:
	python3 -B tests/test_dac_steps.py

.PHONY: bias-settle-test
bias-settle-test:
	python3 -B tests/test_bias_settle.py
