#!/usr/bin/env python3
import tempfile
from pathlib import Path

from checks import check, fails, finish
import logic


CLEAN = """case lock_n12_tt: pass (locked at 4.1 us in band 9)
case stuck_detector_tt: MISS (lock held 300 cycles)
case overlap_tt: pass
failures = 1
cases = 3
"""

# KNOWN ANSWER
failures, cases, misses = logic.read_cases(CLEAN)
check(failures == 1, "one failure read")
check(cases == 3, "three cases read")
check(misses == ["case stuck_detector_tt: MISS (lock held 300 cycles)"], "the miss is kept whole")

failures, cases, misses = logic.read_cases(CLEAN.replace("MISS", "pass").replace("failures = 1", "failures = 0"))
check(failures == 0 and misses == [], "no miss after a clean run")

check(logic.read_unknown_outputs("reset released\nunknown_outputs = 3\n") == 3, "three unknown outputs")
check(logic.read_unknown_outputs("unknown_outputs = 0\n") == 0, "no unknown output")

# GARBLED OUTPUT
fails(lambda: logic.read_cases(CLEAN.replace("failures = 1\n", "")), "a missing failures line")
fails(lambda: logic.read_cases(CLEAN.replace("cases = 3\n", "")), "a missing cases line")
fails(lambda: logic.read_cases(CLEAN.replace("failures = 1", "failures = 0")), "a failure count below the misses")
fails(lambda: logic.read_cases(CLEAN.replace("cases = 3", "cases = 4")), "a case count above the case lines")
fails(lambda: logic.read_cases(CLEAN.replace(": pass (locked", ": passed (locked")), "a garbled verdict")
fails(lambda: logic.read_cases(CLEAN + "Segmentation fault\n"), "a stray line")
fails(lambda: logic.read_cases(CLEAN.replace("overlap_tt", "lock_n12_tt")), "a case printed twice")
fails(lambda: logic.read_cases(CLEAN + "cases = 3\n"), "a figure printed twice")
fails(lambda: logic.read_cases("failures = 0\ncases = 0\n"), "a run with no case")
fails(lambda: logic.read_cases(""), "an empty output")
fails(lambda: logic.read_unknown_outputs("reset released\n"), "a reset test with no count")
fails(lambda: logic.read_unknown_outputs("unknown_outputs = 0\nunknown_outputs = 0\n"), "two counts")
fails(lambda: logic.read_unknown_outputs("unknown_outputs = x\n"), "an unreadable count")

# RUNS WITH A STAND-IN BINARY
# A shell script takes the place of bg_logic, so the exit code and the output can be set.
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    plants = [folder / ("plant_%s.txt" % corner) for corner in ("tt", "ss", "ff")]
    for plant in plants:
        plant.write_text("corner = tt\n")
    stand_in = folder / "bg_logic"
    logic.LOGIC_BENCH = stand_in
    logic.PLANTS = plants

    def run_with(output, code):
        stand_in.write_text("#!/bin/sh\ncat <<'END'\n%sEND\nexit %d\n" % (output, code))
        stand_in.chmod(0o755)
        return logic.run_logic_bench()

    check(run_with(CLEAN, 1)[0] == 1, "a run with one miss exits 1 and is read")
    clean = CLEAN.replace("MISS", "pass").replace("failures = 1", "failures = 0")
    check(run_with(clean, 0)[:2] == (0, 3), "a clean run exits 0 and is read")
    fails(lambda: run_with(CLEAN, 0), "a miss with exit code 0")
    fails(lambda: run_with(clean, 1), "exit code 1 with no miss")
    fails(lambda: run_with(CLEAN, 2), "a plant that cannot be read")
    fails(lambda: run_with(CLEAN[:40], 139), "a crash")
    plants[1].unlink()
    fails(lambda: run_with(CLEAN, 1), "a missing plant file")
    stand_in.unlink()
    fails(lambda: logic.run_logic_bench(), "a missing binary")

finish()
