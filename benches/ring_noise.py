#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import phase_noise as noise
from pll_bench import ROOT, BenchError, fail, run_ngspice
from pll_bench import code_lines, place_band as bench_place_band

TARGET_MHZ = 800.0
TARGET_TOLERANCE = 0.01          # of the target, for the codes the ISF run uses
OFFSET_HZ = 1e6
WHITE_HZ = 1e9
RING_BLOCKS = ("bias", "dco_core", "fine_dac", "d2s_buffer")
ENABLES = ("bias_en", "ring_en")
OUTPUT_LOAD = "100f"             # clk_out load of the core benches
CORNER_LIBRARY = ROOT / "benches" / "dev" / "dac_corners.lib"
DEV_INIT = ROOT / "benches" / "dev" / "spiceinit"

# START
# The operating point leaves the ring latched with every stage balanced. A short current
# pulse on r0p breaks the latch, so the ring swings within a few ns.
RING_SUPPLY_GUESS = 0.78         # of vdd, the running ring supply of the first ring
START_PULSE_TIME = 0.1e-9
START_PULSE_CURRENT = 200e-6
START_PULSE_WIDTH = 0.2e-9
BIAS_MINIMUM_VSG = 0.5           # V, below which the bias carries no current
BIAS_DRIFT_LIMIT = 0.01          # V on pbias from the start of a run to its end

# SEARCH
SEARCH_STEP = 25e-12             # 50 points a period
START_WAIT = 30e-9
BAND_SETTLE = 5e-9
CODE_SETTLE = 20e-9              # the DAC mirror after a large code step
SEARCH_MEASURE = 12e-9           # three periods of band 31 at ss
SEARCH_BANDS = (0, 16, 31)
SLOPE_BAND = 16
GAIN_OFFSET = 48                 # codes either side of the preset
GAIN_MEASURE = 12e-9
GAIN_START_WAIT = 50e-9          # the DAC and header settle over some 30 ns after the start
GAIN_ATTEMPTS = 2

# IMPULSE SENSITIVITY
# A kick of 0.9 fC is about 1.3 % of the node's charge swing (68 to 82 fC). Each kick leaves a
# slow tail, about 0.02 ps whatever the charge, that the following segments take up. Compared
# kick by kick, the two signs then differed by 33 % of the peak at 0.15 fC and 9 % at 0.6 fC
# at ss. The check therefore compares only kicks whose predecessors have their own sign. With
# the 1.1 um bank at ss it still read 16 % at 0.4 fC, 11 % at 0.6 fC and 8 % at 0.9 fC, so the
# tail, not the kick's size, sets what is left.
ISF_POINTS_PER_PERIOD = 200
ISF_SETTLE = 30e-9               # from the ring supply's initial condition to a steady cycle
ISF_PHASES = 48                  # at ff the ISF rises from 17 to 98 % of its peak in a tenth of a cycle
CHECK_EVERY = 6                  # positive kicks in a block, before its negative pair
CHECK_STEP = 2                   # phase of the checked kick within its block
KICK_CHARGE = 0.9e-15
KICK_WIDTH = 10e-12
CYCLES_PER_KICK = 4
SETTLE_CYCLES = 2.0              # after a kick, before its edges are fitted
REFERENCE_CYCLES = 8
EDGE_GUARD = 20e-12              # an edge this close before a kick is left out
LINEARITY_LIMIT = 0.1            # of the largest ISF, between the two signs
RESIDUAL_LIMIT = 0.05            # of the largest shift, for a kick to count as settled
RESIDUAL_FLOOR = 0.05e-12

# FROZEN PHASES
FROZEN_PHASES = 16
CAPACITANCE_HZ = 1e9


