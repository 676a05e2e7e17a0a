#!/usr/bin/env python3
"""Block testbench figures at tt, ss, ff and the crossings, judged and written as a reStructuredText table."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_passives_low", "ff_passives_high")
COLUMNS = CORNERS + CROSSINGS
TYPICAL = "tt"
PLAN = "LOVSA architecture"
REVIEW = "LOVSA plan review"
LIMITS = "LOVSA specification limits"

# criteria
# A bound is ("between", low, high), ("at most", high), ("at least", low), ("magnitude at most", high) or
# ("near tt", share). A limit given as (block, figure) is that figure in the same column. None is shown only.
CRITERIA = (
    ("refbuf", "pulse_share", "Pulse share of the period", "", ("between", 0.441, 0.459),
     f"{PLAN}, Blocks (refbuf, 0.45 of the period) and Budgets (pulse share ±2%)"),
    ("sspd", "kpd", "K_PD at 8 GHz, lock crossing", "V/rad", ("near tt", 0.04),
     f"{PLAN}, Blocks (sspd, K_PD within ±4% of its typical value)"),
    ("sspd", "kpd_7g", "K_PD at 7 GHz, lock crossing", "V/rad", ("near tt", 0.04),
     f"{PLAN}, Blocks (sspd, K_PD within ±4% of its typical value)"),
    ("sspd", "kpd_6g", "K_PD at 6 GHz, lock crossing", "V/rad", ("near tt", 0.04),
     f"{PLAN}, Blocks (sspd, K_PD within ±4% of its typical value)"),
    ("sspd", "speed", "Ring at band 32 and 0.325 V, the speed index", "GHz", None, ""),
    ("sspd", "switch_gain", "Held slope against n1's own slope at 8 GHz", "", None, ""),
    ("sspd", "spur", "Reference spur from the switch edges' phase steps, estimate", "dBc", None, ""),
    ("pump", "gm_rscale", "g_m at code 128 times rscale", "µS", ("near tt", 0.01),
     f"{PLAN}, Budgets (g_m·R within 1% over corners)"),
    ("pump", "linearity", "Secant g_m over ±150 mV against g_m over ±50 mV", "", ("at least", 0.9),
     f"{PLAN}, Blocks (pump, linear range ±150 mV, read here as a secant within 10%)"),
    ("lpf", "ron", "C1 force switch, worst of 0.10, 0.35 and 0.55 V", "Ω", ("at most", 620),
     f"{PLAN}, Budgets (force path at most 620 Ω, switches included)"),
    ("lpf", "leak", "C1 leakage with force low", "nA", ("at most", 3000),
     f"{REVIEW}, Checked and found sound (3 µA of leakage reaches −32 dBc)"),
    ("ring", "f_low", "Code 0 at 0.15 V", "GHz", ("at most", 6.0),
     f"{LIMITS}, row band_low"),
    ("ring", "f_high", "Code 63 at 0.50 V", "GHz", ("at least", 8.0),
     f"{LIMITS}, row band_high"),
    ("ring", "kpush", "K_push at code 36 and 0.325 V", "MHz/mV", ("magnitude at most", 2.0),
     f"{PLAN}, Blocks (ring, K_push at most 2 MHz/mV)"),
    ("ring", "linearity", "Fine path against its trim secant, worst of the bands nearest 6, 7 and 8 GHz", "%",
     ("at most", 4.0), f"{PLAN}, Frequency plan and tuning (local slope within about ±4% of the secant)"),
    ("ring", "f7", "Code 40 at 0.325 V", "GHz", None, ""),
    ("prescaler", "lowest", "Lowest input divided by 16", "GHz", ("at most", ("ring", "f_low")),
     f"{PLAN}, Blocks (prescaler, divides over the ring's whole range)"),
    ("prescaler", "highest", "Highest input divided by 16", "GHz", ("at least", ("ring", "f_high")),
     f"{PLAN}, Blocks (prescaler, divides over the ring's whole range)"),
    ("prescaler", "decode_error", "Count decoded with the copies, largest error over the inputs divided",
     "ring cycles", ("at most", 1),
     f"{REVIEW}, R21 (stage bits that change together, read here as one ring cycle at an edge)"),
    ("prescaler", "raw_error", "Count from the stage bits alone, largest error over the inputs divided",
     "ring cycles", None, ""),
    ("bias", "vstab", "vstab", "V", ("near tt", 0.01),
     f"{PLAN}, Blocks (bias, vstab follows neither the supply nor the temperature, read here as within 1% of tt)"),
    ("bias", "power_up", "Every output within 1% of its settled value, from the end of the supply ramp", "µs",
     ("at most", 0.5), f"{PLAN}, Calibration and lock (the bias settles within 0.5 µs of the supply)"),
    ("bias", "start", "ibias at 90% of its settled value", "µs", None, ""),
    ("bias", "vring", "vring", "V", None, ""),
    ("bias", "push", "vring change for 10 mV of supply", "mV", None, ""),
    ("bias", "ibias", "ibias", "µA", None, ""),
    ("bias", "vref", "vref", "V", None, ""),
    ("bias", "dac_low", "Force DAC at code 0", "V", None, ""),
    ("bias", "dac_high", "Force DAC at code 511", "V", None, ""),
    ("bias", "dac_error", "Force DAC, largest error from 0.10 + code·0.45/511 V", "mV", ("at most", 0.88),
     f"{PLAN}, Blocks (bias, 9-bit DAC over 0.10 to 0.55 V, held here to one LSB)"),
    ("bias", "dac_share", "Force DAC, largest error in % of 0.10 + code·0.45/511 V", "%", ("at most", 1.0),
     f"{PLAN}, Blocks (bias, every code within 1% over the corners)"),
    ("bias", "settle", "Force from code 57 to 454, within 1 mV", "ns", ("at most", 64),
     f"{PLAN}, Budgets (force settles to 1 mV within 16 cycles)"),
    ("outbuf", "duty_8g", "Duty at 8 GHz", "%", ("between", 45, 55),
     f"{LIMITS}, row out_duty"),
    ("outbuf", "duty_other", "Duty at 4.5 and 13 GHz, furthest from 50%", "%", None, ""),
)

BLOCKS = tuple(dict.fromkeys(row[0] for row in CRITERIA))
PAIR = re.compile(r"([A-Za-z_][\w.]*)\s*=\s*([^\s=]*)")
FAILED_MEASURE = re.compile(r"^\s*(?:Error: measure\s+(\w+)\b|meas\w*\s+\w+\s+(\w+)\b.*failed!)")


class ReportError(RuntimeError):
    pass


class Unread(Exception):
    pass


class Log:
    """Every `name = value` of a run log, with the measures that had succeeded and those that had failed
    before each line was printed. ngspice keeps a failed measure's old value, so a figure printed after any
    failure of a measure that it needs is not trusted, even if the measure later succeeded in a loop."""

    def __init__(self, text):
        self.lines = {}
        measured, failed = set(), set()
        for line in text.splitlines():
            failure = FAILED_MEASURE.match(line)
            if failure:
                failed.add(failure.group(1) or failure.group(2))
                continue
            pairs = PAIR.findall(line)
            for name, value in pairs:
                self.lines.setdefault(name, []).append((value, frozenset(measured), frozenset(failed)))
            measured.update(name for name, value in pairs if number(value) is not None)
        self.failed = failed

    def value(self, name, needs=(), first=False):
        """The last value printed under name (or the first), a finite number printed after every measure in
        needs had succeeded and before any of them failed."""
        if name not in self.lines:
            failures = f", in which {', '.join(sorted(self.failed))} failed" if self.failed else ""
            raise Unread(f"{name} is not in the log{failures}")
        text, measured, failed = self.lines[name][0 if first else -1]
        result = number(text)
        if result is None:
            raise Unread(f"{name} reads '{text}'")
        for need in needs:
            if need in failed:
                raise Unread(f"{name} was printed after a failed measure of {need}")
            if need not in measured:
                raise Unread(f"{name} was printed before any measure of {need}")
        return result


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# figures read from each log
# The bias bench prints ibias_ua first as measured, in A, and then rescaled to µA in a print that is lost
# whenever the start-up measure on its line fails, so the measured value is read and scaled here.

def worst_from_middle(values, middle):
    return max(values, key=lambda value: abs(value - middle))


def prescaler_edge(log, name):
    value = log.value(name)
    if value <= 0:
        raise Unread("no input frequency was divided by 16")
    return value / 1e9


def prescaler_error(log, name):
    value = log.value(name)
    if value < 0 or value != int(value):
        raise Unread(f"{name} reads {value:g}, not a count of ring cycles")
    return value


def duty(log, case):
    return log.value(f"duty_{case}", ("tr1", "tf1", "tr2"))


READERS = {
    ("refbuf", "pulse_share"): lambda log, run: log.value("pulse_share", ("t_pulse_rise", "t_pulse_fall")),
    ("sspd", "kpd"): lambda log, run: log.value("kpd_8g_v_per_rad", ("vheld", "vref_walk")),
    ("sspd", "kpd_7g"): lambda log, run: log.value("kpd_7g_v_per_rad", ("vheld", "vref_walk")),
    ("sspd", "kpd_6g"): lambda log, run: log.value("kpd_6g_v_per_rad", ("vheld", "vref_walk")),
    ("sspd", "speed"): lambda log, run: log.value("speed_index_ghz", ("t_a", "t_b")),
    ("sspd", "switch_gain"): lambda log, run: log.value("switch_gain_8g", ("vheld", "v_early", "v_late")),
    ("sspd", "spur"): lambda log, run: log.value("spur_dbc", ("e_h0", "e_h4", "e_h7", "e_t0", "e_t4", "e_t7")),
    ("pump", "gm_rscale"): lambda log, run: log.value("gm_linear", ("i_p50", "i_m50")) * 1e6 * run.param("rscale"),
    ("pump", "linearity"): lambda log, run: log.value("linearity_150", ("i_p150", "i_m150", "i_p50", "i_m50")),
    ("lpf", "ron"): lambda log, run: max(log.value(f"ron_c1_{level}_ohm") for level in ("010", "035", "055")),
    ("lpf", "leak"): lambda log, run: log.value("leak_c1_na"),
    ("ring", "f_low"): lambda log, run: log.value("freq_c0_v150", ("period",)),
    ("ring", "f_high"): lambda log, run: log.value("freq_c63_v500", ("period",)),
    ("ring", "kpush"): lambda log, run: log.value("kpush_mhz_per_mv", ("period",)),
    ("ring", "linearity"): lambda log, run: max(log.value(f"linearity_pct_{g}g", ("period",)) for g in (6, 7, 8)),
    ("ring", "f7"): lambda log, run: log.value("f7_ghz", ("period",)),
    ("prescaler", "lowest"): lambda log, run: prescaler_edge(log, "lowest_pass"),
    ("prescaler", "highest"): lambda log, run: prescaler_edge(log, "highest_pass"),
    ("prescaler", "decode_error"): lambda log, run: prescaler_error(log, "decode_error_max"),
    ("prescaler", "raw_error"): lambda log, run: prescaler_error(log, "raw_error_max"),
    ("bias", "vstab"): lambda log, run: log.value("vstab_v", first=True),
    ("bias", "power_up"): lambda log, run: log.value("settle_us", ("vstab_v", "vring_v", "ibias_final", "vforce_final")),
    ("bias", "start"): lambda log, run: log.value("start_us", ("t_ibias_90",)),
    ("bias", "vring"): lambda log, run: log.value("vring_v", first=True),
    ("bias", "push"): lambda log, run: log.value("vring_push_mv_per_10mv", ("vring_up", "vring_down")),
    ("bias", "ibias"): lambda log, run: log.value("ibias_ua", first=True) * 1e6,
    ("bias", "vref"): lambda log, run: log.value("vref"),
    ("bias", "dac_low"): lambda log, run: log.value("vforce_min", ("vcode",)),
    ("bias", "dac_high"): lambda log, run: log.value("vforce_max", ("vcode",)),
    ("bias", "dac_error"): lambda log, run: log.value("error_max_mv", ("vcode",)),
    ("bias", "dac_share"): lambda log, run: log.value("error_max_pct", ("vcode",)),
    ("bias", "settle"): lambda log, run: log.value("settle_ns", ("t_settle", "vforce_454")),
    ("outbuf", "duty_8g"): lambda log, run: duty(log, "f8"),
    ("outbuf", "duty_other"): lambda log, run: worst_from_middle([duty(log, "f4"), duty(log, "f13")], 50.0),
}

FORMATS = {
    "pulse_share": "{:.4f}", "kpd": "{:.3f}", "kpd_7g": "{:.3f}", "kpd_6g": "{:.3f}", "speed": "{:.3f}",
    "switch_gain": "{:.3f}", "spur": "{:.1f}", "gm_rscale": "{:.2f}", "linearity": "{:.3f}", "ron": "{:.0f}",
    "leak": "{:.3g}", "f_low": "{:.2f}", "f_high": "{:.2f}", "kpush": "{:.2f}", "f7": "{:.2f}",
    "lowest": "{:.0f}", "highest": "{:.0f}", "decode_error": "{:.0f}", "raw_error": "{:.0f}", "start": "{:.3f}", "ibias": "{:.2f}", "vstab": "{:.4f}",
    "power_up": "{:.3f}", "vring": "{:.4f}", "push": "{:.2f}", "dac_share": "{:.2f}", "linearity": "{:.1f}",
    "vref": "{:.3f}", "dac_low": "{:.4f}", "dac_high": "{:.4f}", "dac_error": "{:.3f}", "settle": "{:.1f}",
    "duty_8g": "{:.1f}", "duty_other": "{:.1f}",
}


class Run:
    """One testbench run: its status, log, corner header and CPU."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.failure = None
        status = self.folder / "status"
        log = self.folder / "run.log"
        if not self.folder.is_dir():
            self.failure = "the run folder is missing"
        elif not status.is_file():
            self.failure = "the run left no status"
        elif status.read_text().strip() != "ok":
            self.failure = status.read_text().strip() or "empty status"
        elif not log.is_file():
            self.failure = "the run left no log"
        self.log = Log(log.read_text(errors="replace")) if self.failure is None else None
        self.cpu = self._cpu()

    def param(self, name):
        header = self.folder / "corner.sp"
        if not header.is_file():
            raise Unread("corner.sp is missing")
        found = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", header.read_text())
        if len(found) != 1 or number(found[0]) is None:
            raise Unread(f"corner.sp gives {name} as {found}")
        return number(found[0])

    def _cpu(self):
        try:
            parts = (self.folder / "cpu.txt").read_text().split()
        except OSError:
            return None
        seconds = [number(part) for part in parts]
        if len(seconds) != 2 or None in seconds:
            return None
        return sum(seconds)


