"""Model parameter file of one corner: the writer, the strict reader and the interpolations every reader uses."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MAGIC = "lovsa-params"
VERSION = "1"

# name, low, high
SCALARS = (
    ("vdd_v", 0.5, 0.9),
    ("temp_c", -50.0, 150.0),
    ("t_sample_s", 0.0, 1e-9),
    ("t_pulse_on_s", 0.0, 2e-9),
    ("t_pulse_off_s", -1e-9, 1e-9),
    ("t_refclk_s", 0.0, 1e-9),
    ("t_stage0_s", 0.0, 1e-9),
    ("t_stage1_s", 0.0, 1e-9),
    ("t_stage2_s", 0.0, 1e-9),
    ("t_stage3_s", 0.0, 1e-9),
    ("r_filter_ohm", 1e3, 1e5),
    ("c1_f", 1e-12, 1e-10),
    ("c2_f", 1e-14, 1e-12),
    ("r_force_ohm", 10.0, 5e3),
    ("kpush_hz_per_v", -1e12, 1e12),
)

# name, kind, least count, low, high, strictly increasing; a table's count is the product of its two axes
LISTS = (
    ("ring_codes", "code", 2, 0, 63, True),
    ("ring_vtune", "real", 2, 0.0, 1.0, True),
    ("ring_freq_hz", "table", 0, 1e9, 3e10, False),
    ("held_freq_hz", "real", 1, 1e9, 3e10, True),
    ("held_phase", "real", 2, -0.5, 0.5, True),
    ("held_v", "table", 0, -1.0, 1.0, False),
    ("pump_codes", "code", 2, 1, 255, True),
    ("pump_vin_v", "real", 2, -1.0, 1.0, True),
    ("pump_i_a", "table", 0, -1e-4, 1e-4, False),
    ("dac_codes", "code", 2, 0, 511, True),
    ("dac_v", "real", 2, 0.0, 1.0, False),
)
TABLE_AXES = {"ring_freq_hz": ("ring_codes", "ring_vtune"), "held_v": ("held_freq_hz", "held_phase"),
              "pump_i_a": ("pump_codes", "pump_vin_v")}
SAME_LENGTH = {"dac_v": "dac_codes"}
# bounds that the values themselves must stay strictly inside
OPEN_BOUNDS = {"held_phase": (False, True), "held_v": (True, True), "pump_i_a": (True, True)}

REAL = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
INTEGER = re.compile(r"[+-]?\d+")
CORNER = re.compile(r"[A-Za-z0-9_.+-]+")


class ParamsError(ValueError):
    pass


@dataclass
class ParameterSet:
    corner: str
    vdd_v: float
    temp_c: float
    t_sample_s: float
    t_pulse_on_s: float
    t_pulse_off_s: float
    t_refclk_s: float
    t_stage0_s: float
    t_stage1_s: float
    t_stage2_s: float
    t_stage3_s: float
    r_filter_ohm: float
    c1_f: float
    c2_f: float
    r_force_ohm: float
    kpush_hz_per_v: float
    ring_codes: np.ndarray
    ring_vtune: np.ndarray
    ring_freq_hz: np.ndarray
    held_freq_hz: np.ndarray
    held_phase: np.ndarray
    held_v: np.ndarray
    pump_codes: np.ndarray
    pump_vin_v: np.ndarray
    pump_i_a: np.ndarray
    dac_codes: np.ndarray
    dac_v: np.ndarray

    def __post_init__(self):
        for name, kind, *_ in LISTS:
            value = np.asarray(getattr(self, name), dtype=float)
            if kind == "code":
                if not np.all(np.isfinite(value)) or np.any(value != np.round(value)):
                    raise ParamsError(f"item {name}: codes must be whole numbers")
                value = value.astype(int)
            setattr(self, name, value)
        for name, _, _ in SCALARS:
            setattr(self, name, float(getattr(self, name)))
        check(self)

    def ring_frequency(self, code, vtune, vdd=None):
        frequency = ring_interpolation(self.ring_codes, self.ring_vtune, self.ring_freq_hz, code, vtune)
        if vdd is not None:
            frequency += self.kpush_hz_per_v * (vdd - self.vdd_v)
        return frequency

    def held_row(self, row, phase):
        u = phase - math.floor(phase + 0.5)
        points = np.concatenate([self.held_phase, [self.held_phase[0] + 1]])
        values = np.concatenate([row, [row[0]]])
        if u < self.held_phase[0]:
            u += 1
        return float(np.interp(u, points, values))

    def held_voltage(self, phase, frequency):
        """Held vs - vref, periodic and linear in phase, linear in frequency between sweeps and clamped outside."""
        rows = [self.held_row(row, phase) for row in self.held_v]
        if len(rows) == 1:
            return rows[0]
        return float(np.interp(frequency, self.held_freq_hz, rows))

    def pump_current(self, code, vin):
        """Pump output current, linear in vin and clamped at the ends, linear in code."""
        rows = [np.interp(vin, self.pump_vin_v, row) for row in self.pump_i_a]
        i = segment(self.pump_codes, code)
        k0, k1 = self.pump_codes[i], self.pump_codes[i + 1]
        return float(rows[i] + (rows[i + 1] - rows[i]) * (code - k0) / (k1 - k0))

    def dac_voltage(self, code):
        i = segment(self.dac_codes, code)
        k0, k1 = self.dac_codes[i], self.dac_codes[i + 1]
        return float(self.dac_v[i] + (self.dac_v[i + 1] - self.dac_v[i]) * (code - k0) / (k1 - k0))


def ring_interpolation(codes, vtunes, table, code, vtune):
    """Ring frequency with the period linear in code between measured codes and the frequency linear in vtune,
    clamped to the measured tune range."""
    i = segment(codes, code)
    low, high = (float(np.interp(vtune, vtunes, table[j])) for j in (i, i + 1))
    period = 1 / low + (1 / high - 1 / low) * (code - codes[i]) / (codes[i + 1] - codes[i])
    return 1 / period


def segment(points, x):
    """Index of the segment that holds x; the end segments carry on beyond the measured points."""
    return int(np.clip(np.searchsorted(points, x, side="right") - 1, 0, len(points) - 2))


def check(parameter_set, where=""):
    """Raise ParamsError on the first value outside its range, a wrong count or an axis that does not increase."""
    if not isinstance(parameter_set.corner, str) or not CORNER.fullmatch(parameter_set.corner):
        raise ParamsError(f"{where}item corner: {parameter_set.corner!r} is not a single word")
    for name, low, high in SCALARS:
        check_values(name, np.array([getattr(parameter_set, name)]), low, high, where)
    for name, kind, least, low, high, increasing in LISTS:
        value = getattr(parameter_set, name)
        if kind == "table":
            rows, columns = (getattr(parameter_set, axis).size for axis in TABLE_AXES[name])
            if value.shape != (rows, columns):
                raise ParamsError(f"{where}item {name}: {value.size} values, expected {rows}*{columns}")
        elif value.ndim != 1 or value.size < least:
            raise ParamsError(f"{where}item {name}: {value.size} values, needs at least {least}")
        check_list(name, value, low, high, increasing, where, vars(parameter_set))


def check_values(name, values, low, high, where):
    open_low, open_high = OPEN_BOUNDS.get(name, (False, False))
    for i, value in enumerate(values):
        if not math.isfinite(value):
            raise ParamsError(f"{where}item {name}: value {i + 1} is not finite")
        below = value <= low if open_low else value < low
        above = value >= high if open_high else value > high
        if below or above:
            bounds = f"{'(' if open_low else '['}{low:g}, {high:g}{')' if open_high else ']'}"
            raise ParamsError(f"{where}item {name}: value {i + 1} ({value:g}) lies outside {bounds}")


def number(value, kind):
    return str(int(value)) if kind == "code" else repr(float(value))


def format_text(parameter_set):
    check(parameter_set)
    lines = [f"{MAGIC} {VERSION}", f"corner {parameter_set.corner}"]
    lines += [f"{name} {number(getattr(parameter_set, name), 'real')}" for name, _, _ in SCALARS]
    for name, kind, *_ in LISTS:
        values = getattr(parameter_set, name).ravel()
        lines.append(" ".join([name, str(values.size)] + [number(value, kind) for value in values]))
    lines.append("end")
    return "\n".join(lines) + "\n"


def write(path, parameter_set):
    Path(path).write_text(format_text(parameter_set))


def parse_real(text, item, where):
    if not REAL.fullmatch(text):
        raise ParamsError(f"{where}item {item}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ParamsError(f"{where}item {item}: {text!r} is not finite")
    return value


def parse_text(text, source="parameter file"):
    lines = [(number + 1, line.split()) for number, line in enumerate(text.splitlines())]
    lines = [(number, words) for number, words in lines if words and not words[0].startswith("#")]
    cursor = iter(lines)
    fields = {}

    def take(item, count=None):
        try:
            number, words = next(cursor)
        except StopIteration:
            raise ParamsError(f"{source}: item {item} is missing at the end of the file") from None
        where = f"{source} line {number}, "
        if words[0] != item:
            raise ParamsError(f"{where}item {item}: expected here, found {words[0]!r}")
        if count is not None and len(words) != count + 1:
            raise ParamsError(f"{where}item {item}: needs {count} value(s), has {len(words) - 1}")
        return where, words[1:]

    where, words = take(MAGIC, 1)
    if words[0] != VERSION:
        raise ParamsError(f"{where}item {MAGIC}: version {words[0]!r}, expected {VERSION}")
    where, words = take("corner", 1)
    if not CORNER.fullmatch(words[0]):
        raise ParamsError(f"{where}item corner: {words[0]!r} is not a single word")
    fields["corner"] = words[0]

    for name, low, high in SCALARS:
        where, words = take(name, 1)
        fields[name] = parse_real(words[0], name, where)
        check_values(name, [fields[name]], low, high, where)

    for name, kind, least, low, high, increasing in LISTS:
        where, words = take(name)
        if not words or not INTEGER.fullmatch(words[0]):
            raise ParamsError(f"{where}item {name}: has no count")
        count = int(words[0])
        if len(words) - 1 != count:
            raise ParamsError(f"{where}item {name}: count {count} but {len(words) - 1} value(s) follow")
        if kind == "code":
            bad = [word for word in words[1:] if not INTEGER.fullmatch(word)]
            if bad:
                raise ParamsError(f"{where}item {name}: {bad[0]!r} is not a whole number")
            values = np.array([int(word) for word in words[1:]], dtype=int)
        else:
            values = np.array([parse_real(word, name, where) for word in words[1:]])
        if kind == "table":
            rows, columns = (fields[axis].size for axis in TABLE_AXES[name])
            if count != rows * columns:
                raise ParamsError(f"{where}item {name}: count {count}, expected {rows}*{columns}")
            values = values.reshape(rows, columns)
        elif count < least:
            raise ParamsError(f"{where}item {name}: count {count}, needs at least {least}")
        fields[name] = values
        check_list(name, values, low, high, increasing, where, fields)

    where, _ = take("end", 0)
    extra = next(cursor, None)
    if extra is not None:
        raise ParamsError(f"{source} line {extra[0]}, item {extra[1][0]}: extra item after end")
    return ParameterSet(**fields)


def check_list(name, values, low, high, increasing, where, fields):
    check_values(name, values.ravel(), low, high, where)
    if increasing:
        bad = np.nonzero(np.diff(values) <= 0)[0]
        if bad.size:
            raise ParamsError(f"{where}item {name}: value {bad[0] + 2} ({values[bad[0] + 1]:g}) is not above the "
                              f"one before")
    if name in SAME_LENGTH and values.size != fields[SAME_LENGTH[name]].size:
        raise ParamsError(f"{where}item {name}: {values.size} values, expected one for each of {SAME_LENGTH[name]}")


def read(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParamsError(f"cannot read parameter file {path}: {error}") from error
    return parse_text(text, str(path))