class Assembly:
    """The ring, its bias, the DAC and the two buffer copies, read from pll_core."""

    def __init__(self, core_text, block_text):
        core = subcircuits(core_text)
        blocks = subcircuits(block_text)
        if "pll_core" not in core:
            fail("no pll_core subcircuit")
        core_ports, core_body = core["pll_core"]
        self.lines = []
        self.instances = {}
        nets = set()
        for line in core_body:
            tokens = line.split()
            if tokens[0][0].lower() != "x":
                continue
            connections, model = instance_nets(tokens)
            if model not in RING_BLOCKS:
                continue
            if model not in blocks:
                fail("block %s is not in the netlist" % model)
            ports = blocks[model][0]
            if len(ports) != len(connections):
                fail("%s connects %d nets to the %d ports of %s"
                     % (tokens[0], len(connections), len(ports), model))
            self.instances[tokens[0].lower()] = (model, dict(zip(ports, connections)))
            self.lines.append(tokens)
            nets.update(connections)
        for line in core_body:
            tokens = line.split()
            if tokens[0][0].lower() == "c" and set(tokens[1:3]) <= nets:
                self.lines.append(tokens)

        self.ring = self.block("dco_core")
        self.dac = self.block("fine_dac")
        self.bias = self.block("bias")
        ring_ports = self.instances[self.ring][1]
        self.nodes = [ring_ports[port] for port in ring_ports if re.fullmatch(r"r\d+[pn]", port)]
        pairs = ["r%d%s" % (index // 2, "pn"[index % 2]) for index in range(len(self.nodes))]
        if len(self.nodes) < 4 or self.nodes != pairs:
            fail("dco_core ports give ring nodes %s, not pairs from r0p" % " ".join(self.nodes))
        self.vring = self.port(self.ring, "vring")
        self.pbias = self.port(self.bias, "pbias")
        if self.port(self.dac, "iout") != self.vring:
            fail("the fine_dac output is not on the ring current node")
        node_ports = {port for port in ring_ports if re.fullmatch(r"r\d+[pn]", port)}
        self.ring_devices = devices_touching(blocks["dco_core"][1], node_ports)

        outputs = {ports["out"] for model, ports in self.instances.values() if model == "d2s_buffer"}
        self.outputs = outputs & set(core_ports)
        self.controls = []
        for net in core_ports:
            if net not in nets or net in ("vdd", "vss") or net in self.outputs:
                continue
            if net not in ENABLES and not re.fullmatch(r"band\d|t\d+|b\d", net):
                fail("pll_core port %s reaches the ring and has no level in this bench" % net)
            self.controls.append(net)

    def block(self, model):
        names = [name for name, (kind, _) in self.instances.items() if kind == model]
        if len(names) != 1:
            fail("pll_core holds %d instances of %s" % (len(names), model))
        return names[0]

    def port(self, instance, port):
        ports = self.instances[instance][1]
        if port not in ports:
            fail("%s has no port %s" % (instance, port))
        return ports[port]

    def netlist(self):
        """Assembly lines at the top level, vss on ground and the DAC through an ammeter."""
        text = []
        for tokens in self.lines:
            name = tokens[0].lower()
            connections, _ = instance_nets(tokens) if name[0] == "x" else (tokens[1:3], None)
            renamed = ["0" if net == "vss" else net for net in connections]
            if name == self.dac:
                position = list(self.instances[name][1]).index("iout")
                renamed[position] = "dac_out"
            text.append(" ".join([tokens[0]] + renamed + tokens[1 + len(connections):]))
        text.append("vdac_meter dac_out %s 0" % self.vring)
        for net in sorted(self.outputs):
            text.append("cload_%s %s 0 %s" % (net, net, OUTPUT_LOAD))
        return "\n".join(text)


# NETLIST READING
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"(^|\s)[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and body lines of every subcircuit, by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current:
                found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    return found


def instance_nets(tokens):
    """Nets and model of an instance line."""
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            break
        plain.append(token)
    return plain[:-1], plain[-1].lower()


def devices_touching(body, nets):
    """Instance names in a subcircuit body with a terminal on any of the nets."""
    names = set()
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() not in "xmrc":
            continue
        connections = instance_nets(tokens)[0] if tokens[0][0].lower() == "x" else tokens[1:3]
        if set(connections) & nets:
            names.add(tokens[0].lower())
    return names


# SETUP
class Setup:
    """Models, blocks and supply of one corner, and the run folder."""

    def __init__(self, prelude, core_text, block_text, supply, workdir):
        self.prelude = prelude
        self.assembly = Assembly(core_text, block_text)
        self.supply = supply
        self.workdir = Path(workdir)
        self.seconds = {}


def signoff_setup(environment):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not environment.get(name):
            fail("%s is not set" % name)
    netlist = Path(environment["SIGNOFF_NETLIST"])
    prelude = ".include %s\n.include %s" % (environment["SIGNOFF_HEADER"], netlist)
    core = (ROOT / "analog" / "pll_core.spice").read_text()
    return Setup(prelude, core, netlist.read_text(), float(environment["SIGNOFF_VDD"]),
                 environment["SIGNOFF_DIR"])


def plain_setup(corner, blocks, workdir):
    """A corner section of the development library and the block files of a folder."""
    library = CORNER_LIBRARY.read_text()
    section = re.search(r"^\.lib\s+%s\s*$(.*?)^\.endl" % re.escape(corner), library,
                        re.MULTILINE | re.DOTALL)
    if not section:
        fail("%s has no section %s" % (CORNER_LIBRARY.name, corner))
    supply = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", section.group(1), re.MULTILINE)
    if not supply:
        fail("section %s sets no vdd" % corner)
    files = [Path(blocks) / ("%s.spice" % block) for block in RING_BLOCKS]
    core = Path(blocks) / "pll_core.spice"
    if not core.is_file():
        core = ROOT / "analog" / "pll_core.spice"
    prelude = "\n".join([".lib %s %s" % (CORNER_LIBRARY, corner)]
                        + [".include %s" % path for path in files])
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    return Setup(prelude, core.read_text(), "\n".join(path.read_text() for path in files),
                 float(supply.group(1)), workdir)


# DECKS
def code_levels(band, fine):
    return code_lines(band, fine)


def line_sources(setup, windows):
    """Ideal sources on the control lines, stepping through (start, band, fine) windows."""
    text = []
    for name in setup.assembly.controls:
        points = []
        level = None
        for start, band, fine in windows:
            new = code_levels(band, fine)[name] * setup.supply
            if level is None:
                points.append("0 %g" % new)
            elif new != level:
                points.append("%.4e %g %.4e %g" % (start, level, start + 50e-12, new))
            level = new
        text.append("vline_%s %s 0 pwl(%s)" % (name, name, " ".join(points)))
    return "\n".join(text)


def pulse_source(name, node, pulses):
    """Current into a node as triangular pulses of (centre, charge, width)."""
    points = ["0 0"]
    for centre, charge, width in pulses:
        peak = 2.0 * charge / width
        points.append("%.6e 0 %.6e %.6e %.6e 0" % (centre - width / 2, centre, peak, centre + width / 2))
    return "%s 0 %s pwl(%s)" % (name, node, " ".join(points))


def transient_deck(setup, name, windows, stop, max_step, kicks=(), saves=(), extra=""):
    ring = setup.assembly
    start = [(START_PULSE_TIME + START_PULSE_WIDTH / 2, START_PULSE_CURRENT * START_PULSE_WIDTH,
              START_PULSE_WIDTH)]
    vectors = ["v(%s)" % node for node in ["r0p", "r0n"] + list(saves)]
    vectors += ["v(%s)" % ring.pbias, "i(vdac_meter)"]
    deck = setup.workdir / (name + ".sp")
    deck.write_text("""%s
%s
.options method=trap
vsupply vdd 0 %g
%s
%s
%s
%s
%s

.control
set num_threads=1
save %s
tran %g %.6e 0 %g
let points = length(time)
echo "time_points = $&points"
set wr_singlescale
set wr_vecnames
wrdata %s_wave.txt %s
.endc
.end
""" % ("Buttress-Gear ring noise: " + name, setup.prelude, setup.supply,
       line_sources(setup, windows), ring.netlist(), pulse_source("istart", "r0p", start),
       pulse_source("ikick", "r0p", kicks) if kicks else "", extra,
       " ".join(vectors), max_step, stop, max_step, name, " ".join(vectors)))
    return deck


def run(setup, deck, label):
    log, seconds = run_ngspice(deck, setup.workdir)
    setup.seconds[label] = setup.seconds.get(label, 0.0) + seconds
    return log


# NOISE AT FROZEN PHASES
def device_vector(instance, device, model):
    return "onoise.m.%s.%s.m%s" % (instance, device, model)


def drain_devices(body, port):
    """Transistors of a subcircuit body with drain or source on a port, and their models."""
    found = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() != "x":
            continue
        connections, model = instance_nets(tokens)
        if "fet" in model and len(connections) == 4 and port in (connections[0], connections[2]):
            found.append((tokens[0].lower(), model))
    return found


def noise_deck(setup, band, fine, frozen, block_text):
    ring = setup.assembly
    held = ring.nodes + [ring.vring]
    ring_body = subcircuits(block_text)["dco_core"][1]
    ring_ports = ring.instances[ring.ring][1]
    node_ports = {net: port for port, net in ring_ports.items()}
    flicker = {}
    pullups = {}
    for node in ring.nodes:
        devices = drain_devices(ring_body, node_ports[node])
        if not devices:
            fail("no transistor drives ring node %s" % node)
        flicker[node] = [device_vector(ring.ring, device, model) + ".1overf" for device, model in devices]
        pullups[node] = [device_vector(ring.ring, device, model)[len("onoise."):]
                         for device, model in devices if "pfet" in model]
        if not pullups[node]:
            fail("no PMOS pulls ring node %s up" % node)

    # HOLDING SOURCES
    # Each ring node and the ring supply is held at its level of the phase, and a 1 ohm
    # transresistance turns the noise current into the holding source into a voltage.
    lines = []
    for node in held:
        lines.append("vhold_%s %s 0 dc %.6f ac 0" % (node, node, frozen[0][node]))
        lines.append("hsense_%s sense_%s 0 vhold_%s 1" % (node, node, node))
    # ANALYSES
    # destroy all after each analysis restarts the plot names, so noise1 is always the one
    # just run.
    control = []
    for index, levels in enumerate(frozen):
        control.append("* PHASE %d" % index)
        control += ["alter vhold_%s dc = %.6f" % (node, levels[node]) for node in held]
        control += ["op", "let level = v(%s)" % ring.pbias, 'echo "pbias_%d = $&level"' % index]
        for node in ring.nodes:
            terms = " + ".join("@%s[gm] + @%s[gds]" % (device, device) for device in pullups[node])
            control += ["let conductance = %s" % terms,
                        'echo "pullup_%d_%s = $&conductance"' % (index, node)]
        control += ["destroy all", "alter vhold_r0p acmag = 1",
                    "ac lin 1 %g %g" % (CAPACITANCE_HZ, CAPACITANCE_HZ),
                    "let capacitance = -imag(i(vhold_r0p)) / (2 * pi * %g)" % CAPACITANCE_HZ,
                    'echo "capacitance_%d = $&capacitance"' % index,
                    "destroy all", "alter vhold_r0p acmag = 0"]
        for node in held:
            vectors = "" if node == ring.vring else " ".join(["onoise_spectrum"] + flicker[node])
            control += ["noise v(sense_%s) vhold_%s lin 2 %g %g 1" % (node, node, OFFSET_HZ, WHITE_HZ),
                        "setplot noise1", "write noise_%d_%s.raw %s" % (index, node, vectors),
                        "destroy all"]
    deck = setup.workdir / "frozen.sp"
    deck.write_text("""Buttress-Gear ring noise: frozen phases
%s
* KLU breaks .noise, so the Sparse solver is named
.options sparse
vsupply vdd 0 %g
%s
%s
%s

.control
set num_threads=1
set filetype=ascii
%s
.endc
.end
""" % (setup.prelude, setup.supply, line_sources(setup, [(0.0, band, fine)]), ring.netlist(),
       "\n".join(lines), "\n".join(control)))
    return deck, flicker


def vring_groups(path, ring):
    """Noise current into the ring current node at each frequency, by source group."""
    vectors = noise.read_raw(path)
    total = vectors.get("onoise_spectrum")
    if total is None:
        fail("%s holds no total noise" % path.name)
    groups = {"header": [0.0] * len(total), "dac": [0.0] * len(total),
              "ring": [0.0] * len(total), "other": [0.0] * len(total)}
    for name, values in vectors.items():
        match = (re.fullmatch(r"onoise\.m\.([^.]+)\.([^.]+)\.m[^.]*", name)
                 or re.fullmatch(r"onoise_r\.([^.]+)\.([^.]+)\.[^_]+", name))
        if not match:
            continue
        instance, device = match.group(1), match.group(2)
        if instance == ring.dac:
            group = "dac"
        elif instance == ring.ring:
            group = "ring" if device in ring.ring_devices else "header"
        elif instance == ring.bias:
            group = "header"
        else:
            group = "other"
        for point, value in enumerate(values):
            groups[group][point] += noise.check_density(name, value) ** 2
    for point, value in enumerate(total):
        whole = noise.check_density("onoise_spectrum", value) ** 2
        parts = sum(groups[group][point] for group in groups)
        if abs(parts - whole) > 0.01 * whole:
            fail("%s: device densities add to %.3e, the total is %.3e" % (path.name, parts, whole))
    return groups


def node_densities(path, vectors):
    """Total density at each frequency and the flicker density of the node's own drivers."""
    found = noise.read_raw(path)
    for name in ["onoise_spectrum"] + vectors:
        if name not in found:
            fail("%s holds no vector %s" % (path.name, name))
    total = [noise.check_density("onoise_spectrum", value) ** 2 for value in found["onoise_spectrum"]]
    flicker = [sum(noise.check_density(name, found[name][point]) ** 2 for name in vectors)
               for point in range(len(total))]
    return total, flicker


# SEARCH FOR THE TARGET
def timed_windows(codes, measure, start_wait=START_WAIT):
    """Code windows from 0 and the measuring span of each after its settling time."""
    windows, spans = [], []
    start = 0.0
    previous = None
    for band, fine in codes:
        if previous is None:
            settle = start_wait
        elif previous[1] == fine:
            settle = BAND_SETTLE
        else:
            settle = CODE_SETTLE
        windows.append((start, band, fine))
        spans.append((start + settle, start + settle + measure))
        start += settle + measure
        previous = (band, fine)
    return windows, spans, start


def read_wave(setup, name, ring_edges=True):
    columns = noise.read_columns(setup.workdir / ("%s_wave.txt" % name))
    pbias = columns["v(%s)" % setup.assembly.pbias]
    if setup.supply - pbias[0] < BIAS_MINIMUM_VSG:
        fail("pbias starts at %.3f V in %s, so the bias found its zero-current state" % (pbias[0], name))
    if abs(pbias[-1] - pbias[0]) > BIAS_DRIFT_LIMIT:
        fail("pbias moved %.1f mV over %s, so the bias was not settled"
             % ((pbias[-1] - pbias[0]) * 1e3, name))
    difference = [p - n for p, n in zip(columns["v(r0p)"], columns["v(r0n)"])]
    return columns, noise.rising_crossings(columns["time"], difference)


def window_mean(times, values, start, stop):
    total = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high > low:
            middle = 0.5 * (low + high)
            total += (high - low) * noise.sample(times, values, middle)
    return total / (stop - start)


def measure_codes(setup, name, codes, measure, ring_supply, start_wait=START_WAIT):
    """Frequency, DAC current and ring supply at each code, over whole periods of its window."""
    windows, spans, stop = timed_windows(codes, measure, start_wait)
    deck = transient_deck(setup, name, windows, stop, SEARCH_STEP, saves=[setup.assembly.vring],
                          extra=supply_condition(setup, ring_supply))
    run(setup, deck, name)
    columns, edges = read_wave(setup, name)
    table = {}
    for (band, fine), (start, end) in zip(codes, spans):
        frequency = noise.mean_frequency(edges, start, end)
        inside = [edge for edge in edges if start <= edge <= end]
        current = window_mean(columns["time"], columns["i(vdac_meter)"], inside[0], inside[-1])
        supply = window_mean(columns["time"], columns["v(%s)" % setup.assembly.vring], inside[0], inside[-1])
        table[(band, fine)] = (frequency, current, supply)
    return table


def place_band(table):
    """Band and code nearest the target, from three bands at mid-code and the fine slope."""
    return bench_place_band({code: row[0] for code, row in table.items()}, TARGET_MHZ * 1e6,
                            SEARCH_BANDS, SLOPE_BAND)


def supply_condition(setup, level):
    """Initial condition of the ring supply at its running level.

    The operating point leaves the ring latched with its supply some 0.3 V above the running
    level. Released from there, the drop reaches the header gate through the header's
    overlap capacitance, and a filtered gate takes microseconds to recover.
    """
    return ".ic v(%s)=%.4f" % (setup.assembly.vring, level)


def search_supply(table, fine):
    """Ring supply expected at a fine code, from the slope band of the search."""
    codes = (0, 512, 1023)
    levels = [table[(SLOPE_BAND, code)][2] for code in codes]
    if fine <= 512:
        return levels[0] + (levels[1] - levels[0]) * fine / 512.0
    return levels[1] + (levels[2] - levels[1]) * (fine - 512) / 511.0


def tune(setup):
    """Band, fine code, expected frequency and ring supply there, and df/dI of the DAC step."""
    plan = [(band, 512) for band in SEARCH_BANDS] + [(SLOPE_BAND, 0), (SLOPE_BAND, 1023)]
    search = measure_codes(setup, "search", plan, SEARCH_MEASURE, RING_SUPPLY_GUESS * setup.supply)
    band, fine = place_band(search)
    target = TARGET_MHZ * 1e6
    for attempt in range(GAIN_ATTEMPTS):
        centre = min(max(fine, GAIN_OFFSET), 1023 - GAIN_OFFSET)
        codes = [centre - GAIN_OFFSET, centre, centre + GAIN_OFFSET]
        table = measure_codes(setup, "gain%d" % attempt, [(band, code) for code in codes], GAIN_MEASURE,
                              search_supply(search, centre - GAIN_OFFSET), GAIN_START_WAIT)
        low, middle, high = (table[(band, code)] for code in codes)
        if not low[0] < middle[0] < high[0]:
            fail("fine code does not raise the frequency near code %d in band %d" % (centre, band))
        side, offset = (low, -GAIN_OFFSET) if target < middle[0] else (high, GAIN_OFFSET)
        step = (side[0] - middle[0]) / offset
        fine = int(round(centre + (target - middle[0]) / step))
        if abs(fine - centre) <= GAIN_OFFSET:
            break
    if not 0 <= fine <= 1023 or abs(fine - centre) > 2 * GAIN_OFFSET:
        fail("band %d does not reach %.0f MHz near code %d" % (band, TARGET_MHZ, centre))
    expected = middle[0] + step * (fine - centre)
    supply = middle[2] + (side[2] - middle[2]) * (fine - centre) / offset
    if high[1] <= low[1]:
        fail("the DAC current does not rise with the code")
    gain = (high[0] - low[0]) / (high[1] - low[1])
    return {"band": band, "fine": fine, "expected": expected, "vring": supply,
            "gain_hz_per_a": gain, "dac_step_a": high[1] - low[1]}


# IMPULSE SENSITIVITY
def kick_plan(start, period):
    """Kick times, charges and uses, one block of positive kicks and a negative pair at a time.

    A kick's slow tail reaches the segments of the next kicks and does not change sign with
    them, so a kick is compared only with one whose predecessor has its own sign. The second
    kick of each negative pair is checked against the positive kick at its phase, which
    follows a positive kick one phase earlier. The positive kick after a pair is left out.
    """
    if ISF_PHASES % CHECK_EVERY or not 1 <= CHECK_STEP < CHECK_EVERY:
        raise ValueError("%d phases do not split into blocks of %d checked at step %d"
                         % (ISF_PHASES, CHECK_EVERY, CHECK_STEP))
    order = []
    for block in range(ISF_PHASES // CHECK_EVERY):
        first = block * CHECK_EVERY
        for step in range(CHECK_EVERY):
            order.append(((first + step) / ISF_PHASES, 1.0, "after" if block and not step else "isf"))
        order.append(((first + CHECK_STEP - 1) / ISF_PHASES, -1.0, "lead"))
        order.append(((first + CHECK_STEP) / ISF_PHASES, -1.0, "check"))
    kicks = []
    time = start
    previous = 0.0
    for phase, sign, use in order:
        time += (CYCLES_PER_KICK + (phase - previous) % 1.0) * period
        kicks.append((time, sign * KICK_CHARGE, use))
        previous = phase
    return kicks


def crossing_kinds(columns, nodes):
    """Rising crossings of each stage's difference, both ways: (time, kind)."""
    found = []
    pairs = [(nodes[index], nodes[index + 1]) for index in range(0, len(nodes), 2)]
    for stage, (positive, negative) in enumerate(pairs):
        for way, (upper, lower) in enumerate(((positive, negative), (negative, positive))):
            difference = [a - b for a, b in zip(columns["v(%s)" % upper], columns["v(%s)" % lower])]
            found += [(time, 2 * stage + way) for time in noise.rising_crossings(columns["time"], difference)]
    return sorted(found)


def isf_schedule(tuned):
    period = 1.0 / tuned["expected"]
    first = ISF_SETTLE + REFERENCE_CYCLES * period
    kicks = kick_plan(first - CYCLES_PER_KICK * period, period)
    return period, kicks, kicks[-1][0] + (CYCLES_PER_KICK + 0.5) * period


def isf_run(setup, tuned):
    """Kicks on r0p in one transient, started with the ring supply at its running level."""
    ring = setup.assembly
    period, kicks, stop = isf_schedule(tuned)
    pulses = [(time, charge, KICK_WIDTH) for time, charge, _ in kicks]
    deck = transient_deck(setup, "isf", [(0.0, tuned["band"], tuned["fine"])], stop,
                          period / ISF_POINTS_PER_PERIOD, kicks=pulses, saves=ring.nodes[2:] + [ring.vring],
                          extra=supply_condition(setup, tuned["vring"]))
    run(setup, deck, "isf")
    return isf_analysis(setup, tuned)


def isf_analysis(setup, tuned):
    ring = setup.assembly
    period, kicks, stop = isf_schedule(tuned)
    reference_start = ISF_SETTLE
    columns, _ = read_wave(setup, "isf")

    # EDGE FIT
    crossings = crossing_kinds(columns, ring.nodes)
    reference = [time for time, kind in crossings if kind == 0]
    cycles = noise.number_cycles(reference, [time for time, _ in crossings])
    numbered = [(time, kind, cycle) for (time, kind), cycle in zip(crossings, cycles) if cycle >= 0]
    times = [time for time, _, _ in kicks]
    bounds = [(reference_start, times[0] - EDGE_GUARD)]
    for index, time in enumerate(times):
        following = times[index + 1] if index + 1 < len(times) else stop
        bounds.append((time + SETTLE_CYCLES * period, following - EDGE_GUARD))
    fitted, offsets, lags, worst = noise.fit_kinds(numbered, bounds, period)

    # RESPONSE PER KICK
    response = []
    for index, (time, charge, use) in enumerate(kicks):
        phase = ((time - offsets[index]) / fitted) % 1.0
        shift = offsets[index + 1] - offsets[index]
        response.append((phase, -2.0 * math.pi * shift / fitted / charge, shift, use))
    largest_shift = max(abs(shift) for _, _, shift, _ in response)
    if worst > max(RESIDUAL_LIMIT * largest_shift, RESIDUAL_FLOOR):
        fail("an edge lies %.3f ps off the fitted cycle, so a kick has not settled" % (worst * 1e12))
    isf = [(phase, value) for phase, value, _, use in response if use == "isf"]
    check = [(phase, value) for phase, value, _, use in response if use == "check"]
    peak = max(abs(value) for _, value in isf)
    linearity = max(abs(value - noise.periodic_interpolate(isf, phase)) for phase, value in check) / peak
    if linearity > LINEARITY_LIMIT:
        fail("kicks of opposite sign differ by %.0f %% of the peak ISF" % (100 * linearity))

    # FROZEN PHASES AND NODE LAGS
    time_axis = columns["time"]
    settled = [time for time in reference if reference_start <= time <= times[0] - period]
    if len(settled) < 2:
        fail("the reference stretch holds %d whole cycles" % (len(settled) - 1))
    cycle_start = settled[-2]
    frozen = []
    for index in range(FROZEN_PHASES):
        at = cycle_start + fitted * index / FROZEN_PHASES
        frozen.append({node: noise.sample(time_axis, columns["v(%s)" % node], at)
                       for node in ring.nodes + [ring.vring]})
    node_lags = {}
    for node in ring.nodes:
        values = columns["v(%s)" % node]
        inside = [value for time, value in zip(time_axis, values) if settled[0] <= time <= settled[-1]]
        middle = 0.5 * (max(inside) + min(inside))
        rises = [time for time in noise.rising_crossings(time_axis, values, middle)
                 if settled[0] <= time <= settled[-1]]
        angles = [2 * math.pi * ((time - cycle_start) / fitted) for time in rises]
        node_lags[node] = (math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles)))
                           / (2 * math.pi)) % 1.0
    own = node_lags[ring.nodes[0]]
    node_lags = {node: (lag - own) % 1.0 for node, lag in node_lags.items()}
    return {"period": fitted, "isf": isf, "linearity": linearity, "residual": worst,
            "frozen": frozen, "lags": node_lags, "kicks": len(kicks), "isf_points": len(isf),
            "largest_shift": largest_shift}


