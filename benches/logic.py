import dataclasses
import os
import re
import resource
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lovsa import kpdtable, modelrun, params  # noqa: E402
from lovsa.modelrun import BAND, COUNT, CTRL, ENABLE, MANUAL, NDIV, RELOCK, STATUS, TRIM, Case, ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KPD_TABLE = ROOT / "rtl" / "lovsa_kpd_table.sv"
EDGE_BENCH = ROOT / "tests" / "logic" / "lovsa_handover_edge_tb.sv"
EDGE_SOURCES = [ROOT / "rtl" / name for name in ("lovsa_pkg.sv", "lovsa_divider.sv", "lovsa_sequencer.sv")]
MODEL = modelrun.BINARY
F_REF = 250e6
T_NS = 4.0
WINDOW = 256
ENABLE_NS = 44.0

# codes and lengths of the logic
BAND_START, TRIM_RESET = 32, 128
FCODE_LOW, FCODE_HIGH, FCODE_MID, FCODE_MIN, FCODE_MAX = 85, 426, 256, 57, 455
TRIM_MIN, TRIM_MAX = 33, 255
LONG_STEP = 16 + WINDOW
SEARCH_BITS = (16, 8, 4, 2, 1)
START, SEARCH, TRIM_STATE, HANDOVER, SETTLE, LOCKED, UNREACHABLE = 1, 2, 3, 4, 5, 6, 7

# a cold start locks within about half a band step of mid-range, and the margin covers the quantisation of
# the 64-cycle counts that give the band step and the mid-range count
MIDDLE_STEPS = 0.6

# the window's last sample is taken three reference edges before the edge that loads COUNT; an error of
# a few edges here moves the capture phase of the S2 walk by under 0.5 ps an edge
COUNT_SAMPLE_LAG = 3
TRIM_READS = 22


class Check:
    def __init__(self, name):
        self.name = name
        self.misses = []

    def expect(self, condition, text):
        if not condition:
            self.misses.append(text)
        return bool(condition)


class Trace:
    """Log columns, events and register reads of one run."""

    def __init__(self, run, f_ref=F_REF):
        self.run = run
        self.f_ref = f_ref
        self.t_ns = 1e9 / f_ref
        self.time = run["time_ns"]
        self.events = modelrun.parse_events(run.events, f"events of {run.name}")
        self.states = modelrun.state_changes(self.events)
        self.assertions = [event for event in self.events if event.kind == "assertion"]
        if len(self.assertions) != run.assertion_failures:
            raise ModelError(f"case {run.name}: {run.assertion_failures} assertion failures counted, "
                             f"{len(self.assertions)} in the events file")

    def column(self, name):
        return self.run[name].astype(int) if name not in ("phase_error_ps", "freq_hz", "vtune_v", "vc1_v",
                                                          "held_v", "time_ns") else self.run[name]

    def index(self, time_ns):
        """Last row at or before time_ns."""
        return int(np.searchsorted(self.time, time_ns, side="right") - 1)

    def between(self, start_ns, stop_ns):
        return (self.time >= start_ns) & (self.time <= stop_ns)

    def value(self, name, time_ns):
        return self.column(name)[max(self.index(time_ns), 0)]

    def stretch(self, state, after_ns):
        """Rows [first, stop) of the first stretch in a state after a time, or None."""
        return modelrun.stretch(self.column("state"), state, self.index(after_ns) + 1)

    def reads(self, address, start_ns=0.0, stop_ns=np.inf):
        return [(time, value) for time, value in modelrun.register_reads(self.events, address)
                if start_ns <= time <= stop_ns]

    def status(self, time_ns):
        """STATUS read nearest after time_ns."""
        reads = self.reads(STATUS, time_ns, time_ns + 20 * self.t_ns)
        return modelrun.status_fields(reads[0][1]) if reads else None

    def state_names(self, start_ns, stop_ns=np.inf):
        return [name for time, name in self.states if start_ns < time <= stop_ns]

    def first_fall(self, name, after_ns):
        return modelrun.first_edge(self.time, self.column(name), after_ns, rising=False)


class Bench:
    def __init__(self, folder):
        self.folder = folder
        self.cpu = 0.0
        self.results = []
        self.sets = {}
        self.lock_phase_ps = None

    def parameters(self, name):
        path = CASES / f"params_{name}.txt"
        if name not in self.sets:
            self.sets[name] = (path, params.read(path))
        return self.sets[name]

    def derive(self, name, base, **changes):
        """A parameter set of the bench's own, made from a stored one with some values changed."""
        _, parameter_set = self.parameters(base)
        derived = dataclasses.replace(parameter_set, **changes)
        path = self.folder / f"params_{name}.txt"
        params.write(path, derived)
        self.sets[name] = (path, params.read(path))
        return self.sets[name][1]

    def run(self, case, set_name, f_ref=F_REF):
        folder = self.folder / case.name
        folder.mkdir(parents=True, exist_ok=True)
        result = modelrun.run(case, self.parameters(set_name)[0], folder, MODEL)
        self.cpu += result.cpu_s
        return Trace(result, f_ref)

    def record(self, check, trace=None):
        assertions = trace.assertions if trace else []
        for event in assertions[:3]:
            check.misses.append(f"assertion at {event.time_ns:.1f} ns: {event.text}")
        if len(assertions) > 3:
            check.misses.append(f"{len(assertions) - 3} more assertion failures")
        self.results.append(check)
        print(f"case_{check.name} = {1 if check.misses else 0}", flush=True)
        for miss in check.misses:
            print(f"  {check.name}: {miss}", file=sys.stderr, flush=True)


# case files

def cold(name, n, knobs=(), enable_ns=ENABLE_NS, vdd=None):
    case = Case(name)
    if vdd is not None:
        case.at(0.0, "vdd", vdd)
    for knob, value in knobs:
        case.knob(knob, value)
    return case.write(NDIV, n, enable_ns - 4.0).write(CTRL, ENABLE, enable_ns)


# judgements shared by the cases

def judge_lock(check, trace, n, start_ns, label="final lock"):
    """Lock high and the phase error settled within 2 ps by the end, at N times the reference."""
    settle = modelrun.settle_time(trace.run, start_ns, trace.time[-1])
    check.expect(settle is not None, f"{label}: phase error not settled within 2 ps with lock high at the end")
    tail = trace.run["freq_hz"][-16:]
    check.expect(abs(np.mean(tail) / (n * trace.f_ref) - 1) < 1e-6,
                 f"{label}: ring at {np.mean(tail) / 1e9:.6f} GHz, not N = {n} times the reference")
    lock = trace.column("lock")
    state = trace.column("state")
    check.expect(not np.any((lock == 1) & (state != LOCKED)),
                 f"{label}: lock high outside the locked state")
    return settle


