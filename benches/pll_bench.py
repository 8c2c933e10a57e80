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


def need(figures, name):
    if name not in figures:
        fail("no figure %s was printed" % name)
    return figures[name]


def header(environment):
    lines = [".include %s" % environment["SIGNOFF_HEADER"],
             ".include %s" % environment["SIGNOFF_NETLIST"],
             ".include %s" % STANDARD_CELLS,
             ".include %s" % (ROOT / "analog" / "pll_core.spice")]
    return "\n".join(lines)


# CODE LINES
def code_lines(band, fine, ring_on=1):
    """Levels of the 43 lines that the controller drives."""
    levels = {"bias_en": 1, "ring_en": ring_on, "sel0": 0, "sel1": 1, "div_sync": 0}
    for bit in range(5):
        levels["band%d" % bit] = (band >> bit) & 1
        levels["b%d" % bit] = (fine >> bit) & 1
    for line in range(31):
        levels["t%d" % line] = 1 if line < fine >> 5 else 0
    return levels


def line_sources(windows, supply):
    """PWL sources and kit buffers that step every code line through the windows.

    Each window is (start, band, fine, ring_on). The first window's levels hold from 0.
    """
    text = []
    for name in code_lines(0, 0):
        points = []
        level = None
        for start, band, fine, ring_on in windows:
            new = code_lines(band, fine, ring_on)[name] * supply
            if level is None:
                points.append("0 %g" % new)
            elif new != level:
                points.append("%.4e %g %.4e %g" % (start, level, start + 50e-12, new))
            level = new
        text.append("v%s %s_source 0 pwl(%s)" % (name, name, " ".join(points)))
        text.append("x%s_driver %s_source 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2" % (name, name, name))
    return "\n".join(text)


def core_instance():
    thermometer = " ".join("t%d" % line for line in range(31))
    binary = " ".join("b%d" % bit for bit in range(5))
    band = " ".join("band%d" % bit for bit in range(5))
    return ("xcore vdd 0 ref_in bias_en ring_en %s\n+ %s\n+ %s sel0 sel1 div_sync\n"
            "+ clk_out ref_clk early pll_core\ncload clk_out 0 100f" % (band, thermometer, binary))


def run_bench(main):
    """Exit status of a bench's main, with its errors on stderr."""
    try:
        return main()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print("%s: %s" % (Path(sys.argv[0]).stem, error), file=sys.stderr)
        return 1
