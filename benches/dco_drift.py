#!/usr/bin/env python3
import sys

import dco
import pll_bench as bench

COLD = -40.0
HOT = 125.0
LOW_SUPPLY = 1.71
HIGH_SUPPLY = 1.89
SWEEPS = ("temperature", "supply")


def main():
    environment, workdir, supply = bench.bench_environment()
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))
    sweep = sys.argv[1] if len(sys.argv) == 2 else None
    if sweep not in SWEEPS:
        bench.fail("usage: dco_drift.py %s" % "|".join(SWEEPS))

    # RUNS
    # The temperature sweep keeps the corner's process, passives and supply, and the supply
    # sweep its process, passives and temperature. The two are separate benches, so a fault
    # aimed at the temperature rows reruns only the two temperature ends.
    if sweep == "temperature":
        ends = ((COLD, supply), (HOT, supply))
    else:
        ends = ((temperature, LOW_SUPPLY), (temperature, HIGH_SUPPLY))
    cases = []
    seconds = 0.0
    spread = 0.0
    for case_temperature, case_supply in ends:
        models = bench.shifted_models(environment, workdir, case_temperature, case_supply)
        band31, band0, end_spread, run_seconds = dco.settled_ends(environment, workdir,
                                                               case_temperature, case_supply, models)
        cases.append((band31, band0))
        seconds += run_seconds
        spread = max(spread, end_spread)
        print("f_band31_%s = %.4f" % (label(case_temperature, case_supply), band31))
        print("f_band0_%s = %.4f" % (label(case_temperature, case_supply), band0))

    # FIGURES
    first, second = cases
    if sweep == "temperature":
        rise = [100.0 * (second[code] / first[code] - 1.0) for code in (0, 1)]
        print("temperature_rise_min_pct = %.3f" % min(rise))
        print("temperature_rise_max_pct = %.3f" % max(rise))
        print("fmax_cold_mhz = %.4f" % first[1])
        print("fmin_hot_mhz = %.4f" % second[0])
    else:
        span = (HIGH_SUPPLY - LOW_SUPPLY) / 0.1
        pushing = [100.0 * abs(second[code] - first[code]) / (0.5 * (second[code] + first[code]))
                   / span for code in (0, 1)]
        print("supply_pushing_pct = %.3f" % max(pushing))
    print("end_spread_ppm = %.1f" % spread)
    print("cpu_s = %.1f" % seconds)
    return 0


def label(temperature, supply):
    side = "m%d" % -temperature if temperature < 0 else "%d" % temperature
    return "%sc_%dmv" % (side, round(supply * 1000))


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))
