import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

failures = 0


def check(condition, name):
    global failures
    if not condition:
        failures += 1
        print("FAIL %s" % name)


def fails(action, name):
    import pll_bench
    try:
        action()
    except pll_bench.BenchError:
        return
    check(False, name + " did not fail")


def finish():
    print("%d failures" % failures)
    sys.exit(1 if failures else 0)
