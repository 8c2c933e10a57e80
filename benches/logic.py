#!/usr/bin/env python3
import re
import resource
import subprocess
import sys

import pll_bench as bench

LOGIC_BENCH = bench.ROOT / "build" / "bin" / "bg_logic"
PLANTS = [bench.ROOT / "tests" / "cases" / "logic" / ("plant_%s.txt" % corner) for corner in ("tt", "ss", "ff")]
RESET_TEST = ["make", "--no-print-directory", "-s", "logic-reset"]

CASE_LINE = re.compile(r"^case (\S+): (pass|MISS)(?: \((.*)\))?$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


# OUTPUT READERS
def read_cases(text):
    """Case lines, failure count and case count of a bg_logic run, after checking that they agree."""
    cases = []
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        case = CASE_LINE.match(line)
        figure = FIGURE_LINE.match(line)
        if case:
            cases.append((case.group(1), case.group(2) == "pass", line))
        elif figure:
            if figure.group(1) in figures:
                bench.fail("bg_logic printed %s twice" % figure.group(1))
            figures[figure.group(1)] = float(figure.group(2))
        else:
            bench.fail("unreadable bg_logic line: %r" % line)
    for name in ("failures", "cases"):
        if name not in figures:
            bench.fail("bg_logic printed no %s line" % name)
    names = [name for name, _, _ in cases]
    if len(set(names)) != len(names):
        bench.fail("bg_logic ran a case twice")
    misses = [line for _, passed, line in cases if not passed]
    if figures["cases"] != len(cases) or figures["failures"] != len(misses):
        bench.fail("bg_logic counted %g cases and %g failures, but printed %d cases and %d misses"
                   % (figures["cases"], figures["failures"], len(cases), len(misses)))
    if not cases:
        bench.fail("bg_logic ran no case")
    return int(figures["failures"]), len(cases), misses


def read_unknown_outputs(text):
    """The unknown output count of the reset test, which must be printed exactly once."""
    found = re.findall(r"^\s*unknown_outputs\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        bench.fail("the reset test printed %d unknown_outputs lines" % len(found))
    return int(found[0])


# RUNS
def run_logic_bench():
    for path in [LOGIC_BENCH] + PLANTS:
        if not path.is_file():
            bench.fail("%s is missing" % path)
    result = subprocess.run([str(LOGIC_BENCH)] + [str(path) for path in PLANTS],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=bench.ROOT)
    if result.returncode not in (0, 1):
        bench.fail("bg_logic exited with %d: %s" % (result.returncode, result.stderr.strip()[-2000:]))
    failures, cases, misses = read_cases(result.stdout)
    if (result.returncode == 1) != (failures > 0):
        bench.fail("bg_logic exited with %d after %d failures" % (result.returncode, failures))
    return failures, cases, misses


def run_reset_test():
    result = subprocess.run(RESET_TEST, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            cwd=bench.ROOT)
    unknown = read_unknown_outputs(result.stdout)
    if result.returncode != 0 and unknown == 0:
        bench.fail("the reset test failed with no unknown output: %s" % result.stderr.strip()[-2000:])
    if result.returncode == 0 and unknown > 0:
        bench.fail("the reset test passed with %d unknown outputs" % unknown)
    return unknown


def main():
    failures, cases, misses = run_logic_bench()
    unknown = run_reset_test()

    for line in misses:
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("failures = %d" % failures)
    print("cases = %d" % cases)
    print("unknown_outputs = %d" % unknown)
    print("cpu_s = %.1f" % (used.ru_utime + used.ru_stime))
    return 0


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))
