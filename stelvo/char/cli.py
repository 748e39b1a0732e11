"""Characterise cells at corners: python3 -m stelvo.char [--cells ...] [--corners ...] [--workers N].

Per cell and corner it runs len(SLEWS_S) * len(LOADS_F) transients (each holds every arc and both edges, one
instance per side state) and, for stv_latch, the setup and hold search (1 + STEPS runs) and the same search with
Stelvo cells driving D and CK (stelvo/latch_in_use.py), then writes build/char/CELL/CORNER.json and prints the
count of ngspice runs. The thresholds of each corner come from build/char/thresholds/CORNER.json (python3 -m
stelvo.char.thresholds).
"""
import argparse
import concurrent.futures
import datetime
import json
import pathlib
import sys
import time

import numpy as np

from .. import spec
from . import CharError, bias_port, corners, decks, measure, plan, runner, setup_hold, thresholds, waves as wv

OUT = spec.ROOT / "build" / "char"
EXTRACTED = spec.ROOT / "build" / "extracted"
SCHEMATIC = spec.ROOT / "build" / "netlist"
DEFAULT_CELLS = tuple(plan.CELLS)


def bias_netlist(extracted=EXTRACTED, schematic=SCHEMATIC):
    """stv_bias's netlist and where it came from: extracted if it exists, else its schematic."""
    bias = pathlib.Path(extracted) / "stv_bias.spice"
    source = "extracted"
    if not bias.is_file():
        bias, source = pathlib.Path(schematic) / "stv_bias.spice", "schematic: no extracted stv_bias yet"
    if not bias.is_file():
        raise CharError(f"missing netlist {bias}: run `make netlists`")
    return str(bias), source


def netlists(cell, extracted=EXTRACTED, schematic=SCHEMATIC):
    """The cell's extracted netlist (which signoff simulates) and stv_bias's."""
    cell_path = pathlib.Path(extracted) / f"{cell}.spice"
    if not cell_path.is_file():
        raise CharError(f"missing netlist {cell_path}: run `make extract` (signoff extract)")
    bias, source = bias_netlist(extracted, schematic)
    return {"cell": str(cell_path), "bias": bias, "bias_source": source}


def grid_point(pool, cell, corner, paths, data, slew, load, name, port, shares):
    instances = plan.cell_plan(cell)["instances"]
    deck = lambda wrdata: decks.tran(cell, corner, instances, slew, load, paths, data, wrdata, bias_port=port,
                                     shares=shares)
    path, _ = pool.run(name, deck, (cell, corner.name))
    waves = wv.read(path, until=plan.stop_time(instances))
    levels = plan.pin_levels(data, cell, corner.vdd)
    return measure.point(waves, instances, data["cells"][cell], levels, corner.vdd, slew, load, shares)


def tables(cell, points):
    """Liberty tables [slew][load] from {(i, j): point figures}."""
    shape = (len(plan.SLEWS_S), len(plan.LOADS_F))
    arcs = []
    for arc in plan.cell_plan(cell)["arcs"]:
        entry = dataclass_dict(arc)
        states = {}
        for rises, edge in ((True, "rise"), (False, "fall")):
            delay, slew = np.zeros(shape), np.zeros(shape)
            for (i, j), figures in points.items():
                entries = [entry for entry in figures["arcs"].get((arc.pin, arc.related, rises), [])
                           if not arc.states or entry[0] in arc.states]
                chosen = measure.slowest(entries)
                delay[i, j], slew[i, j] = chosen[1], chosen[2]
                states[f"{edge} {i} {j}"] = {name: d for name, d, _ in entries}
            entry[f"cell_{edge}_s"], entry[f"{edge}_transition_s"] = delay.tolist(), slew.tolist()
        entry["side_states_s"] = states
        arcs.append(entry)
    energy = []
    for (pin, related, rises) in sorted({key for figures in points.values() for key in figures["energy"]}):
        if rises:
            entry = {"pin": pin, "related": related}
            for edge, flag in (("rise", True), ("fall", False)):
                values = np.zeros(shape)
                for (i, j), figures in points.items():
                    values[i, j] = np.mean(figures["energy"][(pin, related, flag)])
                entry[f"{edge}_j"] = values.tolist()
            energy.append(entry)
    # Capacitance at signoff's quick slew and the lightest load; leakage over every settled state of every point.
    quick = points[(plan.SLEWS_S.index(plan.QUICK_S), 0)]
    capacitance = {pin: float(np.mean(values)) for pin, values in quick["capacitance"].items()}
    leakage = [watts for figures in points.values() for watts in figures["leakage_w"]]
    return arcs, energy, capacitance, {"mean_w": float(np.mean(leakage)), "least_w": min(leakage), "most_w": max(leakage)}


def dataclass_dict(arc):
    return {"pin": arc.pin, "related": arc.related, "timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
            "when": arc.when}


def latch_needs(pool, corner, shares, out):
    """What stv_latch needs when Stelvo cells drive D and CK (stelvo/latch_in_use.py), at the corner's output
    thresholds. Its runs go one at a time, so the search holds one worker of the pool throughout."""
    from .. import latch_in_use, path_timing  # they import the Liberty writer
    slot = pool.slots.get()
    try:
        found = latch_in_use.needs(corner.name, {"rise": shares["out_rise"], "fall": shares["out_fall"]},
                                   pathlib.Path(out) / "work" / "latch_in_use" / corner.name)
    except (latch_in_use.LatchInUseError, path_timing.PathTimingError) as error:
        raise CharError(f"stv_latch at {corner.name} driven by Stelvo cells: {error}") from None
    finally:
        pool.slots.put(slot)
    with pool.lock:
        pool.counts[("stv_latch", corner.name)] += latch_in_use.RUNS
    return found


