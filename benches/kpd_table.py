"""Writes the logic's detector-gain table from the sampler testbench's logs at tt, ss and ff."""

import argparse
import sys
from pathlib import Path

from lovsa import kpdtable

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder of the block testbench runs, with CORNER/sspd/run.log for tt, ss, ff")
    parser.add_argument("--reference", type=float, required=True,
                        help="detector gain (V/rad) that the trim product assumes, where the scale is 1")
    parser.add_argument("--output", default=str(ROOT / "rtl" / "lovsa_kpd_table.sv"))
    args = parser.parse_args()
    runs = Path(args.runs)
    fits = {}
    for corner in kpdtable.FIT_CORNERS:
        log = runs / corner / "sspd" / "run.log"
        if not log.is_file():
            raise kpdtable.TableError(f"{log} is missing")
        fits[corner] = kpdtable.parse_log(log.read_text(), corner)
    edges, entries = kpdtable.build(fits, args.reference)
    source = (f"the sampler testbench (benches/sspd_tb.sp) at {', '.join(kpdtable.FIT_CORNERS)}, "
              f"reference {args.reference:g} V/rad")
    Path(args.output).write_text(kpdtable.render(edges, entries, source))
    for corner, (speed, points) in fits.items():
        gains = ", ".join(f"{k:.4f} at {f / 1e9:.3f} GHz" for f, k in points)
        print(f"{corner}: speed count {speed:.1f}, K_PD {gains}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except kpdtable.TableError as error:
        print(f"kpd table failed: {error}", file=sys.stderr)
        sys.exit(1)
