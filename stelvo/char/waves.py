"""Waveforms from ngspice's wrdata, and what is measured on them.

A crossing is linear between samples. Thresholds are shares of an edge's own swing (its settled value before the
edge to its settled value after it), as signoff's arcs check takes them for a pin with stated levels.
"""
import numpy as np

from . import CharError


class Waves:
    """Columns of one wrdata file (set wr_singlescale, set wr_vecnames): time, then the saved vectors."""

    def __init__(self, time, columns):
        self.time, self.columns = time, columns

    def __getitem__(self, name):
        if name not in self.columns:
            raise CharError(f"no vector {name!r} in the ngspice output; it holds {', '.join(self.columns)}")
        return self.columns[name]

    def at(self, name, time):
        return float(np.interp(time, self.time, self[name]))


def read(path, wanted=(), until=None):
    """Waves of the file; fails on a missing, truncated or garbled file, or one that ends before `until` s."""
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError:
        raise CharError(f"{path}: ngspice wrote no output") from None
    if len(lines) < 3:
        raise CharError(f"{path}: ngspice output has {len(lines)} lines")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise CharError(f"{path}: the first line is no header of vector names: {lines[0][:80]!r}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise CharError(f"{path}: garbled ngspice output: {error}") from None
    if any(len(row) != len(names) for row in rows):
        bad = next(at for at, row in enumerate(rows, 2) if len(row) != len(names))
        raise CharError(f"{path}: line {bad} has not the {len(names)} columns of the header (truncated?)")
    data = np.array(rows).T
    if not np.isfinite(data).all():
        raise CharError(f"{path}: ngspice output holds a value that is no finite number")
    time = data[0]
    if (np.diff(time) <= 0).any():
        raise CharError(f"{path}: time does not rise")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise CharError(f"{path}: the run ends at {time[-1]:.4g} s, short of {until:.4g} s (truncated)")
    waves = Waves(time, {name.lower(): column for name, column in zip(names[1:], data[1:])})
    for name in wanted:
        waves[name]
    return waves


def crossings(time, volts, level, rising):
    """Times at which volts crosses level in the given sense (rising True or False), by linear interpolation."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return list(time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1]))


def window(waves, name, start, end):
    keep = (waves.time >= start) & (waves.time <= end)
    if keep.sum() < 3:
        raise CharError(f"{name}: fewer than 3 samples between {start:.4g} s and {end:.4g} s")
    return waves.time[keep], waves[name][keep]


def edge(waves, name, start, end, rising, least_swing, thresholds=(0.2, 0.5, 0.8)):
    """(delay reference point, slew) of one output edge in [start, end]: the last crossing of the middle share
    and the time from the lower to the upper share, between the settled values at start and at end.

    Fails when the edge is missing, of the wrong sense, smaller than least_swing volts, or misses a threshold.
    """
    time, volts = window(waves, name, start, end)
    before, after = volts[0], volts[-1]
    moved = after - before
    sense = "rises" if rising else "falls"
    if (moved > 0) != rising or abs(moved) < least_swing:
        raise CharError(f"{name} should {sense[:-1]} by at least {least_swing * 1e3:.0f} mV between {start * 1e9:.4g} ns "
                        f"and {end * 1e9:.4g} ns; it moves {moved * 1e3:+.1f} mV")
    lower, middle, upper = (before + share * moved for share in thresholds)
    found = [crossings(time, volts, level, rising) for level in (lower, middle, upper)]
    if not all(found):
        raise CharError(f"{name} never crosses a threshold between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return found[1][-1], abs(found[2][-1] - found[0][-1])


def charge(waves, name, start, end):
    """What a source delivered in [start, end] beyond its current at end (ngspice's i(v) counts into +, so it is
    negated)."""
    time, amperes = window(waves, name, start, end)
    delivered = -(amperes - amperes[-1])
    return float(np.sum((delivered[1:] + delivered[:-1]) / 2 * np.diff(time)))


def excursion(waves, name, start, end, towards_high):
    """The largest move of a held output away from its value at start, towards the other level, in volts."""
    time, volts = window(waves, name, start, end)
    moved = volts - volts[0]
    return float(moved.max() if towards_high else -moved.min())
