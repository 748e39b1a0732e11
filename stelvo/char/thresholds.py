"""The Liberty's thresholds, fitted so that a chain of stv_mux2 timed on the Liberty adds up to the transistors.

    python3 -m stelvo.char.thresholds [--corners tt ss] [--workers N]    writes build/char/thresholds/CORNER.json

A Stelvo output pair is not a pair of equal and opposite ramps. A pair that a data input switched crosses about
two thirds of the way up its swing, because the input's common mode lifts the tail as it crosses. Its rising pin
passes 50 % several picoseconds before the receiver switches, its falling pin a little after, and the receiver
switches later than it would on equal ramps. A table read from equal ramps at 50 % is short by all of that.

signoff's arcs check, and the characteriser with it, drives each pin of a pair so that it crosses its own
edge's input threshold at the event's time. We keep the two input thresholds at 50 % - k and 50 % + k: the pair
then crosses at the middle of its swing, as a clock pair from stv_buf_t1 does (a stv_latch takes a clock whose
common mode lifts with a glitch on its held output), k of the ramp after the event, on both edges. The output
threshold (one level for both edges) sets where an output is read. A long chain timed on the Liberty settles at
the slew that the A to Y transition table maps onto itself, with the A pin's capacitance as load; k and the
output threshold are the two that make its rising and falling stage delays equal the transistors':

  chain     the steady stages of a chain of stv_mux2 that drive one another (after two stages that take the
            shape of the ideal drive out) give each edge's stage delay, 50 % to 50 % of the pins;
  tables    stv_mux2's A to Y tables on equal ramps (k = 0), read at each candidate output level.

A delay from the event at k is the delay at k = 0 plus k ramps, exactly, so k needs no run of its own. Where no
output level below the rising output's knee fits both edges, the highest is taken: the rising edge fits and the
falling one comes out slower than the chain's.
"""
import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

from .. import ngspice, spec
from . import CharError, corners, decks, measure, plan, runner, waves as wv

ROOT = spec.ROOT
OUT = ROOT / "build" / "char" / "thresholds"
CHAIN_LENGTH = 6
MEASURED_STAGES = (3, 4, 5)         # stage k: the k-th stv_mux2 after the driver
OUTPUT_LEVELS = tuple(round(0.40 + 0.01 * step, 2) for step in range(36))   # 40 % to 75 %, below the knee
LEAST, MOST = 0.05, 0.95            # a threshold outside these fails
ROUND_PCT = 0.1
SETTLE_ITERATIONS = 400
SETTLE_TOLERANCE_S = 1e-15
KEYS = ("rise", "fall", "out_rise", "out_fall")


# --- the chain ---------------------------------------------------------------------------------------------

def chain_circuit(data, length=CHAIN_LENGTH):
    """A driver stv_mux2 on the ideal ramps, length stv_mux2 from A to Y, and a load stv_mux2; a path for each
    measured stage."""
    from .. import path_timing  # it imports the Liberty writer, which imports the characteriser
    nodes = ["cal_in"] + [f"cal_y{k}" for k in range(1, length + 1)]
    instances = [path_timing.driver(data, "cal", nodes[0])]
    for k in range(length):
        instances.append(path_timing.Instance(f"cal_mux{k + 1}", "stv_mux2", path_timing.pin_nodes(
            data, "stv_mux2", {"A": nodes[k], "B": 0, "S": 0, "Y": nodes[k + 1]})))
    instances.append(path_timing.load(data, "cal", nodes[-1]))
    paths = [path_timing.Path(f"stage{k}", nodes[k - 1], nodes[k], inverting=False) for k in MEASURED_STAGES]
    return path_timing.Circuit(instances, paths, driven=["cal_drive"])


def chain_delays(corner_name, folder, data, extracted=ROOT / "build" / "extracted"):
    """{"rise": s, "fall": s}: the measured stages' mean delay, 50 % to 50 %, for each edge."""
    from .. import path_timing
    setting = path_timing.hand_setting(corner_name, lib=None, folder=folder, extracted=extracted)
    for cell, path in setting.netlists.items():
        if not pathlib.Path(path).is_file():
            raise CharError(f"no {cell} netlist {path}")
    circuit = chain_circuit(data)
    try:
        waves = path_timing.simulate(circuit, data, setting.header, setting.netlists, setting.vdd, setting.folder,
                                     "chain", f"Stelvo threshold chain at {corner_name}: {CHAIN_LENGTH} stv_mux2, "
                                     "A to Y, extracted")
        edges = path_timing.path_edges(waves, circuit, path_timing.least_swing(data))
    except path_timing.PathTimingError as error:
        raise CharError(f"threshold chain at {corner_name}: {error}") from None
    return {edge: float(np.mean([edges[path.name][edge].delay_s for path in circuit.paths])) for edge in ("rise", "fall")}


