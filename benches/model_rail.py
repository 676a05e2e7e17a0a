"""The model bench's cases on the parameter file of an earlier run, with a rail spectrum given by its level and
corner, or with no rail noise."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from lovsa import countnoise, loopgain, params  # noqa: E402
from lovsa.modelrun import ModelError  # noqa: E402


def parse_points(text):
    """Pairs 'MHZ:NV,MHZ:NV,...' as (Hz, V/sqrt(Hz)); anything else fails."""
    points = []
    for pair in text.split(","):
        try:
            at, level = (float(word) for word in pair.split(":"))
        except ValueError as error:
            raise countnoise.CountNoiseError(f"spectrum point {pair!r} is not MHZ:NV") from error
        points.append((at * 1e6, level * 1e-9))
    return points


def main():
    parser = argparse.ArgumentParser(description="model bench cases with a rail spectrum of a given shape")
    parser.add_argument("--params", required=True, help="model_params.txt of a model bench run")
    parser.add_argument("--folder", required=True, help="run folder, made if missing")
    parser.add_argument("--krail-mhz-per-mv", type=float, help="rail pushing; with no level, no rail noise")
    parser.add_argument("--level-nv", type=float, help="rail density below the corner (nV/sqrt(Hz))")
    parser.add_argument("--corner-mhz", type=float, default=1.0, help="above it the density falls as 1/f")
    parser.add_argument("--points", help="rail density through MHZ:NV pairs with commas between them, held at the "
                        "end levels beyond; in place of --level-nv")
    parser.add_argument("--top-mhz", type=float, help="highest frequency the sequences carry")
    args = parser.parse_args()
    if args.level_nv is not None and args.points is not None:
        parser.error("--level-nv and --points exclude each other")
    shaped = args.level_nv is not None or args.points is not None
    if shaped != (args.krail_mhz_per_mv is not None):
        parser.error("a rail density (--level-nv or --points) and --krail-mhz-per-mv go together")

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = Path(args.params).resolve()
    bench = model.Bench(folder, parameter_file, params.read(parameter_file))
    if shaped:
        if args.points is not None:
            points = parse_points(args.points)
            frequency, density = countnoise.points_spectrum(points)
            print("note: rail through " + ", ".join(f"{level * 1e9:g} nV/sqrt(Hz) at {at / 1e6:g} MHz"
                                                    for at, level in points) + ", held at the end levels beyond")
        else:
            frequency, density = countnoise.shaped_spectrum(args.level_nv * 1e-9, args.corner_mhz * 1e6)
            print(f"note: rail of {args.level_nv} nV/sqrt(Hz) up to {args.corner_mhz} MHz, falling as 1/f above")
        top = None if args.top_mhz is None else args.top_mhz * 1e6
        bench.use_rail(frequency, density, args.krail_mhz_per_mv * 1e9, top)
    else:
        print("note: no rail noise")
    model.report(bench)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, params.ParamsError, loopgain.LoopError, countnoise.CountNoiseError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
