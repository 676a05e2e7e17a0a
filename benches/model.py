"""Model bench: measures the blocks at the corner, fits the real-number model and runs it with the real logic."""

import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lovsa import blocks, countnoise, gainterms, loopgain, loopnoise, modelrun, params, ringnoise, workers  # noqa: E402
from lovsa.measure import MeasurementError  # noqa: E402
from lovsa.modelrun import CTRL, ENABLE, NDIV, Case, ModelError  # noqa: E402
from noise import phase_noise, record  # noqa: E402

CHANNELS = range(24, 33)
BOW = 0.04
# the runner holds reset for the first two reference periods, so the host writes after it
ENABLE_NS = 24.0
COLD_NS = 16000.0
STEP_NS = 9000.0
# A cold start's figure is decided 2 us after the row's 7 us, so the cold-start cases end there and the range
# and supply cases start there. The last relock of a case ends 2 us after the row's 4 us.
COLD_STOP_NS = 9000.0
LAST_NS = 6000.0
DROPOUT_NS = 2000.0
DROPOUT_GAP_NS = 11000.0
WINDOW_NS = 256 * modelrun.T_REF * 1e9
COLD_LIMIT_US = COLD_STOP_NS * 1e-3
RELOCK_LIMIT_US = (STEP_NS - 500.0) * 1e-3
BW_LOW_MHZ, BW_HIGH_MHZ = 15.0, 25.0
FCODE_MID = 256
REFERENCE_HZ = 250e6
TUNE_RANGE_V = (0.15, 0.50)

# the jitter row is judged at the slow corner, so the budget's transistor runs are made there alone
NOISE_CORNERS = ("ss",)
NOISE_CHANNELS = (24, 32)
NOISE_OFFSETS_HZ = np.logspace(3, 9, 121)
JITTER_BAND_HZ = (1e4, 1e8)

# rail noise in the model's cases
RAIL_CHANNELS = (24, 32)
RAIL_SPECTRUM_HZ = (1e3, 1e9)
RAIL_STEP_S = 10e-9
RAIL_LEAST_SAMPLES = 1 << 14
COUNT_CYCLES = (64, 256)
NOISE_CASES = tuple(f"cold_n{n}" for n in CHANNELS) + (
    "cold_bowp_n24", "cold_bowm_n24", "cold_bowp_n32", "cold_bowm_n32", "walk",
    "relock_bowp_n24", "relock_bowm_n24", "relock_bowp_n31", "relock_bowm_n31", "range_n24", "range_n32",
    "relock_mid_above_n28", "dropout_n24", "dropout_n32")
NOISE_SEEDS = {name: 1001 + index for index, name in enumerate(NOISE_CASES)}


def cold_case(name, n, stop_ns, bow=0.0):
    case = Case(name)
    if bow:
        case.knob("fine_bow", bow)
    return case.write(NDIV, n, ENABLE_NS - 4.0).write(CTRL, ENABLE, ENABLE_NS)


