"""Open-loop phase noise of the loop's sources other than the ring, at one corner and operating point."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
from lovsa import blocks, loopgain, measure, params, railparts  # noqa: E402
from noise import phase_noise as pn  # noqa: E402
from noise.phase_noise import BOLTZMANN_J_PER_K, NoiseError  # noqa: E402

REFERENCE_HZ = 250e6
FAILED = measure.RUN_FAILED
BIAS_CURRENT_A = 5e-6
TRIM_BITS = blocks.TRIM_BITS

# a regulated supply is assumed, and the datasheet states it
SUPPLY_NOISE_V_PER_RTHZ = 30e-9

# gated and sampled noise folds from every harmonic of the reference, so the spectra run to 400 of them
HARMONICS = 400
NOISE_POINTS_PER_DECADE = 10

# the sampling edge: samp falls on the reference's rising edge, through these nodes of refbuf
SAMPLING_PATH = ("ref_b", "ref_f", "x", "sa", "samp")
# the guard line's output is still low when the sampling edge passes
GUARD_NODE = "ref_d"
REFBUF_PORTS = ("ref", "samp", "samp_b", "pulse", "refclk")
RAILS = ("vdd", "vss")
REFERENCE_EDGE_S = 30e-12
EDGE_AT_S = 0.3e-9
EDGE_STOP_S = 0.7e-9
EDGE_STEP = "0.5p"
SLOPE_WINDOW_S = 2e-12
# stage inputs are swept from 50 mV to 50 mV under the supply in 1 mV steps
HOLD_SWEEP_V = (0.05, 0.001)
MID_TOLERANCE_V = 5e-3

HOLD_FREQUENCIES_HZ = (1e9, 4e9)
HOLD_SPREAD = 0.05

RAIL_INSTANCE = "xbias"
RAIL_SUM_TOLERANCE = 0.01
RAIL_REPORT_HZ = ((10e3, "10khz"), (100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz"), (30e6, "30mhz"))

NOT_COVERED = (
    "ring: its own source is built elsewhere",
    "bias: noise of ibias and vref, which are ideal sources in the pump's noise run",
    "rail: the ring's current drawn from the rail as a noiseless mean, so the regulator's response to the "
    "ring's own current pulses is left out",
    "detector: the isolation inverter and its 200 kohm bias resistor, tracked and held with the kT/C",
    "reference buffer: the stages that drive samp_b alone (the pmos switch's edge)",
    "reference: the reference source and its 50 ohm, which are the user's",
    "pump: noise of its switching edges, beyond the stationary noise gated by the pulse",
    "filter: the force switches' off-state leakage",
    "supply: only through K_push of the ring, not through refbuf, sampler or pump",
    "output buffer: after the ring, outside the loop",
)


class LoopNoiseError(RuntimeError):
    pass


# pure conversions

def resistor_tune_density(r_ohm, c1_f, c2_f, temp_k, offset_hz):
    """S_v on vtune of the filter resistor, 4kTR |C1 / (C1 + C2 + s R C1 C2)|^2, with the pump an open
    current source: 4kTR C1^2/(C1+C2)^2 below the C2 pole and 4kTR / (2 pi f R C2)^2 above it."""
    r = float(pn.positive("filter R", r_ohm))
    c1, c2 = float(pn.positive("C1", c1_f)), float(pn.positive("C2", c2_f))
    s = 2j * math.pi * pn.offsets_grid(offset_hz)
    transfer = c1 / (c1 + c2 + s * r * c1 * c2)
    return 4 * BOLTZMANN_J_PER_K * float(pn.positive("temperature", temp_k)) * r * np.abs(transfer) ** 2


def log_interpolate(frequency_hz, density, at_hz):
    """Density at at_hz, interpolated on log axes, which must lie inside the given frequencies."""
    frequency = pn.offsets_grid(frequency_hz)
    density = pn.positive("noise density", density)
    if density.shape != frequency.shape:
        raise NoiseError(f"{density.size} densities on {frequency.size} frequencies")
    at = np.atleast_1d(np.asarray(at_hz, dtype=float))
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"the spectrum runs from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, not "
                         f"{at.min():.3g} to {at.max():.3g} Hz")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def harmonic_sum(frequency_hz, density, reference_hz, weights):
    """Sum over k of weights[k-1] S(k f_ref), with S read off the spectrum."""
    weights = np.asarray(weights, dtype=float)
    harmonics = float(pn.positive("reference frequency", reference_hz)) * np.arange(1, weights.size + 1)
    return float(np.sum(weights * log_interpolate(frequency_hz, density, harmonics)))


def gated_density(frequency_hz, density, share, reference_hz, offset_hz, harmonics=HARMONICS):
    """Low-offset density of a stationary noise current switched on for a share D of each reference period:
    D^2 S(f) + sum over k != 0 of |W_k|^2 S(k f_ref), with |W_k| = |sin(pi k D) / (pi k)|. White noise
    comes out as D S, and flicker, which lies far below the reference, as D^2 S. The harmonics past the
    last are taken at its density."""
    share = float(share)
    if not 0 < share <= 1:
        raise NoiseError(f"the gated share must lie in (0, 1], not {share}")
    k = np.arange(1, harmonics + 1)
    weights = 2 * (np.sin(math.pi * k * share) / (math.pi * k)) ** 2
    rest = share * (1 - share) - float(np.sum(weights))
    folded = harmonic_sum(frequency_hz, density, reference_hz, weights)
    top = float(log_interpolate(frequency_hz, density, harmonics * reference_hz)[0])
    return share ** 2 * log_interpolate(frequency_hz, density, offset_hz) + folded + max(rest, 0.0) * top


def sampled_density(frequency_hz, density, reference_hz, offset_hz, harmonics=HARMONICS):
    """Low-offset density of a noise read once a reference period: S(f) + 2 sum over k >= 1 of S(k f_ref).
    The spectrum must have fallen well below its low-frequency level by its top, which is checked."""
    folded = harmonic_sum(frequency_hz, density, reference_hz, np.full(harmonics, 2.0))
    top = float(log_interpolate(frequency_hz, density, harmonics * reference_hz)[0])
    first = float(log_interpolate(frequency_hz, density, reference_hz)[0])
    if top > 0.01 * first:
        raise NoiseError(f"the spectrum at {harmonics} reference harmonics is {top / first:.3g} of its value at "
                         f"the first, so the folded sum is not complete")
    return log_interpolate(frequency_hz, density, offset_hz) + folded


def edge_jitter_s(frequency_hz, timing, reference_hz, harmonics=HARMONICS):
    """rms timing error of one edge from the folded part of a timing spectrum, sqrt(f_ref sum S_t(k f_ref))."""
    return math.sqrt(reference_hz * harmonic_sum(frequency_hz, timing, reference_hz, np.ones(harmonics)))


def tune_density(current_density, impedance, offset_hz):
    """S_v on vtune of a noise current into the filter, S_i |Z(j 2 pi f)|^2."""
    offset = pn.offsets_grid(offset_hz)
    z = np.asarray(impedance(2j * math.pi * offset), dtype=complex)
    if z.shape != offset.shape or not np.all(np.isfinite(z)):
        raise NoiseError("the filter impedance is not finite at every offset")
    return pn.non_negative("noise current", current_density) * np.abs(z) ** 2


def timing_density(sv_v2_per_hz, slope_v_per_s):
    """S_t = S_v / slope^2 of a voltage noise on a node that crosses its threshold at the given slope."""
    slope = np.asarray(slope_v_per_s, dtype=float)
    if not np.all(np.isfinite(slope)) or np.any(slope == 0):
        raise NoiseError(f"an edge slope must be finite and not zero, not {slope}")
    return pn.non_negative("S_v", sv_v2_per_hz) / slope ** 2


def edge_slope(time, value, level, after, window=SLOPE_WINDOW_S):
    """Direction and slope (V/s, signed) of the first crossing of level after the given time, from a straight
    line through the points within window of the crossing."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    found = []
    for edge in ("rise", "fall"):
        times = measure.crossings(time, value, level, edge)
        times = times[times > after]
        if times.size:
            found.append((times[0], edge))
    if not found:
        raise NoiseError(f"no crossing of {level:.3f} V after {after * 1e12:.1f} ps")
    crossing, edge = min(found)
    near = np.abs(time - crossing) <= window
    if np.count_nonzero(near) < 3:
        raise NoiseError(f"fewer than three points within {window * 1e12:.1f} ps of the edge at "
                         f"{crossing * 1e12:.1f} ps")
    slope = float(np.polyfit(time[near] - crossing, value[near], 1)[0])
    if (slope > 0) != (edge == "rise"):
        raise NoiseError(f"the {edge} edge at {crossing * 1e12:.1f} ps has a slope of the other sign")
    return edge, slope, float(crossing)


