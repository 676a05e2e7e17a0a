"""Decks of the whole loop, with each analog block as its transistor cell or its behavioural stand-in."""

import re
from pathlib import Path

from . import cosim

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ("refbuf", "sspd", "pump", "lpf", "ring", "prescaler", "bias", "outbuf")

INSTANCES = {
    "refbuf": "Xrefbuf ref samp samp_b pulse refclk vdd 0 {cell}",
    "sspd": "Xsspd n1 samp samp_b vs vdd 0 {cell}",
    "pump": "Xpump vs vref pulse pump_en t0 t1 t2 t3 t4 t5 t6 t7 ibias vtune vdd 0 {cell}",
    "lpf": "Xlpf vtune vc1 force vforce vdd 0 {cell}",
    "ring": "Xring vtune b0 b1 b2 b3 b4 b5 vstab n1 n2 n3 vring vdd 0 {cell}",
    "prescaler": "Xprescaler n2 s0 s1 s2 s3 sc1 sc2 sc3 vdd 0 {cell}",
    "bias": "Xbias en vstab vring vref ibias f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd 0 {cell}",
    "outbuf": "Xoutbuf n3 clk_p clk_n vdd 0 {cell}",
}

# nets between blocks, each with its wire load
NETS = ("ref samp samp_b pulse refclk n1 n2 n3 vring vstab vs vref ibias vtune vc1 vforce "
        "s0 s1 s2 s3 sc1 sc2 sc3 clk_p clk_n").split()

SAVED = ("v(ref) v(samp) v(n1) v(n2) v(s3) v(vtune) v(vs) v(vref) v(clk_p) v(clk_n) i(vsupply)").split()
SAVED_LOGIC = SAVED + ["v(vc1)", "v(refclk)", "v(lock)", "v(pump_en)"] + [f"v({node})" for node in cosim.COUNT_NODES]

# The operating point is that of a ring resting at its balanced point, where the regulated rail sits about 3 mV
# above its running level. The ring's start then steps the rail, which kicks the regulators' shared reference,
# and the reference recovers through its low-pass over some 300 ns, moving the ring by a few megahertz. A deck
# that starts the rail and the regulator's pass gate at their running levels starts without that kick.
RAIL_NODES = ("vring", "xbias.rgate")


KICK = "PWL(0 0 5p 50u 25p 50u 30p 0)"
# The ring's balanced point is a steep operating point. ngspice's Newton iteration from the guesses, and gmin
# stepping after it, find it in most decks; of the 210 oscillator and loop bench decks of one sign-off run with a
# planted fault, one failed so and left source stepping stranded, and gmin stepping from the start (noopiter)
# found it, while that start failed on two other decks that the first found. A deck whose operating point is
# unfound therefore runs once more from the other start, and fails if that is unfound too.
OP_UNFOUND = re.compile(r"operating point could not be simulated")
OP_OPTIONS = ".option method=trap\n.option rshunt=1e9\n"


def other_op_start(text):
    """The same deck with gmin stepping from the start of its operating point."""
    if text.count(OP_OPTIONS) != 1:
        raise ValueError("the deck does not hold the operating-point options once")
    return text.replace(OP_OPTIONS, OP_OPTIONS.replace("rshunt=1e9", "rshunt=1e9 noopiter"))
STABLE_GUESS_V = 0.35
RAIL_GUESS_V = 0.54


def bits(value, width, prefix, vdd):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{prefix} code {value} does not fit {width} bits")
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd if value >> k & 1 else 0}" for k in range(width)]


def reference_source(vdd, ref_delay, period):
    """The regular reference with 30 ps edges."""
    return f"PULSE(0 {vdd} {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})"


