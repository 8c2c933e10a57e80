#!/usr/bin/env python3
from checks import check, finish
import dco
import pll_bench


def readings(step, drift):
    """Windows in the bench's order, code B one step above A, under a drift of the window index."""
    return [base + step * code + drift(index) for index, code in enumerate(dco.PAIR_ORDER)]


base = 1000.0
step = base * 100e-6

# ORDER
check(dco.PAIR_ORDER == (0, 1, 1, 0, 1, 0, 0, 1), "A B B A B A A B")
check(dco.PAIR_SEQUENCE[:8] == [512, 511, 511, 512, 511, 512, 512, 511], "major carry first")

# LINEAR DRIFT
# A step of 100 ppm under a drift of 300 ppm a window reads exactly 100 ppm.
lsb, spread = dco.pair_step(readings(step, lambda t: base * 300e-6 * t))
check(abs(lsb - 100) < 0.5, "linear drift cancels (%.4f ppm)" % lsb)
check(spread < 0.01, "halves agree on a linear drift (%.4f ppm)" % spread)

# QUADRATIC DRIFT
# A B B A alone reads 2c off under c t^2; the whole order cancels it, and the halves show 4c.
curve = base * 20e-6
lsb, spread = dco.pair_step(readings(step, lambda t: curve * t * t))
check(abs(lsb - 100) < 0.5, "quadratic drift cancels (%.4f ppm)" % lsb)
check(abs(spread - 80) < 0.5, "halves differ by four times the curvature (%.4f ppm)" % spread)
first_half = readings(step, lambda t: curve * t * t)[:4]
abba = (first_half[1] + first_half[2] - first_half[0] - first_half[3]) / 2
check(abs(1e6 * abba / base - 60) < 0.1, "A B B A alone reads 2c low (%.2f ppm)" % (1e6 * abba / base))

# STEP SIZE AND SIGN
lsb, _ = dco.pair_step(readings(-step, lambda t: 0.0))
check(abs(lsb - 100) < 0.5, "falling step reads as the same LSB (%.4f ppm)" % lsb)
lsb, _ = dco.pair_step(readings(2 * step, lambda t: 0.0))
check(abs(lsb - 200) < 0.5, "twice the step (%.4f ppm)" % lsb)

# SWAPPED ORDER
# Windows fed in the order B A A B read the step with the wrong sign, and its size stays.
swapped = [base + step * (1 - code) for code in dco.PAIR_ORDER]
lsb, spread = dco.pair_step(swapped)
check(abs(lsb - 100) < 0.5 and spread < 0.01, "swapped codes keep the size")

# GARBLED INPUT
for wrong in ([base] * 4, [base] * 9):
    try:
        dco.pair_step(wrong)
        check(False, "%d windows must fail" % len(wrong))
    except pll_bench.BenchError:
        pass

# AGREEMENT
value, spread = pll_bench.agreeing(1000.0, 1000.1, 300, "test")
check(value == 1000.1 and abs(spread - 100) < 0.1, "later reading kept, 100 ppm apart")
for first, second in ((1000.0, 1000.5), (1000.5, 1000.0)):
    try:
        pll_bench.agreeing(first, second, 300, "test")
        check(False, "500 ppm apart must fail (%g, %g)" % (first, second))
    except pll_bench.BenchError:
        pass
try:
    pll_bench.agreeing(0.0, 1000.0, 300, "test")
    check(False, "a zero reading must fail")
except pll_bench.BenchError:
    pass

# PERIOD ESTIMATE
# The sweep's windows come from the measured ends and must never be shorter than a period.
ends = (1 / 200e6, 1 / 850e6)
check(dco.period_estimate(31, 0, ends) >= ends[0], "band 31 at fine 0 covered")
check(dco.period_estimate(0, 1023, ends) >= ends[1], "band 0 at fine 1023 covered")
check(dco.period_estimate(0, 0, ends) >= 1.2 * ends[1], "band 0 at fine 0 covered")
check(dco.period_estimate(16, 0, ends) > dco.period_estimate(15, 0, ends), "slower bands get longer windows")

# RUNNING LEVEL
# vring follows the gate's offset with a slope of -3 V/V about a running level of 1.5 V, and
# carries a ripple at the ring frequency that averages out over a period.
import math


def start_wave(level=1.5, slope=-3.0, period=3.5e-9, kick=-6e-3, stop=dco.START_RUN, step=5e-12):
    lines = ["time v(clk_out) v(vring) v(gate)"]
    for index in range(int(stop / step) + 1):
        time = index * step
        phase = (time / period) % 1.0
        clock = 1.8 if phase < 0.5 else 0.0
        offset = 0.0 if index == 0 else kick * math.exp(-time / 40e-9)
        ripple = 0.02 * math.sin(2 * math.pi * time / period)
        lines.append("%.6e %g %.6f %.6f" % (time, clock, level + slope * offset + ripple, 0.4 + offset))
    return "\n".join(lines) + "\n"