# --- the tables --------------------------------------------------------------------------------------------

def a_instances():
    return tuple(inst for inst in plan.cell_plan("stv_mux2")["instances"] if inst.start.get("A") is not None
                 and inst.events and inst.events[0].pin == "A")


def level_tables(pool, corner, data, port, levels=OUTPUT_LEVELS):
    """stv_mux2's A to Y tables on equal ramps: {"slews_s", "loads_f", "capacitance_f", "rise_transition_s",
    "fall_transition_s", "cell_s": {level: {"rise": table, "fall": table}}}, the slowest side state of each."""
    from . import cli  # it imports this module
    paths = cli.netlists("stv_mux2")
    instances = a_instances()
    cell_spec, pin_levels = data["cells"]["stv_mux2"], plan.pin_levels(data, "stv_mux2", corner.vdd)
    shape = (len(plan.SLEWS_S), len(plan.LOADS_F))
    found = {"slews_s": list(plan.SLEWS_S), "loads_f": list(plan.LOADS_F), "cell_s": {}}
    transitions = {edge: np.zeros(shape) for edge in ("rise", "fall")}
    delays = {level: {edge: np.zeros(shape) for edge in ("rise", "fall")} for level in levels}

    def grid_point(i, j):
        slew, load = plan.SLEWS_S[i], plan.LOADS_F[j]
        deck = lambda wrdata: decks.tran(
            "stv_mux2", corner, instances, slew, load, paths, data, wrdata, bias_port=port,
            title=f"stv_mux2 at {corner.name}: A to Y on equal ramps, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF")
        path, _ = pool.run(f"thresholds.{corner.name}.s{i}l{j}", deck, ("thresholds", corner.name))
        waves = wv.read(path, until=plan.stop_time(instances))
        return {level: measure.point(waves, instances, cell_spec, pin_levels, corner.vdd, slew, load,
                                     dict(plan.MIDDLE, out_rise=level, out_fall=level)) for level in levels}

    grid = [(i, j) for i in range(shape[0]) for j in range(shape[1])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(grid)) as jobs:
        points = dict(zip(grid, jobs.map(lambda point: grid_point(*point), grid)))
    for (i, j), by_level in points.items():
        for level, figures in by_level.items():
            for edge, rises in (("rise", True), ("fall", False)):
                _, delay, transition = measure.slowest(figures["arcs"][("Y", "A", rises)])
                delays[level][edge][i, j] = delay
                transitions[edge][i, j] = transition
    quick = points[(plan.SLEWS_S.index(plan.QUICK_S), 0)][levels[0]]
    found["capacitance_f"] = float(np.mean(quick["capacitance"]["A"]))
    found["rise_transition_s"] = transitions["rise"].tolist()
    found["fall_transition_s"] = transitions["fall"].tolist()
    found["cell_s"] = {f"{level:.2f}": {edge: table.tolist() for edge, table in tables.items()}
                       for level, tables in delays.items()}
    return found


def bilinear(slews, loads, table, slew, load):
    """The table at (slew, load), bilinear between grid points as OpenSTA takes it; outside the grid it fails."""
    if not slews[0] <= slew <= slews[-1] or not loads[0] <= load <= loads[-1]:
        raise CharError(f"{slew * 1e12:.2f} ps, {load * 1e15:.2f} fF lies outside the grid")
    i = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    j = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float(table[i][j] * (1 - x) * (1 - y) + table[i + 1][j] * x * (1 - y)
                 + table[i][j + 1] * (1 - x) * y + table[i + 1][j + 1] * x * y)


