"""Least and greatest swing_mv and current_ua over the states of a levels bench, read from its run.log.

    python3 -m stelvo.levels_extremes STATES                  as the bench's post in signoff ($SIGNOFF_DIR)
    python3 -m stelvo.levels_extremes STATES --log RUN.LOG    by hand

A mismatch statistic takes one value a sample, so the bench's per-state figures are reduced here to
swing_least_mv, swing_greatest_mv, current_least_ua and current_greatest_ua, printed as `name = value`.
"""
import argparse
import sys

from stelvo import runlog

FIGURES = {"swing_mv": ("swing_least_mv", "swing_greatest_mv"),
           "current_ua": ("current_least_ua", "current_greatest_ua")}


class ExtremesError(Exception):
    pass


def extremes(text, states):
    """{figure: value} of the four figures."""
    found = {}
    for name, (least, greatest) in FIGURES.items():
        values = runlog.values(text, name, states)
        found[least] = min(values)
        found[greatest] = max(values)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.levels_extremes", description=__doc__.splitlines()[0])
    parser.add_argument("states", type=int, help="the number of states that the bench prints")
    parser.add_argument("--log", help="the run's log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    try:
        if args.states < 1:
            raise ExtremesError(f"a bench has at least one state, not {args.states}")
        found = extremes(runlog.read(runlog.path_of(args.log)), args.states)
    except (ExtremesError, runlog.RunLogError) as error:
        print(f"levels_extremes: {error}", file=sys.stderr)
        return 1
    runlog.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
