"""Measurements of the oscillator bench: band table, overlap, fine span, fine-path linearity and output duty."""

import re
from pathlib import Path

import numpy as np

from .measure import MeasurementError, crossings

TARGET_LOW_HZ, TARGET_HIGH_HZ = 6.0e9, 8.0e9
SPAN_LOW, SPAN_HIGH = 1.25, 2.0


def edge_frequency(edges, start, stop, least=3):
    """Frequency of the edges between start and stop from a straight-line fit of edge time against edge
    number, which spreads the interpolation error of single edges over the whole window."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < least:
        raise MeasurementError(f"{inside.size} edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                               f"needs {least}")
    period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    if not period > 0:
        raise MeasurementError(f"the edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns do not advance")
    return float(1 / period)


def point_table(edges, windows, codes, vtunes, least=3):
    """Frequencies of a sweep as a table of codes by tune voltages. The windows run through the tune voltages
    of the first code, then those of the next."""
    codes, vtunes = list(codes), list(vtunes)
    if len(windows) != len(codes) * len(vtunes):
        raise MeasurementError(f"{len(windows)} windows for {len(codes)} codes at {len(vtunes)} tune voltages")
    if len(set(codes)) != len(codes):
        raise MeasurementError(f"codes {codes} repeat")
    if len(vtunes) < 2 or np.any(np.diff(vtunes) <= 0):
        raise MeasurementError(f"tune voltages {vtunes} do not rise")
    frequencies = [edge_frequency(edges, start, stop, least) for start, stop in windows]
    return np.array(frequencies).reshape(len(codes), len(vtunes))


def pass_plan(codes, vtunes, start, jump_settle, settle, dwell, guard):
    """Band and tune steps of a sweep through the codes in their order, once at each tune voltage in turn, so
    that only the first point of a pass follows a tune step. settle(code) is the wait after a band change from
    code - 1 to code, jump_settle the wait after any other change and at the start of a pass, and dwell(code)
    the measured time. Returns the band levels, the tune levels, the windows in code order and in rising tune
    voltage within a code, and the end of the sweep."""
    codes, vtunes = list(codes), list(vtunes)
    if not codes or not vtunes:
        raise MeasurementError("a sweep needs codes and tune voltages")
    band_levels, tune_levels, spans = [], [], {}
    t = start
    for vtune in vtunes:
        tune_levels.append((t, vtune))
        for i, code in enumerate(codes):
            band_levels.append((t, code))
            wait = settle(code) if i > 0 and code == codes[i - 1] + 1 else jump_settle
            spans[code, vtune] = (t + wait, t + wait + dwell(code))
            t = spans[code, vtune][1] + guard
    return band_levels, tune_levels, [spans[code, vtune] for code in codes for vtune in vtunes], t


def cleared_bits(code):
    """Number of bits that the band change from code - 1 to code clears."""
    if not isinstance(code, int) or code < 1:
        raise MeasurementError(f"code {code!r} has no code below it")
    return (code & -code).bit_length() - 1


def check_table(table, vtunes, mid):
    table = np.asarray(table, dtype=float)
    vtunes = list(vtunes)
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != len(vtunes):
        raise MeasurementError(f"a band table of {table.shape} does not match {len(vtunes)} tune voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasurementError("the band table holds a frequency that is not positive and finite")
    if mid not in vtunes:
        raise MeasurementError(f"the band table has no column at {mid} V")
    return table, vtunes.index(mid)


def touching(table, low=TARGET_LOW_HZ, high=TARGET_HIGH_HZ):
    """Rows of the table whose tuning range reaches into low to high."""
    bottom, top = table[:, 0], table[:, -1]
    return np.nonzero((top >= low) & (bottom <= high))[0]


def overlaps(table, vtunes, mid, low=TARGET_LOW_HZ, high=TARGET_HIGH_HZ):
    """Overlap of each pair of adjacent bands (k, k+1) of which one reaches into low to high, as a share of
    the step between them at mid tune: (f(k, top) - f(k+1, bottom)) / (f(k+1, mid) - f(k, mid)), with top and
    bottom the ends of the tune range. A gap gives a negative share. So does a pair in the wrong order
    (band k+1 below band k), whose step is negative, because the band search can't use it either.
    Returns the table's row index k of each pair and its share."""
    table, column = check_table(table, vtunes, mid)
    inside = touching(table, low, high)
    pairs = sorted({int(k) for k in inside if k + 1 < table.shape[0]} | {int(k) - 1 for k in inside if k > 0})
    if not pairs:
        raise MeasurementError(f"no band reaches into {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    pairs = np.array(pairs)
    return pairs, shares(table[pairs], table[pairs + 1], column, pairs)


def shares(lower, upper, column, labels):
    """Overlap of rows lower and upper, band by band, as a share of their step in column."""
    step = upper[:, column] - lower[:, column]
    if np.any(step == 0):
        raise MeasurementError(f"bands {labels[step == 0][0]} and {labels[step == 0][0] + 1} have the same frequency")
    return (lower[:, -1] - upper[:, 0]) / step


def pair_overlaps(table, codes, vtunes, mid, pairs):
    """Overlap of each pair of codes (k, k + 1) in pairs, with the table's rows in the order of codes, as a
    share of the step between them at mid tune, as in overlaps but for any pairs the table holds."""
    table, column = check_table(table, vtunes, mid)
    codes = list(codes)
    if table.shape[0] != len(codes):
        raise MeasurementError(f"a table of {table.shape[0]} rows for {len(codes)} codes")
    rows = []
    for low, high in pairs:
        if high != low + 1 or low not in codes or high not in codes:
            raise MeasurementError(f"the table holds no adjacent codes {low} and {high}")
        rows.append((codes.index(low), codes.index(high)))
    if not rows:
        raise MeasurementError("no pair of codes to judge")
    lower, upper = (np.array(index) for index in zip(*rows))
    return shares(table[lower], table[upper], column, np.array([low for low, _ in pairs]))


def spans(table, vtunes, mid, low=TARGET_LOW_HZ, high=TARGET_HIGH_HZ):
    """Fine span f(k, top) - f(k, bottom) of each band that reaches into low to high, in band steps. The
    step of band k is the mean of its steps to the bands on either side at mid tune,
    (f(k+1, mid) - f(k-1, mid)) / 2, and the one step it has at the first and last code. Returns the row
    index of each band and its span."""
    table, column = check_table(table, vtunes, mid)
    bands = touching(table, low, high)
    if bands.size == 0:
        raise MeasurementError(f"no band reaches into {low / 1e9:.2f} to {high / 1e9:.2f} GHz")
    below = np.maximum(bands - 1, 0)
    above = np.minimum(bands + 1, table.shape[0] - 1)
    step = (table[above, column] - table[below, column]) / (above - below)
    if np.any(step == 0):
        raise MeasurementError(f"the bands around band {bands[step == 0][0]} have the same frequency")
    return bands, (table[bands, -1] - table[bands, 0]) / step


def furthest(values, centre):
    """Index of the value furthest from centre, the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to pick the worst from")
    return int(np.argmax(np.abs(values - centre)))


def step_ratio(table, vtunes, mid, code, around=8):
    """Step from row code to code + 1 at mid tune against the mean of the around steps on either side of it."""
    table, column = check_table(table, vtunes, mid)
    if code - around < 0 or code + 1 + around >= table.shape[0]:
        raise MeasurementError(f"the table has no {around} steps on either side of {code} to {code + 1}")
    steps = np.diff(table[code - around:code + around + 2, column])
    others = np.delete(steps, around)
    return float(steps[around] / np.mean(others))


def linearity(vtunes, frequencies, low, high):
    """Secant slope of the fine path between low and high, its local slope at each point from low to high,
    and the largest deviation of a local slope from the secant in percent of the secant. The local slope is
    that of the parabola through the point and its two neighbours, so a parabola reads its exact slope, and
    a fine path bowed by a share b of the secant reads 100*b at low and high. low and high must be measured
    points with a point beyond each."""
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if v.ndim != 1 or v.shape != f.shape or v.size < 4:
        raise MeasurementError("linearity needs four or more tune voltages, each with one frequency")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))) or np.any(np.diff(v) <= 0):
        raise MeasurementError("the tune voltages must be finite and rising, the frequencies finite")
    found = [np.nonzero(np.isclose(v, point, rtol=0, atol=1e-9))[0] for point in (low, high)]
    if any(index.size != 1 for index in found):
        raise MeasurementError(f"the sweep must hold {low} and {high} V")
    first, last = int(found[0][0]), int(found[1][0])
    if first < 1 or last > v.size - 2 or last <= first:
        raise MeasurementError(f"{low} and {high} V need a measured point beyond each")
    secant = (f[last] - f[first]) / (v[last] - v[first])
    if secant == 0:
        raise MeasurementError("the fine path does not move between its trim points")
    slopes = []
    for i in range(first, last + 1):
        x0, x1, x2 = v[i - 1:i + 2]
        y0, y1, y2 = f[i - 1:i + 2]
        slopes.append(y0 * (x1 - x2) / ((x0 - x1) * (x0 - x2)) + y1 * (2 * x1 - x0 - x2) / ((x1 - x0) * (x1 - x2))
                      + y2 * (x1 - x0) / ((x2 - x0) * (x2 - x1)))
    slopes = np.array(slopes)
    return float(secant), slopes, float(100 * np.max(np.abs(slopes - secant)) / abs(secant))


def duty(time, positive, negative, start, least=4):
    """Duty cycle in percent of the difference positive - negative after start: the mean time above zero
    over whole cycles, each from a rising zero crossing to the next, against their mean period."""
    time = np.asarray(time, dtype=float)
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != time.shape or negative.shape != time.shape:
        raise MeasurementError("duty needs both outputs at every time point")
    if not (np.all(np.isfinite(positive)) and np.all(np.isfinite(negative))):
        raise MeasurementError("an output holds a value that is not finite")
    late = time >= start
    if np.count_nonzero(late) < 2:
        raise MeasurementError(f"no waveform after {start * 1e9:.3f} ns")
    difference = positive[late] - negative[late]
    rises = crossings(time[late], difference, 0.0, "rise")
    falls = crossings(time[late], difference, 0.0, "fall")
    if rises.size < least + 1:
        raise MeasurementError(f"{max(rises.size - 1, 0)} whole output cycles after {start * 1e9:.3f} ns, "
                               f"needs {least}")
    highs = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling crossings in the cycle from {begin * 1e9:.4f} ns")
        highs.append(inside[0] - begin)
    return float(100 * np.mean(highs) / np.mean(np.diff(rises)))


DEVICE = re.compile(r"^\s*n\S*\s", re.IGNORECASE)


def with_mismatch(text, sigma):
    """A netlist's text with a random threshold offset of sigma volts drawn for every transistor line.
    ngspice draws agauss once for each device of each subcircuit instance, from the deck's seed."""
    lines = []
    count = 0
    for line in text.splitlines():
        if DEVICE.match(line):
            if re.search(r"delvtrand", line, re.IGNORECASE):
                raise MeasurementError(f"a device already sets its own offset: {line.strip()}")
            body, mark, comment = line.partition("$")
            line = f"{body.rstrip()} delvtrand={{agauss(0,{sigma:g},1)}}" + (f" {mark}{comment}" if mark else "")
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def table_frequency(table, vtunes, row, vtune):
    """Frequency of a table row at vtune, linear between the measured tune voltages."""
    vtunes = np.asarray(vtunes, dtype=float)
    if not vtunes[0] <= vtune <= vtunes[-1]:
        raise MeasurementError(f"{vtune:.3f} V lies outside the measured {vtunes[0]} to {vtunes[-1]} V")
    return float(np.interp(vtune, vtunes, np.asarray(table, dtype=float)[row]))


def tune_for(table, vtunes, target):
    """Row and tune voltage that put the ring at target, linear between the measured tune voltages, in the
    band whose tune voltage for it lies nearest the middle of the range."""
    table = np.asarray(table, dtype=float)
    vtunes = np.asarray(vtunes, dtype=float)
    middle = (vtunes[0] + vtunes[-1]) / 2
    best = None
    for row, frequencies in enumerate(table):
        if np.any(np.diff(frequencies) <= 0) or not frequencies[0] <= target <= frequencies[-1]:
            continue
        vtune = float(np.interp(target, frequencies, vtunes))
        if best is None or abs(vtune - middle) < abs(best[1] - middle):
            best = (row, vtune)
    if best is None:
        raise MeasurementError(f"no band reaches {target / 1e9:.3f} GHz between {vtunes[0]} and {vtunes[-1]} V")
    return best


INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.IGNORECASE)