class Bench:
    def __init__(self, folder, parameter_file, parameter_set):
        self.folder, self.parameter_file, self.parameter_set = folder, parameter_file, parameter_set
        self.cpu = 0.0
        self.failures = 0
        self.bandwidths = {}
        self.peakings = {}
        self.states = {}
        self.rail = None
        self.lock_times = {}
        self.handovers = {}

    def use_rail(self, frequency_hz, density, krail_hz_per_v, top_hz=None):
        """Every later case takes the rail's noise of this density through K_rail, and the counts' rms error
        from it is printed."""
        frequency, density = countnoise.spectrum(frequency_hz, density)
        for at, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
            print(f"rail_noise_{label}_nv_per_rthz = "
                  f"{np.sqrt(countnoise.density_at(frequency, density, [at])[0]) * 1e9:.3f}")
        print(f"krail_mhz_per_mv = {krail_hz_per_v / 1e9:.4f}")
        for cycles in COUNT_CYCLES:
            sigma = countnoise.count_noise_hz(frequency, density, krail_hz_per_v, cycles)
            print(f"count_noise_{cycles}_mhz = {sigma / 1e6:.4f}")
            print(f"count_noise_{cycles}_cycles = {sigma * cycles * modelrun.T_REF:.4f}")
        self.rail = (frequency, density, krail_hz_per_v, top_hz)

    def measure_rail(self, header, netlist, vdd, temp):
        """The bias block's noise on vring and the ring's rail pushing at the lock points of N = 24 and 32,
        each set by the table's band nearest mid-range; the larger pushing is used."""
        place = self.folder / "rail"
        frequency, density = rail_noise(loopnoise.Measurements(place, header, netlist, vdd, temp))
        pushing = {}
        ps = self.parameter_set
        points = {n: blocks.tune_point(ps.ring_codes, ps.ring_vtune, ps.ring_freq_hz, n * REFERENCE_HZ)
                  for n in RAIL_CHANNELS}
        # the channels' runs side by side, each in its own folder
        runs = workers.call_all([(rail_pushing, (place / f"n{n}", header, netlist, vdd, temp, *points[n]))
                                 for n in RAIL_CHANNELS])
        for n, (slope, cpu_s) in zip(RAIL_CHANNELS, runs):
            band, vtune = points[n]
            pushing[n] = slope
            print(f"krail_n{n}_mhz_per_mv = {pushing[n] / 1e9:.4f}")
            print(f"cpu_rail_pushing_n{n}_s = {cpu_s:.1f}")
            print(f"note: rail pushing at N = {n} measured in band {band} at vtune {vtune:.4f} V")
        worst = max(pushing, key=lambda n: abs(pushing[n]))
        print(f"krail_worst_n = {worst}")
        self.use_rail(frequency, density, pushing[worst])

    def noisy(self, case):
        """The case with its own seeded rail sequence, which is checked against the density it was made from."""
        if case.name not in NOISE_SEEDS:
            raise ModelError(f"case {case.name} has no rail noise seed in the table")
        frequency, density, krail, top = self.rail
        seed = NOISE_SEEDS[case.name]
        samples = max(RAIL_LEAST_SAMPLES, 1 << int(np.ceil(np.log2(case.end_ns() * 1e-9 / RAIL_STEP_S + 2))))
        path = self.folder / f"{case.name}.rail"
        countnoise.write_sequence(path, countnoise.rail_sequence(frequency, density, RAIL_STEP_S, samples, seed,
                                                                 top))
        check = countnoise.sequence_check(countnoise.read_sequence(path), frequency, density, top)
        if abs(check["rms_v"] / check["band_rms_v"] - 1) > 0.03 or check["shape_db"] > 0.5:
            raise ModelError(f"rail sequence of {case.name} has {check['rms_v'] * 1e6:.3f} uV rms against "
                             f"{check['band_rms_v'] * 1e6:.3f} uV, {check['shape_db']:.2f} dB off its shape")
        label = figure_name(case.name)
        print(f"noise_seed_{label} = {seed}")
        print(f"rail_rms_{label}_uv = {check['rms_v'] * 1e6:.4f}")
        print(f"rail_band_rms_{label}_uv = {check['band_rms_v'] * 1e6:.4f}")
        print(f"rail_shape_{label}_db = {check['shape_db']:.4f}")
        return case.rail(path, krail)

    def run(self, case, noisy=True):
        if noisy and self.rail is not None:
            case = self.noisy(case)
        result = modelrun.run(case, self.parameter_file, self.folder)
        self.cpu += result.cpu_s
        self.failures += result.assertion_failures
        return result

    def settle(self, key, result, start_ns, stop_ns):
        """Settle time of a case, and beside it, for reading only, when the lock flag rose for good, the time spent
        in handover and the rms phase error over the last microsecond."""
        self.lock_times[key] = (modelrun.lock_time(result, start_ns, stop_ns),
                                modelrun.tail_rms(result, stop_ns - 1000.0, stop_ns))
        events = modelrun.parse_events(result.events, f"events of {result.name}")
        self.handovers[key] = modelrun.state_time(events, "handover", start_ns, stop_ns)
        return modelrun.settle_time(result, start_ns, stop_ns)

    def reached(self, key, times):
        """Whether a case left a state to take the loop's gain at: settled, or with the rail's noise in, the lock
        flag high to the case's end, so that noise alone does not drop the state from the bandwidth row."""
        if times[key] is not None:
            return True
        if self.rail is not None and self.lock_times[key][0] is not None:
            print(f"note: {key[:-3]}: lock held to the end but no settling within the bound, state taken")
            return True
        return False

    def loop_after(self, result, label, n, stop_ns):
        """Bandwidth and peaking of the loop at the state a case reached. A state outside the measured tune range
        has no loop gain that the tables give, so it counts as no bandwidth and is printed as such."""
        state = modelrun.settled_state(result, stop_ns)
        try:
            loop = loopgain.closed_loop(self.parameter_set, state["band"], state["vtune"], state["trim"], n)
        except loopgain.LoopError as error:
            print(f"note: {label}: no loop gain at band {state['band']}, vtune {state['vtune']:.3f} V ({error})")
            print(f"bw_{label}_outside_tables = 1")
            self.bandwidths[label] = 0.0
            return state
        self.bandwidths[label] = loop.bandwidth_hz / 1e6
        self.peakings[label] = loop.peaking_db
        return state

    def cold_starts(self):
        times = {}
        for n in CHANNELS:
            case = cold_case(f"cold_n{n}", n, COLD_STOP_NS).at(COLD_STOP_NS, "end")
            result = self.run(case)
            times[f"cold_start_n{n}_us"] = self.settle(f"cold_start_n{n}_us", result, ENABLE_NS, COLD_STOP_NS)
            if self.reached(f"cold_start_n{n}_us", times):
                state = self.loop_after(result, f"cold_n{n}", n, COLD_STOP_NS)
                self.states[n] = state
                print(f"trim_cold_n{n} = {state['trim']}")
                print(f"band_cold_n{n} = {state['band']}")
        for n in (24, 32):
            for sign, label in ((1, "p"), (-1, "m")):
                case = cold_case(f"cold_bow{label}_n{n}", n, COLD_STOP_NS, sign * BOW).at(COLD_STOP_NS, "end")
                key = f"cold_start_bow{label}_n{n}_us"
                times[key] = self.settle(key, self.run(case), ENABLE_NS, COLD_STOP_NS)
        return times

    def lock_points(self):
        """Tune voltage of each channel's cold-start lock, its headroom to either end of the usable range and its
        distance from mid-range in band steps."""
        points = {}
        for n, state in sorted(self.states.items()):
            point = modelrun.lock_point(self.parameter_set, state, self.parameter_set.dac_voltage(FCODE_MID),
                                        TUNE_RANGE_V)
            print(f"lock_vtune_n{n}_v = {point['vtune']:.4f}")
            print(f"lock_headroom_low_n{n}_mv = {point['headroom_low_mv']:.1f}")
            print(f"lock_headroom_high_n{n}_mv = {point['headroom_high_mv']:.1f}")
            print(f"lock_offset_n{n}_steps = {point['offset_steps']:+.3f}")
            points[n] = point
        if len(points) < len(CHANNELS):
            print(f"note: lock points of {len(points)} of {len(CHANNELS)} channels, the others did not settle")
        if points:
            print(f"lock_headroom_mv = {modelrun.least_headroom(points.values()):.1f}")
            print(f"lock_offset_steps = {modelrun.widest_offset(points.values()):+.3f}")
        return points

    def walk(self):
        """Cold start at N = 24, then one-step N changes up to 32 and back down to 24."""
        times = {}
        sequence = list(range(25, 33)) + list(range(31, 23, -1))
        case = cold_case("walk", 24, COLD_NS)
        for index, n in enumerate(sequence):
            case.write(NDIV, n, COLD_NS + index * STEP_NS)
        stop = COLD_NS + (len(sequence) - 1) * STEP_NS + LAST_NS
        result = self.run(case.at(stop, "end"))
        previous = 24
        for index, n in enumerate(sequence):
            start = COLD_NS + index * STEP_NS
            end = min(start + STEP_NS, stop)
            direction = "up" if n > previous else "down"
            label = f"relock_{direction}_n{n}_us"
            times[label] = self.settle(label, result, start, end)
            if self.reached(label, times):
                self.loop_after(result, f"relock_{direction}_n{n}", n, end)
            previous = n
        return times

    def bowed_relocks(self):
        times = {}
        for low in (24, 31):
            for sign, label in ((1, "p"), (-1, "m")):
                case = cold_case(f"relock_bow{label}_n{low}", low, COLD_NS, sign * BOW)
                case.write(NDIV, low + 1, COLD_NS).write(NDIV, low, COLD_NS + STEP_NS)
                result = self.run(case.at(COLD_NS + STEP_NS + LAST_NS, "end"))
                up, down = f"relock_bow{label}_up_n{low + 1}_us", f"relock_bow{label}_down_n{low}_us"
                times[up] = self.settle(up, result, COLD_NS, COLD_NS + STEP_NS)
                times[down] = self.settle(down, result, COLD_NS + STEP_NS, COLD_NS + STEP_NS + LAST_NS)
        return times

    def range_relocks(self):
        """Single writes across the whole range, 24 to 32 and 32 to 24, each from a cold start at its first
        channel and then back again, so that the trim of either end is rescaled over eight channels."""
        times = {}
        for first, last in ((24, 32), (32, 24)):
            case = cold_case(f"range_n{first}", first, COLD_STOP_NS)
            case.write(NDIV, last, COLD_STOP_NS).write(NDIV, first, COLD_STOP_NS + STEP_NS)
            stop = COLD_STOP_NS + STEP_NS + LAST_NS
            result = self.run(case.at(stop, "end"))
            for index, (n, before) in enumerate(((last, first), (first, last))):
                start = COLD_STOP_NS + index * STEP_NS
                end = min(start + STEP_NS, stop)
                direction = "up" if n > before else "down"
                label = f"relock_range_{direction}_n{n}_trim{first}"
                times[f"{label}_us"] = self.settle(f"{label}_us", result, start, end)
                if self.reached(f"{label}_us", times):
                    self.loop_after(result, label, n, end)
        return times

    def relock_above_mid(self, low=27, offset_hz=7.4e6):
        """A one-step relock to low + 1 with the reference moved so that the target lies offset_hz above the
        mid-range frequency of the band that the relock finds."""
        n = low + 1
        middle = self.parameter_set.dac_voltage(FCODE_MID)
        codes = [code for code in range(64) if self.parameter_set.ring_frequency(code, middle) <= n * REFERENCE_HZ]
        if not codes:
            raise ModelError(f"no band reaches {n} times the reference at mid-range")
        band = codes[-1]
        f_ref = (self.parameter_set.ring_frequency(band, middle) + offset_hz) / n
        case = Case(f"relock_mid_above_n{n}").knob("f_ref_hz", f"{f_ref:.6e}")
        case.write(NDIV, low, ENABLE_NS - 4.0).write(CTRL, ENABLE, ENABLE_NS).write(NDIV, n, COLD_NS)
        result = self.run(case.at(COLD_NS + LAST_NS, "end"))
        print(f"note: relock_mid_above_n{n}: band {band}, reference {f_ref / 1e6:.4f} MHz")
        key = f"relock_mid_above_n{n}_us"
        return {key: self.settle(key, result, COLD_NS, COLD_NS + LAST_NS)}

    def dropouts(self):
        """2 us dropouts after lock, each starting a quarter of a count window later than the one before,
        so that their ends fall at four points of the lock detector's window; the levels alternate."""
        times = {}
        for n in (24, 32):
            case = cold_case(f"dropout_n{n}", n, COLD_NS)
            returns = []
            for index in range(4):
                stop = COLD_NS + index * DROPOUT_GAP_NS + index * WINDOW_NS / 4
                case.at(stop, "ref", "stop", "low" if index % 2 == 0 else "high")
                case.at(stop + DROPOUT_NS, "ref", "start")
                returns.append(stop + DROPOUT_NS)
            stop = returns[-1] + LAST_NS
            result = self.run(case.at(stop, "end"))
            for index, back in enumerate(returns):
                key = f"relock_dropout_n{n}_{index}_us"
                times[key] = self.settle(key, result, back, min(back + STEP_NS - 500.0, stop))
        return times

    def supply_sine(self):
        figures = {}
        for n in (24, 32):
            # the row is the sine's own jitter, so the rail's random noise, which the jitter row holds, stays out
            case = cold_case(f"supply_n{n}", n, COLD_STOP_NS).at(COLD_STOP_NS, "vdd_sine", 1e-3, 1e6)
            result = self.run(case.at(COLD_STOP_NS + 5000.0, "end"), noisy=False)
            spread, held = modelrun.peak_to_peak(result, COLD_STOP_NS + 1000.0, COLD_STOP_NS + 5000.0)
            figures[f"supply_pp_n{n}_ps"] = spread
            print(f"supply_lock_held_n{n} = {int(held)}")
        return figures