def hold_capacitance(frequency_hz, voltage, spread=HOLD_SPREAD):
    """Capacitance on a node from the complex voltage of a 1 A AC current into it, C = Im(1/V) / (2 pi f),
    which must agree within spread over the frequencies given."""
    frequency = pn.offsets_grid(frequency_hz)
    voltage = np.asarray(voltage, dtype=complex)
    if voltage.shape != frequency.shape or not np.all(np.isfinite(voltage)) or np.any(voltage == 0):
        raise NoiseError("the held node needs one finite, nonzero AC voltage at each frequency")
    capacitance = np.imag(1 / voltage) / (2 * math.pi * frequency)
    if np.any(capacitance <= 0):
        raise NoiseError(f"the held node looks inductive: {capacitance} F")
    if np.ptp(capacitance) > spread * np.min(capacitance):
        raise NoiseError(f"the held node's capacitance moves from {capacitance.min() * 1e15:.3f} to "
                         f"{capacitance.max() * 1e15:.3f} fF over the frequencies, so it is not one capacitor")
    return float(np.mean(capacitance))


def flicker_corner_hz(frequency_hz, density, white):
    """Frequency below which the density first stays above twice the given white level, or the lowest
    frequency if it never falls to it."""
    frequency = pn.offsets_grid(frequency_hz)
    density = pn.positive("noise density", density)
    above = density > 2 * white
    if not above[0]:
        return float(frequency[0])
    below = np.nonzero(~above)[0]
    if below.size == 0:
        return float(frequency[-1])
    i = below[0]
    return float(math.exp(np.interp(math.log(2 * white), np.log(density[[i, i - 1]]),
                                    np.log(frequency[[i, i - 1]]))))