def expand_includes(path, depth=0):
    """Text of a netlist with every .include replaced by the file's own text, paths taken from its folder."""
    path = Path(path)
    if depth > 8:
        raise MeasurementError(f"{path}: includes nest deeper than eight files")
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            lines.append(expand_includes(path.parent / found.group(1), depth + 1).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


SEED = re.compile(r"(?im)^\s*\.option\s+seed\s*=\s*\S+\s*$")


def seeded_header(text, seed):
    """A corner header whose seed is replaced by seed. ngspice keeps the first seed option it reads, so the
    header's own is removed rather than overridden."""
    if not isinstance(seed, int) or seed < 1:
        raise MeasurementError(f"a seed must be a positive whole number, not {seed!r}")
    return f".option seed={seed}\n" + SEED.sub("", text)


def subckt_devices(text, name):
    """Names of the transistors placed directly in subcircuit name."""
    inside, devices, found = False, [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and DEVICE.match(line):
            devices.append(words[0].lower())
    if not found:
        raise MeasurementError(f"the netlist has no subcircuit {name}")
    if not devices:
        raise MeasurementError(f"subcircuit {name} places no transistor of its own")
    return devices


DRAW = re.compile(r"(?im)^@n\.(\S+)\[delvtrand\]\s*=\s*(\S+)\s*$")


def draws(log, names):
    """Threshold offsets that a run's log printed for the named devices, in volts."""
    printed = {device.lower(): value for device, value in DRAW.findall(log)}
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise MeasurementError(f"the log gives no offset for {', '.join(missing[:3])}")
    try:
        return np.array([float(printed[name.lower()]) for name in names])
    except ValueError as error:
        raise MeasurementError(f"an offset in the log is not a number: {error}") from error
