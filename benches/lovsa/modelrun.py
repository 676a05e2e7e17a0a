"""Cases of the real-number model: case files, runs of the model binary, and the figures taken from its logs."""

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
BINARY = ROOT / "build" / "model" / "lovsa_model"
T_REF = 4e-9
LOG_COLUMNS = ("time_ns phase_error_ps freq_hz vtune_v vc1_v band trim fcode force pump_en lock state "
               "trim_valid held_v").split()

# register map
CTRL, NDIV, BAND, TRIM, STATUS, COUNT = range(6)
ENABLE, RELOCK, MANUAL = 1, 2, 4
STATE_LOCKED = 6


class ModelError(RuntimeError):
    pass


@dataclass
class Case:
    """Timed commands of one model run, written as the runner's case file."""

    name: str
    lines: list = field(default_factory=list)

    def at(self, time_ns, command, *args):
        if self.lines and time_ns < self.lines[-1][0]:
            raise ModelError(f"case {self.name}: command at {time_ns} ns comes before {self.lines[-1][0]} ns")
        self.lines.append((float(time_ns), command, args))
        return self

    def write(self, address, value, time_ns):
        return self.at(time_ns, "write", address, value)

    def knob(self, name, value, time_ns=0.0):
        return self.at(time_ns, "set", name, value)

    def rail(self, path, krail_hz_per_v):
        """The rail's deviations from a sequence file, turned into ring frequency by K_rail from the start."""
        path = str(path)
        if not path or any(character.isspace() for character in path):
            raise ModelError(f"case {self.name}: rail sequence path {path!r} is empty or holds a space")
        if not (np.isfinite(krail_hz_per_v) and krail_hz_per_v > 0):
            raise ModelError(f"case {self.name}: K_rail of {krail_hz_per_v!r} Hz/V is not positive")
        if any(command == "rail_noise" for _, command, _ in self.lines):
            raise ModelError(f"case {self.name} already has a rail sequence")
        self.lines[:0] = [(0.0, "rail_noise", (path,)), (0.0, "set", ("krail_hz_per_v", f"{krail_hz_per_v:.6e}"))]
        return self

    def end_ns(self):
        if not self.lines or self.lines[-1][1] != "end":
            raise ModelError(f"case {self.name} has no end")
        return self.lines[-1][0]

    def text(self):
        if not self.lines or self.lines[-1][1] != "end":
            raise ModelError(f"case {self.name} has no end")
        return "".join(f"{time:.3f} {command} {' '.join(str(arg) for arg in args)}".rstrip() + "\n"
                       for time, command, args in self.lines)


@dataclass
class Run:
    name: str
    columns: dict
    events: list
    assertion_failures: int
    cpu_s: float

    def __getitem__(self, key):
        return self.columns[key]