level, slope, period, preset = dco.running_level(start_wave(), 1.8)
check(abs(level - 1.5) < 2e-4, "running level 1.5 V (%.5f)" % level)
last = dco.START_RUN - dco.START_RUN % 5e-12
ripple = 0.02 * math.sin(2 * math.pi * last / 3.5e-9)
check(len(preset) == 1 and abs(preset[0] - 1.5 - ripple) < 3e-4, "preset keeps the ripple (%.5f)" % preset[0])
check(abs(slope + 3.0) < 0.1, "slope -3 (%.3f)" % slope)
check(abs(period / 3.5e-9 - 1) < 1e-3, "period 3.5 ns (%.4f ns)" % (period * 1e9))
level, _, _, _ = dco.running_level(start_wave(slope=3.0, kick=6e-3), 1.8)
check(abs(level - 1.5) < 2e-4, "positive slope and kick (%.5f)" % level)
level, slope, period, _ = dco.running_level(start_wave(period=1.0e-9), 1.8)
check(abs(level - 1.5) < 2e-4 and abs(period / 1e-9 - 1) < 1e-3, "band 0 period (%.5f)" % level)
level, _, _, _ = dco.running_level(start_wave(), 1.8, slope=-3.0)
check(abs(level - 1.5) < 2e-4, "last period with a given slope (%.5f)" % level)
level, _, _, _ = dco.running_level(start_wave(), 1.8, slope=-6.0)
check(abs(level - 1.5) > 1e-3, "twice the slope misses the level (%.5f)" % level)

# GARBLED OR SHORT START RUN
for text in (start_wave().replace(" 1.8 ", " ", 40), start_wave(stop=12e-9), "time\n"):
    try:
        dco.running_level(text, 1.8)
        check(False, "a garbled or short wave must fail")
    except pll_bench.BenchError:
        pass

# SETTLED RUN WINDOWS
windows, stop = dco.end_plan(5e-9)
check(windows[1][0] - windows[0][0] >= dco.END_SPACING, "windows END_SPACING apart")
check(windows[0][1] - windows[0][0] >= 4 * 5e-9, "four periods of band 31")
check(windows[0][1] < windows[1][0] and abs(stop - windows[1][1]) < 1e-15, "windows apart, run ends with the second")
windows, _ = dco.end_plan(1e-9)
check(abs(windows[0][1] - windows[0][0] - dco.END_WINDOW) < 1e-15, "short periods get the shortest window")

# PRESET NODES
# Every net inside dco_core but the header chain, the timer and the bypass, after vring and
# the ring nodes; a netlist without dco_core or without a bank must fail.
import os
import tempfile

NETLIST = """.subckt dco_core vdd vss en pbias vring band0 r0p r0n
xheader vring header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 $ comment
xtimer_cap timer vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xbank_switch bank_r0p_0 band0_gate
+ vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw_bank bank_r0p_0 vss 1f
.ends dco_core
"""


def nodes_of(text):
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as netlist:
        netlist.write(text)
    try:
        return dco.preset_nodes({"SIGNOFF_NETLIST": netlist.name})
    finally:
        os.unlink(netlist.name)


nodes = nodes_of(NETLIST)
check(nodes[:9] == [pll_bench.VRING] + dco.RING_NODES, "vring and the ring nodes first")
check(nodes[9:] == ["xcore.xdco.band0_gate", "xcore.xdco.bank_r0p_0"], "bank nets, no header or timer (%s)" % nodes[9:])
for text in (NETLIST.replace("dco_core", "ring_core"), NETLIST.replace("bank_r0p_0", "plate")):
    try:
        nodes_of(text)
        check(False, "a netlist without dco_core or its bank must fail")
    except pll_bench.BenchError:
        pass

# LAST STATE
check(dco.last_state({"state_0": 1.5, "state_1": 0.2}, 2) == [1.5, 0.2], "states in order")
try:
    dco.last_state({"state_0": 1.5}, 2)
    check(False, "a missing state must fail")
except pll_bench.BenchError:
    pass

# SWEEP RUNS
# Every run ends within the hold budget, the first starts preset at END_SETTLE, and the first
# window of each later run waits at least CODE_SETTLE.
runs = dco.sweep_plans((1 / 214e6, 1 / 983e6))
check(len(runs) > 1, "the sweep needs more than one run (%d)" % len(runs))
check(all(sum(settle + length for _, _, settle, length in run) <= dco.HOLD_BUDGET for run in runs),
      "every run within HOLD_BUDGET")
check(runs[0][0][2] == dco.END_SETTLE, "first run from the preset start")
check(all(run[0][2] >= dco.CODE_SETTLE for run in runs[1:]), "later runs wait CODE_SETTLE")
check(sum(len(run) for run in runs) == 65, "65 sweep windows")

finish()
