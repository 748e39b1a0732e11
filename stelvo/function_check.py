"""Function check: walk a cell's function table on its exported simulation netlist, at tt.

One ngspice transient per cell and table (mos_tt, hbt_typ, res_typ; 27 C; VCC = spec supply.vcc_nom_v). Each
row of the table is a phase of PHASE_S: the inputs move to the row's values at the phase's start and the
outputs are read at its end. Rows follow one another, so a latch's hold rows see the state that the rows
before them stored. VBIAS is ideal: a diode-connected sg13_lv_nmos of the tail's size, fed current.tail_ua
from VCC.

Levels follow the pin types of spec/electrical.toml. Inputs sit at their type's high and low level (type I:
VCC and VCC - 0.40; type II: VCC - 0.20 and VCC - 0.60); the complement pin X_N takes the other level. An
output pair reads logic 1 on X when X >= high - TOLERANCE_V and X_N <= low + TOLERANCE_V (logic 0 the other
way round).

    python3 -m stelvo.function_check --netlist build/netlist CELL [CELL ...]

prints the levels per row. A missing ngspice output or a failed measure raises FunctionCheckError: it never
passes.
"""
import argparse
import dataclasses
import pathlib
import re
import subprocess
import sys
import tempfile

from stelvo import ngspice, spec

# 60 mV: wide enough for what is right at tt, narrow enough for what is wrong. The spec's swing band is
# 0.40 V +- 40 mV (levels.swing_min_v, swing_max_v), and the tt levels sit a few mV off the nominal (the tail
# carries 400 uA only to within the diode mirror's match, and the rppd is 502 Ohm, not 500), so a right output
# is well inside 60 mV. A wrong one is far outside: a wrong selection or a lost state puts the output on the
# opposite level, 400 mV away, and a pair that splits its tail (a type II level on a type I input, design
# review O2) leaves both outputs near VCC - 0.40 V, 200 mV from either level, 140 mV beyond the tolerance.
TOLERANCE_V = 0.060

PHASE_S = 1e-9      # the latch and mux settle in well under 100 ps at 400 uA into 1 kOhm
EDGE_S = 50e-12
SAMPLE_AT = 0.9     # fraction of the phase at which the outputs are read
STEP_S = 10e-12
NGSPICE_TIMEOUT_S = 120

CORNER_NAME = "tt"


@dataclasses.dataclass(frozen=True)
class Row:
    """One line of a function table: logic values of the true pins (X; X_N takes the complement)."""
    what: str
    inputs: dict
    outputs: dict


# The expected tables: data, read in order.
TABLES = {
    "stv_latch": [
        Row("transparent (CK low), D = 1", {"D": 1, "CK": 0}, {"Q": 1}),
        Row("transparent (CK low), D = 0", {"D": 0, "CK": 0}, {"Q": 0}),
        Row("transparent, load D = 1", {"D": 1, "CK": 0}, {"Q": 1}),
        Row("hold (CK high), stored 1, D = 1", {"D": 1, "CK": 1}, {"Q": 1}),
        Row("hold, stored 1, D changed to 0", {"D": 0, "CK": 1}, {"Q": 1}),
        Row("transparent, load D = 0", {"D": 0, "CK": 0}, {"Q": 0}),
        Row("hold (CK high), stored 0, D = 0", {"D": 0, "CK": 1}, {"Q": 0}),
        Row("hold, stored 0, D changed to 1", {"D": 1, "CK": 1}, {"Q": 0}),
    ],
    "stv_mux2": [
        Row("S = 0 selects A = 1 (B = 0)", {"S": 0, "A": 1, "B": 0}, {"Y": 1}),
        Row("S = 0 selects A = 0 (B = 1)", {"S": 0, "A": 0, "B": 1}, {"Y": 0}),
        Row("S = 1 selects B = 1 (A = 0)", {"S": 1, "A": 0, "B": 1}, {"Y": 1}),
        Row("S = 1 selects B = 0 (A = 1)", {"S": 1, "A": 1, "B": 0}, {"Y": 0}),
    ],
}


class FunctionCheckError(Exception):
    pass


@dataclasses.dataclass
class Failure:
    index: int
    row: Row
    levels: dict
    reason: str