def judge(kind, value, limits):
    """Pass or miss of a value against limits that are numbers, for near tt the tt value and the share."""
    if kind == "between":
        good = limits[0] <= value <= limits[1]
    elif kind == "at most":
        good = value <= limits[0]
    elif kind == "at least":
        good = value >= limits[0]
    elif kind == "magnitude at most":
        good = abs(value) <= limits[0]
    elif kind == "near tt":
        good = limits[0] != 0 and abs(value / limits[0] - 1) <= limits[1]
    else:
        raise ReportError(f"unknown bound {kind}")
    return "pass" if good else "miss"


def bound_text(bound, unit):
    if bound is None:
        return "shown only"
    kind, *limits = bound
    unit = f" {unit}" if unit and unit != "%" else unit

    def show(limit):
        if isinstance(limit, tuple):
            label = next(row[2] for row in CRITERIA if row[:2] == limit)
            return f"the {limit[0]}'s {label[0].lower()}{label[1:]}"
        return f"{limit:g}{unit}"

    if kind == "between":
        return f"{limits[0]:g} to {limits[1]:g}{unit}"
    if kind == "near tt":
        return f"within {limits[0] * 100:g}% of tt"
    return f"{kind} {show(limits[0])}"


class Report:
    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise ReportError(f"{self.folder} is not a folder of crossing runs")
        self.runs = {(column, block): Run(self.folder / column / block) for column in COLUMNS for block in BLOCKS}
        self.notes = []
        self.values = {}
        for column in COLUMNS:
            for block, figure, *_ in CRITERIA:
                run = self.runs[column, block]
                if run.failure is not None:
                    self.values[column, block, figure] = ("FAILED", None)
                    continue
                try:
                    self.values[column, block, figure] = ("read", READERS[block, figure](run.log, run))
                except Unread as reason:
                    self.values[column, block, figure] = ("unread", None)
                    self.notes.append(f"{block} at {column}, {figure}: {reason}.")
        for column in COLUMNS:
            for block in BLOCKS:
                failure = self.runs[column, block].failure
                if failure is not None:
                    self.notes.append(f"{block} at {column} FAILED: {failure}.")
        self.extra = sorted({path.parent.name for path in self.folder.glob("*/*/status")} - set(BLOCKS))
        for block in self.extra:
            self.notes.append(f"{block} ran but has no criteria here, so it counts as a miss in every column.")

    def limit(self, limit, column):
        if not isinstance(limit, tuple):
            return limit
        state, value = self.values[(column,) + limit]
        if state != "read":
            raise Unread(f"the {limit[0]}'s {limit[1]} is {state.lower()}, so the bound is unknown")
        return value

    def verdict(self, column, row):
        """pass, miss, typical, a run's state when nothing was read, or None for a figure shown only, with a
        note when the bound could not be had."""
        block, figure, _, _, bound, _ = row
        state, value = self.values[column, block, figure]
        if state != "read":
            return state, None
        if bound is None:
            return None, None
        kind, *limits = bound
        if kind == "near tt":
            if column == TYPICAL:
                return "typical", None
            limits = [(block, figure)] + limits
        try:
            limits = [self.limit(limit, column if kind != "near tt" else TYPICAL) for limit in limits]
        except Unread as reason:
            return "miss", f"{block} at {column}, {figure}: {reason}."
        return judge(kind, value, limits), None

    def cells(self):
        """Table cells by row and column, and the count of misses by column."""
        misses = {column: 0 for column in COLUMNS}
        rows = []
        for row in CRITERIA:
            block, figure = row[0], row[1]
            line = []
            for column in COLUMNS:
                state, value = self.values[column, block, figure]
                verdict, note = self.verdict(column, row)
                if note:
                    self.notes.append(note)
                if verdict in ("miss", "unread", "FAILED"):
                    misses[column] += 1
                if state != "read":
                    line.append(state)
                elif verdict in (None, "typical"):
                    line.append(FORMATS[figure].format(value))
                else:
                    line.append(f"{FORMATS[figure].format(value)}, {verdict}")
            rows.append(line)
        for column in COLUMNS:
            misses[column] += len(self.extra)
        return rows, misses

    def write(self, command, source):
        rows, misses = self.cells()
        lines = [f"Generated by ``benches/crossings_report.py`` from the logs of ``{command}`` ({source}).",
                 "", ".. list-table::", "   :header-rows: 1", "   :widths: 10 30 16" + " 9" * len(COLUMNS), "",
                 "   * - Block", "     - Figure", "     - Bound"]
        lines += [f"     - {column}" for column in COLUMNS]
        for row, cells in zip(CRITERIA, rows):
            block, figure, label, unit, bound, _ = row
            lines.append(f"   * - {block}")
            lines.append(f"     - {label}" + (f" ({unit})" if unit else ""))
            lines.append(f"     - {bound_text(bound, unit)}")
            lines += [f"     - {cell}" for cell in cells]
        lines += ["   * - all", "     - Misses, unread figures and failed runs", "     - none"]
        lines += [f"     - {misses[column]}" for column in COLUMNS]
        lines += ["   * - all", "     - CPU of the testbenches (min)", "     -"]
        lines += [f"     - {self.cpu_text(column)}" for column in COLUMNS]

        lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 10 30 60", "",
                  "   * - Block", "     - Figure", "     - Source of the bound"]
        for block, _, label, _, bound, source in CRITERIA:
            if bound is not None:
                lines += [f"   * - {block}", f"     - {label}", f"     - {source}"]

        total = [run.cpu for run in self.runs.values()]
        recorded = [cpu for cpu in total if cpu is not None]
        untimed = len(total) - len(recorded)
        lines += ["", f"The {len(total)} runs took {sum(recorded) / 60:.1f} CPU-minutes"
                  + (f", with {untimed} run{'s' if untimed > 1 else ''} not timed." if untimed else ".")]
        if self.notes:
            lines += ["", "Notes on unread figures and failed runs:", ""]
            lines += [f"- {note}" for note in dict.fromkeys(self.notes)]
        return "\n".join(lines) + "\n", sum(misses.values())

    def cpu_text(self, column):
        times = [self.runs[column, block].cpu for block in BLOCKS]
        if None in times:
            return f"{sum(t for t in times if t is not None) / 60:.1f}, {times.count(None)} not timed"
        return f"{sum(times) / 60:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder of CORNER/BLOCK runs")
    parser.add_argument("--command", default=None, help="the command that made the runs")
    parser.add_argument("--source", default="an unknown commit", help="the commit of the blocks run")
    parser.add_argument("--output", default=None, help="the table, FOLDER/crossings.rst unless given")
    args = parser.parse_args(argv)
    command = args.command or f"benches/crossings_report.py {args.folder}"
    try:
        text, misses = Report(args.folder).write(command, args.source)
    except ReportError as error:
        print(f"crossings report: {error}", file=sys.stderr)
        return 2
    output = Path(args.output) if args.output else Path(args.folder) / "crossings.rst"
    output.write_text(text)
    print(f"{output}: {misses} misses, unread figures and failed runs")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
