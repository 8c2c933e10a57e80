#!/usr/bin/env python3
import argparse
import bisect
import re
import resource
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent

PERIOD = 25e-9
BIAS_WAIT_CYCLES = 8             # CTRL bias-wait field
FIRST_WRITE_CYCLE = 3
STEP_PS = 500.0

# REGISTER MAP
CTRL, BAND, FINE, GEAR0 = 0, 1, 2, 3
CTRL_ENABLE = 0x0001
CTRL_N20 = 0x0004
CTRL_RELOCK = 0x0008
CTRL_START_GEAR0 = 0x0040
CTRL_BIAS_WAIT_SHIFT = 8

RESET_GAINS = [(6, 6), (4, 4), (2, 2), (0, 0)]    # beta and alpha shifts


class BenchError(Exception):
    pass


def gear_word(beta_shift, alpha_shift, window, threshold):
    return threshold << 12 | (window - 1) << 6 | alpha_shift << 3 | beta_shift


# BUS VECTORS
def bus_row(time, reset_n, write, address, data):
    bits = [reset_n, write]
    bits += [(address >> k) & 1 for k in range(3, -1, -1)]
    bits += [(data >> k) & 1 for k in range(15, -1, -1)]
    return "%.6e " % time + " ".join("%ds" % bit for bit in bits)


def bus_vectors(writes):
    """Rows for the register_bus d_source and the edge that samples enable."""
    rows = [bus_row(0.0, 0, 0, 0, 0), bus_row(1.5 * PERIOD, 1, 0, 0, 0)]
    cycle = FIRST_WRITE_CYCLE
    for address, data in writes:
        # one write a cycle, changed in the low half and sampled by the next
        # rising edge
        rows.append(bus_row((cycle + 0.5) * PERIOD, 1, 1, address, data))
        cycle += 1
    rows.append(bus_row((cycle + 0.5) * PERIOD, 1, 0, 0, 0))
    return rows, cycle