def swapped(table):
    """The table with every expected output inverted (X and X_N exchanged)."""
    return [Row(r.what + " [outputs swapped]", dict(r.inputs), {p: 1 - v for p, v in r.outputs.items()})
            for r in table]


def level(data, cell, pin, value):
    pin_type = spec.cell(data, cell)["pin_types"][pin]
    if pin_type not in ("type1", "type2"):
        raise FunctionCheckError(f"{cell}: pin {pin} is {pin_type}, not a logic level")
    return spec.level(data, pin_type, "high" if value else "low")


def complement(cell_spec, pin):
    other = pin + "_N"
    if other not in cell_spec["ports"]:
        raise FunctionCheckError(f"pin {pin} has no complement {other}")
    return other


def measure_name(index, pin):
    return f"r{index}_{pin.lower()}"


def tt_corner_lines():
    """The typical corner and its model lines."""
    try:
        corner = ngspice.get(CORNER_NAME)
        return corner, ngspice.model_lines(corner)
    except ngspice.NgspiceSetupError as error:
        raise FunctionCheckError(str(error)) from None


def deck(cell, netlist, table, data):
    """The ngspice deck for one cell and table."""
    if not pathlib.Path(netlist).is_file():
        raise FunctionCheckError(f"{cell}: no netlist {netlist}")
    cell_spec = spec.cell(data, cell)
    vcc = data["supply"]["vcc_nom_v"]
    vee = data["supply"]["vee_v"]
    tail = data["devices"]["tail_nmos"]
    corner, models = tt_corner_lines()
    lines = [f"* function check of {cell} at tt, {corner.temp:g} C, VCC = {vcc} V (stelvo/function_check.py)"]
    lines += models
    lines += [f".include {pathlib.Path(netlist).resolve()}", f".temp {corner.temp:g}",
              f"VCC VCC 0 {vcc}", f"VEE VEE 0 {vee}",
              f"IBIAS VCC VBIAS {data['current']['tail_ua']}u",
              f"XMBIAS VBIAS VBIAS VEE VEE sg13_lv_nmos w={tail['w_um']}u l={tail['l_um']}u ng={tail['ng']} m=1"]
    pins = set()
    for i, row in enumerate(table):
        if set(row.inputs) != set(table[0].inputs):
            raise FunctionCheckError(f"{cell}: row {i} drives {sorted(row.inputs)}, row 0 {sorted(table[0].inputs)}")
        for pin in row.inputs:
            pins.update((pin, complement(cell_spec, pin)))
    missing = [p for p in cell_spec["inputs"] if p not in pins]
    if missing:
        raise FunctionCheckError(f"{cell}: the table drives no {', '.join(missing)}")
    for pin in sorted(pins):
        if pin.endswith("_N") and pin[:-2] in pins:
            true_pin, invert = pin[:-2], True
        else:
            true_pin, invert = pin, False
        values = [row.inputs[true_pin] ^ invert for row in table]
        points = [(0.0, level(data, cell, pin, values[0]))]
        for i in range(1, len(values)):
            t = i * PHASE_S
            points += [(t, level(data, cell, pin, values[i - 1])), (t + EDGE_S, level(data, cell, pin, values[i]))]
        pwl = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
        lines.append(f"V_{pin} {pin} 0 PWL({pwl})")
    lines.append(f"XDUT {' '.join(cell_spec['ports'])} {cell}")
    lines.append(f".tran {STEP_S:.3e} {len(table) * PHASE_S:.4e}")
    for i, row in enumerate(table):
        at = (i + SAMPLE_AT) * PHASE_S
        for pin in row.outputs:
            for p in (pin, complement(cell_spec, pin)):
                lines.append(f".meas tran {measure_name(i, p)} FIND v({p}) AT={at:.4e}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\b")


def parse_measures(log, names):
    """{name: value} for every wanted measure; raises when one is missing or failed."""
    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            values[match.group(1).lower()] = float(match.group(2))
    failed = sorted(n for n in names if re.search(rf"\b{n}\b.*failed", log, re.IGNORECASE))
    missing = sorted(n for n in names if n not in values)
    if failed or missing:
        raise FunctionCheckError(f"measures failed: {', '.join(failed) or '-'}; missing: {', '.join(missing) or '-'}")
    return values


