import math
import resource
import statistics
import subprocess

from pll_bench import ROOT, fail, figures_in, need

MODEL = ROOT / "build" / "bin" / "bg_model"

PLANT_KEYS = ["corner", "vdd_v", "temp_c", "band_mhz", "fine_codes", "fine_band0", "fine_band16",
              "fine_band31", "supply_ppm_per_mv", "temperature_ppm_per_c", "code_delay_ns",
              "tail_fraction", "tail_tau_ns", "divider_delay_ps", "fb_duty", "fb_edge_ps",
              "detector_offset_ps", "detector_window_ps", "detector_noise_ps", "ring_l1mhz_dbc",
              "ring_noise_mhz", "ring_white_dbc"]
BAND_COUNT = 32
MINIMUM_EDGES = 8


# EDGES
def crossings(rows, threshold, rising=True):
    """Interpolated times at which (time, level) rows cross a threshold in one direction."""
    times = []
    previous = None
    for time, level in rows:
        if previous is not None:
            before, last = previous
            if (last < threshold <= level) if rising else (last >= threshold > level):
                times.append(before + (threshold - last) / (level - last) * (time - before))
        previous = (time, level)
    return times


def last_before(times, limit):
    """Latest of ascending times that lies before a limit, or None."""
    found = None
    for time in times:
        if time >= limit:
            break
        found = time
    return found


def line_fit(points):
    """Least-squares intercept and slope of (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        fail("a line through %d points at one abscissa" % count)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return mean_y - slope * mean_x, slope


# CODE DELAY
def step_delay(edges, switch, before, after):
    """Delay from a switch of the code lines to the frequency step it makes, from ring edges.

    Straight lines through the edge times before the switch and through those of the window
    after it, each against the edge count, meet where a step that arrived at once would have
    to arrive to give the later phase. A part of the step that arrives within the window's
    start is therefore counted as delay.
    """
    early = [(index, time) for index, time in enumerate(edges) if switch - before <= time < switch]
    late = [(index, time) for index, time in enumerate(edges)
            if after[0] <= time - switch < after[1]]
    if len(early) < MINIMUM_EDGES or len(late) < MINIMUM_EDGES:
        fail("%d ring edges before the code step and %d after it, %d needed on each side"
             % (len(early), len(late), MINIMUM_EDGES))
    start, period = line_fit(early)
    start_after, period_after = line_fit(late)
    if abs(period_after - period) < 1e-6 * period:
        fail("the ring period does not move at the code step")
    count = (start_after - start) / (period - period_after)
    return start + period * count - switch


def code_changes(rows):
    """Times at which a code trace passes halfway between two steady values.

    A code is steady where a row repeats the one before it, and every change between steady
    values is one ramp of the controller's output bridges.
    """
    changes = []
    steady = None
    ramp = []
    previous = None
    for time, level in rows:
        if previous is not None and level == previous[1]:
            if steady is not None and level != steady[1]:
                middle = (steady[1] + level) / 2
                crossed = crossings([steady] + ramp + [(time, level)], middle, level > steady[1])
                if not crossed:
                    fail("the code ramp from %g to %g at %.3f ns has no midpoint"
                         % (steady[1], level, time * 1e9))
                changes.append((crossed[0], steady[1], level))
            steady = (time, level)
            ramp = []
        elif previous is not None:
            ramp.append((time, level))
        previous = (time, level)
    return changes


def code_latency(reference_rises, changes, after, period):
    """Median time from the falling reference edge to the code change it registers.

    The falling edge is taken half a period after the rising edge before the change, as the
    model places it.
    """
    latencies = []
    for time, _, _ in changes:
        if time <= after:
            continue
        rise = last_before(reference_rises, time)
        if rise is None:
            fail("no rising reference edge before the code change at %.3f ns" % (time * 1e9))
        latency = time - rise - period / 2
        if not 0 <= latency < period / 2:
            fail("the code changed %.3f ns after the rising reference edge" % ((time - rise) * 1e9))
        latencies.append(latency)
    if not latencies:
        fail("no code change after %.3f ns" % (after * 1e9))
    return statistics.median(latencies), len(latencies)


# DIVIDER
def divider_delay(fb_rises, prescaled_falls, ring_rises, after):
    """Median delay from the ring edge that completes a count to the rising fb edge.

    The counter's output flops take the falling edge of the prescaled clock, and the prescaler
    toggles on the rising edges of its input, so each fb edge is traced back through the last
    prescaled fall and the last input rise before it.
    """
    delays = []
    for feedback in fb_rises:
        if feedback <= after:
            continue
        prescaled = last_before(prescaled_falls, feedback)
        ring = None if prescaled is None else last_before(ring_rises, prescaled)
        if ring is None:
            fail("no prescaler edge before the fb edge at %.3f ns" % (feedback * 1e9))
        delays.append(feedback - ring)
    if not delays:
        fail("no fb edge after %.3f ns" % (after * 1e9))
    return statistics.median(delays), max(delays) - min(delays)


def duty(rises, falls):
    """Mean high time over the period of a clock, from its rising and falling crossings."""
    fractions = []
    for first, second in zip(rises, rises[1:]):
        fall = last_before(falls, second)
        if fall is not None and fall > first:
            fractions.append((fall - first) / (second - first))
    if not fractions:
        fail("no whole clock period to read a duty cycle from")
    return sum(fractions) / len(fractions)


def edge_time(low_crossings, high_crossings):
    """Median rise time between matching 20 % and 80 % crossings."""
    times = []
    for high in high_crossings:
        low = last_before(low_crossings, high)
        if low is not None:
            times.append(high - low)
    if not times:
        fail("no rising edge to time")
    return statistics.median(times)


# DETECTOR
def detector_offset(decisions):
    """Middle of the gap between the errors decided early and those decided late.

    decisions holds (phase error, early) pairs with early +1 or -1. Early means that fb came
    first, below the flip point. Returns the middle and the width of the gap.
    """
    early = [phase for phase, decision in decisions if decision > 0]
    late = [phase for phase, decision in decisions if decision < 0]
    if not early or not late:
        fail("the decisions hold %d early and %d late, so they do not bound the flip point"
             % (len(early), len(late)))
    highest_early = max(early)
    lowest_late = min(late)
    if highest_early >= lowest_late:
        fail("an error of %.1f ps was decided early and one of %.1f ps late"
             % (highest_early, lowest_late))
    return (highest_early + lowest_late) / 2, lowest_late - highest_early


def read_decisions(path):
    """(phase_ps, early) of every decision in a bg_measure corrections trace."""
    with open(path) as trace:
        names = trace.readline().strip().split(",")
        if "phase_ps" not in names or "early" not in names:
            fail("%s has no phase_ps and early columns" % path)
        phase = names.index("phase_ps")
        early = names.index("early")
        decisions = []
        for line in trace:
            fields = line.strip().split(",")
            if len(fields) != len(names):
                fail("%s: a row of %d fields under %d names" % (path, len(fields), len(names)))
            decisions.append((float(fields[phase]), int(float(fields[early]))))
    return decisions


# PLANT
def band_table(tuned_mhz):
    """Ring MHz at code 512 in every band, 1/f quadratic in the band through three tuned bands."""
    bands = sorted(tuned_mhz)
    if len(bands) != 3:
        fail("the band table needs three tuned bands, not %d" % len(bands))
    table = []
    for band in range(BAND_COUNT):
        period = 0.0
        for index, node in enumerate(bands):
            weight = 1.0
            for other in bands[:index] + bands[index + 1:]:
                weight *= (band - other) / (node - other)
            period += weight / tuned_mhz[node]
        if period <= 0:
            fail("the band table reaches a negative period at band %d" % band)
        table.append(1 / period)
    return table


def fine_ratios(mhz_by_code):
    """Codes and f(code) / f(512) of a curve that must hold codes 0, 512 and 1023 and rise."""
    codes = sorted(mhz_by_code)
    if codes[0] != 0 or codes[-1] != 1023 or 512 not in mhz_by_code:
        fail("the fine curve must hold codes 0, 512 and 1023")
    values = [mhz_by_code[code] for code in codes]
    if any(second <= first for first, second in zip(values, values[1:])):
        fail("the fine curve does not rise with the code")
    return codes, [value / mhz_by_code[512] for value in values]


def plant_text(values, comments):
    """Plant file of the model, every key in the format's order, comment lines first."""
    missing = [key for key in PLANT_KEYS if key not in values]
    unknown = [key for key in values if key not in PLANT_KEYS]
    if missing or unknown:
        fail("plant keys missing %s, unknown %s" % (missing, unknown))
    lines = ["# " + comment for comment in comments]
    for key in PLANT_KEYS:
        value = values[key]
        if isinstance(value, str):
            text = value
        else:
            numbers = value if isinstance(value, (list, tuple)) else [value]
            if any(not math.isfinite(number) for number in numbers):
                fail("plant key %s is not finite" % key)
            text = " ".join("%.8g" % number for number in numbers)
        lines.append("%s = %s" % (key, text))
    return "\n".join(lines) + "\n"


