"""Terms of the loop-gain budget at one operating point, each as its share of the loop gain against the design."""

import math
import re
from pathlib import Path

from lovsa import kpdtable, loopgain, modelrun

ROOT = Path(__file__).resolve().parents[2]
TABLE_PATH = ROOT / "rtl" / "lovsa_kpd_table.sv"
REFERENCE_HZ = 250e6

# design nominal: 13 uS at pump code 128 (65 kOhm degeneration), a 10 kOhm filter resistor and a 45% pulse
GM_UNIT_A_PER_V = 13e-6 / 128
R_NOMINAL_OHM = 10e3
PULSE_SHARE_NOMINAL = 0.45
# force DAC from 0.10 V at code 0 to 0.55 V at code 511
DAC_STEP_V = 0.45 / 511
SPEED_BAND = 32
SPEED_FCODE = 256
NAMES = ("kvco_count", "dac", "secant_local", "trim_step", "relock_rescale", "kpd", "gm_r", "pulse_share")
TOTALS = ("product", "sum")


class GainTermError(ValueError):
    pass


def check_table(table):
    edges, entries = table
    if len(edges) != kpdtable.BINS - 1 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise GainTermError(f"the table needs {kpdtable.BINS - 1} rising bin edges, not {list(edges)}")
    if len(entries) != kpdtable.BINS:
        raise GainTermError(f"the table has {len(entries)} speed bins, not {kpdtable.BINS}")
    for k, row in enumerate(entries):
        if len(row) != len(kpdtable.N_RANGE):
            raise GainTermError(f"bin {k} of the table has {len(row)} entries, not one for each N of 24 to 32")
        for n, scale in zip(kpdtable.N_RANGE, row):
            if scale != int(scale) or not 1 <= scale <= kpdtable.SCALE_MAX:
                raise GainTermError(f"the table's scale at bin {k} and N = {n} is {scale}, not a code of 1 to 255")


def read_table(path=TABLE_PATH, missing_ok=False):
    """Edges, entries and reference K_PD of the logic's table; None for a missing file only where missing_ok."""
    path = Path(path)
    if not path.exists():
        if missing_ok:
            return None
        raise GainTermError(f"detector-gain table {path} is missing")
    text = path.read_text()
    first = text.splitlines()[0] if text else ""
    match = re.search(r"reference (\S+) V/rad", first)
    if not match:
        raise GainTermError(f"the first line of {path} names no reference K_PD")
    try:
        reference = float(match[1])
        edges, entries = kpdtable.read(text)
    except (ValueError, kpdtable.TableError) as error:
        raise GainTermError(f"{path}: {error}") from error
    if not (math.isfinite(reference) and reference > 0):
        raise GainTermError(f"{path}: the reference K_PD {reference} is not a positive number")
    check_table((edges, entries))
    return edges, entries, reference


def kpd_at(parameter_set, frequency):
    """K_PD (V/rad) at the lock crossing of the held voltage at one ring frequency."""
    try:
        _, slope = loopgain.lock_point(parameter_set, frequency)
    except loopgain.LoopError as error:
        raise GainTermError(str(error)) from error
    return slope / (2 * math.pi)


def code_ok(value, name):
    if value != int(value) or not 1 <= value <= 255:
        raise GainTermError(f"{name} {value} is not a pump code of 1 to 255")
    return int(value)