def frozen_noise(setup, tuned, measured, block_text):
    ring = setup.assembly
    deck, flicker = noise_deck(setup, tuned["band"], tuned["fine"], measured["frozen"], block_text)
    log = run(setup, deck, "frozen")
    nodes = {node: {"thermal": [], "flicker": [], "white": []} for node in ring.nodes}
    vring = {"header": [], "dac": [], "ring": []}
    swing = []
    supply_isf = []
    for index, levels in enumerate(measured["frozen"]):
        phase = index / len(measured["frozen"])
        pbias = log.get("pbias_%d" % index)
        capacitance = log.get("capacitance_%d" % index)
        if pbias is None or capacitance is None:
            fail("phase %d printed no bias level or capacitance" % index)
        if setup.supply - pbias < BIAS_MINIMUM_VSG:
            fail("phase %d: pbias is %.3f V, the zero-current state" % (index, pbias))
        if not capacitance > 0:
            fail("phase %d: r0p capacitance is %.3e F" % (index, capacitance))
        swing.append((phase, levels["r0p"], capacitance))

        # SUPPLY ISF
        # A slow current into the ring supply divides between the PMOS devices in proportion
        # to their source conductance, so it reaches each node with that share at this phase.
        pullup = {node: log.get("pullup_%d_%s" % (index, node)) for node in ring.nodes}
        if any(value is None or not value >= 0 for value in pullup.values()) or not sum(pullup.values()) > 0:
            fail("phase %d: no PMOS conductance was printed for every node" % index)
        conductance = sum(pullup.values())
        supply_isf.append((phase, sum(pullup[node] / conductance
                                      * noise.periodic_interpolate(measured["isf"], phase - measured["lags"][node])
                                      for node in ring.nodes)))
        for node in ring.nodes:
            total, own = node_densities(setup.workdir / ("noise_%d_%s.raw" % (index, node)), flicker[node])
            thermal = total[0] - own[0]
            if thermal < -1e-3 * total[0]:
                fail("phase %d, %s: flicker of the drivers exceeds the total" % (index, node))
            nodes[node]["thermal"].append((phase, max(thermal, 0.0)))
            nodes[node]["flicker"].append((phase, own[0]))
            nodes[node]["white"].append((phase, total[1]))
        groups = vring_groups(setup.workdir / ("noise_%d_%s.raw" % (index, ring.vring)), ring)
        for group in vring:
            vring[group].append(groups[group][0])
    return nodes, vring, noise.charge_swing(swing), supply_isf


