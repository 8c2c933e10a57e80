import math


class NoiseError(Exception):
    pass


# WAVEFORMS
def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise NoiseError("%s line %d holds %d fields, not %d"
                                 % (path, number, len(fields), len(names)))
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    if not names or not columns[names[0]]:
        raise NoiseError("%s holds no data" % path)
    return columns


def rising_crossings(times, values, level=0.0):
    """Times at which values rise through level, each from a cubic through four samples."""
    found = []
    for index in range(1, len(values) - 2):
        if values[index] < level <= values[index + 1]:
            points = list(range(index - 1, index + 3))
            low, high = times[index], times[index + 1]
            for _ in range(50):
                middle = 0.5 * (low + high)
                if _lagrange(times, values, points, middle) < level:
                    low = middle
                else:
                    high = middle
            found.append(0.5 * (low + high))
    return found


def _lagrange(times, values, points, at):
    total = 0.0
    for j in points:
        weight = 1.0
        for k in points:
            if k != j:
                weight *= (at - times[k]) / (times[j] - times[k])
        total += weight * values[j]
    return total


def sample(times, values, at):
    """Linear interpolation of a sampled waveform."""
    if not times[0] <= at <= times[-1]:
        raise NoiseError("time %.4e is outside the waveform" % at)
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def mean_frequency(edges, start, stop, least=3):
    """Mean frequency from the rising edges inside a window."""
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < least:
        raise NoiseError("%d edges between %.2f and %.2f ns, %d needed"
                         % (len(inside), start * 1e9, stop * 1e9, least))
    return (len(inside) - 1) / (inside[-1] - inside[0])


# PERIODIC FUNCTIONS OF PHASE
def periodic_interpolate(points, phase):
    """Linear interpolation over one cycle of (phase, value) points, phases in [0, 1)."""
    ordered = sorted(points)
    phase %= 1.0
    extended = [(ordered[-1][0] - 1.0, ordered[-1][1])] + ordered + [(ordered[0][0] + 1.0, ordered[0][1])]
    for (x0, y0), (x1, y1) in zip(extended, extended[1:]):
        if x0 <= phase <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (phase - x0) / (x1 - x0)
    raise NoiseError("phase %.4f is outside the cycle" % phase)


def periodic_mean(points, power=1):
    """Mean over the cycle of the piecewise-linear function through the points, or of its square."""
    ordered = sorted(points)
    extended = ordered + [(ordered[0][0] + 1.0, ordered[0][1])]
    total = 0.0
    for (x0, y0), (x1, y1) in zip(extended, extended[1:]):
        width = x1 - x0
        if power == 1:
            total += width * (y0 + y1) / 2.0
        else:
            total += width * (y0 * y0 + y0 * y1 + y1 * y1) / 3.0
    return total


def charge_swing(points):
    """Charge moved onto a node over one cycle's rise, from (phase, voltage, capacitance) samples.

    The integral of C dV is taken over the whole cycle in absolute value and halved, so a
    rise and a fall of different shape count equally.
    """
    ordered = sorted(points)
    extended = ordered + [(ordered[0][0] + 1.0,) + tuple(ordered[0][1:])]
    total = 0.0
    for (_, v0, c0), (_, v1, c1) in zip(extended, extended[1:]):
        total += 0.5 * (c0 + c1) * abs(v1 - v0)
    return total / 2.0


# PHASE NOISE
def white_sum(isf, nodes, offset_hz):
    """Cyclostationary white phase noise L (linear) at an offset, from independent node sources.

    isf is [(phase, radians per coulomb)] of the reference node. nodes holds, for each ring
    node, its phase lag behind the reference node in cycles and its densities as
    [(phase, A^2/Hz)] at the frozen phases. Each node adds the cycle mean of
    ISF(phase - lag)^2 x density, over 2 (2 pi offset)^2.
    """
    omega = 2.0 * math.pi * offset_hz
    total = 0.0
    for lag, densities in nodes:
        weighted = [periodic_interpolate(isf, phase - lag) ** 2 * density
                    for phase, density in densities]
        total += sum(weighted) / len(weighted)
    return total / (2.0 * omega * omega)


def flicker_sum(isf, nodes, offset_hz):
    """Upconverted low-frequency noise of independent node sources, through each node's
    cycle mean of ISF(phase - lag) x the square root of its density."""
    omega = 2.0 * math.pi * offset_hz
    total = 0.0
    for lag, densities in nodes:
        weighted = [periodic_interpolate(isf, phase - lag) * math.sqrt(density)
                    for phase, density in densities]
        total += (sum(weighted) / len(weighted)) ** 2
    return total / (2.0 * omega * omega)


