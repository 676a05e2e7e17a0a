"""Band overlap across the steps of bit 4 of the ring's bank, on the transistor ring with its loads at one corner."""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import osc as bench  # noqa: E402
from lovsa import osc  # noqa: E402
from lovsa.blocks import BlockError, Blocks  # noqa: E402
from lovsa.measure import MeasurementError  # noqa: E402

CELLS = ("ring", "outbuf", "sspd", "prescaler", "lpf", "bias")
# codes 15 to 16, 31 to 32 and 47 to 48 set bit 4 and clear the bits below it, each with the bit-0 steps on
# either side
GROUPS = (range(14, 18), range(30, 34), range(46, 50))
LIMITS = ROOT / "signoff" / "lovsa.limits.toml"
FAILED = "bank check failed: band overlap under the specification's"


class CheckError(RuntimeError):
    pass


def overlap_limit(path=LIMITS):
    """The specification's least band overlap, in percent of a step."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the limits in {path}: {error}") from error
    found = [row for row in rows if row.get("name") == "band_overlap"]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise CheckError(f"{path} gives no single least band overlap")
    return float(found[0]["min"])


def adjacent_pairs(groups):
    return [(code, code + 1) for group in groups for code in list(group)[:-1]]


def judge(pairs, shares, limit):
    """The pairs whose overlap in percent lies under limit, and the index of the least."""
    shares = 100 * np.asarray(shares, dtype=float)
    if shares.size != len(pairs) or shares.size == 0 or not np.all(np.isfinite(shares)):
        raise CheckError("the overlaps do not match the pairs of codes, or are not finite")
    return [pair for pair, share in zip(pairs, shares) if share < limit], int(np.argmin(shares))


def corner_files(folder, corner):
    """The corner's header, as the sign-off command writes it, and a netlist of the oscillator bench's cells."""
    result = subprocess.run(["bash", str(ROOT / "benches" / "corner.sh"), corner], capture_output=True, text=True)
    if result.returncode != 0:
        raise CheckError(f"no header for corner {corner}: {result.stderr.strip()}")
    vdd = re.search(r"(?m)^\.param vdd=(\S+)$", result.stdout)
    if not vdd:
        raise CheckError(f"the header of corner {corner} gives no supply")
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(result.stdout)
    netlist.write_text("".join(f'.include "{ROOT / "analog" / f"{cell}.sp"}"\n' for cell in CELLS))
    return header, netlist, float(vdd.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bank_check")
    arguments = parser.parse_args()
    folder = (arguments.out / arguments.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    limit = overlap_limit()
    header, netlist, vdd = corner_files(folder, arguments.corner)
    simulator = Blocks(folder, str(header), str(netlist), vdd)
    codes = [code for group in GROUPS for code in group]
    table = bench.band_points(simulator, codes, "bank")
    steps = adjacent_pairs(GROUPS)
    shares = osc.pair_overlaps(table, codes, bench.BAND_VTUNE, bench.MID_VTUNE, steps)

    for (low, high), share in zip(steps, shares):
        print(f"overlap_{low}_{high}_pct = {100 * share:.2f}")
    below, least = judge(steps, shares, limit)
    print(f"overlap_min_pct = {100 * shares[least]:.2f}")
    print(f"overlap_min_codes = {steps[least][0]} to {steps[least][1]}")
    print(f"overlap_limit_pct = {limit:g}")
    print(f"cpu_s = {sum(simulator.cpu.values()):.1f}")
    if below:
        print(f"{FAILED} {limit:g}% at codes " + ", ".join(f"{low} to {high}" for low, high in below))
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (CheckError, BlockError, MeasurementError, bench.BenchError) as error:
        print(f"bank check could not run: {error}", file=sys.stderr)
        sys.exit(2)