def settled_slews(slews, loads, transition, load):
    """The slews at which a long chain settles at this load: the one that the transition table maps onto itself,
    or the two that it maps onto each other (the falling table can bend so far that a chain alternates)."""
    seen = [slews[len(slews) // 2]]
    for _ in range(SETTLE_ITERATIONS):
        seen.append(bilinear(slews, loads, transition, seen[-1], load))
        if abs(seen[-1] - seen[-2]) < SETTLE_TOLERANCE_S:
            return [seen[-1]]
        if len(seen) > 2 and abs(seen[-1] - seen[-3]) < SETTLE_TOLERANCE_S:
            return [seen[-2], seen[-1]]
    raise CharError(f"the transition table does not settle at {load * 1e15:.2f} fF (last {seen[-1] * 1e12:.3f} ps)")


def settled_stage(tables, edge, level):
    """(mean settled slew, mean table delay at it) of a long chain for one edge and output level."""
    slews, loads, load = tables["slews_s"], tables["loads_f"], tables["capacitance_f"]
    settled = settled_slews(slews, loads, tables[f"{edge}_transition_s"], load)
    table = tables["cell_s"][f"{level:.2f}"][edge]
    return float(np.mean(settled)), float(np.mean([bilinear(slews, loads, table, slew, load) for slew in settled]))


# --- the fit -----------------------------------------------------------------------------------------------

def fit(stage, tables, levels=OUTPUT_LEVELS):
    """{"rise", "fall", "out_rise", "out_fall"} as shares of a pin's swing, with the falling edge's error left
    ("falling_error_s"), from the chain's stage delays and the tables on equal ramps."""
    def solve(level):
        rise_slew, rise_delay = settled_stage(tables, "rise", level)
        fall_slew, fall_delay = settled_stage(tables, "fall", level)
        share = (stage["rise"] - rise_delay) / plan.ramp_s(rise_slew)
        return share, share * plan.ramp_s(fall_slew) + fall_delay - stage["fall"]

    errors = [solve(level)[1] for level in levels]
    roots = [at for at in range(len(levels) - 1) if (errors[at] <= 0) != (errors[at + 1] <= 0)]
    if roots:
        at = roots[0]
        level = levels[at] + (levels[at + 1] - levels[at]) * errors[at] / (errors[at] - errors[at + 1])
        level = round(level, 2)
    elif min(errors) > 0:
        level = levels[int(np.argmin(errors))]
    else:
        raise CharError(f"the falling edge comes out faster than the chain's at every output level from "
                        f"{levels[0] * 100:g} to {levels[-1] * 100:g} %")
    share, error = solve(level)
    return {"rise": rounded(0.5 - share, "rising input"), "fall": rounded(0.5 + share, "falling input"),
            "out_rise": rounded(level, "output"), "out_fall": rounded(level, "output"), "falling_error_s": error}


def rounded(share, what):
    share = round(float(share) * 100 / ROUND_PCT) * ROUND_PCT / 100
    if not LEAST <= share <= MOST:
        raise CharError(f"the {what} threshold comes to {share * 100:.1f} %, outside {LEAST * 100:g} to {MOST * 100:g} %")
    return share


def load(corner_name, folder=OUT):
    """The thresholds of a corner; a missing or garbled file or a share out of bounds fails."""
    path = pathlib.Path(folder) / f"{corner_name}.json"
    try:
        found = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharError(f"no thresholds {path}: run `python3 -m stelvo.char.thresholds --corners {corner_name}`") from None
    except json.JSONDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    for key in KEYS:
        value = found.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not LEAST <= value <= MOST:
            raise CharError(f"{path}: the {key} threshold is {value!r}")
    if abs(found["rise"] + found["fall"] - 1) > 1e-9:
        raise CharError(f"{path}: the input thresholds add up to {(found['rise'] + found['fall']) * 100:g} %, not 100 %")
    return {key: float(found[key]) for key in KEYS}


def corner_thresholds(pool, corner_name, data, out):
    from . import bias_port, cli
    corner = corners.get(corner_name)
    stage = chain_delays(corner_name, out / "work" / corner_name, data)
    port = bias_port.measure(pool, corner, cli.bias_netlist()[0])
    tables = level_tables(pool, corner, data, port)
    return dict(fit(stage, tables), corner=corner_name, stage_rise_s=stage["rise"], stage_fall_s=stage["fall"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.char.thresholds", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: nproc)")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    data = spec.load()
    pool = runner.Pool(out / "work", args.workers)
    try:
        for corner in args.corners:
            corners.get(corner)
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(args.corners)) as jobs:
            results = dict(zip(args.corners, jobs.map(lambda name: corner_thresholds(pool, name, data, out),
                                                      args.corners)))
        for corner, found in results.items():
            (out / f"{corner}.json").write_text(json.dumps(found, indent=1) + "\n")
            print(f"thresholds: {corner}: input rise {found['rise'] * 100:.1f} %, fall {found['fall'] * 100:.1f} %, "
                  f"output {found['out_rise'] * 100:.1f} %, falling error {found['falling_error_s'] * 1e12:+.2f} ps "
                  f"(chain stage {found['stage_rise_s'] * 1e12:.2f} / {found['stage_fall_s'] * 1e12:.2f} ps)")
    except (CharError, ngspice.NgspiceSetupError, spec.SpecError) as error:
        print(f"thresholds: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