def loop_deck(header, netlist, kinds, band, trim, vtune, ref_delay, stop, vdd,
              pump_enable=True, tune_source=None, band_source=None, beh_params=None, step="1p", period=4e-9,
              reduced=False, logic=False, piped=False, rail=None, saved=None):
    """Text of one deck. kinds maps each block to 'tx' or 'beh'; tune_source, if given, drives vtune from an ideal source.
    With logic, lovsa_ctrl drives the codes and enables through d_cosim in manual mode, programmed by a burst of
    reference edges ahead of the regular reference, and pump_enable becomes its CTRL enable bit. A piped deck
    leaves the transient and its output to the commands that drive it."""
    beh_params = beh_params or {}
    if logic and (reduced or band_source or ref_delay < cosim.BURST_END + 0.5e-9):
        raise ValueError("the logic needs the whole deck and a regular reference after its programming burst")
    if rail is not None and (set(rail) != set(RAIL_NODES) or kinds["bias"] != "tx"):
        raise ValueError(f"a rail start needs the transistor bias block and a level for each of {RAIL_NODES}")
    saved = saved or (SAVED_LOGIC if logic else SAVED)
    lines = ["* lovsa loop", f".include {header}"]
    if any(kind == "tx" for kind in kinds.values()):
        lines.append(f".include {netlist}")
    if any(kind == "beh" for kind in kinds.values()):
        lines.append(f".include {ROOT / 'benches' / 'behavioural.sp'}")
    regular = reference_source(vdd, ref_delay, period)
    lines += ["", "* supply and reference", f"Vsupply vdd 0 {vdd}"]
    if logic:
        lines += [cosim.burst_source("refsrc", "refregular", vdd), f"Vrefsrc refregular 0 {regular}"]
    else:
        lines += [f"Vrefsrc refsrc 0 {regular}"]
    lines += ["Rrefsrc refsrc ref 50"]
    if logic:
        lines += ["", "* control logic in manual mode, and its host"]
        lines += cosim.logic_lines(vdd)
        lines += cosim.host_sources(cosim.host_writes(band, trim, pump_enable), vdd)
    else:
        lines += ["", "* codes and enables"]
        if band_source:
            lines += band_source
        else:
            lines += bits(band, 6, "b", vdd)
        lines += bits(trim, 8, "t", vdd) + bits(0, 9, "f", vdd)
        lines += ["Vforce force 0 0", f"Vpump_en pump_en 0 {vdd if pump_enable else 0}"]
    lines += [f"Ven en 0 {vdd}"]
    lines += ["", "* blocks"]
    for block in BLOCKS:
        if reduced and block in ("refbuf", "pump"):
            continue
        kind = kinds[block]
        cell = block if kind == "tx" else f"beh_{block} " + " ".join(f"{k}={v}" for k, v in beh_params.get(block, {}).items())
        lines.append(INSTANCES[block].format(cell=cell).rstrip())
    if reduced:
        # frequency sweeps only: the sampler tracks and the pump is left out
        lines += [f"Vsamp samp 0 {vdd}", "Vsamp_b samp_b 0 0", "Vpulse pulse 0 0", "Rrefclk refclk 0 1meg",
                  "Ribias_load ibias 0 100k", "Rref ref 0 1meg"]
    # the deck starts from the operating point with the bias settled, where the ring rests at its balanced
    # point, so a short current pulse into one node starts it
    lines += ["", "* ring start, a bench stimulus", f"Ikick 0 n1 {KICK}"]
    lines += ["", "* loads and wires", "Cclk_p clk_p 0 20f", "Cclk_n clk_n 0 20f"]
    lines += [f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in NETS]
    if tune_source:
        lines += ["", "* open loop: vtune held by the bench", tune_source]
    else:
        lines += ["", "* preset filter state", f".ic v(vtune)={vtune:.6f} v(vc1)={vtune:.6f}"]
    if rail is not None:
        lines += ["", "* rail at its running level", ".ic " + " ".join(f"v({node})={rail[node]:.6f}" for node in RAIL_NODES)]
    # The prescaler's dynamic stages, clocked at the self-biased mid-level, leave the operating point singular
    # or unfound, so its clock is held low until the transient starts, 1 Gohm from every node to ground (0.5 nA
    # at 0.5 V) keeps its floating nodes defined, and the bias and the ring get guesses.
    guess = " ".join(f"v({node})={RAIL_GUESS_V / 2:g}" for node in ("n1", "n2", "n3"))
    lines += ["", ".option method=trap", ".option rshunt=1e9",
              f".nodeset v(vstab)={STABLE_GUESS_V:g} v(vring)={RAIL_GUESS_V:g} {guess}",
              *([".ic v(xprescaler.clock)=0"] if kinds["prescaler"] == "tx" else []),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10",
              # the d_cosim bridges would cut trtol to 1 for the whole deck, which collapses the time step on the
              # ring's edges, so the default of the transistor-only decks is kept
              *(["set xtrtol=7"] if logic else []),
              "save " + " ".join(saved)]
    if not piped:
        lines += [f"tran {step} {stop:.6e} 0 {step}", "wrdata waves.txt " + " ".join(saved), "rusage totaltime"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