def read_log(path):
    """Columns of a model log, every value a finite number and the header exactly the runner's."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read model log {path}: {error}") from error
    if not lines:
        raise ModelError(f"model log {path} is empty")
    header = [name.strip() for name in lines[0].split(",")]
    if header != list(LOG_COLUMNS):
        raise ModelError(f"model log {path} has columns {header}, not {list(LOG_COLUMNS)}")
    try:
        data = np.array([[float(value) for value in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ModelError(f"model log {path} has a line that is not numbers: {error}") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(LOG_COLUMNS):
        raise ModelError(f"model log {path} holds fewer than two whole rows")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"model log {path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"model log {path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(LOG_COLUMNS)}


FAILURES = re.compile(r"^assertion_failures\s*=\s*(\d+)\s*$", re.M)


def run(case, params, folder, binary=BINARY):
    """Runs one case and returns its log; a missing binary, a non-zero exit or a missing count fails."""
    folder = Path(folder).resolve()
    binary = Path(binary).resolve()
    params = Path(params).resolve()
    if not binary.is_file():
        raise ModelError(f"model binary {binary} is missing (make model builds it)")
    case_path = folder / f"{case.name}.case"
    log_path = folder / f"{case.name}.csv"
    events_path = folder / f"{case.name}.events"
    case_path.write_text(case.text())
    for stale in (log_path, events_path):
        if stale.exists():
            stale.unlink()
    command = [str(binary), f"+params={params}", f"+case={case_path}", f"+log={log_path}",
               f"+events={events_path}"]
    import resource
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{case.name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise ModelError(f"model case {case.name} failed (exit {result.returncode}): {' / '.join(tail)}")
    counts = FAILURES.findall(result.stdout)
    if len(counts) != 1:
        raise ModelError(f"model case {case.name} printed no assertion count")
    events = events_path.read_text().splitlines() if events_path.exists() else []
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(case.name, read_log(log_path), events, int(counts[0]), cpu)


# For 15 to 25 MHz of bandwidth the zero sits near 1 to 1.6 MHz, and between it and crossover the loop suppresses
# the ring's noise only to first order, so the random phase error wanders over 100 to 160 ns. A mean over 64 edges
# (256 ns) spans about two of those and is still a few percent of the 4 and 7 us rows.
AVERAGE_EDGES = 64
# the final level is the mean over a case's last microsecond, and the moving mean must hold within the bound of it
# over that time, so that a slow drift or wander does not pass as settled
HOLD_EDGES = 250
# The mean alone would pass a loop ringing evenly about its level, so the rms about the level over the same
# microsecond must also stay within this. With the rail's noise the cases read 0.41 to 1.07 ps there, and a
# ringing of more than about 2.8 ps peak fails.
TAIL_RMS_PS = 2.0


def moving_mean(values, count):
    """Mean of each run of `count` values, ending at each value from the count-th on."""
    values = np.asarray(values, dtype=float)
    if count < 1 or values.size < count:
        raise ModelError(f"cannot take a mean of {count} over {values.size} values")
    sums = np.cumsum(np.concatenate([[0.0], values]))
    return (sums[count:] - sums[:-count]) / count


def settle_time(run, start_ns, stop_ns, bound_ps=2.0, final=16, average=AVERAGE_EDGES, hold=HOLD_EDGES,
                rms_ps=TAIL_RMS_PS):
    """Time from start_ns to the first reference edge after which the phase error's mean over the last `average`
    edges stays within bound_ps of its final level, the mean of the last `hold` edges, up to stop_ns. The loop
    counts as settled only if lock is high over the last `final` edges, the moving mean has stayed within the
    bound over the last `hold` edges and the rms about the level over them is within rms_ps; otherwise None is
    returned."""
    time = run["time_ns"]
    inside = (time >= start_ns) & (time <= stop_ns)
    least = max(final, hold + average - 1)
    if np.count_nonzero(inside) < least:
        raise ModelError(f"case {run.name}: fewer than {least} reference edges between {start_ns} and {stop_ns} ns")
    times, errors, lock = time[inside], run["phase_error_ps"][inside], run["lock"][inside]
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(lock))):
        raise ModelError(f"case {run.name}: phase error or lock flag not finite between {start_ns} and {stop_ns} ns")
    level = float(np.mean(errors[-hold:]))
    means = moving_mean(errors, average)
    ends = times[average - 1:]
    if np.any(lock[-final:] < 0.5) or np.max(np.abs(means[-hold:] - level)) > bound_ps:
        return None
    if np.sqrt(np.mean((errors[-hold:] - level) ** 2)) > rms_ps:
        return None
    outside = np.nonzero(np.abs(means - level) > bound_ps)[0]
    first = ends[0] if outside.size == 0 else ends[outside[-1] + 1]
    return (first - start_ns) * 1e-3


def state_time(events, state, start_ns, stop_ns):
    """Time in ns spent in one state by visits that begin between start_ns and stop_ns, each cut at stop_ns."""
    if state not in STATES:
        raise ModelError(f"{state!r} is not a state of the sequencer")
    changes = state_changes(events)
    total = 0.0
    for (begin, name), (end, _) in zip(changes, changes[1:] + [(stop_ns, None)]):
        if name == state and start_ns <= begin < stop_ns:
            total += min(end, stop_ns) - begin
    return total


def settled_state(run, stop_ns, final=16):
    """Band, trim, mean vtune and frequency over the last `final` edges before stop_ns."""
    index = np.nonzero(run["time_ns"] <= stop_ns)[0][-final:]
    if index.size < final:
        raise ModelError(f"case {run.name}: fewer than {final} edges before {stop_ns} ns")
    band, trim = run["band"][index], run["trim"][index]
    if np.ptp(band) or np.ptp(trim):
        raise ModelError(f"case {run.name}: band or trim still moving before {stop_ns} ns")
    return {"band": int(band[-1]), "trim": int(trim[-1]), "vtune": float(np.mean(run["vtune_v"][index])),
            "freq": float(np.mean(run["freq_hz"][index]))}


def lock_point(parameter_set, state, middle_v, tune_range_v):
    """Where a settled state sits on the fine path: its tune voltage, its headroom in mV to either end of the
    usable range, and its distance from the band's frequency at mid-range in steps between neighbouring bands
    there (positive above mid-range)."""
    try:
        band, vtune = int(state["band"]), float(state["vtune"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"state {state!r} has no band and tune voltage") from error
    low, high = tune_range_v
    if not (np.isfinite(vtune) and 0 <= band <= 63 and low < high):
        raise ModelError(f"state at band {band}, vtune {vtune} V, range {low} to {high} V is not a lock point")
    below, above = (band - 1, band) if band == 63 else (band, band + 1)
    step = parameter_set.ring_frequency(above, middle_v) - parameter_set.ring_frequency(below, middle_v)
    if not step > 0:
        raise ModelError(f"bands {below} and {above} do not rise at mid-range, so there is no band step")
    offset = (parameter_set.ring_frequency(band, vtune) - parameter_set.ring_frequency(band, middle_v)) / step
    return {"vtune": vtune, "headroom_low_mv": (vtune - low) * 1e3, "headroom_high_mv": (high - vtune) * 1e3,
            "offset_steps": float(offset)}


def least_headroom(points):
    """Smallest headroom to either end over a set of lock points."""
    values = [value for point in points for value in (point["headroom_low_mv"], point["headroom_high_mv"])]
    if not values:
        raise ModelError("no lock points to take the least headroom of")
    return min(values)


def widest_offset(points):
    """The signed offset from mid-range of largest magnitude over a set of lock points."""
    values = [point["offset_steps"] for point in points]
    if not values:
        raise ModelError("no lock points to take the widest offset of")
    return max(values, key=abs)


def peak_to_peak(run, start_ns, stop_ns):
    """Peak-to-peak phase error between start_ns and stop_ns, and whether lock stayed high all that time."""
    time = run["time_ns"]
    window = (time >= start_ns) & (time <= stop_ns)
    if np.count_nonzero(window) < 16:
        raise ModelError(f"case {run.name}: fewer than 16 edges between {start_ns} and {stop_ns} ns")
    return float(np.ptp(run["phase_error_ps"][window])), bool(np.all(run["lock"][window] > 0.5))


def worst_time(figures, limit_us):
    """Largest of the case times, an unsettled case counting as the window it was given."""
    if not figures:
        raise ModelError("no case times to take the worst of")
    values = [limit_us if value is None else value for value in figures.values()]
    return max(values)


def worst_in_window(values, low, high):
    """The value furthest outside [low, high] by ratio, or, where all lie inside, the one nearest an edge."""
    if not values:
        raise ModelError("no values to take the worst of")
    centre = np.sqrt(low * high)
    return max(values, key=lambda value: abs(np.log(value / centre)) if value > 0 else np.inf)


# events file and register reads
STATES = ("idle", "start", "search", "trim", "handover", "settle", "locked", "unreachable")
EVENT_KINDS = ("read", "state", "assertion")
STATUS_FIELDS = {"lock": 0, "lol": 1, "ref_lost": 2, "unreachable": 3, "bad_n": 4, "trim_valid": 5}
READ_TEXT = re.compile(r"^([0-7]) 0x([0-9a-fA-F]{4})$")


@dataclass(frozen=True)
class Event:
    time_ns: float
    kind: str
    text: str


def parse_events(lines, source="events file"):
    """Events of a run as (time, kind, text); an unknown kind, a bad time or a time that runs back fails."""
    events = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split(None, 2)
        if len(words) != 3:
            raise ModelError(f"{source} line {number} is not 'time kind text': {line!r}")
        try:
            time = float(words[0])
        except ValueError as error:
            raise ModelError(f"{source} line {number} has no time: {line!r}") from error
        if not np.isfinite(time) or (events and time < events[-1].time_ns):
            raise ModelError(f"{source} line {number} has a bad or backward time: {line!r}")
        if words[1] not in EVENT_KINDS:
            raise ModelError(f"{source} line {number} has the unknown kind {words[1]!r}")
        events.append(Event(time, words[1], words[2].strip()))
    return events


def state_changes(events):
    changes = []
    for event in events:
        if event.kind == "state":
            if event.text not in STATES:
                raise ModelError(f"state event at {event.time_ns} ns names no state: {event.text!r}")
            changes.append((event.time_ns, event.text))
    return changes


def register_reads(events, address):
    """Values read at one register address, in time order."""
    values = []
    for event in events:
        if event.kind != "read":
            continue
        match = READ_TEXT.match(event.text)
        if not match:
            raise ModelError(f"read event at {event.time_ns} ns is not 'ADDR 0xDATA': {event.text!r}")
        if int(match[1]) == address:
            values.append((event.time_ns, int(match[2], 16)))
    return values


def status_fields(value):
    if not 0 <= value < 1 << 9:
        raise ModelError(f"STATUS value 0x{value:04x} has bits set above the state field")
    fields = {name: (value >> bit) & 1 for name, bit in STATUS_FIELDS.items()}
    fields["state"] = STATES[(value >> 6) & 7]
    return fields


def signed_count(value):
    """COUNT register as the signed ring-count error."""
    if not 0 <= value < 1 << 8:
        raise ModelError(f"COUNT value 0x{value:04x} has bits set above bit 7")
    return value - 256 if value >= 128 else value


def segments(values):
    """Runs of equal values as (first index, index after the last, value)."""
    values = np.asarray(values)
    if values.size == 0:
        return []
    breaks = np.nonzero(np.diff(values))[0] + 1
    starts = np.concatenate([[0], breaks])
    stops = np.concatenate([breaks, [values.size]])
    return [(int(a), int(b), values[a].item()) for a, b in zip(starts, stops)]


def trim_code(parameter_set, band, f_ref_hz, fcode_low=85, fcode_high=426, product=13300):
    """Pump code that the logic's trim gets on a band of the parameter set's ring table, from exact counts."""
    low = parameter_set.ring_frequency(band, parameter_set.dac_voltage(fcode_low))
    high = parameter_set.ring_frequency(band, parameter_set.dac_voltage(fcode_high))
    cycles = (high - low) * 256.0 / f_ref_hz
    if not cycles > 0:
        raise ModelError(f"band {band}: the ring does not rise between force codes {fcode_low} and {fcode_high}")
    return int(np.floor(product * (fcode_high - fcode_low) / (256.0 * cycles) + 0.5))


def stretch(values, value, start=0):
    """Rows [first, stop) of the first run of a value at or after row start, or None."""
    values = np.asarray(values)
    rows = np.nonzero(values[start:] == value)[0]
    if rows.size == 0:
        return None
    first = start + int(rows[0])
    others = np.nonzero(values[first:] != value)[0]
    return first, first + int(others[0]) if others.size else values.size


def first_edge(times, values, after_ns, rising=True):
    """Time of the first row after after_ns at which a 0/1 column rises, or falls; None if it never does."""
    values = np.asarray(values)
    new, old = (1, 0) if rising else (0, 1)
    rows = np.nonzero((values[1:] == new) & (values[:-1] == old) & (np.asarray(times)[1:] > after_ns))[0]
    return float(times[rows[0] + 1]) if rows.size else None


def window_close(reads):
    """Time of the first read whose value differs from the one before it, or None."""
    for (time, value), (_, before) in zip(reads[1:], reads):
        if value != before:
            return time
    return None


def clean_reads(reads, close_ns, window_ns, changes_ns, guard_ns):
    """Reads of the back-to-back windows, which end at close_ns + k * window_ns, that hold none of the
    change times (widened by guard_ns); reads before close_ns are left out."""
    kept = []
    for time, value in reads:
        if time < close_ns:
            continue
        end = close_ns + np.floor((time - close_ns) / window_ns) * window_ns
        if not any(end - window_ns - guard_ns <= change <= end + guard_ns for change in changes_ns):
            kept.append((time, value))
    return kept


def lock_time(run, start_ns, stop_ns):
    """Time in us from start_ns to the reference edge at which the lock flag rose and after which it stayed high up
    to stop_ns; None if it is low at stop_ns."""
    time = run["time_ns"]
    inside = (time >= start_ns) & (time <= stop_ns)
    if np.count_nonzero(inside) < 2:
        raise ModelError(f"case {run.name}: fewer than two reference edges between {start_ns} and {stop_ns} ns")
    times, lock = time[inside], run["lock"][inside] > 0.5
    if not lock[-1]:
        return None
    low = np.nonzero(~lock)[0]
    first = times[0] if low.size == 0 else times[low[-1] + 1]
    return (first - start_ns) * 1e-3


def tail_rms(run, start_ns, stop_ns):
    """Rms of the phase error about its mean between start_ns and stop_ns."""
    time = run["time_ns"]
    window = (time >= start_ns) & (time <= stop_ns)
    if np.count_nonzero(window) < 16:
        raise ModelError(f"case {run.name}: fewer than 16 edges between {start_ns} and {stop_ns} ns")
    return float(np.std(run["phase_error_ps"][window]))