def common_source(isf_mean, density, offset_hz):
    """Phase noise of one current source that reaches every node at once, through the mean ISF."""
    omega = 2.0 * math.pi * offset_hz
    return isf_mean * isf_mean * density / (2.0 * omega * omega)


def frequency_modulation(gain_hz_per_a, density, offset_hz):
    """Phase noise of white or slow FM from a current density through a gain in Hz per A."""
    return gain_hz_per_a * gain_hz_per_a * density / (2.0 * offset_hz * offset_hz)


def dbc(linear):
    if not linear > 0:
        raise NoiseError("phase noise %r is not positive" % linear)
    return 10.0 * math.log10(linear)


def white_fm_constant(linear, offset_hz, carrier_hz):
    """Accumulated period variance per second of a white-FM ring with this L at the offset."""
    return linear * offset_hz * offset_hz / (carrier_hz * carrier_hz)


def check_density(name, value):
    if math.isnan(value) or math.isinf(value) or value < 0:
        raise NoiseError("%s density is %r" % (name, value))
    return value


# EDGE FIT OVER SEVERAL CROSSING KINDS
def solve(matrix, vector):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise NoiseError("the edge fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for index in range(column, size + 1):
                    rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def fit_kinds(crossings, segments, period_guess, drift_order=2):
    """Joint fit of edge times as offset(segment) + lag(kind) + phase polynomial(cycle).

    crossings is [(time, kind, cycle)], kind 0 being the reference crossing, which has no lag.
    segments is [(earliest, latest)]; a crossing outside every segment is left out. The
    polynomial has a linear term (the period) and powers up to drift_order, which absorb a
    slow drift of the ring's frequency over the run. Times are taken relative to the first
    crossing and scaled by period_guess to keep the normal equations well conditioned.
    Returns the period at the middle of the run, the offsets, the lags and the largest residual.
    """
    kinds = sorted({kind for _, kind, _ in crossings})
    if kinds[0] != 0:
        raise NoiseError("no reference crossings")
    origin = crossings[0][0]
    last = max(cycle for _, _, cycle in crossings)
    middle = last / 2.0
    scale = max(middle, 1.0)
    powers = list(range(2, drift_order + 1))
    period_column = len(segments) + len(kinds) - 1
    count = period_column + 1 + len(powers)
    normal = [[0.0] * count for _ in range(count)]
    right = [0.0] * count
    rows = []
    for time, kind, cycle in crossings:
        for index, (earliest, latest) in enumerate(segments):
            if earliest <= time <= latest:
                row = {index: 1.0, period_column: float(cycle)}
                if kind:
                    row[len(segments) + kinds.index(kind) - 1] = 1.0
                for position, power in enumerate(powers):
                    row[period_column + 1 + position] = ((cycle - middle) / scale) ** power
                value = (time - origin) / period_guess
                rows.append((row, value))
                for i, a in row.items():
                    right[i] += a * value
                    for j, b in row.items():
                        normal[i][j] += a * b
                break
    used = {index for row, _ in rows for index in row}
    if len(used) != count:
        raise NoiseError("a segment or crossing kind holds no edges")
    result = solve(normal, right)
    worst = max(abs(value - sum(a * result[i] for i, a in row.items())) for row, value in rows)
    period = result[period_column] * period_guess
    offsets = [origin + value * period_guess for value in result[:len(segments)]]
    lags = {0: 0.0}
    for position, kind in enumerate(kinds[1:]):
        lags[kind] = result[len(segments) + position] * period_guess
    return period, offsets, lags, worst * period_guess


def number_cycles(reference, times):
    """Cycle of each time: how many reference crossings came at or before it, less one."""
    numbers = []
    index = 0
    for time in times:
        while index < len(reference) and reference[index] <= time:
            index += 1
        numbers.append(index - 1)
    return numbers


# NOISE FILES
def read_raw(path):
    """Vectors of an ASCII raw file holding one real plot, by name."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    names = []
    count = points = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(1, count + 1):
                names.append(lines[index + offset].split()[1])
            index += count
        elif line.startswith("Values:"):
            values = " ".join(lines[index + 1:]).split()
            break
        index += 1
    else:
        raise NoiseError("%s holds no values" % path)
    if not names or points is None or len(values) != points * (count + 1):
        raise NoiseError("%s holds %d numbers, not %s" % (path, len(values), points and points * (count + 1)))
    vectors = {name: [] for name in names}
    for point in range(points):
        row = values[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, value in zip(names, row):
            vectors[name].append(float(value))
    return vectors
