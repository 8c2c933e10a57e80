#!/usr/bin/env python3
from checks import check, finish
import logic
import pll_bench as bench


def fails(action, name):
    try:
        action()
    except bench.BenchError:
        return
    check(False, name + " did not fail")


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

finish()