def judge_cold(check, trace, parameter_set, n, start_ns, label="cold start", middle=True, whole_counts=False):
    """A full cold start from start_ns: six search steps, a whole trim with trim_valid low until it
    ends, the trim code of the logic's formula, then lock, with the tune voltage within about half a
    band step of mid-range unless middle is False. With whole_counts, the trim may also be any code that
    whole trim counts within a cycle of the ring table's give, for a path on which one cycle moves the trim
    by more than a code."""
    start = trace.stretch(START, start_ns)
    search = start and trace.stretch(SEARCH, trace.time[start[0]])
    if not check.expect(search is not None and search[0] == start[1],
                        f"{label}: no start and band search after {start_ns:.0f} ns"):
        return None
    bands = modelrun.segments(trace.column("band")[search[0]:search[1]])
    trials = [value for _, _, value in bands]
    check.expect(len(trials) == 6 and trials[0] == BAND_START
                 and tuple(abs(b - a) for a, b in zip(trials, trials[1:])) == SEARCH_BITS,
                 f"{label}: band search tried {trials}, not six binary steps from {BAND_START}")

    trim = trace.stretch(TRIM_STATE, trace.time[search[0]])
    if not check.expect(trim is not None and trim[0] == search[1],
                        f"{label}: the band search is not followed by a trim"):
        return None
    check.expect(trim[1] - trim[0] >= 2 * LONG_STEP,
                 f"{label}: trim lasted {trim[1] - trim[0]} cycles, less than two forced counts")
    valid = trace.column("trim_valid")
    restart = trace.index(start_ns) + 1
    rises = np.nonzero(valid[restart:] == 1)[0]
    if check.expect(rises.size > 0, f"{label}: trim_valid never set"):
        check.expect(restart + rises[0] >= trim[0] + 2 * LONG_STEP, f"{label}: trim_valid high before a whole trim ran")
    trim_band = int(trace.column("band")[trim[0]])
    codes = pump_codes(parameter_set, modelrun.trim_code(parameter_set, trim_band, trace.f_ref), n, trace.f_ref)
    final = int(trace.column("trim")[-1])
    expected = min(codes, key=lambda code: abs(final - code))
    readable = set()
    if whole_counts:
        readable = {code for trim_value in readable_trims(parameter_set, trim_band, trace.f_ref)
                    for code in pump_codes(parameter_set, trim_value, n, trace.f_ref)}
    check.expect(abs(final - expected) <= 1 or final in readable,
                 f"{label}: trim {final} on band {trim_band}, the formula gives {' or '.join(map(str, codes))}, "
                 f"and whole counts within a cycle of the ring table's give {sorted(readable)}")
    settle = judge_lock(check, trace, n, start_ns, label)
    if middle and settle is not None:
        state = {"band": int(trace.column("band")[-1]), "vtune": float(np.mean(trace.run["vtune_v"][-16:]))}
        offset = lock_offset(parameter_set, state)
        check.expect(abs(offset) <= MIDDLE_STEPS,
                     f"{label}: locked {offset:+.2f} band steps from mid-range in band {state['band']}, "
                     f"not within {MIDDLE_STEPS}")
    return {"band": trim_band, "trim": final, "expected": expected, "settle": settle}


def lock_offset(parameter_set, state):
    """Distance of a settled state from its band's mid-range frequency, in band steps."""
    middle = parameter_set.dac_voltage(FCODE_MID)
    return modelrun.lock_point(parameter_set, state, middle, (0.15, 0.50))["offset_steps"]


def readable_trims(parameter_set, band, f_ref):
    """Trim codes of the formula for every pair of trim counts that the logic can read, each a whole number
    within one ring cycle of the ring table's count. Where the two trim points lie close in frequency one
    cycle of difference moves the trim by more than a code."""
    def counts(code):
        exact = parameter_set.ring_frequency(band, parameter_set.dac_voltage(code)) * WINDOW / f_ref
        return range(int(np.ceil(exact - 1)), int(np.floor(exact + 1)) + 1)

    differences = {high - low for low in counts(FCODE_LOW) for high in counts(FCODE_HIGH)}
    return sorted({int(np.floor(13300 * (FCODE_HIGH - FCODE_LOW) / (WINDOW * difference) + 0.5))
                   for difference in differences if difference > 0})


def pump_codes(parameter_set, trim, n, f_ref):
    """Pump codes of the formula's trim scaled by the logic's detector-gain table. The speed index is a
    64-cycle count, which reads either whole number next to the ring's own figure, so both are given."""
    edges, entries = kpdtable.read(KPD_TABLE.read_text())
    ring = parameter_set.ring_frequency(kpdtable.SEARCH_BAND, parameter_set.dac_voltage(kpdtable.SEARCH_CODE))
    speed = ring * kpdtable.SPEED_WINDOW / f_ref
    return sorted({kpdtable.pump_code(trim, kpdtable.lookup(edges, entries, count, n))
                   for count in (int(np.floor(speed)), int(np.ceil(speed)))})


def trim_counts(trace, parameter_set, band, n):
    """The two trim counts as COUNT showed them, against the counts of the ring table."""
    trim = trace.stretch(TRIM_STATE, 0.0)
    handover = trace.stretch(HANDOVER, 0.0)
    if trim is None or handover is None:
        return "no trim counts read"
    reads = trace.reads(COUNT, trace.time[trim[0]], trace.time[handover[0]] + WINDOW * T_NS)
    values = [value for _, _, value in modelrun.segments([value for _, value in reads])]
    if len(values) < 3:
        return "no trim counts read"
    low, high = (modelrun.signed_count(value) for value in values[1:3])
    exact = [parameter_set.ring_frequency(band, parameter_set.dac_voltage(code)) * WINDOW / trace.f_ref
             - WINDOW * n for code in (FCODE_LOW, FCODE_HIGH)]
    return (f"trim count errors read {low:+d} and {high:+d} cycles (saturated at 127), "
            f"the ring table gives {exact[0]:+.2f} and {exact[1]:+.2f}")


# cases

def cold_starts(bench):
    """Each set at N = 24 and 32: six search steps, a whole trim, trim within one code of the formula on
    the searched band, lock with the phase error settled within 2 ps and the ring at N times 250 MHz."""
    for set_name in ("nominal", "slow", "fast"):
        _, parameter_set = bench.parameters(set_name)
        for n in (24, 32):
            name = f"{set_name}_n{n}"
            case = cold(name, n)
            for k in range(TRIM_READS):
                case.at(1801.0 + 32 * k * T_NS, "read", COUNT)
            trace = bench.run(case.at(8000.0, "end"), set_name)
            check = Check(name)
            figures = judge_cold(check, trace, parameter_set, n, ENABLE_NS)
            if figures and abs(figures["trim"] - figures["expected"]) > 1:
                check.misses.append(trim_counts(trace, parameter_set, figures["band"], n))
            if set_name == "nominal" and n == 32 and figures and figures["settle"] is not None:
                bench.lock_phase_ps = float(np.mean(trace.run["phase_error_ps"][-16:]))
            bench.record(check, trace)


def ndiv_range(bench):
    """In lock, 23 and 33 are refused (NDIV reads 32, bad_n set, lock and the locked state kept, no
    state change), 24 and 32 are accepted (NDIV reads them, bad_n clear, a relock without trim starts
    within four cycles) and the loop ends locked at 32. The write of 32 comes while the relock to 24
    still runs, which restarts that relock."""
    case = cold("r1_ndiv_range", 32)
    writes = {23: 6500.0, 33: 6600.0, 24: 6700.0, 32: 7500.0}
    for value, time in writes.items():
        case.write(NDIV, value, time).at(time + 12.0, "read", NDIV).at(time + 20.0, "read", STATUS)
    trace = bench.run(case.at(13500.0, "end"), "nominal")
    check = Check("r1_ndiv_range")
    check.expect(trace.value("lock", 6500.0) == 1, "not locked at 6.5 us, before the first write")

    old = 32
    for value, time in writes.items():
        ndiv = trace.reads(NDIV, time, time + 16.0)
        status = trace.status(time + 16.0)
        if not check.expect(ndiv and status, f"no read back after the write of {value}"):
            continue
        accepted = 24 <= value <= 32
        check.expect(ndiv[0][1] == (value if accepted else old),
                     f"NDIV reads {ndiv[0][1]} after a write of {value}")
        check.expect(status["bad_n"] == (0 if accepted else 1),
                     f"bad_n {status['bad_n']} after a write of {value}")
        if accepted:
            check.expect(trace.state_names(time, time + 4 * T_NS)[:1] == ["start"],
                         f"no relock started within four cycles of the write of {value}")
            check.expect(TRIM_STATE not in trace.column("state")[trace.between(time, trace.time[-1])],
                         f"the write of {value} started a trim, not a relock")
            old = value
        else:
            check.expect(status["lock"] == 1 and status["state"] == "locked",
                         f"lock {status['lock']} in state {status['state']} after a write of {value}")
    check.expect(not trace.state_names(6500.0, 6700.0), "state changed after a refused write")
    check.expect(np.all(trace.column("lock")[trace.between(6500.0, 6700.0)] == 1),
                 "lock fell after a refused write")
    judge_lock(check, trace, 32, 7500.0)
    bench.record(check, trace)