def rail_pushing(folder, header, netlist, vdd, temp, band, vtune):
    """The ring's rail pushing at one tune point, and the CPU seconds of its run."""
    measurements = loopnoise.Measurements(folder, header, netlist, vdd, temp)
    slope = measurements.rail_pushing(band, vtune)
    return slope, measurements.cpu["rail_pushing"]


def rail_noise(measurements):
    """Density (V^2/Hz) of the bias block's noise on vring, from the noise budget's rail deck."""
    frequency, columns = measurements.rail_noise(*RAIL_SPECTRUM_HZ)
    print(f"cpu_rail_noise_s = {measurements.cpu['rail_noise']:.1f}")
    return frequency, np.asarray(columns["onoise_spectrum"], dtype=float) ** 2


def figure_name(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def noise_budget(bench, header, netlist, vdd, temp):
    """Random jitter from the noise budget at the channels' cold-start states: the ring's ISF and device noise
    and the loop's other sources on transistors at the corner, through the loop's transfers from the fitted
    parameters. Returns the worst channel's jitter, or None where a channel has no settled state."""
    jitters, channels = {}, {}
    for n in NOISE_CHANNELS:
        state = bench.states.get(n)
        if state is None:
            print(f"note: no noise budget at N = {n}, because its cold start did not settle in the model")
            continue
        band, vtune, trim = state["band"], state["vtune"], state["trim"]
        try:
            terms, _, _, _ = loopgain.loop_parameters(bench.parameter_set, band, vtune, trim, n)
        except loopgain.LoopError as error:
            # the other rows stand, and rj_ps is not printed, so the jitter row fails as not measured
            print(f"note: no noise budget at N = {n}, because its state has no loop gain ({error})")
            continue
        channels[n] = (band, vtune, trim, terms)
    # the ring's and the loop's runs of every channel side by side, each in its own folder
    calls = []
    for n, (band, vtune, trim, terms) in channels.items():
        place = bench.folder / f"noise_n{n}"
        calls.append((noise_run, (ringnoise.ring_source, place / "ring", header, netlist, vdd, temp, band, vtune,
                                  NOISE_OFFSETS_HZ)))
        calls.append((noise_run, (loopnoise.loop_sources, place / "loop", header, netlist, vdd, temp, terms, trim,
                                  vtune, n * REFERENCE_HZ, bench.parameter_set.kpush_hz_per_v, NOISE_OFFSETS_HZ),
                      {"reference_hz": REFERENCE_HZ, "band": band}))
    results = iter(workers.call_all(calls))
    for n, (band, vtune, trim, terms) in channels.items():
        (ring, ring_figures, ring_error), (others, other_figures, other_error) = next(results), next(results)
        carrier = n * REFERENCE_HZ
        if ring_error or other_error:
            # the other rows stand, and rj_ps is not printed, so the jitter row fails as not measured
            print(f"note: no noise budget at N = {n}, because a noise run failed ({ring_error or other_error})")
            print(f"noise_n{n}_failed = 1")
            continue
        budget = phase_noise.budget([ring, *others], terms.gain, carrier, NOISE_OFFSETS_HZ, *JITTER_BAND_HZ)
        record.write(bench.folder / f"noise_n{n}.csv", budget, ring)
        for name, value in {**ring_figures, **other_figures}.items():
            prefix = "ring" if name in ring_figures else "loop"
            print(f"noise_n{n}_{prefix}_{figure_name(name)} = {value:.6g}")
        for name, seconds in budget.jitter_s.items():
            print(f"rj_n{n}_{figure_name(name)}_ps = {seconds * 1e12:.4f}")
            print(f"rj_n{n}_{figure_name(name)}_share_pct = {100 * (seconds / budget.total_jitter_s) ** 2:.2f}")
        print(f"rj_n{n}_ps = {budget.total_jitter_s * 1e12:.4f}")
        print(f"cpu_noise_n{n}_s = {ring_figures['cpu_s'] + other_figures['cpu_noise_s']:.1f}")
        jitters[n] = budget.total_jitter_s
    if len(jitters) < len(NOISE_CHANNELS):
        return None
    worst = max(jitters, key=jitters.get)
    shutil.copyfile(bench.folder / f"noise_n{worst}.csv", bench.folder / "noise_worst.csv")
    print(f"rj_worst_n = {worst}")
    return jitters[worst]


def noise_run(source, *args, **kwargs):
    """One of the noise budget's source runs: its source, its figures and, where the run failed, the reason
    as text, so that the other channel's runs stand."""
    try:
        found, figures = source(*args, **kwargs)
        return found, figures, ""
    except (ringnoise.RingNoiseError, loopnoise.LoopNoiseError, blocks.BlockError, MeasurementError) as error:
        return None, None, str(error) or type(error).__name__


def show(figures, unsettled_as):
    for name, value in figures.items():
        print(f"{name} = {unsettled_as if value is None else value:.4f}")
        if value is None:
            print(f"{name[:-3]}_unsettled = 1")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])

    parameter_set, block_cpu = blocks.measure_all(folder, header, netlist, vdd, corner, temp)
    parameter_file = folder / "model_params.txt"
    params.write(parameter_file, parameter_set)
    parameter_set = params.read(parameter_file)
    print(f"cpu_blocks_s = {block_cpu:.1f}")
    # the detector gain on the crossing the loop holds, from the whole-deck detector sweep
    for frequency in parameter_set.held_freq_hz:
        _, slope = loopgain.lock_point(parameter_set, frequency)
        print(f"kpd_{frequency / 1e9:.0f}g_v_per_rad = {slope / (2 * np.pi):.4f}")

    bench = Bench(folder, parameter_file, parameter_set)
    bench.measure_rail(header, netlist, vdd, temp)
    report(bench)
    if corner in NOISE_CORNERS:
        jitter = noise_budget(bench, header, netlist, vdd, temp)
        print("note: rj_ps is an estimate from the ring's simulated impulse sensitivity, the devices' .noise at "
              "bias points and the loop's transfers, not the jitter of a transient")
        if jitter is not None:
            print(f"rj_ps = {jitter * 1e12:.4f}")


