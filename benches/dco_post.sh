#!/bin/bash
set -eu
build/bin/bg_measure dco "$SIGNOFF_DIR/dco_wave.txt" "v(clk_out)" benches/dco_schedule.txt
