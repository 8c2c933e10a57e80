"""Shared pieces of the command benches that build decks around pll_core."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "build" / "bin" / "bg_measure"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STANDARD_CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

REFERENCE_PERIOD = 25e-9


class BenchError(Exception):
    pass


def fail(message):
    raise BenchError(message)


# ENVIRONMENT
def bench_environment():
    """Run folder and supply of a signoff command bench, after checking what it needs."""
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not environment.get(name):
            fail("%s is not set" % name)
    for path in (MEASURE, STANDARD_CELLS):
        if not path.is_file():
            fail("%s is missing" % path)
    workdir = Path(environment["SIGNOFF_DIR"])
    build = workdir / "build"
    if not build.exists():
        build.symlink_to(ROOT / "build")
    return environment, workdir, float(environment["SIGNOFF_VDD"])


# SIMULATION
def run_ngspice(deck, workdir):
    """Run a deck in batch mode; return its printed figures and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.MULTILINE):
        fail("ngspice failed on %s, see %s" % (deck.name, deck.with_suffix(".log").name))
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures_in(log), seconds


def figures_in(text):
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


def measure(*arguments):
    result = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    if result.returncode != 0:
        fail("bg_measure %s failed: %s" % (arguments[0], result.stderr.strip()))
    return result.stdout


def window_frequencies(wave, schedule, count):
    """MHz of each row of a bg_measure schedule, which must hold exactly count rows."""
    frequencies = []
    for line in measure("freq", wave, "v(clk_out)", schedule).splitlines():
        fields = line.split()
        if len(fields) != 3:
            fail("unexpected frequency line: %s" % line)
        frequencies.append(float(fields[2]))
    if len(frequencies) != count:
        fail("%d frequencies for %d windows in %s" % (len(frequencies), count, Path(schedule).name))
    return frequencies


def need(figures, name):
    if name not in figures:
        fail("no figure %s was printed" % name)
    return figures[name]


def header(environment, models=None, core=None):
    """Includes of a deck: the corner's models (or a shifted copy of them) and the blocks."""
    lines = [".include %s" % (models or environment["SIGNOFF_HEADER"]),
             ".include %s" % environment["SIGNOFF_NETLIST"],
             ".include %s" % STANDARD_CELLS,
             ".include %s" % (core or ROOT / "analog" / "pll_core.spice")]
    return "\n".join(lines)


# RING START
# The operating point leaves the ring stalled with vring near vdd. Left there, the fall of
# vring at the start reaches the filtered header gate through the header's overlap
# capacitance, and the ring ran 11 % fast at 30 ns and still 6 % at 600 ns (tt, band 0, fine
# 1023). Stage 0 pushed apart at the operating point starts vring near its running level,
# and the ring then drifts by only 0.2 % over 600 ns.
RING_PUSH = ".ic v(xcore.r0p)=1.2 v(xcore.r0n)=0.2"

# SETTLED START
# Stage 0 pushed apart still leaves a jump of vring, and the filtered header gate took
# microseconds to recover from it (band 0 at fine 1023 read 3 % fast 55 ns after the start at
# ss, -40 C). A reading therefore also starts the bypass timer at vss, as just after en rises.
# The gate then follows within about 150 ns, and since the filter passes no DC the settled
# frequency is the same. The timer opens the bypass again 400 ns (ff, 125 C) to 1 us after the
# start, so a run must end before that. Loop decks keep RING_PUSH alone, because the shorted
# filter also removes the slow tail of a code step.
BYPASS_TIMER = "xcore.xdco.timer"
BYPASS = "xcore.xdco.bypass"
SETTLED_START = RING_PUSH + "\n.ic v(%s)=0" % BYPASS_TIMER


# RUNNING LEVEL
# The jump of vring at the start is what kicks the filtered header gate. A settled reading
# therefore also starts vring at its running level, which a short start run gives, and the
# gate then has no jump to recover from.
VRING = "xcore.vring"
HEADER_GATE = "xcore.xdco.header_gate"


def bypass_measure(stop):
    """Control line that prints the lowest level of the bypass gate up to stop."""
    return ("meas tran bypass_gate min v(%s) from=0 to=%.6e\necho \"bypass_low = $&bypass_gate\""
            % (BYPASS, stop))


def check_bypass(figures, supply):
    """The bypass must stay on to the last window, or the gate was filtered again before it."""
    low = need(figures, "bypass_low")
    if low < supply / 2:
        fail("the header bypass opened during the run (its gate fell to %.2f V), so the last "
             "windows are not settled" % low)


def agreeing(first, second, limit_ppm, what):
    """The later of two readings of one code, which must agree within limit_ppm."""
    if first <= 0 or second <= 0:
        fail("%s: reading of %.4g and %.4g MHz" % (what, first, second))
    spread = 1e6 * abs(second - first) / second
    if spread > limit_ppm:
        fail("%s: two windows read %.4f and %.4f MHz, %.0f ppm apart against %g ppm, so the "
             "ring was not settled" % (what, first, second, spread, limit_ppm))
    return second, spread


# RING ASSEMBLY
# The DCO benches judge the ring with exactly the loads it has in pll_core, the two
# d2s_buffer copies. The divider and detector behind them do not load the ring and cost
# about half of each run's time, so these benches simulate pll_core without them.
DIVIDER_AND_DETECTOR = ("xprescaler", "xcounter", "xref_buffer", "xdetector", "xearly_driver")