def terms(parameter_set, band, vtune, code, n, table=None, reference_kpd=None, product=13300, fcode_low=85,
          fcode_high=426, cold_code=None, gm_unit=GM_UNIT_A_PER_V, r_nominal=R_NOMINAL_OHM):
    """Loop-gain terms at one state as ratios whose product is the loop gain over the design's nominal.

    The trim's code is split into the count quantisation (kvco_count: cold code over the code exact counts
    give), the DAC's spacing (dac: nominal over actual, since a wide spacing reads as a high K_VCO and lowers
    the code), the local slope over the true secant, and the rounding of the formula and of the table's scale
    (trim_step). cold_code is the code a cold start at this N reaches, and code itself for a cold start.
    "sum" is one plus the sum of the deviations."""
    if n not in kpdtable.N_RANGE:
        raise GainTermError(f"N = {n} lies outside 24 to 32")
    code = code_ok(code, "code")
    cold_code = code if cold_code is None else code_ok(cold_code, "cold code")
    if reference_kpd is None or not (math.isfinite(reference_kpd) and reference_kpd > 0):
        raise GainTermError(f"the reference K_PD must be a positive number, not {reference_kpd}")
    if not (gm_unit > 0 and r_nominal > 0):
        raise GainTermError("the nominal unit g_m and R must be positive")
    if not 0 <= fcode_low < fcode_high <= 511:
        raise GainTermError(f"force codes {fcode_low} and {fcode_high} do not rise inside 0 to 511")

    # secant of the trim points
    low_v, high_v = parameter_set.dac_voltage(fcode_low), parameter_set.dac_voltage(fcode_high)
    spacing = high_v - low_v
    nominal_spacing = (fcode_high - fcode_low) * DAC_STEP_V
    rise = parameter_set.ring_frequency(band, high_v) - parameter_set.ring_frequency(band, low_v)
    if not (spacing > 0 and rise > 0):
        raise GainTermError(f"band {band}: K_VCO between force codes {fcode_low} and {fcode_high} is "
                            f"{rise / 1e9:.4f} GHz over {spacing:.4f} V, not positive")
    secant = rise / spacing

    # trim code from exact counts, then the table's scale
    exact = product * (fcode_high - fcode_low) * REFERENCE_HZ / (256.0 * 256.0 * rise)
    trim = modelrun.trim_code(parameter_set, band, REFERENCE_HZ, fcode_low, fcode_high, product)
    if table is None:
        scale = kpdtable.UNITY
    else:
        check_table(table)
        speed = kpdtable.speed_count(parameter_set.ring_frequency(SPEED_BAND,
                                                                  parameter_set.dac_voltage(SPEED_FCODE)))
        scale = kpdtable.lookup(*table, speed, n)
    target = exact * scale / kpdtable.UNITY
    counted = kpdtable.pump_code(trim, scale)
    if counted < 1:
        raise GainTermError(f"exact counts give pump code {counted}")

    try:
        loop, _, _, _ = loopgain.loop_parameters(parameter_set, band, vtune, code, n)
    except loopgain.LoopError as error:
        raise GainTermError(str(error)) from error

    ratios = {
        "kvco_count": cold_code / counted,
        "dac": nominal_spacing / spacing,
        "secant_local": loop.kvco_hz_per_v / secant,
        "trim_step": counted / target,
        "relock_rescale": code / cold_code,
        "kpd": loop.kpd_v_per_rad * scale / kpdtable.UNITY / reference_kpd,
        "gm_r": loop.gm_a_per_v * loop.r_filter_ohm / (code * gm_unit * r_nominal),
        "pulse_share": loop.pulse_share / PULSE_SHARE_NOMINAL,
    }
    ratios = {name: float(value) for name, value in ratios.items()}
    ratios["product"] = math.prod(ratios[name] for name in NAMES)
    ratios["sum"] = 1 + sum(ratios[name] - 1 for name in NAMES)
    return ratios


def nominal_gain(reference_kpd, product=13300, gm_unit=GM_UNIT_A_PER_V, r_nominal=R_NOMINAL_OHM):
    """K_PD * g_m * (tau/T) * R * 2 pi K_VCO (rad/s) that every term at one gives."""
    code_times_kvco = product * REFERENCE_HZ / (256.0 * 256.0 * DAC_STEP_V)
    return reference_kpd * gm_unit * PULSE_SHARE_NOMINAL * r_nominal * 2 * math.pi * code_times_kvco


def percent(ratio):
    return (ratio - 1) * 100


def worst(deviations):
    """The signed deviation of largest magnitude."""
    if not deviations:
        raise GainTermError("no deviations to take the worst of")
    return max(deviations, key=abs)


def show(parameter_set, states, table_path=TABLE_PATH, print_line=print):
    """Prints each term of every channel's state and the worst of each term. states maps N to a settled state
    (band, trim, vtune) and may carry the cold code of the same N for a relocked state."""
    try:
        table = read_table(table_path, missing_ok=True)
    except GainTermError as error:
        print_line(f"note: no loop-gain terms, because the detector-gain table is unreadable ({error})")
        return {}
    if table is None:
        try:
            reference = kpd_at(parameter_set, 32 * REFERENCE_HZ)
        except GainTermError as error:
            print_line(f"note: no loop-gain terms, because the corner has no K_PD at 8 GHz ({error})")
            return {}
        print_line(f"note: no detector-gain table in the logic, so term_kpd is K_PD against this corner's own "
                   f"{reference:.4f} V/rad at 8 GHz")
        scales = None
    else:
        *scales, reference = table
        print_line(f"note: term_kpd is K_PD times the logic table's scale against its reference {reference:g} V/rad")

    columns = {name: [] for name in NAMES + TOTALS}
    for n, state in sorted(states.items()):
        try:
            ratios = terms(parameter_set, state["band"], state["vtune"], state["trim"], n, table=scales,
                           reference_kpd=reference, cold_code=state.get("cold_trim"))
        except GainTermError as error:
            print_line(f"note: no loop-gain terms at N = {n} ({error})")
            continue
        for name, ratio in ratios.items():
            print_line(f"term_{name}_n{n} = {percent(ratio):.3f}")
            columns[name].append(percent(ratio))
    worsts = {name: worst(values) for name, values in columns.items() if values}
    for name, value in worsts.items():
        print_line(f"term_{name}_worst = {value:.3f}")
    return worsts
