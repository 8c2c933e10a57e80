#!/usr/bin/env python3
import sys

import dco
import pll_bench as bench

COLD = -40.0
HOT = 125.0
LOW_SUPPLY = 1.71
HIGH_SUPPLY = 1.89


def main():
    environment, workdir, supply = bench.bench_environment()
    temperature = float(environment.get("SIGNOFF_TEMP", "27"))

    # RUNS
    # The corner's process and passives at both temperature ends at its own supply, and at
    # both supply ends at its own temperature. A run that repeats the corner itself is shared.
    cases = {}
    seconds = 0.0
    for case_temperature, case_supply in ((COLD, supply), (HOT, supply),
                                          (temperature, LOW_SUPPLY), (temperature, HIGH_SUPPLY)):
        key = (case_temperature, case_supply)
        if key in cases:
            continue
        models = bench.shifted_models(environment, workdir, case_temperature, case_supply)
        band31, band0, run_seconds = dco.band_ends(environment, workdir, case_temperature,
                                                   case_supply, models)
        cases[key] = (band31, band0)
        seconds += run_seconds
        print("f_band31_%s = %.4f" % (label(case_temperature, case_supply), band31))
        print("f_band0_%s = %.4f" % (label(case_temperature, case_supply), band0))

    # FIGURES
    cold, hot = cases[(COLD, supply)], cases[(HOT, supply)]
    low, high = cases[(temperature, LOW_SUPPLY)], cases[(temperature, HIGH_SUPPLY)]
    rise = [100.0 * (hot[code] / cold[code] - 1.0) for code in (0, 1)]
    span = (HIGH_SUPPLY - LOW_SUPPLY) / 0.1
    pushing = [100.0 * abs(high[code] - low[code]) / (0.5 * (high[code] + low[code])) / span
               for code in (0, 1)]
    print("temperature_rise_min_pct = %.3f" % min(rise))
    print("temperature_rise_max_pct = %.3f" % max(rise))
    print("supply_pushing_pct = %.3f" % max(pushing))
    print("fmax_cold_mhz = %.4f" % cold[1])
    print("fmin_hot_mhz = %.4f" % hot[0])
    print("cpu_s = %.1f" % seconds)
    return 0


def label(temperature, supply):
    side = "m%d" % -temperature if temperature < 0 else "%d" % temperature
    return "%sc_%dmv" % (side, round(supply * 1000))


if __name__ == "__main__":
    sys.exit(bench.run_bench(main))