def phase_noise_figures(tuned, measured, nodes, vring, charge, supply_isf):
    isf = measured["isf"]
    frequency = 1.0 / measured["period"]
    lags = measured["lags"]
    white = noise.white_sum(isf, [(lags[node], nodes[node]["thermal"]) for node in nodes], OFFSET_HZ)
    own_flicker = noise.flicker_sum(isf, [(lags[node], nodes[node]["flicker"]) for node in nodes], OFFSET_HZ)
    header = sum(vring["header"]) / len(vring["header"])
    dac = sum(vring["dac"]) / len(vring["dac"])
    # RING CURRENT NOISE
    # It reaches every node at once, so it enters as one source through the supply ISF. The
    # DAC step gives the same gain directly. The ISF mean of r0p alone reads about 7 dB low,
    # because the current enters the nodes while they rise, where the ISF is largest.
    isf_mean = noise.periodic_mean(isf)
    supply_mean = sum(value for _, value in supply_isf) / len(supply_isf)
    low = noise.common_source(supply_mean, header + dac, OFFSET_HZ)
    low_node = noise.common_source(isf_mean, header + dac, OFFSET_HZ)
    low_step = noise.frequency_modulation(tuned["gain_hz_per_a"], header + dac, OFFSET_HZ)
    total = white + low + own_flicker
    every = [density for node in nodes for _, density in nodes[node]["white"]]
    return [
        ("ring_frequency_mhz", frequency / 1e6),
        ("band", tuned["band"]),
        ("fine", tuned["fine"]),
        ("kicks", measured["kicks"]),
        ("isf_points", measured["isf_points"]),
        ("kick_fc", KICK_CHARGE * 1e15),
        ("kick_linearity_pct", 100 * measured["linearity"]),
        ("kick_largest_shift_ps", measured["largest_shift"] * 1e12),
        ("edge_residual_ps", measured["residual"] * 1e12),
        ("qmax_fc", charge * 1e15),
        ("gamma_rms", math.sqrt(noise.periodic_mean(isf, 2)) * charge),
        ("gamma_dc", isf_mean * charge),
        ("gamma_supply_dc", supply_mean * charge),
        ("i_vring_header_a2hz", header),
        ("i_vring_dac_a2hz", dac),
        ("i_vring_ring_a2hz", sum(vring["ring"]) / len(vring["ring"])),
        ("i_node_thermal_a2hz", sum(d for node in nodes for _, d in nodes[node]["thermal"]) / len(every)),
        ("i_node_flicker_1mhz_a2hz", sum(d for node in nodes for _, d in nodes[node]["flicker"]) / len(every)),
        ("i_node_white_freq_a2hz", sum(every) / len(every)),
        ("k_isf_mhz_per_ua", supply_mean / (2 * math.pi) * 1e-12),
        ("k_step_mhz_per_ua", tuned["gain_hz_per_a"] * 1e-12),
        ("dac_step_ua", tuned["dac_step_a"] * 1e6),
        ("l_white_1mhz_dbc", noise.dbc(white)),
        ("l_low_1mhz_dbc", noise.dbc(low)),
        ("l_low_node_1mhz_dbc", noise.dbc(low_node)),
        ("l_low_step_1mhz_dbc", noise.dbc(low_step)),
        ("l_node_flicker_1mhz_dbc", noise.dbc(own_flicker)),
        ("l_1mhz_dbc", noise.dbc(total)),
        ("c_white_fm_s", noise.white_fm_constant(total, OFFSET_HZ, frequency)),
    ]