def run(cell, netlist, table, workdir, data=None):
    """Simulate the table; returns the levels of each row as {pin: volts}, in the table's order."""
    data = data if data is not None else spec.load()
    cell_spec = spec.cell(data, cell)
    text = deck(cell, netlist, table, data)
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{cell}-", dir=workdir))
    (folder / "deck.cir").write_text(text)
    try:
        ngspice.prepare_folder(folder)
    except ngspice.NgspiceSetupError as error:
        raise FunctionCheckError(str(error)) from None
    env = ngspice.environment()
    try:
        done = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.cir"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FunctionCheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FunctionCheckError(f"{cell}: ngspice ran over {NGSPICE_TIMEOUT_S} s in {folder}") from None
    # The OSDI models print their warnings (rppd vmax) on ngspice's stdout, not into -o's log: keep both.
    (folder / "ngspice.stdout").write_text(done.stdout + done.stderr)
    log_path = folder / "ngspice.log"
    if not log_path.is_file():
        raise FunctionCheckError(f"{cell}: ngspice wrote no log in {folder} (exit {done.returncode})")
    log = log_path.read_text(errors="replace")
    if done.returncode != 0:
        raise FunctionCheckError(f"{cell}: ngspice exited {done.returncode}; see {log_path}\n{log[-1500:]}")
    names = {measure_name(i, p) for i, row in enumerate(table)
             for pin in row.outputs for p in (pin, complement(cell_spec, pin))}
    try:
        values = parse_measures(log, names)
    except FunctionCheckError as error:
        raise FunctionCheckError(f"{cell}: {error}; see {log_path}") from None
    return [{p: values[measure_name(i, p)] for pin in row.outputs for p in (pin, complement(cell_spec, pin))}
            for i, row in enumerate(table)]


def judge(cell, table, levels, data=None):
    """The rows whose outputs are not at the levels the table expects, as Failure records."""
    data = data if data is not None else spec.load()
    cell_spec = spec.cell(data, cell)
    failures = []
    for i, (row, got) in enumerate(zip(table, levels, strict=True)):
        reasons = []
        for pin, value in row.outputs.items():
            other = complement(cell_spec, pin)
            high_min = level(data, cell, pin, 1) - TOLERANCE_V
            low_max = level(data, cell, pin, 0) + TOLERANCE_V
            want_high, want_low = (pin, other) if value else (other, pin)
            if got[want_high] < high_min:
                reasons.append(f"{want_high} = {got[want_high]:.3f} V < {high_min:.3f} V")
            if got[want_low] > low_max:
                reasons.append(f"{want_low} = {got[want_low]:.3f} V > {low_max:.3f} V")
        if reasons:
            failures.append(Failure(i, row, got, f"expected {row.outputs}: " + "; ".join(reasons)))
    return failures


def check(cell, netlist, workdir, table=None, data=None):
    """Simulate and judge; returns (failing rows, levels per row)."""
    data = data if data is not None else spec.load()
    table = table if table is not None else TABLES[cell]
    levels = run(cell, netlist, table, workdir, data)
    return judge(cell, table, levels, data), levels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.function_check", description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", default=str(spec.ROOT / "build" / "netlist"), help="folder of CELL.spice")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    bad = 0
    with tempfile.TemporaryDirectory(prefix="stelvo-function-") as workdir:
        for cell in args.cells:
            if cell not in TABLES:
                print(f"function_check: no function table for cell {cell}", file=sys.stderr)
                return 1
            try:
                failures, levels = check(cell, pathlib.Path(args.netlist) / f"{cell}.spice", workdir)
            except (FunctionCheckError, spec.SpecError) as error:
                print(f"function_check: {error}", file=sys.stderr)
                return 1
            failed = {f.index: f for f in failures}
            for i, (row, got) in enumerate(zip(TABLES[cell], levels)):
                shown = "  ".join(f"{p} {v:.3f}" for p, v in got.items())
                verdict = f"FAIL {failed[i].reason}" if i in failed else "ok"
                print(f"{cell}  {i}  {row.what:38s}  {shown}  {verdict}")
            bad += len(failures)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
