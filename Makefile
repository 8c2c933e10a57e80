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

# LOOP BENCH
# The two-run loop bench of the sign-off at one corner.
.PHONY: loop-bench
loop-bench: all
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