def every_column(path):
    """Scale and every column of a wrdata file by name."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError as error:
        raise LoopNoiseError(f"cannot read {path}: {error}") from error
    try:
        return measure.read_wrdata(path, names[1:])
    except measure.MeasurementError as error:
        raise LoopNoiseError(str(error)) from error


def device_totals(columns):
    """Each device's own output noise vector (onoise_<device>), without the vectors of its separate sources,
    which carry the device's name and a suffix, and without the run's totals."""
    names = [name.lower() for name in columns if name.lower().startswith("onoise_")]
    kept = {}
    for name in names:
        if name in ("onoise_spectrum", "onoise_total"):
            continue
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        kept[name] = np.asarray(columns[name], dtype=float)
    return kept


def rail_parts(columns, instance=RAIL_INSTANCE, tolerance=RAIL_SUM_TOLERANCE):
    """Rail noise density (V^2/Hz) of each part of railparts.NAMES, and the total. The bench's own devices
    outside the bias instance count as other. Every part must be present, and the parts must sum to the
    square of onoise_spectrum within tolerance at every frequency."""
    columns = {name.lower(): value for name, value in columns.items()}
    if "onoise_spectrum" not in columns:
        raise LoopNoiseError("the rail noise run wrote no onoise_spectrum")
    total = np.asarray(columns["onoise_spectrum"], dtype=float) ** 2
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise LoopNoiseError("the rail's total noise is not positive and finite")
    devices = device_totals(columns)
    inside = {name: value for name, value in devices.items()
              if name[len("onoise_"):].partition(".")[2].startswith(instance.lower() + ".")}
    try:
        parts = railparts.split(inside, instance)
    except railparts.RailPartsError as error:
        raise LoopNoiseError(str(error)) from error
    outside = [value ** 2 for name, value in devices.items() if name not in inside]
    if outside:
        parts[railparts.OTHER] = parts.get(railparts.OTHER, 0.0) + sum(outside)
    missing = [name for name in railparts.NAMES if name not in parts]
    if missing:
        raise LoopNoiseError(f"no device of the rail falls in {', '.join(missing)}")
    for name, value in parts.items():
        if value.shape != total.shape or not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise LoopNoiseError(f"the rail's part {name} is not positive and finite at every frequency")
    ratio = sum(parts.values()) / total
    worst = int(np.argmax(np.abs(ratio - 1)))
    if abs(ratio[worst] - 1) > tolerance:
        raise LoopNoiseError(f"the rail's parts sum to {ratio[worst]:.4f} of its total noise at point {worst}, "
                             f"outside {tolerance:.0%}")
    return {name: parts[name] for name in railparts.NAMES}, total


# netlist

def refbuf_node(node):
    return node if node in REFBUF_PORTS else f"xrefbuf.{node}"


def subcircuit(netlist, name):
    """Lines of one .subckt, joined over continuations, from a netlist and the files it includes."""
    seen = set()

    def lines_of(path):
        path = Path(path)
        if path in seen:
            return []
        seen.add(path)
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LoopNoiseError(f"cannot read netlist {path}: {error}") from error
        out = []
        for line in text.splitlines():
            line = line.split(" $")[0]
            words = line.split()
            if words and words[0].lower() == ".include":
                out += lines_of(path.parent / words[1].strip("\"'"))
            elif line.startswith("+") and out:
                out[-1] += " " + line[1:]
            else:
                out.append(line)
        return out

    body, inside = [], False
    for line in lines_of(netlist):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                raise LoopNoiseError(f"subcircuit {name} is defined twice")
            inside = True
            body.append(words)
        elif inside:
            body.append(words)
            if words[0].lower() == ".ends":
                inside = False
    if not body:
        raise LoopNoiseError(f"subcircuit {name} is not in {netlist}")
    if inside:
        raise LoopNoiseError(f"subcircuit {name} has no .ends")
    return body


def stage(body, node):
    """The transistors of the channel-connected group that drives node (every device whose drain or source
    joins it, directly or through other devices' channels, without crossing a rail), and the gate nodes
    from outside the group that steer it."""
    ports = [word.lower() for word in body[0][2:]]
    rails = {*ports[-2:], *RAILS}
    devices = {}
    for words in body[1:]:
        if words[0][0].lower() == "n":
            if len(words) < 6:
                raise LoopNoiseError(f"transistor line {' '.join(words)} has too few nodes")
            drain, gate, source = (word.lower() for word in words[1:4])
            devices[words[0].lower()] = (drain, gate, source)
    nodes, group, grown = {node}, set(), True
    while grown:
        grown = False
        for name, (drain, _, source) in devices.items():
            if name not in group and (drain in nodes or source in nodes):
                group.add(name)
                nodes |= {drain, source} - rails
                grown = True
    if not group:
        raise LoopNoiseError(f"no transistor drives node {node}")
    inputs = {devices[name][1] for name in group} - nodes - rails
    return sorted(group), sorted(inputs)


# decks

def noise_lines(output, source, start_hz, stop_hz, wave, vectors, before=()):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            *before,
            f"noise v({output}) {source} dec {NOISE_POINTS_PER_DECADE} {start_hz:.6e} {stop_hz:.6e} 1",
            # noise leaves its totals current, and its spectra are the plot before
            "setplot previous",
            f"wrdata {wave} " + " ".join(vectors),
            ".endc", ".end", ""]


def pump_lines(trim, vdd, pulse, vout):
    return [f"Vpulse pulse 0 {pulse}", f"Vpump_en pump_en 0 {vdd}",
            *blocks.bit_sources("t", trim, TRIM_BITS, vdd),
            f"Vout out 0 {vout:.6f}",
            "Xpump vs vref pulse pump_en " + " ".join(f"t{k}" for k in range(TRIM_BITS)) + " ibias out vdd 0 pump"]


class Measurements:
    """The block simulations behind the sources, run through blocks.Blocks in their own folders."""

    def __init__(self, folder, header, netlist, vdd, temp_c):
        self.blocks = blocks.Blocks(folder, header, netlist, vdd)
        self.netlist, self.vdd, self.temp_c = netlist, float(vdd), float(temp_c)
        self.cpu, self.logs = {}, {}

    def run(self, name, text, waves):
        """Run one deck through blocks.Blocks.run, but judge an operating point by its result. The kit's
        devices report singular thermal nodes while gmin stepping and the op still converges, so those
        warnings alone do not fail a run, while a failed solution does."""
        try:
            return self.blocks.run(name, text, waves, failed=FAILED)
        except (blocks.BlockError, measure.MeasurementError) as error:
            raise LoopNoiseError(str(error)) from error
        finally:
            self.cpu[name] = self.blocks.cpu.get(name, 0.0)
            log = self.blocks.folder / name / f"{name}.log"
            self.logs[name] = log.read_text() if log.exists() else ""

    def pump_current_noise(self, trim, vtune, start_hz, stop_hz):
        """Output current noise density of the pump (A^2/Hz) into vtune held at the operating point, with the
        gate on and vs at vref. vref takes the replica's level through an ideal source, so the replica's own
        noise stays out."""
        vdd = self.vdd
        lines = self.blocks.includes("pump output current noise at the lock point")
        lines += [f"Vsupply vdd 0 {vdd}", f"Ibias vdd ibias {BIAS_CURRENT_A}",
                  "",
                  "* the bias block's replica of the sampling point, copied onto vref without its noise",
                  f"Ven en 0 {vdd}", "Vforce force 0 0", *blocks.bit_sources("f", 0, blocks.DAC_BITS, vdd),
                  "Xbias en vstab vring vrep ibias_bias " + " ".join(f"f{k}" for k in range(blocks.DAC_BITS))
                  + " force vforce vdd 0 bias",
                  "Nload_ibias ibias_bias ibias_bias 0 0 nmos_lvt l=20n nfin=8",
                  f"Iload_vring vring 0 {blocks.RAIL_LOAD_A:g}",
                  f"Vref vref 0 {vdd / 2:.4f}",
                  "Vin vs vx dc 0 ac 1",
                  "Evs vx 0 vref 0 1",
                  "",
                  "* gate on, output current read through a current-controlled source",
                  *pump_lines(trim, vdd, vdd, vtune),
                  "Hsense sense 0 Vout 1",
                  *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("vs", "vref", "pulse", "ibias", "out")],
                  ""]
        before = ["op", "let level = v(vrep)", "alter vref dc = $&level", "op", "print v(vref) i(vout)"]
        lines += noise_lines("sense", "Vin", start_hz, stop_hz, "pump_noise.txt", ["onoise_spectrum"], before)
        (frequency, columns), = self.run("pump_noise", "\n".join(lines), {"pump_noise.txt": ["onoise_spectrum"]})
        offset = re.search(r"^i\(vout\) = (\S+)", self.logs["pump_noise"], re.MULTILINE)
        if not offset:
            raise LoopNoiseError("the pump noise run printed no output current at its operating point")
        # the current through Vout is the pump's current into vtune, as in the pump table
        return frequency, columns["onoise_spectrum"] ** 2, float(offset.group(1))

    def rail_noise(self, start_hz, stop_hz):
        """Noise density (V^2/Hz) of the ring's rail, and every vector of the noise run by name. The ring's
        mean current is drawn by a noiseless source."""
        vdd = self.vdd
        lines = self.blocks.includes("rail noise of the bias block")
        # the noise analysis needs an AC value on its input source, and the supply is that source
        lines += [f"Vsupply vdd 0 dc {vdd} ac 1", f"Ven en 0 {vdd}", "Vforce force 0 0",
                  *blocks.bit_sources("f", 0, blocks.DAC_BITS, vdd),
                  "Xbias en vstab vring vref ibias " + " ".join(f"f{k}" for k in range(blocks.DAC_BITS))
                  + " force vforce vdd 0 bias",
                  "Nload_ibias ibias ibias 0 0 nmos_lvt l=20n nfin=8",
                  f"Iload_vring vring 0 {blocks.RAIL_LOAD_A:g}",
                  *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("en", "vstab", "vring", "vref", "ibias")],
                  ""]
        lines += noise_lines("vring", "Vsupply", start_hz, stop_hz, "rail_noise.txt", ["all"])
        self.run("rail_noise", "\n".join(lines), {"rail_noise.txt": ["onoise_spectrum"]})
        return every_column(self.blocks.folder / "rail_noise" / "rail_noise.txt")

    def rail_pushing(self, band, vtune):
        try:
            return self.blocks.rail_pushing(band, vtune)
        except (blocks.BlockError, measure.MeasurementError) as error:
            raise LoopNoiseError(str(error)) from error
        finally:
            self.cpu["rail_pushing"] = self.blocks.cpu.get("rail_pushing", 0.0)

    def refbuf_loads(self, trim):
        """The sampler on a quiet ring node, the pump at the operating code and the logic clock load."""
        return [f"Vsupply vdd 0 {self.vdd}", *blocks.refbuf_loads(self.vdd, trim)]

    def sampling_edge(self, trim, nodes):
        """Direction, slope and time of the mid crossing of each node on the reference's rising edge, driven
        through 50 ohm with a 30 ps edge."""
        vdd = self.vdd
        vectors = [f"v({refbuf_node(node)})" for node in nodes]
        lines = self.blocks.includes("sampling edge of refbuf")
        lines += [f"Vrefsrc refsrc 0 PWL(0 0 {EDGE_AT_S:.6e} 0 {EDGE_AT_S + REFERENCE_EDGE_S:.6e} {vdd})",
                  "Rrefsrc refsrc ref 50",
                  *self.refbuf_loads(trim),
                  "",
                  ".option method=trap",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                  "save " + " ".join(vectors),
                  f"tran {EDGE_STEP} {EDGE_STOP_S:.6e} 0 {EDGE_STEP}",
                  "wrdata edge.txt " + " ".join(vectors),
                  ".endc", ".end", ""]
        (time, columns), = self.run("refbuf_edge", "\n".join(lines), {"edge.txt": vectors})
        return {node: edge_slope(time, columns[vector], vdd / 2, EDGE_AT_S) for node, vector in zip(nodes, vectors)}

    def stage_noise(self, trim, node, inputs, devices, start_hz, stop_hz):
        """Noise density (V^2/Hz) on one node of the sampling path from the devices that drive it, with every
        input of the stage held by a noiseless source at the one level that puts the node at mid-supply. The
        guard line is held low, as it is on the sampling edge, because at a steady input it would follow the
        input and close the track gate."""
        vdd = self.vdd
        output = refbuf_node(node)
        first, *others = inputs
        lines = self.blocks.includes(f"refbuf stage noise at {node}")
        lines += ["* stage inputs held together, the guard line low",
                  f"Vhold {refbuf_node(first)} 0 dc {vdd / 2:.4f} ac 1",
                  *[f"Ehold_{other} {refbuf_node(other)} 0 {refbuf_node(first)} 0 1" for other in others],
                  f"Vguard {refbuf_node(GUARD_NODE)} 0 0"]
        if first != "ref":
            lines += ["* the reference source's own noise is the user's",
                      f"Vrefsrc refsrc 0 {vdd}", "Rrefsrc refsrc ref 50 noisy=0"]
        lines += [*self.refbuf_loads(trim), ""]
        vectors = ["onoise_spectrum"] + [f"onoise_{device}" for device in devices]
        flicker = [f"onoise_{device}_1overf" for device in devices]
        wave = f"stage_{node}.txt"
        before = [f"dc Vhold {HOLD_SWEEP_V[0]} {vdd - HOLD_SWEEP_V[0]:.4f} {HOLD_SWEEP_V[1]}",
                  f"meas dc level when v({output})={vdd / 2:.6f}",
                  "alter Vhold dc = $&level", "op", f"print v({output})"]
        lines += noise_lines(output, "Vhold", start_hz, stop_hz, wave, vectors + flicker, before)
        name = f"refbuf_{node}"
        (frequency, columns), = self.run(name, "\n".join(lines), {wave: vectors + flicker})
        level = re.search(rf"^v\({re.escape(output)}\) = (\S+)", self.logs[name], re.MULTILINE)
        if not level or abs(float(level.group(1)) - vdd / 2) > MID_TOLERANCE_V:
            raise LoopNoiseError(f"the stage at {node} settled at {level.group(1) if level else 'no value'} V, not "
                                 f"{vdd / 2:.4f} V")
        own = sum(columns[f"onoise_{device}"] ** 2 for device in devices)
        own_flicker = sum(columns[f"onoise_{device}_1overf"] ** 2 for device in devices)
        return frequency, own, own_flicker

    def refbuf_timing_noise(self, trim, start_hz, stop_hz):
        """Timing noise density (s^2/Hz) of the sampling edge, the sum over the stages of the sampling path of
        each stage's own noise on its output over that output's slope squared, and the figures behind it."""
        body = subcircuit(self.netlist, "refbuf")
        stages = []
        for before, node in zip(("ref",) + SAMPLING_PATH[:-1], SAMPLING_PATH):
            devices, inputs = stage(body, node)
            inputs = [name for name in inputs if name != GUARD_NODE]
            if before not in inputs:
                raise LoopNoiseError(f"the stage that drives {node} is not steered by {before}")
            stages.append((node, devices, [before] + [name for name in inputs if name != before]))
        watched = sorted({node for node, _, inputs in stages for node in [node, *inputs]})
        edges = self.sampling_edge(trim, watched)
        crossings = [edges[node][2] for node in SAMPLING_PATH]
        if np.any(np.diff(crossings) <= 0):
            raise LoopNoiseError("the sampling path crosses out of order: " + ", ".join(
                f"{node} {time * 1e12:.1f} ps" for node, time in zip(SAMPLING_PATH, crossings)))
        total, figures = None, {}
        for node, devices, inputs in stages:
            turns = {edges[name][0] for name in inputs}
            if len(turns) != 1:
                raise LoopNoiseError(f"the inputs of the stage at {node} ({', '.join(inputs)}) do not all move the "
                                     f"same way on the sampling edge, so one level cannot stand for them")
            _, slope, _ = edges[node]
            frequency, own, own_flicker = self.stage_noise(trim, node, inputs, [f"n.xrefbuf.{d}" for d in devices],
                                                           start_hz, stop_hz)
            st = timing_density(own, slope)
            total = st if total is None else total + st
            figures[f"refbuf_slope_{node}_v_per_ps"] = slope * 1e-12
            figures[f"refbuf_timing_1khz_{node}_fs_per_rthz"] = math.sqrt(st[0]) * 1e15
            figures[f"refbuf_flicker_share_{node}_1khz"] = float(own_flicker[0] / own[0])
        return frequency, total, figures

    def hold_capacitance(self, trim):
        """Capacitance on the held node vs with the switch open and the pump's gate off, as at the sampling
        instant, from a 1 A AC current into it."""
        vdd = self.vdd
        lines = self.blocks.includes("capacitance of the held node")
        lines += [f"Vsupply vdd 0 {vdd}",
                  f"Vring ring 0 {vdd / 2}",
                  "Vsamp samp 0 0", f"Vsamp_b samp_b 0 {vdd}",
                  "Xsspd ring samp samp_b vs vdd 0 sspd",
                  f"Ibias vdd ibias {BIAS_CURRENT_A}",
                  "Nrefn vref vref 0 0 nmos_lvt l=20n nfin=4",
                  "Nrefp vref vref vdd vdd pmos_lvt l=20n nfin=4",
                  "Cref vref 0 {50f*cscale}",
                  *pump_lines(trim, vdd, 0, 0.325),
                  "Itest 0 vs dc 0 ac 1",
                  *[f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in ("ring", "samp", "samp_b", "vs", "vref",
                                                                      "pulse", "ibias", "out")],
                  "",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
        for i, frequency in enumerate(HOLD_FREQUENCIES_HZ):
            lines += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                      f"let hold_re = real(v(vs))", f"let hold_im = imag(v(vs))",
                      f"wrdata hold_{i}.txt hold_re hold_im"]
        lines += [".endc", ".end", ""]
        waves = {f"hold_{i}.txt": ["hold_re", "hold_im"] for i in range(len(HOLD_FREQUENCIES_HZ))}
        results = self.run("hold_capacitance", "\n".join(lines), waves)
        voltage = np.array([columns["hold_re"][0] + 1j * columns["hold_im"][0] for _, columns in results])
        return hold_capacitance(np.array(HOLD_FREQUENCIES_HZ), voltage)


# sources

def spectrum_range(offset_hz, reference_hz):
    offset = pn.offsets_grid(offset_hz)
    # a decade grid stops short of its stop by up to one step
    step = 10 ** (1 / NOISE_POINTS_PER_DECADE)
    return min(offset[0], reference_hz) * 0.999, max(offset[-1], HARMONICS * reference_hz) * step * 1.01


def resistor_source(terms, temp_c, offset_hz):
    """Filter resistor: S_phi = K_VCO^2 4kTR |C1 / (C1 + C2 + s R C1 C2)|^2 / f^2."""
    offset = pn.offsets_grid(offset_hz)
    sv = resistor_tune_density(terms.r_filter_ohm, terms.c1_f, terms.c2_f, temp_c + 273.15, offset)
    return pn.Source("filter resistor", offset, pn.tune_line(terms.kvco_hz_per_v, sv, offset), "vco")


def pump_source(frequency_hz, current_density, terms, reference_hz, offset_hz):
    """Pump: S_phi = K_VCO^2 S_i,gated |Z|^2 / f^2, with S_i,gated the gated density of the pump's output
    noise current (D^2 S_i for flicker, D S_i for white noise, D the pulse share)."""
    offset = pn.offsets_grid(offset_hz)
    gated = gated_density(frequency_hz, current_density, terms.pulse_share, reference_hz, offset)
    sv = tune_density(gated, terms.impedance, offset)
    return pn.Source("pump", offset, pn.tune_line(terms.kvco_hz_per_v, sv, offset), "vco")


def detector_source(c_hold_f, temp_c, terms, reference_hz, offset_hz):
    """Detector: S_phi = 2 (kT/C_hold) / f_ref / K_PD^2, the held kT/C spread over the first Nyquist band."""
    offset = pn.offsets_grid(offset_hz)
    level = pn.sampled_ktc(c_hold_f, temp_c + 273.15, reference_hz, terms.kpd_v_per_rad)
    return pn.Source("detector", offset, np.full(offset.size, level), "input")


def refbuf_source(frequency_hz, timing, ring_hz, reference_hz, offset_hz):
    """Reference buffer: S_phi = (2 pi f_ring)^2 S_t, S_t = sum over the stages of the sampling path of
    S_v,own / slope^2, read once a reference period so that its white part folds. The reference source
    and its 50 ohm are the user's and are left out, and so are the stages that drive samp_b alone. Each
    stage's own noise comes from .noise at a steady input, whose bandwidth is that of the stage's output
    resistance and load rather than of its edge, so the folded white part leans to the high side."""
    offset = pn.offsets_grid(offset_hz)
    st = sampled_density(frequency_hz, timing, reference_hz, offset)
    return pn.Source("reference buffer", offset, pn.timing_to_phase(st, ring_hz), "input")


def supply_source(kpush_hz_per_v, offset_hz, density=SUPPLY_NOISE_V_PER_RTHZ):
    """Supply: S_phi = K_push^2 S_vdd / f^2, on an assumed regulated supply of 30 nV/sqrt(Hz)."""
    offset = pn.offsets_grid(offset_hz)
    sv = np.full(offset.size, float(pn.positive("supply noise", density)) ** 2)
    return pn.Source("supply", offset, pn.tune_line(kpush_hz_per_v, sv, offset), "vco")


def rail_source(krail_hz_per_v, frequency_hz, density, offset_hz, name="rail"):
    """Rail: S_phi = K_rail^2 S_vring / f^2, with S_vring the bias block's own noise on the rail."""
    offset = pn.offsets_grid(offset_hz)
    sv = log_interpolate(frequency_hz, density, offset)
    return pn.Source(name, offset, pn.tune_line(krail_hz_per_v, sv, offset), "vco")


def rail_sources(krail_hz_per_v, frequency_hz, parts, offset_hz):
    """One rail source a part, named 'rail: <part>'."""
    return [rail_source(krail_hz_per_v, frequency_hz, density, offset_hz, f"rail: {name}")
            for name, density in parts.items()]


def rail_figures(frequency_hz, parts, total):
    """The rail's noise by part and in all at the report frequencies, in nV/sqrt(Hz)."""
    figures = {}
    for name, density in {**parts, "total": total}.items():
        label = name.replace(" ", "_")
        for at, at_label in RAIL_REPORT_HZ:
            figures[f"rail_noise_{label}_{at_label}_nv_per_rthz"] = math.sqrt(
                log_interpolate(frequency_hz, density, at)[0]) * 1e9
    return figures


def loop_sources(folder, header, netlist, vdd, temp_c, terms, trim, vtune, ring_hz, kpush_hz_per_v, offset_hz,
                 reference_hz=REFERENCE_HZ, band=None):
    """Every source of the loop but the ring at one operating point in the given band, and the figures
    behind them. terms is the loopgain.LoopParameters of that point."""
    if not isinstance(band, int) or not 0 <= band < 64:
        raise LoopNoiseError(f"band {band!r} is not a band code")
    if not isinstance(terms, loopgain.LoopParameters):
        raise LoopNoiseError("terms must be the loop's LoopParameters")
    if not 0 < trim < 2 ** TRIM_BITS:
        raise LoopNoiseError(f"trim code {trim} lies outside 1 to {2 ** TRIM_BITS - 1}")
    if not 0 < vtune < vdd:
        raise LoopNoiseError(f"vtune {vtune} V lies outside the supply")
    offset = pn.offsets_grid(offset_hz)
    ring_hz = float(pn.positive("ring frequency", ring_hz))
    start, stop = spectrum_range(offset, reference_hz)
    bench = Measurements(folder, header, netlist, vdd, temp_c)

    frequency, current, pump_offset = bench.pump_current_noise(trim, vtune, start, stop)
    white = float(log_interpolate(frequency, current, reference_hz)[0])
    c_hold = bench.hold_capacitance(trim)
    rb_frequency, timing, rb_figures = bench.refbuf_timing_noise(trim, start, stop)
    rail_frequency, rail_columns = bench.rail_noise(start, stop)
    parts, rail_total = rail_parts(rail_columns)
    krail = bench.rail_pushing(band, vtune)

    sources = [resistor_source(terms, temp_c, offset),
               pump_source(frequency, current, terms, reference_hz, offset),
               detector_source(c_hold, temp_c, terms, reference_hz, offset),
               refbuf_source(rb_frequency, timing, ring_hz, reference_hz, offset),
               supply_source(kpush_hz_per_v, offset),
               *rail_sources(krail, rail_frequency, parts, offset)]

    figures = {"pump_noise_1khz_pa_per_rthz": math.sqrt(log_interpolate(frequency, current, 1e3)[0]) * 1e12,
               "pump_noise_white_pa_per_rthz": math.sqrt(white) * 1e12,
               "pump_flicker_corner_mhz": flicker_corner_hz(frequency, current, white) / 1e6,
               "pump_current_at_lock_na": pump_offset * 1e9,
               "pulse_share": terms.pulse_share,
               "hold_capacitance_ff": c_hold * 1e15,
               "hold_ktc_mv_rms": math.sqrt(BOLTZMANN_J_PER_K * (temp_c + 273.15) / c_hold) * 1e3,
               "refbuf_jitter_edge_fs": edge_jitter_s(rb_frequency, timing, reference_hz) * 1e15,
               "refbuf_timing_1khz_fs_per_rthz": math.sqrt(log_interpolate(rb_frequency, timing, 1e3)[0]) * 1e15,
               **rb_figures,
               "supply_noise_nv_per_rthz": SUPPLY_NOISE_V_PER_RTHZ * 1e9,
               "kpush_mhz_per_mv": kpush_hz_per_v / 1e9,
               "krail_mhz_per_mv": krail / 1e9,
               **rail_figures(rail_frequency, parts, rail_total),
               "filter_r_kohm": terms.r_filter_ohm / 1e3}
    figures.update({f"cpu_{name}_s": seconds for name, seconds in bench.cpu.items()})
    figures["cpu_noise_s"] = sum(bench.cpu.values())
    return sources, figures


def tune_voltage(parameter_set, band, target_hz):
    """Tune voltage that puts the ring at target_hz in the given band, from the measured table."""
    vtunes = parameter_set.ring_vtune
    fine = np.array([parameter_set.ring_frequency(band, v) for v in vtunes])
    if np.any(np.diff(fine) <= 0):
        raise LoopNoiseError(f"the ring frequency in band {band} does not rise with vtune")
    if not fine[0] <= target_hz <= fine[-1]:
        raise LoopNoiseError(f"band {band} covers {fine[0] / 1e9:.3f} to {fine[-1] / 1e9:.3f} GHz, not "
                             f"{target_hz / 1e9:.3f} GHz")
    low, high = float(vtunes[0]), float(vtunes[-1])
    for _ in range(60):
        middle = (low + high) / 2
        if parameter_set.ring_frequency(band, middle) < target_hz:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser(description="noise sources of the loop but the ring at one operating point")
    parser.add_argument("--params", required=True, help="model parameter file of the corner")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", required=True, help="run folder of the block simulations")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--trim", type=int, required=True)
    parser.add_argument("--n", type=int, required=True)
    args = parser.parse_args()

    parameter_set = params.read(args.params)
    target = args.n * REFERENCE_HZ
    vtune = tune_voltage(parameter_set, args.band, target)
    terms, _, ring, reference = loopgain.loop_parameters(parameter_set, args.band, vtune, args.trim, args.n)
    offset = np.logspace(3, 9, 121)
    sources, figures = loop_sources(args.folder, args.header, args.netlist, parameter_set.vdd_v,
                                    parameter_set.temp_c, terms, args.trim, vtune, ring,
                                    parameter_set.kpush_hz_per_v, offset, reference, band=args.band)
    result = pn.budget(sources, terms.gain, ring, offset)
    print(f"vtune_v = {vtune:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for source in sources:
        label = re.sub(r"[^a-z0-9]+", "_", source.name.lower()).strip("_")
        print(f"jitter_{label}_fs = {result.jitter_s[source.name] * 1e15:.2f}")
    for line in NOT_COVERED:
        print(f"note: not covered: {line}")


if __name__ == "__main__":
    try:
        main()
    except (LoopNoiseError, NoiseError, params.ParamsError, loopgain.LoopError) as error:
        print(f"loop noise failed: {error}", file=sys.stderr)
        sys.exit(1)