def show_lock(bench, figures, limit_us, row):
    """When the lock flag rose for good in each case of a row, its handover counts and the rms phase error at the
    case's end."""
    rises = {}
    for key in figures:
        rise, rms = bench.lock_times[key]
        rises[key] = rise
        print(f"lock_rise_{key[:-3]}_us = {limit_us if rise is None else rise:.4f}")
        if rise is None:
            print(f"lock_low_{key[:-3]} = 1")
        print(f"phase_rms_{key[:-3]}_ps = {rms:.3f}")
        # each handover count is one count window and the wait before it, shorter than a second window
        handover = bench.handovers[key]
        print(f"handover_{key[:-3]}_us = {handover * 1e-3:.4f}")
        print(f"handover_counts_{key[:-3]} = {int(handover // WINDOW_NS)}")
    print(f"lock_rise_{row}_us = {modelrun.worst_time(rises, limit_us):.4f}")


def report(bench):
    """Runs every case of the bench and prints its figures, the worst case of each row last."""
    cold = bench.cold_starts()
    show(cold, COLD_LIMIT_US)
    show_lock(bench, cold, COLD_LIMIT_US, "cold_start")
    print(f"cold_start_us = {modelrun.worst_time(cold, COLD_LIMIT_US):.4f}")
    bench.lock_points()
    gainterms.show(bench.parameter_set, bench.states)

    relock = bench.walk()
    relock.update(bench.bowed_relocks())
    relock.update(bench.relock_above_mid())
    show(relock, RELOCK_LIMIT_US)
    show_lock(bench, relock, RELOCK_LIMIT_US, "relock_step")
    print(f"relock_step_us = {modelrun.worst_time(relock, RELOCK_LIMIT_US):.4f}")

    # not the one-step row: an N change across the whole range, judged against the same 4 us
    across = bench.range_relocks()
    show(across, RELOCK_LIMIT_US)
    show_lock(bench, across, RELOCK_LIMIT_US, "relock_range")
    print(f"relock_range_us = {modelrun.worst_time(across, RELOCK_LIMIT_US):.4f}")

    dropout = bench.dropouts()
    show(dropout, RELOCK_LIMIT_US)
    show_lock(bench, dropout, RELOCK_LIMIT_US, "relock_dropout")
    print(f"relock_dropout_us = {modelrun.worst_time(dropout, RELOCK_LIMIT_US):.4f}")

    for label, value in bench.bandwidths.items():
        print(f"bw_{label}_mhz = {value:.3f}")
        if label in bench.peakings:
            print(f"peaking_{label}_db = {bench.peakings[label]:.3f}")
    if not bench.bandwidths or not bench.peakings:
        raise ModelError("no case settled inside the tables, so no bandwidth was computed")
    print(f"bw_min_mhz = {min(bench.bandwidths.values()):.3f}")
    print(f"bw_max_mhz = {max(bench.bandwidths.values()):.3f}")
    print(f"bw_mhz = {modelrun.worst_in_window(list(bench.bandwidths.values()), BW_LOW_MHZ, BW_HIGH_MHZ):.3f}")
    print(f"peaking_db = {max(bench.peakings.values()):.3f}")

    supply = bench.supply_sine()
    for name, value in supply.items():
        print(f"{name} = {value:.3f}")
    print(f"supply_pp_ps = {max(supply.values()):.3f}")

    print(f"model_assertion_failures = {bench.failures}")
    print(f"cpu_model_s = {bench.cpu:.1f}")
    if bench.failures:
        raise ModelError(f"{bench.failures} assertion failures of the logic in the model runs")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, blocks.BlockError, params.ParamsError, loopgain.LoopError, ringnoise.RingNoiseError,
            loopnoise.LoopNoiseError, phase_noise.NoiseError, countnoise.CountNoiseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