def restarts(bench):
    """An N write in search, an N write in trim and a relock request in trim each start a cold start
    within four cycles (start, six search steps, a whole trim, trim_valid low until it ends), which locks
    at the last N with the trim of its own band."""
    _, parameter_set = bench.parameters("nominal")
    plans = (("r5_n_in_search", 1000.0, SEARCH, (NDIV, 28), 28),
             ("r5_n_in_trim", 3000.0, TRIM_STATE, (NDIV, 24), 24),
             ("r5_relock_in_trim", 3000.0, TRIM_STATE, (CTRL, ENABLE | RELOCK), 32))
    for name, time, state, (address, value), n in plans:
        case = cold(name, 32).write(address, value, time).at(time + 7500.0, "end")
        trace = bench.run(case, "nominal")
        check = Check(name)
        check.expect(trace.value("state", time) == state, f"state {trace.value('state', time)} at the write")
        check.expect(trace.state_names(time, time + 4 * T_NS)[:1] == ["start"],
                     "no restart within four cycles of the write")
        judge_cold(check, trace, parameter_set, n, time, "after the restart")
        bench.record(check, trace)


def dropouts(bench):
    """A 2 us dropout in search (stopped low) and in trim (stopped high): no edges in between, a cold start
    within six cycles of the returned reference, and lock as after any cold start."""
    _, parameter_set = bench.parameters("nominal")
    for name, stop, level, state in (("r20_dropout_search", 1001.0, "low", SEARCH),
                                     ("r20_dropout_trim", 3001.0, "high", TRIM_STATE)):
        back = stop + 2000.0
        case = cold(name, 32).at(stop, "ref", "stop", level).at(back, "ref", "start").at(back + 7500.0, "end")
        trace = bench.run(case, "nominal")
        check = Check(name)
        check.expect(trace.value("state", stop) == state, f"state {trace.value('state', stop)} at the dropout")
        check.expect(not np.any(trace.between(stop + T_NS, back - T_NS)), "reference edges logged in the dropout")
        check.expect(trace.state_names(back, back + 6 * T_NS)[:1] == ["start"],
                     "no cold start within six cycles of the returned reference")
        judge_cold(check, trace, parameter_set, 32, back, "after the dropout")
        bench.record(check, trace)


def reference_stops(bench):
    """In lock at N = 32 the reference stops for good, high and low: lock reads low three reference periods
    after the first missing edge, and no bound assertion fires (pump_en or lock high while ref_lost)."""
    # the stop lies between a falling edge at 7000 ns and a rising edge at 7002 ns
    stop = 7001.0
    for level, missing in (("high", stop + 3.0), ("low", stop + 1.0)):
        name = f"s1_stop_{level}"
        deadline = missing + 3 * T_NS
        case = cold(name, 32).at(stop, "ref", "stop", level).at(deadline, "read", STATUS).at(deadline + 100.0, "end")
        trace = bench.run(case, "nominal")
        check = Check(name)
        last = trace.time[-1]
        check.expect(abs(last - (stop + 1.0 if level == "high" else stop - 3.0)) < 1e-3,
                     f"last reference edge at {last:.3f} ns, not where the stop should leave it")
        check.expect(trace.column("lock")[-1] == 1 and trace.column("pump_en")[-1] == 1,
                     "not locked with the pump on when the reference stopped")
        # With no reference edge since lock read high, only the asynchronous gate (ref_lost) can pull
        # lock low; the gate also holds pump_en low, which the bound assertions watch from then on.
        status = trace.status(deadline)
        if check.expect(status is not None, "no STATUS read after the stop"):
            check.expect(status["lock"] == 0, "lock still high three reference periods after the missing edge")
        bench.record(check, trace)


def walk_case(name, f_ref, jitter=0.0, delays=()):
    """N = 32 in manual mode with the ring one cycle per 256 reference cycles fast; COUNT read every
    cycle around the first window close, then once a window while the capture delay steps."""
    case = Case(name).knob("ring_fixed_hz", f_ref * (32 + 1 / WINDOW))
    case.write(NDIV, 32, 40.0).write(CTRL, MANUAL, ENABLE_NS)
    for k in range(60):
        case.at(921.0 + k * T_NS, "read", COUNT)
    sweep = 3000.0
    if jitter:
        case.knob("stage_jitter_ps", jitter, sweep - 1.0)
    window_ns = WINDOW * T_NS
    for k, delay in enumerate(delays):
        case.knob("capture_delay_ps", round(delay, 3), sweep + 2 * k * window_ns)
        for j in range(2):
            case.at(sweep + (2 * k + j + 0.5) * window_ns + 1.0, "read", COUNT)
    return case.at(sweep + 2 * len(delays) * window_ns + 100.0, "end"), sweep


def walk_reads(check, trace, sweep, delays):
    """Reads of the windows that hold no change of the capture delay, and the edge that closed the first."""
    close = modelrun.window_close(trace.reads(COUNT, 900.0, 1200.0))
    if not check.expect(close is not None, "no window close seen in the COUNT scan"):
        return None, []
    close = trace.time[trace.index(close)]
    window_ns = WINDOW * T_NS
    steps = [sweep + 2 * k * window_ns for k in range(len(delays))]
    clean = modelrun.clean_reads(trace.reads(COUNT, sweep), close, window_ns, steps, T_NS)
    return close, [(time, modelrun.signed_count(value)) for time, value in clean]


def judge_walk(bench, name, set_name, delays, jitter=0.0):
    """One walk over capture delays, every clean COUNT read of which must be +1; the check, the trace and
    the first window close."""
    case, sweep = walk_case(name, F_REF, jitter, delays)
    trace = bench.run(case, set_name)
    check = Check(name)
    close, clean = walk_reads(check, trace, sweep, delays)
    counts = [value for _, value in clean]
    check.expect(len(counts) >= len(delays), f"{len(counts)} clean windows read, expected {len(delays)}")
    check.expect(all(value == 1 for value in counts), f"COUNT reads {counts}, every one must be +1")
    return check, trace, close


def count_walk(bench):
    """Every COUNT read of a window without a delay change is exactly +1, at twelve capture delays
    over one ring period and, with 3 ps of stage jitter, at six capture offsets between the stage
    toggles. The twelve delays are walked again with stage delays whose ripple is longer than a ring
    period."""
    period_ps = 1e12 / (F_REF * (32 + 1 / WINDOW))
    _, parameter_set = bench.parameters("nominal")
    uniform = [period_ps * k / 12 for k in range(12)]
    check, trace, close = judge_walk(bench, "s2_walk", "nominal", uniform)
    bench.record(check, trace)

    # Capture offsets after the ring edge, placed between the stage toggles so that a few ps of jitter
    # cannot change what a correct decode reads.
    if close is None:
        check = Check("s2_walk_jitter")
        check.expect(False, "no window close found in s2_walk")
        bench.record(check, trace)
        return
    toggles = [getattr(parameter_set, f"t_stage{k}_s") * 1e12 for k in range(4)]
    gaps = [(a + b) / 2 for a, b in zip(toggles, toggles[1:])]
    gaps += [toggles[-1] + (period_ps + toggles[0] - toggles[-1]) * k / 4 for k in (1, 2, 3)]
    edge = trace.index(close) - COUNT_SAMPLE_LAG
    phase = trace.run["phase_error_ps"][edge]
    refclk_ps = parameter_set.t_refclk_s * 1e12
    delays = [(phase + gap - refclk_ps) % period_ps for gap in gaps]
    jitter = 3.0
    margin = min(abs((refclk_ps + delay - phase - toggle + period_ps / 2) % period_ps - period_ps / 2)
                 for delay in delays for toggle in toggles)
    check, trace, _ = judge_walk(bench, "s2_walk_jitter", "nominal", delays, jitter)
    check.expect(margin >= jitter, f"capture offsets only {margin:.1f} ps from a stage toggle")
    bench.record(check, trace)

    # each stage lags the one below by 55 ps, so stage 3 moves 210 ps after its ring edge
    bench.derive("slow_stages", "nominal", **{f"t_stage{k}_s": (45 + 55 * k) * 1e-12 for k in range(4)})
    check, trace, _ = judge_walk(bench, "s2_walk_slow_stages", "slow_stages", uniform)
    bench.record(check, trace)


