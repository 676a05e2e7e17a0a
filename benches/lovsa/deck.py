"""Decks of the whole loop, with each analog block as its transistor cell or its behavioural stand-in."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BLOCKS = ("refbuf", "sspd", "pump", "lpf", "ring", "prescaler", "bias", "outbuf")

INSTANCES = {
    "refbuf": "Xrefbuf ref samp samp_b pulse refclk vdd 0 {cell}",
    "sspd": "Xsspd n1 samp samp_b vs vdd 0 {cell}",
    "pump": "Xpump vs vref pulse pump_en t0 t1 t2 t3 t4 t5 ibias vtune vdd 0 {cell}",
    "lpf": "Xlpf vtune vc1 force vforce vdd 0 {cell}",
    "ring": "Xring vtune b0 b1 b2 b3 b4 b5 iring n1 n2 n3 vring vdd 0 {cell}",
    "prescaler": "Xprescaler n2 s0 s1 s2 s3 vdd 0 {cell}",
    "bias": "Xbias en vref ibias iring f0 f1 f2 f3 f4 f5 f6 f7 f8 force vforce vdd 0 {cell}",
    "outbuf": "Xoutbuf n3 clk_p clk_n vdd 0 {cell}",
}

# nets between blocks, each with its wire load
NETS = ("ref samp samp_b pulse refclk n1 n2 n3 vring vs vref ibias iring vtune vc1 vforce "
        "s0 s1 s2 s3 clk_p clk_n").split()

SAVED = ("v(ref) v(samp) v(n1) v(n2) v(s3) v(vtune) v(vs) v(vref) v(clk_p) v(clk_n) i(vsupply)").split()


def bits(value, width, prefix, vdd):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{prefix} code {value} does not fit {width} bits")
    return [f"V{prefix}{k} {prefix}{k} 0 {vdd if value >> k & 1 else 0}" for k in range(width)]


def loop_deck(header, netlist, kinds, band, trim, vtune, ref_delay, stop, vdd,
              pump_enable=True, tune_source=None, band_source=None, beh_params=None, step="1p", period=4e-9,
              reduced=False):
    """Text of one deck. kinds maps each block to 'tx' or 'beh'; tune_source, if given, drives vtune from an ideal source."""
    beh_params = beh_params or {}
    lines = ["* lovsa loop", f".include {header}"]
    if any(kind == "tx" for kind in kinds.values()):
        lines.append(f".include {netlist}")
    if any(kind == "beh" for kind in kinds.values()):
        lines.append(f".include {ROOT / 'benches' / 'behavioural.sp'}")
    lines += ["", "* supply and reference", f"Vsupply vdd 0 PWL(0 0 200p {vdd})",
              f"Vrefsrc refsrc 0 PULSE(0 {vdd} {ref_delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})",
              "Rrefsrc refsrc ref 50"]
    lines += ["", "* codes and enables"]
    if band_source:
        lines += band_source
    else:
        lines += bits(band, 6, "b", vdd)
    lines += bits(trim, 6, "t", vdd) + bits(0, 9, "f", vdd)
    lines += ["Vforce force 0 0", f"Vpump_en pump_en 0 {vdd if pump_enable else 0}", f"Ven en 0 {vdd}"]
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
    lines += ["", "* loads and wires", "Cclk_p clk_p 0 20f", "Cclk_n clk_n 0 20f"]
    lines += [f"Cw_{net} {net} 0 {{cwire*wscale}}" for net in NETS]
    if tune_source:
        lines += ["", "* open loop: vtune held by the bench", tune_source]
    else:
        lines += ["", "* preset filter state", f".ic v(vtune)={vtune:.6f} v(vc1)={vtune:.6f}"]
    lines += ["", ".option method=trap",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10",
              "save " + " ".join(SAVED),
              f"tran {step} {stop:.6e} 0 {step} uic",
              "wrdata waves.txt " + " ".join(SAVED),
              "rusage totaltime",
              ".endc", ".end", ""]
    return "\n".join(lines)