def write_ring_core(workdir):
    """pll_core as ring_core, with the instances of the divider and detector left out."""
    statements = []
    for line in (ROOT / "analog" / "pll_core.spice").read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])

    def first_word(statement):
        words = statement[0].split()
        return words[0].lower() if words else ""

    kept = [statement for statement in statements
            if first_word(statement) not in DIVIDER_AND_DETECTOR]

    # Wire loads of the nets that only the dropped blocks drove would leave those nets
    # with no DC path, and the operating point fails on them.
    driven = set()
    for statement in kept:
        if first_word(statement).startswith("x"):
            for line in statement:
                driven.update(line.lstrip("+").split()[1 if line is statement[0] else 0:])
    kept = [statement for statement in kept
            if not (first_word(statement).startswith("cw_") and statement[0].split()[1] not in driven)]
    text = "\n".join(line for statement in kept for line in statement) + "\n"
    for name in DIVIDER_AND_DETECTOR:
        if re.search(r"^%s\b" % name, text, re.MULTILINE):
            fail("%s is still in the ring assembly" % name)
    text, count = re.subn(r"^(\.subckt|\.ends)\s+pll_core\b", r"\1 ring_core", text,
                          flags=re.MULTILINE)
    if count != 2:
        fail("pll_core.spice does not hold one pll_core subcircuit")
    path = workdir / "ring_core.spice"
    path.write_text(text)
    return path


def shifted_models(environment, workdir, temperature, supply):
    """Copy of the corner's model header at another temperature and supply.

    The drift bench runs the corner's process and passives away from its own temperature
    and supply, which signoff fixes for the run. The copy keeps everything else
    and fails if the header does not hold exactly one of each line it replaces.
    """
    text = Path(environment["SIGNOFF_HEADER"]).read_text()
    for pattern, line in ((r"^\.temp\s+\S+\s*$", ".temp %g" % temperature),
                          (r"^\.param\s+vdd\s*=\s*\S+\s*$", ".param vdd=%g" % supply)):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            fail("the model header holds %d lines for %s" % (count, line.split()[0]))
    path = workdir / ("models_%g_%g.spice" % (temperature, supply))
    path.write_text(text)
    return path


# CODE LINES
def code_lines(band, fine, ring_on=1, bias_on=1):
    """Levels of the 43 lines that the controller drives."""
    levels = {"bias_en": bias_on, "ring_en": ring_on, "sel0": 0, "sel1": 1, "div_sync": 0}
    for bit in range(5):
        levels["band%d" % bit] = (band >> bit) & 1
        levels["b%d" % bit] = (fine >> bit) & 1
    for line in range(31):
        levels["t%d" % line] = 1 if line < fine >> 5 else 0
    return levels


def line_sources(windows, supply):
    """PWL sources and kit buffers that step every code line through the windows.

    Each window is (start, band, fine, ring_on), or (start, band, fine, ring_on, bias_on).
    The first window's levels hold from 0.
    """
    text = []
    for name in code_lines(0, 0):
        points = []
        level = None
        for start, *levels in windows:
            new = code_lines(*levels)[name] * supply
            if level is None:
                points.append("0 %g" % new)
            elif new != level:
                points.append("%.4e %g %.4e %g" % (start, level, start + 50e-12, new))
            level = new
        text.append("v%s %s_source 0 pwl(%s)" % (name, name, " ".join(points)))
        text.append("x%s_driver %s_source 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2" % (name, name, name))
    return "\n".join(text)


def static_lines(band, fine, supply):
    """The 43 code lines held at one code, each a DC level behind about 1 kohm of poly.

    A reading that never steps a code needs no line drivers, and the 43 kit buffers cost
    about a fifth of each time point.
    """
    return "\n".join("v%s %s_source 0 %g\nx%s_line %s_source %s 0 sky130_fd_pr__res_high_po_0p35 l=0.5"
                     % (name, name, level * supply, name, name, name)
                     for name, level in code_lines(band, fine).items())


def core_instance(cell="pll_core"):
    thermometer = " ".join("t%d" % line for line in range(31))
    binary = " ".join("b%d" % bit for bit in range(5))
    band = " ".join("band%d" % bit for bit in range(5))
    return ("xcore vdd 0 ref_in bias_en ring_en %s\n+ %s\n+ %s sel0 sel1 div_sync\n"
            "+ clk_out ref_clk early fb %s\ncload clk_out 0 100f" % (band, thermometer, binary, cell))


# BAND PLACEMENT
def place_band(frequency, target, bands=(0, 16, 31), slope_band=16):
    """Band and fine code nearest the target, from three bands at mid-code and the fine slope.

    frequency maps (band, fine) to a frequency in the target's unit. 1/f is close to linear
    in the band code, because the bank adds binary-weighted capacitance, so a parabola in
    1/f through three bands at mid-code places the target band.
    """
    low, middle, high = (frequency[(slope_band, fine)] for fine in (0, 512, 1023))
    slope = (high - low) / (1023.0 * middle)
    if slope <= 0:
        fail("fine code does not raise the frequency in band %d" % slope_band)
    periods = [1.0 / frequency[(band, 512)] for band in bands]

    def centre(band):
        period = 0.0
        for index, node in enumerate(bands):
            weight = 1.0
            for other in bands[:index] + bands[index + 1:]:
                weight *= (band - other) / (node - other)
            period += weight * periods[index]
        return 1.0 / period

    def preset(band):
        return 512 + (target / centre(band) - 1.0) / slope

    band = min(range(32), key=lambda candidate: abs(preset(candidate) - 512))
    fine = int(round(preset(band)))
    if not 0 <= fine <= 1023:
        fail("no band reaches the target inside the fine range (band %d needs code %d)"
             % (band, fine))
    return band, fine


def run_bench(main):
    """Exit status of a bench's main, with its errors on stderr."""
    try:
        return main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print("%s: %s" % (Path(sys.argv[0]).stem, error), file=sys.stderr)
        return 1