def capture_dither(bench):
    """In lock at N = 32 with every capture on the s0 edge and 8 ps of stage jitter: 104 windows with lock
    high, no state change, lol clear and window errors of -1, 0 and +1 all seen; then one slipped cycle
    a window clears lock within four windows of the first slip, sets lol, and the loop relocks."""
    check = Check("r16_dither")
    _, parameter_set = bench.parameters("nominal")
    if bench.lock_phase_ps is None:
        check.misses.append("no lock phase from nominal_n32 to place the capture on a stage edge")
        bench.record(check)
        return
    period_ps = 1e12 / (32 * F_REF)
    delay = (bench.lock_phase_ps + parameter_set.t_stage0_s * 1e12 - parameter_set.t_refclk_s * 1e12) % period_ps
    window_ns = WINDOW * T_NS
    begin, windows = 6500.0, 104
    slip = begin + windows * window_ns
    deadline = slip + (WINDOW + 2) * T_NS + 4 * window_ns
    case = cold("r16_dither", 32, (("capture_delay_ps", round(delay, 3)), ("stage_jitter_ps", 8.0), ("seed", 16)))
    for k in range(windows):
        case.at(begin + (k + 0.5) * window_ns + 1.0, "read", COUNT)
    case.at(slip - 10.0, "read", STATUS).knob("slip_cycles_per_window", 1, slip)
    case.at(deadline + 1.0, "read", STATUS).knob("slip_cycles_per_window", 0, deadline + 8.0)
    trace = bench.run(case.at(deadline + 6000.0, "end"), "nominal")

    quiet = trace.between(begin, slip)
    check.expect(np.all(trace.column("lock")[quiet] == 1), "lock fell while the capture dithered")
    check.expect(not trace.state_names(begin, slip), "state changed while the capture dithered")
    counts = [modelrun.signed_count(value) for _, value in trace.reads(COUNT, begin, slip)]
    check.expect(len(counts) >= 100, f"only {len(counts)} windows read")
    check.expect(set(counts) <= {-1, 0, 1} and -1 in counts and 1 in counts,
                 f"window errors {sorted(set(counts))}: the capture is not dithering on a stage edge")
    status = trace.status(slip - 10.0)
    check.expect(status is not None and status["lol"] == 0 and status["lock"] == 1,
                 f"STATUS before the slip: {status}")
    fall = trace.first_fall("lock", slip)
    check.expect(fall is not None and fall <= deadline,
                 f"lock fell at {fall} ns, not within four windows of the first slip")
    status = trace.status(deadline)
    check.expect(status is not None and status["lol"] == 1, "lol not set after the slip")
    judge_lock(check, trace, 32, deadline, "relock")
    bench.record(check, trace)


def supply_droop(bench):
    """Locked at N = 24 and 0.735 V, the supply ramps to 0.665 V in 40 us on the 2 MHz/mV set, whose
    drift exceeds the fine span: lock falls and a relock starts with it, lock is never high outside the
    locked state, lol is set, unreachable is never entered, and the loop ends locked."""
    _, parameter_set = bench.parameters("pushing")
    start, ramp = 7000.0, 40000.0
    stop = start + ramp + 6000.0
    case = cold("s4_supply_droop", 24, vdd=0.735).at(start, "vdd_ramp", 0.665, ramp)
    trace = bench.run(case.at(stop - 20.0, "read", STATUS).at(stop, "end"), "pushing")
    check = Check("s4_supply_droop")
    band = int(trace.value("band", start))
    span = (parameter_set.ring_frequency(band, parameter_set.dac_voltage(FCODE_MAX))
            - parameter_set.ring_frequency(band, parameter_set.dac_voltage(FCODE_MIN)))
    check.expect(abs(parameter_set.kpush_hz_per_v) * 0.07 > span,
                 f"the droop moves the ring by less than the fine span ({span / 1e6:.0f} MHz)")
    check.expect(trace.value("lock", start) == 1, "not locked at 0.735 V before the ramp")
    fall = trace.first_fall("lock", start)
    if check.expect(fall is not None, "no loss of lock during the droop"):
        check.expect(trace.state_names(fall - 2 * T_NS, fall + 4 * T_NS)[:1] == ["start"],
                     "loss of lock started no relock")
    status = trace.status(stop - 20.0)
    check.expect(status is not None and status["lol"] == 1, f"STATUS at the end: {status}")
    check.expect("unreachable" not in trace.state_names(start), "the droop ended in unreachable")
    judge_lock(check, trace, 24, start + ramp)
    bench.record(check, trace)


def trim_targets(bench):
    """N * f_ref 0.4 of a band step above and below the mid-range frequency of band 36 at N = 28: the
    search keeps band 36 for the upper target and band 35 for the lower one, which lies 0.6 of a step
    above band 35's mid-range, so both trim and lock in band 36, whose mid-range is nearer. The trim
    code is within one of the formula and inside 33 .. 255, the handover code is not clamped, and the
    loop locks."""
    _, parameter_set = bench.parameters("nominal")
    n, band = 28, 36
    middle = parameter_set.dac_voltage(FCODE_MID)
    mid = [parameter_set.ring_frequency(b, middle) for b in (band - 1, band, band + 1)]
    for name, target, kept in (("s3_above", mid[1] + 0.4 * (mid[2] - mid[1]), band),
                               ("s3_below", mid[1] - 0.4 * (mid[1] - mid[0]), band - 1)):
        f_ref = target / n
        case = cold(name, n, (("f_ref_hz", f"{f_ref:.6e}"),)).at(8500.0, "end")
        trace = bench.run(case, "nominal", f_ref)
        check = Check(name)
        check.expect(mid_band(parameter_set, n, f_ref) == kept,
                     f"the ring table puts the search on band {mid_band(parameter_set, n, f_ref)}, not {kept}")
        figures = judge_cold(check, trace, parameter_set, n, ENABLE_NS)
        if figures:
            check.expect(figures["band"] == band, f"trim in band {figures['band']}, expected {band}")
            check.expect(TRIM_MIN < figures["trim"] < TRIM_MAX, f"trim {figures['trim']} at the end of its range")
            settle = trace.stretch(SETTLE, 0.0)
            if check.expect(settle is not None, "no release"):
                code = int(trace.column("fcode")[settle[0] - 1])
                check.expect(FCODE_MIN < code < FCODE_MAX, f"handover code {code} clamped")
        bench.record(check, trace)


def bowed_frequency(parameter_set, band, vtune, bow):
    """Ring frequency on the fine_bow line of the model: the secant of each measured code between
    0.175 and 0.475 V with a parabola added, the period linear in code."""
    low_v, high_v = 0.175, 0.475
    codes = parameter_set.ring_codes
    i = params.segment(codes, band)
    rows = []
    for j in (i, i + 1):
        low, high = (float(np.interp(v, parameter_set.ring_vtune, parameter_set.ring_freq_hz[j]))
                     for v in (low_v, high_v))
        slope = (high - low) / (high_v - low_v)
        v = float(np.clip(vtune, parameter_set.ring_vtune[0], parameter_set.ring_vtune[-1]))
        rows.append(low + slope * (v - low_v) + bow * slope / (high_v - low_v) * (v - low_v) * (v - high_v))
    weight = (band - codes[i]) / (codes[i + 1] - codes[i])
    return 1 / ((1 - weight) / rows[0] + weight / rows[1])


