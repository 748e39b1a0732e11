"""An abutment array's VCC current against the sum of its slices' nominal currents, read from a bench's run.log.

    python3 -m stelvo.array_current ARRAY                  as the bench's post in signoff ($SIGNOFF_DIR)
    python3 -m stelvo.array_current ARRAY --log RUN.LOG    by hand

Prints nominal_ua, the sum of current_ua of spec/electrical.toml over the array's slices, and current_pct, the
bench's current_ua as a percentage of it. Each slice's band is its nominal current +-current.band_pct (the
locked rows latch_current, mux2_current and buf_t1_current are exactly that), so the array's band is the same
percentage of the sum.
"""
import argparse
import sys

from stelvo import arrays, lef, runlog, spec

class CurrentError(Exception):
    pass


def bench_current(text):
    """The one current_ua that the bench printed."""
    return runlog.values(text, "current_ua", 1)[0]


def nominal_current(placements, data):
    """Sum of the spec's current_ua over the placed slices, in uA."""
    if not placements:
        raise CurrentError("the array places no slice")
    return sum(spec.cell(data, p.cell)["current_ua"] for p in placements)


def figures(text, placements, data):
    current = bench_current(text)
    nominal = nominal_current(placements, data)
    return {"nominal_ua": nominal, "current_pct": 100.0 * current / nominal}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.array_current", description=__doc__.splitlines()[0])
    parser.add_argument("array", help=f"one of {', '.join(arrays.ARRAYS)}")
    parser.add_argument("--log", help="the run's log (default: $SIGNOFF_DIR/run.log)")
    parser.add_argument("--gds", default="build/gds", help="folder of the slices' GDS, for their widths")
    args = parser.parse_args(argv)
    try:
        text = runlog.read(runlog.path_of(args.log))
        data = spec.load()
        placements = arrays.placements_of(args.array, data, arrays.slice_widths(data, args.gds))
        found = figures(text, placements, data)
    except (CurrentError, runlog.RunLogError, arrays.ArrayError, lef.LefError, spec.SpecError) as error:
        print(f"array_current: {error}", file=sys.stderr)
        return 1
    runlog.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
