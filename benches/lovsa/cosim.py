"""The control logic in a transistor deck: lovsa_ctrl through d_cosim, its bridges, and the host's register
writes, clocked by a short burst of reference edges ahead of the measured run."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "cosim" / "lovsa_cosim.so"

CTRL, NDIV, BAND, TRIM = 0, 1, 2, 3
ENABLE, MANUAL = 1, 4

# the burst's high time is shorter than the reference buffer's guard delay, so no pump window opens in it
BURST_START = 0.5e-9
BURST_PERIOD = 1.0e-9
BURST_HIGH = 0.15e-9
BURST_EDGES = 6
EDGE = 30e-12
BURST_END = BURST_START + (BURST_EDGES - 1) * BURST_PERIOD + BURST_HIGH + EDGE

# logic delays: clock to output of the co-simulated registers, and the bridges. A d_cosim delay of 30 ps
# collapsed the time step at the first falling reference edge after the programming burst, so the register
# outputs switch 1 ps after their inputs and the drivers' 10 ps edges carry the rest
LOGIC_DELAY = 1e-12
BRIDGE_DELAY = 1e-12
DRIVER_EDGE = 10e-12

INPUTS = (["rst_n", "refclk", "s3", "s2", "s1", "s0", "sc3", "sc2", "sc1", "reg_we", "reg_re"] + [f"reg_a{k}" for k in (2, 1, 0)]
          + [f"reg_w{k}" for k in range(15, -1, -1)])
OUTPUTS = ([f"b{k}" for k in range(5, -1, -1)] + [f"t{k}" for k in range(7, -1, -1)]
           + [f"f{k}" for k in range(8, -1, -1)] + ["force", "pump_en", "lock"]
           + [f"count{k}" for k in range(7, -1, -1)])
HOST = ["rst_n", "reg_we", "reg_re"] + [f"reg_a{k}" for k in (2, 1, 0)] + [f"reg_w{k}" for k in range(16)]
COUNT_NODES = [f"count{k}" for k in range(8)]


class CosimError(ValueError):
    pass


def burst_edges():
    return [BURST_START + k * BURST_PERIOD for k in range(BURST_EDGES)]


def burst_source(node_from, node_to, vdd):
    """Reference burst in series with the regular reference source, at zero between its pulses."""
    points = ["0 0"]
    for edge in burst_edges():
        points += [f"{edge:.4e} 0", f"{edge + EDGE:.4e} {vdd}", f"{edge + BURST_HIGH:.4e} {vdd}",
                   f"{edge + BURST_HIGH + EDGE:.4e} 0"]
    return f"Vburst {node_from} {node_to} PWL({' '.join(points)})"


def host_writes(band, trim, enable):
    """Register writes of the host, one a burst edge: two edges for the reset synchroniser, then manual mode,
    band, trim, and the enable last. Without enable the pump stays off (open-loop runs)."""
    if not 0 <= band < 64 or not 0 <= trim < 256:
        raise CosimError(f"band {band} or trim {trim} out of range")
    writes = [(CTRL, MANUAL), (BAND, band), (TRIM, trim), (CTRL, MANUAL | (ENABLE if enable else 0))]
    edges = burst_edges()[2:]
    if len(writes) > len(edges):
        raise CosimError("more writes than burst edges")
    return list(zip(edges, writes))


def host_sources(writes, vdd):
    """Sources of the register port: each write is set up half a burst period ahead of its edge and held
    half a period after it; rst_n rises before the first edge."""
    changes = {name: {} for name in HOST}
    changes["rst_n"][BURST_START / 2] = 1
    for edge, (address, data) in writes:
        values = {"reg_we": 1}
        values.update({f"reg_a{k}": address >> k & 1 for k in range(3)})
        values.update({f"reg_w{k}": data >> k & 1 for k in range(16)})
        for name, value in values.items():
            start, stop = round(edge - BURST_PERIOD / 2, 15), round(edge + BURST_PERIOD / 2, 15)
            changes[name].setdefault(stop, 0)
            changes[name][start] = value
    lines = []
    for name in HOST:
        level = 0
        points = ["0 0"]
        for time, value in sorted(changes[name].items()):
            if value != level:
                points += [f"{time:.4e} {level * vdd}", f"{time + EDGE:.4e} {value * vdd}"]
                level = value
        lines.append(f"V{name} {name} 0 PWL({' '.join(points)})")
    return lines


def logic_lines(vdd, library=LIBRARY):
    library = Path(library)
    if not library.is_file():
        raise CosimError(f"d_cosim library {library} is missing (make cosim builds it)")
    digital_in = " ".join(f"d_{name}" for name in INPUTS)
    digital_out = " ".join(f"d_{name}" for name in OUTPUTS)
    return [
        f"Alogic_in [{' '.join(INPUTS)}] [{digital_in}] lovsa_adc",
        f".model lovsa_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay={BRIDGE_DELAY} "
        f"fall_delay={BRIDGE_DELAY})",
        f"Alogic [{digital_in}] [{digital_out}] lovsa_logic",
        f'.model lovsa_logic d_cosim(simulation="{library}" delay={LOGIC_DELAY})',
        f"Alogic_out [{digital_out}] [{' '.join(OUTPUTS)}] lovsa_dac",
        f".model lovsa_dac dac_bridge(out_low=0 out_high={vdd} t_rise={DRIVER_EDGE} t_fall={DRIVER_EDGE})",
    ] + [f"Rcount{k} count{k} 0 1meg" for k in range(8)] + ["Rlock lock 0 1meg"]


def decode_counts(times, columns, clock_edges, vdd, delay=200e-12):
    """The logic's ring count per reference cycle, read from its count outputs a little after each refclk edge."""
    import numpy as np
    if not len(clock_edges):
        raise CosimError("no refclk edges to read the logic's count at")
    counts = np.zeros(len(clock_edges), dtype=int)
    for k, name in enumerate(COUNT_NODES):
        key = f"v({name})"
        if key not in columns:
            raise CosimError(f"the waveform lacks {key}")
        level = np.interp(np.asarray(clock_edges) + delay, times, columns[key])
        unknown = (level > 0.2 * vdd) & (level < 0.8 * vdd)
        if np.any(unknown):
            raise CosimError(f"{key} sits between the logic levels at a read")
        counts += (level > vdd / 2).astype(int) << k
    return counts