def first_residual(parameter_set, n, bow, f_ref=F_REF):
    """Ring-cycle error of the first handover count that the logic's secant gives on a bowed path."""
    def cycles(band, code):
        return bowed_frequency(parameter_set, band, parameter_set.dac_voltage(code), bow) * WINDOW / f_ref

    band = 0
    for bit in (32, 16, 8, 4, 2, 1):
        if cycles(band + bit, FCODE_MID) / 4 <= 64 * n:
            band += bit
    low, high = cycles(band, FCODE_LOW), cycles(band, FCODE_HIGH)
    code = FCODE_LOW + round((WINDOW * n - round(low)) * (FCODE_HIGH - FCODE_LOW) / round(high - low))
    if not FCODE_MIN <= code <= FCODE_MAX:
        return None
    return cycles(band, code) - WINDOW * n


def handover_residual(bench):
    """On a fine path bowed so that the first handover count is 3 to 15 cycles out: that count is read in
    COUNT, the logic forces a second code and counts again before it releases, no assertion fires and
    the loop locks."""
    _, parameter_set = bench.parameters("nominal")
    check = Check("handover_residual")
    choices = []
    for n in range(24, 33):
        for bow in np.arange(0.05, 1.0001, 0.05):
            residual = first_residual(parameter_set, n, bow)
            if residual is not None and 7.0 <= abs(residual) <= 11.0:
                choices.append((bow, n, residual))
                break
    if not check.expect(choices, "no bow up to 1 puts the first handover count 7 to 11 cycles out"):
        bench.record(check)
        return
    bow, n, predicted = min(choices)
    case = cold("handover_residual", n, (("fine_bow", round(bow, 3)),))
    for k in range(16):
        case.at(3000.0 + k * 64 * T_NS + 1.0, "read", COUNT)
    trace = bench.run(case.at(8500.0, "end"), "nominal")
    handover = trace.stretch(HANDOVER, 0.0)
    if check.expect(handover is not None, "no handover"):
        codes = modelrun.segments(trace.column("fcode")[handover[0]:handover[1]])
        forced = codes[1:]
        if check.expect(len(forced) >= 2, f"one handover count only, codes {[c for _, _, c in codes]}"):
            begin = trace.time[handover[0] + forced[1][0]]
            end = trace.time[handover[0] + forced[1][1] - 1]
            first = [modelrun.signed_count(value) for _, value in trace.reads(COUNT, begin, end)]
            check.expect(first and 3 <= abs(first[0]) <= 15,
                         f"first handover count {first[:1]} cycles out (predicted {predicted:.1f}), not 3 to 15")
        check.expect(handover[1] - handover[0] >= 2 * LONG_STEP, "released on the first handover count")
    judge_lock(check, trace, n, ENABLE_NS)
    bench.record(check, trace)


def reset_in_search(bench):
    """A reset in band search: band 32, trim 128, fcode 256, force, pump_en, lock and trim_valid low, idle,
    NDIV back to 32; the next enable gives a full cold start that locks at N = 28."""
    _, parameter_set = bench.parameters("nominal")
    reset, again = 1000.0, 1400.0
    case = cold("reset_in_search", 28).at(reset, "reset").at(reset + 40.0, "read", NDIV)
    case.write(NDIV, 28, again - 4.0).write(CTRL, ENABLE, again).at(again + 7500.0, "end")
    trace = bench.run(case, "nominal")
    check = Check("reset_in_search")
    check.expect(trace.value("state", reset) == SEARCH, "not in band search at the reset")
    rows = trace.between(reset + 3 * T_NS, again)
    expected = {"band": BAND_START, "trim": TRIM_RESET, "fcode": FCODE_MID, "force": 0, "pump_en": 0,
                "lock": 0, "state": 0, "trim_valid": 0}
    for name, value in expected.items():
        seen = sorted(set(trace.column(name)[rows].tolist()))
        check.expect(seen == [value], f"{name} reads {seen} after the reset, reset value {value}")
    ndiv = trace.reads(NDIV, reset, again)
    check.expect(ndiv and ndiv[0][1] == 32, f"NDIV reads {ndiv[:1]} after the reset, reset value 32")
    judge_cold(check, trace, parameter_set, 28, again, "after the reset")
    bench.record(check, trace)


def manual_mode(bench):
    """Manual mode: band and trim follow BAND and TRIM within five cycles, fcode stays 256, force stays low,
    pump_en follows CTRL.enable, the state stays idle and trim_valid low."""
    steps = ((100.0, 20, 77, ENABLE | MANUAL), (1000.0, 45, 200, ENABLE | MANUAL), (1500.0, 45, 200, MANUAL),
             (2000.0, 9, 40, ENABLE | MANUAL))
    case = Case("manual")
    for time, band, trim, ctrl in steps:
        case.write(BAND, band, time).write(TRIM, trim, time + 4.0).write(CTRL, ctrl, time + 8.0)
    trace = bench.run(case.at(2400.0, "read", STATUS).at(2500.0, "end"), "nominal")
    check = Check("manual")
    for k, (time, band, trim, ctrl) in enumerate(steps):
        stop = steps[k + 1][0] if k + 1 < len(steps) else 2500.0
        rows = trace.between(time + 5 * T_NS, stop)
        for name, value in (("band", band), ("trim", trim), ("pump_en", ctrl & ENABLE), ("force", 0),
                            ("fcode", FCODE_MID)):
            seen = sorted(set(trace.column(name)[rows].tolist()))
            check.expect(seen == [value], f"{name} reads {seen} from {time:.0f} ns, expected {value}")
    check.expect(set(trace.column("state").tolist()) == {0}, "a calibration state was entered")
    status = trace.status(2400.0)
    check.expect(status is not None and status["state"] == "idle" and status["trim_valid"] == 0,
                 f"STATUS in manual mode: {status}")
    bench.record(check, trace)


def unreachable(bench):
    """At N = 32 on the set whose top band cannot reach 8 GHz: unreachable is raised and read in STATUS,
    fcode 256 forced with pump_en and lock low and vtune at mid-range; a write of N = 28 then calibrates
    and the loop locks."""
    write = 9000.0
    case = cold("unreachable", 32).at(write - 20.0, "read", STATUS).write(NDIV, 28, write)
    trace = bench.run(case.at(write + 7000.0, "end"), "unreachable")
    check = Check("unreachable")
    stretch = trace.stretch(UNREACHABLE, 0.0)
    if check.expect(stretch is not None and trace.time[stretch[0]] < write, "unreachable not raised"):
        rows = slice(stretch[0] + 2, min(stretch[1], trace.index(write)))
        for name, value in (("fcode", FCODE_MID), ("force", 1), ("pump_en", 0), ("lock", 0)):
            seen = sorted(set(trace.column(name)[rows].tolist()))
            check.expect(seen == [value], f"{name} reads {seen} while unreachable, expected {value}")
        vtune = trace.run["vtune_v"][trace.index(write)]
        mid = bench.parameters("unreachable")[1].dac_voltage(FCODE_MID)
        check.expect(abs(vtune - mid) < 2e-3, f"vtune {vtune:.4f} V while unreachable, mid-range {mid:.4f} V")
        before = trace.column("state")[stretch[0] - 1]
        print(f"  unreachable: raised from state {modelrun.STATES[before]} at {trace.time[stretch[0]]:.0f} ns",
              file=sys.stderr)
    status = trace.status(write - 20.0)
    check.expect(status is not None and status["unreachable"] == 1, f"STATUS before the write: {status}")
    judge_lock(check, trace, 28, write)
    bench.record(check, trace)


def mid_band(parameter_set, n, f_ref=F_REF):
    """Highest band whose mid-range frequency lies at or below N times the reference, the band a search keeps."""
    middle = parameter_set.dac_voltage(FCODE_MID)
    bands = [band for band in range(64) if parameter_set.ring_frequency(band, middle) <= n * f_ref]
    if not bands:
        raise ModelError(f"no band reaches {n} times {f_ref / 1e6:.3f} MHz at mid-range")
    return bands[-1]