# MODEL RUN
def run_model(plant, arguments, workdir):
    """bg_model's step scenario; returns its figures and its CPU seconds."""
    if not MODEL.is_file():
        fail("%s is missing" % MODEL)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([str(MODEL), plant.name, "step", *map(str, arguments)],
                            cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (workdir / "model_step.txt").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail("bg_model step failed: %s" % result.stderr.strip())
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return model_figures(result.stdout), seconds


def model_figures(text):
    """Figures of a model run, which must give the step response."""
    figures = figures_in(text)
    for name in ("settle_ns", "undershoot_ps", "baseline_ps", "step_ps", "state_integral_lsb"):
        need(figures, name)
    return figures


def model_decisions_before(text):
    """Reference edges before the step in the phase trace of a model run."""
    count = 0
    inside = False
    for line in text.splitlines():
        if not line.startswith("#"):
            continue
        fields = line[1:].split()
        if fields[:2] == ["time_ns", "phase_ps"]:
            inside = True
        elif inside and len(fields) == 2 and float(fields[0]) < 0:
            count += 1
    if not inside:
        fail("the model printed no phase trace")
    return count


def error_pct(model, transistor):
    """Error of the model against the transistor run, in percent of the transistor figure."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor == 0:
        fail("cannot compare %r with %r" % (model, transistor))
    return 100 * abs(model - transistor) / abs(transistor)