# WAVEFORMS
def read_traces(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                raise BenchError("garbled line in %s" % path)
            for column, field in zip(columns, fields):
                column.append(float(field))
    if not columns or len(columns[0]) < 100:
        raise BenchError("no waveform in %s" % path)
    return dict(zip(names, columns))


def rising_crossings(time, values, level):
    edges = []
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return edges


def phase_errors(ref_edges, fb_edges, start):
    """Feedback lead over each reference edge after start, in ps."""
    errors = []
    for edge in ref_edges:
        if edge < start:
            continue
        index = bisect.bisect_left(fb_edges, edge)
        nearby = [fb_edges[k] for k in (index - 1, index) if 0 <= k < len(fb_edges)]
        if not nearby:
            raise BenchError("no feedback edge near %.3f ns" % (edge * 1e9))
        nearest = min(nearby, key=lambda fb: abs(fb - edge))
        errors.append((edge, (edge - nearest) * 1e12))
    return errors


def worst_after(errors, start, count):
    """Largest phase error magnitude over count reference edges after start."""
    held = [abs(error) for edge, error in errors if edge > start][:count]
    if len(held) < count:
        raise BenchError("fewer than %d reference cycles after lock" % count)
    return max(held)


# RUNS
def run_ngspice(deck, run_dir):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run_dir,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (run_dir / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise BenchError("ngspice exited with %d, see %s.log" % (result.returncode, deck.stem))
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if match:
        figures["transient_cpu"] = float(match.group(1))
    return figures, cpu


def need(figures, name):
    if name not in figures:
        raise BenchError("ngspice printed no %s" % name)
    return figures[name]


def prepare(run_dir):
    run_dir.mkdir(parents=True, exist_ok=True)
    # d_cosim loads build/cosim/controller.vvp relative to the run directory
    link = run_dir / "build"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT / "build")
    if not (ROOT / "build" / "cosim" / "controller.vvp").is_file():
        raise BenchError("build/cosim/controller.vvp is missing, run make cosim")


def write_stimulus(run_dir, step_time, step_delay, stop_time):
    (run_dir / "loop_stimulus.spice").write_text(
        ".param step_time=%.6e step_delay=%.6e stop_time=%.6e\n"
        % (step_time, step_delay, stop_time)
        + '.model register_bus d_source input_file="register_bus.vec"\n')


def loop(arguments):
    run_dir = Path(arguments.run_dir)
    prepare(run_dir)
    deck = HERE / "loop_behavioural.sp"

    gears = [gear_word(beta, alpha, arguments.window, 4) for beta, alpha in RESET_GAINS]
    writes = [(FINE, arguments.fine), (BAND, arguments.band)]
    writes += [(GEAR0 + index, word) for index, word in enumerate(gears)]
    writes.append((CTRL, CTRL_ENABLE | CTRL_N20 | CTRL_RELOCK | CTRL_START_GEAR0
                   | BIAS_WAIT_CYCLES << CTRL_BIAS_WAIT_SHIFT))
    rows, enable_edge = bus_vectors(writes)
    (run_dir / "register_bus.vec").write_text("\n".join(rows) + "\n")

    # enable is seen at enable_edge, the bias wait ends BIAS_WAIT_CYCLES + 1
    # edges later, and div_sync falls on the falling edge after that
    release_cycle = enable_edge + BIAS_WAIT_CYCLES + 2
    step_time = (release_cycle + 0.75) * PERIOD
    first_edge = (release_cycle + 1) * PERIOD

    # FIRST RUN: where the restarted divider lands
    write_stimulus(run_dir, 1.0, 0.0, first_edge + 0.4 * PERIOD)
    figures, first_cpu = run_ngspice(deck, run_dir)
    release = need(figures, "release_time")
    if not release < step_time < release + PERIOD / 2:
        raise BenchError("reference step at %.2f ns is not in the low half after the "
                         "release at %.2f ns" % (step_time * 1e9, release * 1e9))
    traces = read_traces(run_dir / "loop_behavioural.txt")
    ref_edges = rising_crossings(traces["time"], traces["v(ref)"], 0.9)
    fb_edges = rising_crossings(traces["time"], traces["v(fb)"], 0.9)
    landing = phase_errors(ref_edges, fb_edges, step_time)
    if not landing or abs(landing[0][1]) > 5000.0:
        raise BenchError("no feedback edge within 5 ns of the first reference edge")
    step_delay = (STEP_PS - landing[0][1]) * 1e-12
    if step_delay < 0.0:
        step_delay += PERIOD

    # SECOND RUN: the loop
    stop_time = (release_cycle + arguments.cycles) * PERIOD
    write_stimulus(run_dir, step_time, step_delay, stop_time)
    figures, cpu = run_ngspice(deck, run_dir)
    lock_cycles = need(figures, "lock_cycles")
    points = need(figures, "time_points")

    traces = read_traces(run_dir / "loop_behavioural.txt")
    time = traces["time"]
    ref_edges = rising_crossings(time, traces["v(ref)"], 0.9)
    fb_edges = rising_crossings(time, traces["v(fb)"], 0.9)
    errors = phase_errors(ref_edges, fb_edges, step_time)
    lock_time = need(figures, "release_time") + lock_cycles * PERIOD
    held_worst = worst_after(errors, lock_time, 16)

    cycles = stop_time / PERIOD
    transient_cpu = need(figures, "transient_cpu")
    print("divider_landing_ps = %.1f" % landing[0][1])
    print("initial_phase_ps = %.1f" % errors[0][1])
    print("lock_cycles = %.2f" % lock_cycles)
    print("locked_phase_worst_ps = %.1f" % held_worst)
    print("reference_cycles = %.0f" % cycles)
    print("time_points = %d" % points)
    print("points_per_reference_cycle = %.0f" % (points / cycles))
    print("cpu_s = %.1f" % (first_cpu + cpu))
    print("transient_cpu_s = %.1f" % transient_cpu)
    print("transient_cpu_per_reference_cycle_s = %.2f" % (transient_cpu / cycles))
    with open(run_dir / "phase_errors.txt", "w") as handle:
        for edge, error in errors:
            handle.write("%.4f %.2f\n" % (edge * 1e9, error))
    return held_worst < 100.0 and abs(errors[0][1] - STEP_PS) < 10.0


def cost(arguments):
    run_dir = Path(arguments.run_dir)
    prepare(run_dir)
    writes = [(GEAR0 + index, gear_word(beta, alpha, 64, 4))
              for index, (beta, alpha) in enumerate(RESET_GAINS)]
    writes.append((CTRL, CTRL_ENABLE | CTRL_N20 | CTRL_START_GEAR0
                   | BIAS_WAIT_CYCLES << CTRL_BIAS_WAIT_SHIFT))
    rows, _ = bus_vectors(writes)
    (run_dir / "register_bus.vec").write_text("\n".join(rows) + "\n")
    stop_time = arguments.cycles * PERIOD

    results = {}
    for with_controller in (1, 0):
        (run_dir / "cost_stimulus.spice").write_text(
            ".param stop_time=%.6e with_controller=%d\n" % (stop_time, with_controller)
            + '.model register_bus d_source input_file="register_bus.vec"\n')
        figures, _ = run_ngspice(HERE / "cosim_cost.sp", run_dir)
        results[with_controller] = need(figures, "transient_cpu")
    per_cycle = (results[1] - results[0]) / arguments.cycles
    print("reference_cycles = %d" % arguments.cycles)
    print("transient_cpu_with_controller_s = %.3f" % results[1])
    print("transient_cpu_without_controller_s = %.3f" % results[0])
    print("cosim_cpu_per_reference_cycle_us = %.1f" % (1e6 * per_cycle))
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", default="/tmp/ctrl/loop_behavioural")
    parser.add_argument("--window", type=int, default=8)
    parser.add_argument("--fine", type=int, default=512)
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--cycles", type=int, default=80)
    parser.add_argument("--cost", action="store_true",
                        help="measure the co-simulation alone over --cycles")
    arguments = parser.parse_args()
    try:
        passed = cost(arguments) if arguments.cost else loop(arguments)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print("error: %s" % error)
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