def measure_ring_noise(setup, block_text):
    """Every figure of the bench, as (name, value) in print order."""
    tuned = tune(setup)
    measured = isf_run(setup, tuned)
    frequency = 1.0 / measured["period"]
    if abs(frequency / (TARGET_MHZ * 1e6) - 1.0) > TARGET_TOLERANCE:
        fail("the ring runs at %.1f MHz at band %d, fine %d"
             % (frequency / 1e6, tuned["band"], tuned["fine"]))
    nodes, vring, charge, supply_isf = frozen_noise(setup, tuned, measured, block_text)
    figures = phase_noise_figures(tuned, measured, nodes, vring, charge, supply_isf)
    for label, seconds in setup.seconds.items():
        figures.append(("cpu_%s_s" % label, seconds))
    figures.append(("cpu_s", sum(setup.seconds.values())))
    return figures


def report(figures):
    for name, value in figures:
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.6g" % (name, value))


def main():
    parser = argparse.ArgumentParser(description="Phase noise of the ring at 800 MHz at one corner.")
    parser.add_argument("--corner", help="section of benches/dev/dac_corners.lib; without it the "
                        "signoff environment is used")
    parser.add_argument("--blocks", default=str(ROOT / "analog"),
                        help="folder of the block netlists and pll_core")
    parser.add_argument("--out", help="run folder, build/ring_noise/CORNER by default")
    arguments = parser.parse_args()
    if arguments.corner:
        os.environ["SPICE_USERINIT_DIR"] = str(DEV_INIT)
        out = arguments.out or ROOT / "build" / "ring_noise" / arguments.corner
        setup = plain_setup(arguments.corner, arguments.blocks, out)
        block_text = "\n".join((Path(arguments.blocks) / ("%s.spice" % block)).read_text()
                               for block in RING_BLOCKS)
    else:
        setup = signoff_setup(os.environ)
        block_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    report(measure_ring_noise(setup, block_text))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, noise.NoiseError, OSError, ValueError, KeyError, ZeroDivisionError) as error:
        print("ring_noise: %s" % error, file=sys.stderr)
        sys.exit(1)