def nearer_band(parameter_set, n, f_ref=F_REF):
    """The band a cold start keeps: the search's band, or the one above where its mid-range frequency lies
    nearer N times the reference; band 0 for a target below band 0's mid-range."""
    middle = parameter_set.dac_voltage(FCODE_MID)
    if parameter_set.ring_frequency(0, middle) > n * f_ref:
        return 0
    band = mid_band(parameter_set, n, f_ref)
    if band == 63:
        return band
    low, high = (parameter_set.ring_frequency(b, middle) for b in (band, band + 1))
    return band + 1 if high - n * f_ref < n * f_ref - low else band


def handover_windows(trace, handover):
    """(row, band, code) of every forced code of a handover that held for a whole count. The code a
    handover starts on holds only while its first code is worked out, so it is left out."""
    rows = slice(*handover)
    keys = trace.column("band")[rows] * 512 + trace.column("fcode")[rows]
    return [(handover[0] + first, key // 512, key % 512) for first, stop, key in modelrun.segments(keys)
            if stop - first >= WINDOW]


def window_count(trace, row):
    """COUNT as read after the window of the code forced at a row closed and before the next one closed."""
    begin = trace.time[row] + (LONG_STEP + 4) * trace.t_ns
    reads = trace.reads(COUNT, begin, begin + (WINDOW - 8) * trace.t_ns)
    return modelrun.signed_count(reads[0][1]) if reads else None


def count_reads(case, start_ns, stop_ns, t_ns):
    for k in range(int((stop_ns - start_ns) / (16 * t_ns))):
        case.at(start_ns + 16 * k * t_ns, "read", COUNT)
    return case


def relock_mid_above(bench):
    """A relock from N = 27 to 28 with N * f_ref 7.4 MHz above the mid-range frequency of the band it
    finds, so that the search's 64-cycle count there lies 1.9 cycles below 64 N and reads -1 at some ring
    phases, where a secant through it would be zero. Each of nine ring phases, set while the relock forces
    mid-range, locks within 4 us of the write with at most two handover counts, and at least one phase
    shows the count that read -1, known from a first handover count of -3 or -4 cycles."""
    _, parameter_set = bench.parameters("nominal")
    low, n, offset = 27, 28, 7.4e6
    band = mid_band(parameter_set, n)
    middle = parameter_set.ring_frequency(band, parameter_set.dac_voltage(FCODE_MID))
    f_ref = (middle + offset) / n
    t_ns = 1e9 / f_ref
    exact = middle * 64 / f_ref - 64 * n
    write = 9000.0
    low_reads = []
    for k in range(9):
        # the phase set before enable is lost once the loop locks, so it is set in the relock's start
        phase = -0.5 + k / 9
        name = f"relock_mid_above_k{k}"
        case = cold(name, low, (("f_ref_hz", f"{f_ref:.6e}"),)).at(write - 20.0, "read", STATUS)
        case.write(NDIV, n, write).knob("ring_phase_init", round(phase, 6), write + 8 * t_ns)
        count_reads(case, write + 10 * t_ns, write + 4000.0, t_ns)
        trace = bench.run(case.at(write + 6000.0, "end"), "nominal", f_ref)
        check = Check(name)
        status = trace.status(write - 20.0)
        check.expect(status is not None and status["lock"] == 1, f"not locked at N = {low} before the write")
        check.expect(trace.value("state", write + 8 * t_ns) == START, "the ring phase was not set in the relock's start")
        handover = trace.stretch(HANDOVER, write)
        if check.expect(handover is not None, "no handover after the write"):
            windows = handover_windows(trace, handover)
            found = int(trace.column("band")[handover[0]])
            check.expect(found == band, f"relock found band {found}, the ring table gives {band}")
            check.expect(1 <= len(windows) <= 2, f"{len(windows)} handover counts, at most two allowed")
            first = window_count(trace, windows[0][0]) if windows else None
            if check.expect(first is not None, "no first handover count read"):
                # a first count near 4 (exact - read) tells which whole number the 64-cycle count read
                read = int(np.floor(exact - first / 4 + 0.5))
                if read == int(np.ceil(exact)):
                    low_reads.append(k)
                print(f"  {name}: phase {phase:+.3f}, first code {windows[0][2]}, first count {first:+d}, "
                      f"{len(windows)} counts, mid-range count read {read:+d} (ring table {exact:+.2f}, "
                      f"first count {4 * (exact - read):+.2f} predicted)", file=sys.stderr)
        settle = judge_lock(check, trace, n, write, "relock")
        if settle is not None:
            check.expect(settle <= 4.0, f"relock settled {settle:.2f} us after the write, not within 4 us")
            print(f"  {name}: relock {settle:.2f} us", file=sys.stderr)
        bench.record(check, trace)

    check = Check("relock_mid_above_low_read")
    check.expect(low_reads, f"no phase read the mid-range count as {int(np.ceil(exact)):+d}, so the case missed it")
    bench.record(check)


def bent_ring(parameter_set, below, above, centre_v=0.325):
    """Ring table whose tune slope is scaled by below under centre_v and by above over it, with the
    frequency at centre_v kept, so that mid-range stays where it was."""
    columns = np.nonzero(np.isclose(parameter_set.ring_vtune, centre_v))[0]
    if columns.size != 1:
        raise ModelError(f"the ring table has no tune column at {centre_v} V to bend the fine path about")
    table = np.array(parameter_set.ring_freq_hz, dtype=float)
    centre = table[:, columns[0]:columns[0] + 1]
    scale = np.where(np.asarray(parameter_set.ring_vtune) < centre_v, below, above)
    return centre + (table - centre) * scale


def handover_range_end(bench):
    """On fine paths bent so that the half of the range beyond mid-range spans 0.4 of its nominal width,
    N = 30 and N * f_ref 0.4 of a band step beyond the mid-range of the band the cold start keeps, at eight
    ring start phases each: above mid-range with the top half narrowed, below it with the bottom half
    narrowed. The target lies beyond code 455 (57) there, so the
    first handover code moves the band before any count, since the loop could not track at the end of
    the range. Every phase ends locked in the next band up (down) with the handover code inside
    57 .. 455 within the cold start's 7 us, and at least one phase of each end moves before counting in
    the kept band. A later count that meets both conditions on an end also moves the band; no phase of
    this case reaches that path."""
    n = 30
    for end, below, above, name_root in ((+1, 1.0, 0.4, "handover_range_end"),
                                         (-1, 0.4, 1.0, "handover_range_bottom")):
        set_name = "bent_top" if end > 0 else "bent_bottom"
        _, nominal = bench.parameters("nominal")
        parameter_set = bench.derive(set_name, "nominal", ring_freq_hz=bent_ring(nominal, below, above))
        middle = parameter_set.dac_voltage(FCODE_MID)
        band = mid_band(parameter_set, n) + (1 if end < 0 else 0)
        mids = [parameter_set.ring_frequency(b, middle) for b in (band - 1, band, band + 1)]
        step = mids[2] - mids[1] if end > 0 else mids[1] - mids[0]
        f_ref = (mids[1] + end * 0.4 * step) / n
        t_ns = 1e9 / f_ref
        edge_code, other_code = (FCODE_MAX, FCODE_MIN) if end > 0 else (FCODE_MIN, FCODE_MAX)
        edge = parameter_set.ring_frequency(band, parameter_set.dac_voltage(edge_code))
        beyond = parameter_set.ring_frequency(band + end, parameter_set.dac_voltage(other_code))
        span = [parameter_set.dac_voltage(code) for code in (FCODE_MIN, FCODE_MAX)]
        print(f"  {name_root}: band {band}, reference {f_ref / 1e6:.4f} MHz, N * f_ref "
              f"{(n * f_ref - edge) / 1e6:+.2f} MHz from code {edge_code}", file=sys.stderr)
        reached = []
        for k in range(8):
            phase = -0.5 + k / 8
            name = f"{name_root}_k{k}"
            case = cold(name, n, (("f_ref_hz", f"{f_ref:.6e}"), ("ring_phase_init", phase)))
            trace = bench.run(count_reads(case, 1500.0, 8500.0, t_ns).at(9000.0, "end"), set_name, f_ref)
            check = Check(name)
            kept = nearer_band(parameter_set, n, f_ref)
            check.expect(kept == band, f"the ring table puts the cold start on band {kept}, not {band}")
            check.expect(end * (n * f_ref - edge) > 0 and end * (n * f_ref - beyond) > 0,
                         f"the target does not lie beyond code {edge_code} of band {band} and inside "
                         f"band {band + end}")
            # the lock lies 0.6 of a band step from mid-range on this path, by design of the case
            figures = judge_cold(check, trace, parameter_set, n, ENABLE_NS, middle=False, whole_counts=True)
            handover = trace.stretch(HANDOVER, 0.0)
            if check.expect(handover is not None, "no handover"):
                windows = handover_windows(trace, handover)
                counts = [window_count(trace, row) for row, _, _ in windows]
                if windows and windows[0][1] == band + end:
                    reached.append(k)
                bands = [b for _, b, _ in windows]
                check.expect(bands and set(bands) <= {band, band + end} and bands[-1] == band + end,
                             f"handover counted in bands {bands}, not in {band} and then {band + end}")
                check.expect(windows and FCODE_MIN < windows[-1][2] < FCODE_MAX,
                             f"released on code {windows[-1][2] if windows else None}, not inside the range")
                print(f"  {name}: phase {phase:+.3f}, handover (band, code, count) "
                      f"{[(b, c, count) for (_, b, c), count in zip(windows, counts)]}", file=sys.stderr)
            final = int(trace.column("band")[-1])
            check.expect(final == band + end, f"locked in band {final}, not {band + end}")
            vtune = float(np.mean(trace.run["vtune_v"][-16:]))
            check.expect(span[0] < vtune < span[1], f"vtune {vtune:.3f} V in lock, outside codes 57 .. 455")
            if figures and figures["settle"] is not None:
                check.expect(figures["settle"] <= 7.0, f"cold start {figures['settle']:.2f} us, not within 7 us")
                print(f"  {name}: cold start {figures['settle']:.2f} us", file=sys.stderr)
            bench.record(check, trace)

        check = Check(f"{name_root}_reached")
        check.expect(reached, "no phase moved the band before a count in the kept band")
        bench.record(check)


def relock_nearer_band(bench):
    """A relock from N = 27 to 28 with N * f_ref 0.3 and 0.7 of a band step above the mid-range
    frequency of the band the search keeps. The handover starts in the kept band at 0.3 and in the band
    above at 0.7, whose mid-range lies nearer the target, and each relock locks in the band it started
    in within 4 us of the write with at most two handover counts."""
    _, parameter_set = bench.parameters("nominal")
    low, n = 27, 28
    band = mid_band(parameter_set, n)
    middle = [parameter_set.ring_frequency(b, parameter_set.dac_voltage(FCODE_MID)) for b in (band, band + 1)]
    write = 9000.0
    for fraction, start in ((0.3, band), (0.7, band + 1)):
        f_ref = (middle[0] + fraction * (middle[1] - middle[0])) / n
        name = f"relock_nearer_band_{round(fraction * 10):02d}"
        case = cold(name, low, (("f_ref_hz", f"{f_ref:.6e}"),)).at(write - 20.0, "read", STATUS)
        case.write(NDIV, n, write)
        trace = bench.run(case.at(write + 6000.0, "end"), "nominal", f_ref)
        check = Check(name)
        kept = mid_band(parameter_set, n, f_ref)
        check.expect(kept == band, f"the ring table puts the search on band {kept}, not {band}")
        status = trace.status(write - 20.0)
        check.expect(status is not None and status["lock"] == 1, f"not locked at N = {low} before the write")
        handover = trace.stretch(HANDOVER, write)
        if check.expect(handover is not None, "no handover after the write"):
            windows = handover_windows(trace, handover)
            first = int(trace.column("band")[handover[0]])
            check.expect(first == start, f"handover started in band {first}, not {start}")
            check.expect(1 <= len(windows) <= 2, f"{len(windows)} handover counts, at most two allowed")
            print(f"  {name}: band step {(middle[1] - middle[0]) / 1e6:.1f} MHz, handover (band, code) "
                  f"{[(b, c) for _, b, c in windows]}", file=sys.stderr)
        final = int(trace.column("band")[-1])
        check.expect(final == start, f"locked in band {final}, not {start}")
        settle = judge_lock(check, trace, n, write, "relock")
        if settle is not None:
            check.expect(settle <= 4.0, f"relock settled {settle:.2f} us after the write, not within 4 us")
            print(f"  {name}: relock {settle:.2f} us", file=sys.stderr)
        bench.record(check, trace)


def search_counts(parameter_set, n, f_ref):
    """Band a cold start keeps and its band step in 64-cycle counts, from whole counts of the ring table."""
    middle = parameter_set.dac_voltage(FCODE_MID)

    def count(band):
        return int(np.floor(parameter_set.ring_frequency(band, middle) * 64 / f_ref))

    band, trials = 0, []
    for bit in (32, 16, 8, 4, 2, 1):
        trials.append(count(band + bit))
        if trials[-1] <= 64 * n:
            band += bit
    step = abs(trials[-1] - trials[-2])
    mid = trials[-1] if trials[-1] <= 64 * n else trials[-1] - step
    if band != 63 and 64 * n - mid > step // 2:
        band += 1
    return band, step


def raw_prediction(parameter_set, first, last, f_ref):
    """Relock band that the period law gives from the cold start at the first channel, before the logic
    clamps it to 0 .. 63."""
    band, step = search_counts(parameter_set, first, f_ref)
    return band + np.sign(last - first) * 64 * abs(last - first) * first / (step * last)


def relock_band_ends(bench):
    """On a fine path twice the nominal width, so that a target 1.4 band steps beyond the mid-range of band
    63 or 0 is still inside the tune range, a relock from N = 24 to 32 with 32 * f_ref 1.4 steps above band
    63's mid-range, and one from 32 to 24 with 24 * f_ref 1.4 steps below band 0's. The band predicted from
    the cold start's counts lies beyond band 63 (below band 0) and is clamped there, the three-step search
    runs over bands 56 to 63 (0 to 7) without widening, and the loop locks in band 63 (0) within 4 us of
    the write."""
    _, nominal = bench.parameters("nominal")
    parameter_set = bench.derive("wide_fine", "nominal", ring_freq_hz=bent_ring(nominal, 2.0, 2.0))
    middle = parameter_set.dac_voltage(FCODE_MID)
    write = 9000.0
    for name, first, last, end, neighbour, window in (("relock_band_top", 24, 32, 63, 62, range(56, 64)),
                                                       ("relock_band_bottom", 32, 24, 0, 1, range(0, 8))):
        mids = [parameter_set.ring_frequency(band, middle) for band in (end, neighbour)]
        f_ref = (mids[0] + 1.4 * (mids[0] - mids[1])) / last
        raw = raw_prediction(parameter_set, first, last, f_ref)
        case = cold(name, first, (("f_ref_hz", f"{f_ref:.6e}"),)).at(write - 20.0, "read", STATUS)
        trace = bench.run(case.write(NDIV, last, write).at(write + 6000.0, "end"), "wide_fine", f_ref)
        check = Check(name)
        check.expect(nearer_band(parameter_set, last, f_ref) == end,
                     f"the ring table puts N = {last} in band {nearer_band(parameter_set, last, f_ref)}, not {end}")
        check.expect(raw > 63.5 if end == 63 else raw < -0.5,
                     f"the ring table's counts predict band {raw:.2f}, which the logic would not clamp")
        status = trace.status(write - 20.0)
        check.expect(status is not None and status["lock"] == 1, f"not locked at N = {first} before the write")
        search = trace.stretch(SEARCH, write)
        handover = trace.stretch(HANDOVER, write)
        if check.expect(search is not None and handover is not None, "no search and handover after the write"):
            trials = [value for _, _, value in modelrun.segments(trace.column("band")[search[0]:search[1]])]
            check.expect(len(trials) == 3 and set(trials) <= set(window) and trials[0] == window[4],
                         f"the relock searched bands {trials}, not three steps from {window[4]} inside "
                         f"{window[0]} .. {window[-1]}")
            check.expect(trace.stretch(SEARCH, trace.time[search[1]]) is None, "the relock widened its search")
            started = int(trace.column("band")[handover[0]])
            check.expect(started == end, f"handover started in band {started}, not {end}")
            print(f"  {name}: reference {f_ref / 1e6:.4f} MHz, prediction {raw:.2f} from the table, searched "
                  f"{trials}, handover (band, code) {[(b, c) for _, b, c in handover_windows(trace, handover)]}",
                  file=sys.stderr)
        final = int(trace.column("band")[-1])
        check.expect(final == end, f"locked in band {final}, not {end}")
        vtune = float(np.mean(trace.run["vtune_v"][-16:]))
        span = [parameter_set.dac_voltage(code) for code in (FCODE_MIN, FCODE_MAX)]
        check.expect(span[0] < vtune < span[1], f"vtune {vtune:.3f} V in lock, outside codes 57 .. 455")
        settle = judge_lock(check, trace, last, write, "relock")
        if settle is not None:
            check.expect(settle <= 4.0, f"relock settled {settle:.2f} us after the write, not within 4 us")
            print(f"  {name}: relock {settle:.2f} us", file=sys.stderr)
        bench.record(check, trace)


# first handover count placed by hand in a testbench of the sequencer alone

EDGE_CHANNELS = (24, 28, 32)
EDGE_ERRORS = (-16, -12, -8, -4, -3, -2, -1, 0, 1, 2, 3, 4, 8, 12, 16)
RING_TOLERANCE = 4
EDGE_LINE = re.compile(r"^handover_case n=(\d+) error=(-?\d+) phase=(\d+) opening=(\d+|none) ring=([01]|none) "
                       r"edges=([01]|none) entry=(\w+)$")


def edge_count_passes(phase, error):
    """Whether a window opening at count phase 0..15 and error cycles off 256N holds exactly 16N of the f/16
    edges the logic counts: the wrap of the low four bits for an opening at 4 to 11, else the edge 8 cycles on."""
    distance = phase if 4 <= phase <= 11 else (phase - 8) % 16
    return 0 <= distance + error <= 15


def parse_edge_cases(text):
    """Records of the handover testbench's log, one for each channel, error and phase, or ModelError."""
    records = {}
    done = False
    for line in text.splitlines():
        if line.strip() == "handover_cases_done":
            done = True
        elif line.startswith("handover_case"):
            match = EDGE_LINE.match(line.strip())
            if not match:
                raise ModelError(f"handover testbench: unreadable line {line!r}")
            n, error, phase = (int(value) for value in match.groups()[:3])
            opening, ring, edges, entry = match.groups()[3:]
            key = (n, error, phase)
            if key in records:
                raise ModelError(f"handover testbench: case {key} printed twice")
            records[key] = {"opening": None if opening == "none" else int(opening),
                            "ring": None if ring == "none" else int(ring),
                            "edges": None if edges == "none" else int(edges), "entry": entry}
    if not done:
        raise ModelError("handover testbench: the run did not reach its end")
    wanted = {(n, error, phase) for n in EDGE_CHANNELS for error in EDGE_ERRORS for phase in range(16)}
    if set(records) != wanted:
        missing = sorted(wanted - set(records))[:3]
        extra = sorted(set(records) - wanted)[:3]
        raise ModelError(f"handover testbench: cases missing {missing} or not asked for {extra}")
    return records


def judge_edge_cases(records):
    """Checks of the first handover count: a count within the ring tolerance hands over at once at every
    opening phase, next to either f/16 edge; a count 8 or more cycles off is corrected; the edge condition
    follows the rule at every case, so a count 12 or more cycles off also misses the edge count."""
    groups = (("edge_count_wrap", (15, 0, 1)), ("edge_count_half", (7, 8, 9)), ("edge_count_phases", range(16)))
    checks = []
    for name, phases in groups:
        check = Check(name)
        for (n, error, phase), record in sorted(records.items()):
            if phase not in phases or abs(error) > RING_TOLERANCE:
                continue
            label = f"N = {n}, error {error:+d}, opening phase {phase}"
            if not check.expect(record["entry"] != "none", f"{label}: no decision within the cycle limit"):
                continue
            check.expect(record["opening"] == phase, f"{label}: the window opened at phase {record['opening']}")
            check.expect(record["entry"] != "ENTER_RECOUNT", f"{label}: count taken again")
            check.expect(record["entry"] == "ENTER_SETTLE" and record["edges"] == 1,
                         f"{label}: {record['entry']} with edge condition {record['edges']}, not handed over")
        checks.append(check)

    check = Check("edge_count_gross")
    for (n, error, phase), record in sorted(records.items()):
        if abs(error) <= RING_TOLERANCE:
            continue
        label = f"N = {n}, error {error:+d}, opening phase {phase}"
        if not check.expect(record["entry"] != "none", f"{label}: no decision within the cycle limit"):
            continue
        check.expect(record["ring"] == 0, f"{label}: ring condition met")
        check.expect(record["entry"] == "ENTER_CORRECT", f"{label}: {record['entry']}, not a correction")
    checks.append(check)

    check = Check("edge_count_rule")
    for (n, error, phase), record in sorted(records.items()):
        if record["edges"] is None:
            continue
        expected = edge_count_passes(phase, error)
        check.expect(record["edges"] == int(expected),
                     f"N = {n}, error {error:+d}, opening phase {phase}: edge condition {record['edges']}, "
                     f"the rule gives {int(expected)}")
    check.expect(all(not edge_count_passes(phase, error) for phase in range(16) for error in (-12, 12, -16, 16)),
                 "the rule lets a count 12 or 16 cycles off through at some phase")
    checks.append(check)
    return checks


def handover_edge_count(bench):
    """The sequencer alone, with its first handover count set to 256N + error for N = 24, 28 and 32 and an
    opening phase of 0 to 15, and errors of -4 to +4, 8, 12 and 16 cycles either way."""
    folder = bench.folder / "handover_edge"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "handover_edge.vvp"
    binary.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = subprocess.run(["iverilog", "-g2012", "-s", "lovsa_handover_edge_tb", "-o", str(binary),
                            *map(str, EDGE_SOURCES), str(EDGE_BENCH)], capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not binary.exists():
        raise ModelError(f"handover testbench: compile failed, see {folder / 'compile.log'}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"handover testbench: vvp exited with {result.returncode}, see {folder / 'run.log'}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.cpu += (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    for check in judge_edge_cases(parse_edge_cases(result.stdout)):
        bench.record(check)


CASE_GROUPS = (cold_starts, ndiv_range, restarts, dropouts, reference_stops, count_walk, capture_dither,
               supply_droop, trim_targets, handover_residual, reset_in_search, manual_mode, unreachable,
               relock_mid_above, handover_range_end, relock_nearer_band, relock_band_ends, handover_edge_count)


def main(names):
    # with --strict a failed case also fails the exit status, for runs of a few named groups as an own test
    strict = "--strict" in names
    names = [name for name in names if name != "--strict"]
    groups = [group for group in CASE_GROUPS if not names or group.__name__ in names]
    if len(groups) != len(set(names)) and names:
        print(f"logic: no case group among {names}", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(folder)
    try:
        for group in groups:
            group(bench)
    except (ModelError, params.ParamsError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    except Exception:
        traceback.print_exc()
        return 1
    failed = sum(1 for check in bench.results if check.misses)
    print(f"failures = {failed}")
    print(f"  model CPU {bench.cpu:.1f} s over {len(bench.results)} cases", file=sys.stderr)
    return 1 if strict and failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