def with_needs(constraints, needs):
    """The characteriser's constraints, each raised to what the latch needs in use where that is more; both are
    kept beside them."""
    missing = [kind for kind in needs if f"{kind}_s" not in constraints]
    if missing or not needs:
        raise CharError(f"no constraint to raise for {', '.join(missing) or 'an empty search'}")
    found = dict(constraints)
    found["fixture_s"] = {kind: constraints[f"{kind}_s"] for kind in needs}
    found["in_use_s"] = dict(needs)
    for kind, needed in needs.items():
        found[f"{kind}_s"] = max(constraints[f"{kind}_s"], needed)
    return found


def characterise(pool, cell, corner_name, data, port, shares, out=OUT):
    started = time.monotonic()
    corner = corners.get(corner_name)
    paths = netlists(cell)
    grid = [(i, j) for i in range(len(plan.SLEWS_S)) for j in range(len(plan.LOADS_F))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(grid) + 2) as jobs:
        futures = {(i, j): jobs.submit(grid_point, pool, cell, corner, paths, data, plan.SLEWS_S[i], plan.LOADS_F[j],
                                       f"{cell}.{corner.name}.s{i}l{j}", port, shares) for i, j in grid}
        constraints = (jobs.submit(setup_hold.run, pool, cell, corner, paths, data, plan.LOADS_F[0],
                                   f"{cell}.{corner.name}.setup_hold", port, shares) if cell == "stv_latch" else None)
        needs = jobs.submit(latch_needs, pool, corner, shares, out) if cell == "stv_latch" else None
        points = {key: future.result() for key, future in futures.items()}
        constraint_result = with_needs(constraints.result(), needs.result()) if constraints else None
    arcs, energy, capacitance, leakage = tables(cell, points)
    result = {
        "generated_by": "stelvo/char (python3 -m stelvo.char)",
        "date": datetime.datetime.now().isoformat(timespec="seconds"),
        "cell": cell,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                   "res": corner.res, "cap": corner.cap, "hbt": corner.hbt},
        "netlists": paths,
        "bias_port": port,
        "thresholds_pct": {"input_rise": round(shares["rise"] * 100, 4), "input_fall": round(shares["fall"] * 100, 4),
                           "output_rise": round(shares["out_rise"] * 100, 4), "output_fall": round(shares["out_fall"] * 100, 4),
                           "slew_lower": round(plan.SLEW_LOWER * 100), "slew_upper": round(plan.SLEW_UPPER * 100)},
        "slews_s": list(plan.SLEWS_S), "loads_f": list(plan.LOADS_F),
        "arcs": arcs, "energy": energy, "capacitance_f": capacitance, "leakage": leakage,
        "setup_hold": constraint_result,
        "runs": pool.counts[(cell, corner.name)],
        "seconds": round(time.monotonic() - started, 1),
    }
    folder = pathlib.Path(out) / cell
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{corner.name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.char", description=__doc__.splitlines()[0])
    parser.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: nproc)")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--thresholds", default=str(thresholds.OUT), help="the thresholds' folder")
    args = parser.parse_args(argv)

    # Check every corner before the first run: a misspelt one would otherwise fail only after the others finish.
    try:
        for corner in args.corners:
            corners.get(corner)
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    data = spec.load()
    try:
        shares = {corner: thresholds.load(corner, args.thresholds) for corner in args.corners}
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    pool = runner.Pool(pathlib.Path(args.out) / "work", args.workers)
    started = time.monotonic()
    try:
        bias, _ = bias_netlist()
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as jobs:
            ports = dict(zip(args.corners, jobs.map(lambda name: bias_port.measure(pool, corners.get(name), bias),
                                                    args.corners)))
    except CharError as error:
        print(f"char: stv_bias's output impedance: {error}", file=sys.stderr)
        return 1
    for name, port in ports.items():
        print(f"char: stv_bias at {name}: {port['resistance_ohm']:.0f} Ohm in parallel with "
              f"{port['capacitance_f'] * 1e12:.3f} pF at {port['frequency_hz'] / 1e9:g} GHz")
    pairs = [(cell, corner) for cell in args.cells for corner in args.corners]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(pairs)) as jobs:
        futures = {pair: jobs.submit(characterise, pool, *pair, data, ports[pair[1]], shares[pair[1]], args.out)
                   for pair in pairs}
        for (cell, corner), future in futures.items():
            try:
                result = future.result()
                print(f"char: {cell} {corner}: {result['runs']} ngspice runs, {result['seconds']} s "
                      f"-> {pathlib.Path(args.out) / cell / (corner + '.json')}")
            except Exception as error:  # every failure is reported, and fails the whole run
                failed = True
                print(f"char: {cell} {corner}: FAILED: {type(error).__name__}: {error}", file=sys.stderr)
    total = sum(pool.counts.values())
    print(f"char: {total} ngspice runs in {time.monotonic() - started:.0f} s with {pool.workers} workers")
    return 1 if failed else 0
