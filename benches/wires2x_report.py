"""Every row of the specification with single and with doubled wire loads, side by side."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "benches/wires2x_report.py"
HEADER = ["row", "where", "value", "unit", "netlist"]
LOADS = ("1x", "2x")
KEY_PREFIX = "wires2x-"


class ReportError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    corners: tuple
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def has_limit(self):
        return self.minimum is not None or self.maximum is not None

    def margin(self, value):
        bars = [value - self.minimum] if self.minimum is not None else []
        if self.maximum is not None:
            bars.append(self.maximum - value)
        return min(bars, default=0.0)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{number(self.minimum)} to {number(self.maximum)}{unit}"
        elif self.minimum is not None:
            text = f"at least {number(self.minimum)}{unit}"
        elif self.maximum is not None:
            text = f"at most {number(self.maximum)}{unit}"
        else:
            text = "none"
        return text + ", stretch" * self.stretch


@dataclass(frozen=True)
class Line:
    row: Row
    corner: str
    normal: float
    doubled: float

    @property
    def change(self):
        if self.normal is None or self.doubled is None:
            return None
        return self.doubled - self.normal

    @property
    def change_pct(self):
        if self.change is None or self.normal == 0:
            return None
        return 100 * self.change / abs(self.normal)

    @property
    def lost(self):
        return status(self.row, self.normal) == "met" and status(self.row, self.doubled) in ("missed", "not measured")


def number(value):
    return f"{value:.4g}"


def limit(entry, key):
    value = entry.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"row {entry.get('name')!r}: {key} is not a finite number")
    return float(value)


# configuration

def expand(text, variables):
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", lambda match: str(variables.get(match[1] or match[2], match[0])), text)


def merge(into, other, source):
    for key, value in other.items():
        if key not in into:
            into[key] = value
        elif isinstance(value, dict) and isinstance(into[key], dict):
            merge(into[key], value, source)
        elif isinstance(value, list) and isinstance(into[key], list):
            into[key] = into[key] + value
        elif value != into[key]:
            raise ReportError(f"{source}: {key} is set again, to another value")
    return into


def load_toml(path, root, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise ReportError(f"{path} includes itself")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.pop("include", [])
    variables = config.get("vars", {})
    whole = {}
    for other in [included] if isinstance(included, str) else included:
        merge(whole, load_toml(root / expand(other, variables), root, (*seen, path.resolve())), other)
    return merge(whole, config, path)


def read_configuration(path, root=ROOT):
    config = load_toml(path, Path(root))
    corners = [str(entry.get("name", "")) for entry in config.get("corner", [])]
    if not corners or "" in corners or len(set(corners)) != len(corners):
        raise ReportError(f"{path}: the corners need names of their own")
    rows = []
    for entry in config.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name or name in [row.name for row in rows]:
            raise ReportError(f"{path}: a [[spec]] row needs a name of its own")
        chosen = entry.get("corners", corners)
        if not chosen or any(corner not in corners for corner in chosen):
            raise ReportError(f"{path}: row {name} names a corner that is not configured")
        row = Row(name, str(entry.get("unit", "")), tuple(corner for corner in corners if corner in chosen),
                  limit(entry, "min"), limit(entry, "max"), bool(entry.get("stretch", False)))
        if not row.has_limit and not row.stretch:
            raise ReportError(f"{path}: row {name} has neither a limit nor stretch = true")
        rows.append(row)
    if not rows:
        raise ReportError(f"{path}: no [[spec]] row")
    return rows


# values

def read_values(path, rows):
    known = {row.name: row for row in rows}
    found = {}
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != HEADER:
        raise ReportError(f"{path}: the first line is not {','.join(HEADER)}")
    for index, fields in enumerate(table[1:], start=2):
        if len(fields) != len(HEADER):
            raise ReportError(f"{path}, line {index}: {len(fields)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = fields
        row = known.get(name)
        if row is None:
            raise ReportError(f"{path}, line {index}: the configuration has no row {name!r}")
        corner = where.split()[0] if where.split() else ""
        if corner not in row.corners:
            raise ReportError(f"{path}, line {index}: row {name} is not run at {where!r}")
        if unit != row.unit:
            raise ReportError(f"{path}, line {index}: unit {unit!r}, where the row gives {row.unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}, line {index}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}, line {index}: {text!r} is not finite")
        found.setdefault((name, corner), []).append(value)
    return found


def worst(row, values):
    """The value nearest to or furthest past the limit, and the greatest for a row with none."""
    if not values:
        return None
    if not row.has_limit:
        return max(values)
    return min(values, key=lambda value: (row.margin(value), value))


def status(row, value):
    if value is None:
        return "not measured"
    if not row.has_limit:
        return "measured"
    return "met" if row.margin(value) >= 0 else "missed"


def compare(rows, normal, doubled):
    return [Line(row, corner, worst(row, normal.get((row.name, corner))), worst(row, doubled.get((row.name, corner))))
            for row in rows
            for corner in row.corners]


# outputs

def figure_text(line, value):
    if value is None:
        return "not measured"
    return f"{number(value)} {line.row.unit}".strip()


def lost_rows(lines):
    found = {}
    for line in lines:
        if line.lost:
            found.setdefault(line.row.name, []).append(line)
    return found


def pending_lines(lines):
    """A pending row for every binding row that holds with single loads and not with doubled loads."""
    result = []
    for name, lost in lost_rows(lines).items():
        row = lost[0].row
        if row.stretch:
            continue
        where = ", ".join(f"{figure_text(line, line.doubled)} at {line.corner}" for line in lost)
        text = f"with doubled wire loads {where} ({row.limit_text()}), met with single loads"
        result.append(f"{KEY_PREFIX + name:<28} {text}")
    return result


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return lines


def plain(text):
    """A cell of punctuation alone, such as %, is escaped so that it does not read as a transition."""
    return "\\" + text if re.fullmatch(r"[^\w\s]+", text) else text


def literal(text):
    if "``" in text or "\n" in text:
        raise ReportError(f"{text!r} cannot be set as a literal")
    return f"``{text}``"


def render(lines, runs, command, causes=None):
    """runs holds (load, command, values file) for 1x and 2x, and causes maps a lost row to its cause."""
    text = [f".. generated by {SCRIPT}, run as {command}", "", "Doubled wire loads", "==================", ""]
    text += ["Every row of the specification was run once with the wire loads of the corners (1x) and once",
             "with every wire load of the analog blocks doubled (2x).", ""]
    commands = [[load, literal(made), literal(values)] for load, made, values in runs]
    text += list_table(["Column", "Command", "Values"], commands, [10, 60, 30])
    text += ["", "Where a bench prints several values of a figure at one corner, the table gives the one nearest",
             "to or furthest past the limit, and the greatest for a row without a limit. The change is the 2x",
             "figure less the 1x figure, and its percentage is taken of the 1x figure's magnitude. A stretch row",
             "gates nothing. A row that is not measured has no figure in that run's values file, as happens when its",
             "bench fails or prints no figure at one of the row's corners. The run's own log gives the reason.",
             "", "Rows", "----", ""]
    body = []
    for line in lines:
        change = "" if line.change is None else f"{line.change:+.4g}"
        share = "" if line.change_pct is None else f"{line.change_pct:+.1f}"
        normal = "" if line.normal is None else number(line.normal)
        doubled = "" if line.doubled is None else number(line.doubled)
        body.append([literal(line.row.name), line.corner, plain(line.row.unit), normal, doubled, change, share,
                     line.row.limit_text(), status(line.row, line.normal), status(line.row, line.doubled)])
    text += list_table(["Row", "Corner", "Unit", "1x", "2x", "Change", "Change (%)", "Limit", "At 1x", "At 2x"], body,
                       [14, 6, 8, 8, 8, 8, 8, 16, 12, 12])
    text += ["", "Rows lost at doubled load", "-------------------------", ""]
    lost = lost_rows(lines)
    if not lost:
        text.append("No row that holds with single wire loads misses or goes unmeasured with doubled loads.")
    else:
        text += ["These rows hold with single wire loads and miss or go unmeasured with doubled loads.", ""]
        for name, found in lost.items():
            where = ", ".join(f"{figure_text(line, line.doubled)} at {line.corner} (1x {figure_text(line, line.normal)})"
                              for line in found)
            text.append(f"- {literal(name)}, {found[0].row.limit_text()}, {where}")
    causes = causes or {}
    unknown = sorted(set(causes) - set(lost))
    if unknown:
        raise ReportError(f"a cause is given for rows that are not lost: {', '.join(unknown)}")
    if causes:
        text += ["", "Causes", "------", ""]
        text += [f"- {literal(name)}: {causes[name]}" for name in lost if name in causes]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Rows of the specification with single and with doubled wire loads.")
    parser.add_argument("--config", required=True, help="the sign-off configuration, for example signoff/lovsa.toml")
    parser.add_argument("--normal", required=True, help="values.csv of the run with single wire loads")
    parser.add_argument("--normal-command", required=True, help="the command that made it")
    parser.add_argument("--doubled", required=True, help="values.csv of the run with doubled wire loads")
    parser.add_argument("--doubled-command", required=True, help="the command that made it")
    parser.add_argument("--out", required=True, help="the document to write, for example doc/wires2x.rst")
    parser.add_argument("--cause", action="append", default=[], metavar="ROW=TEXT",
                        help="the cause of a row lost at doubled load, written under the list of those rows")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", SCRIPT, *(sys.argv[1:] if argv is None else argv)])
    try:
        rows = read_configuration(args.config)
        lines = compare(rows, read_values(args.normal, rows), read_values(args.doubled, rows))
        runs = [(LOADS[0], args.normal_command, args.normal), (LOADS[1], args.doubled_command, args.doubled)]
        causes = {}
        for entry in args.cause:
            name, separator, cause = entry.partition("=")
            if not separator or not name.strip() or not cause.strip():
                raise ReportError(f"--cause {entry!r} is not ROW=TEXT")
            causes[name.strip()] = cause.strip()
        Path(args.out).write_text(render(lines, runs, command, causes))
    except (OSError, ValueError) as error:
        print(f"wires2x_report: {error}", file=sys.stderr)
        return 1
    for text in pending_lines(lines):
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
