"""Write docs/datasheets/CELL.md from signoff's results (architecture section 4).

It reads the spec rows that signoff judged (build/signoff/NAME/spec/values.csv) and the figures of the run
(build/signoff/NAME/report.json) for each configuration given, and the kit's LEF for the area of the kit cell
beside each Stelvo cell. It writes, per row, the least and greatest value at each corner and supply, and names
the command and commit of each run. A missing file, row or column fails with a message.

    python3 -m stelvo.datasheet --run stelvo="make signoff" --run stelvo_cold="make cold" stv_latch stv_mux2
"""
import argparse
import csv
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

from stelvo import spec

ROOT = spec.ROOT
# The rows each cell's datasheet shows (locked names in signoff/stelvo.spec.toml and the project's rows).
CELL_ROWS = {
    "stv_latch": ["latch_swing", "latch_current", "latch_tail_node"],
    "stv_mux2": ["mux2_swing", "mux2_current", "mux2_tail_node"],
}
SHARED_ROWS = ["bias_tail", "bias_startup_vbias", "bias_startup_tail", "vee_sensitivity"]
KIT_BESIDE = {"stv_latch": "sg13g2_dlhq_1", "stv_mux2": "sg13g2_mux2_1"}
WHERE = re.compile(r"^(?P<corner>\S+) vdd=(?P<vdd>[0-9.]+)$")


class DatasheetError(Exception):
    pass


def read_values(path):
    """{row: {(corner, vdd): [values]}} from a values.csv."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"missing file {path}")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            match = WHERE.match(record["where"] or "")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: garbled value {record['value']!r}") from None
            if not match:
                raise DatasheetError(f"{path}:{number}: garbled where {record['where']!r}")
            key = (match["corner"], float(match["vdd"]))
            values.setdefault(record["row"], {}).setdefault(key, []).append(value)
    return values


def read_rows(paths):
    """{row name: spec table} of the [[spec]] rows in the given TOML files."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = " to ".join(f"{v:g}" for v in (low, high) if v is not None)
    if low is not None and high is None:
        text = f">= {low:g}"
    if high is not None and low is None:
        text = f"<= {high:g}"
    return text + (" (reported)" if row.get("stretch") else "")


def number(value):
    return f"{value:.4g}"


def span(values):
    least, greatest = min(values), max(values)
    if number(least) == number(greatest):
        return number(least)
    return f"{number(least)} to {number(greatest)}"


def row_lines(name, row, measured, run_label, vdds, skip_corners=()):
    """One table line per corner of this run: the span at each supply of vdds ("-" where not run)."""
    if name not in measured:
        raise DatasheetError(f"row {name} has no values in the run {run_label}")
    corners = sorted({corner for corner, _vdd in measured[name]} - set(skip_corners))
    lines = []
    for corner in corners:
        cells = [span(measured[name][(corner, vdd)]) if (corner, vdd) in measured[name] else "-" for vdd in vdds]
        lines.append(f"| {name} | {row.get('unit', '')} | {limit_text(row)} | {corner} | "
                     + " | ".join(cells) + f" | {run_label} |")
    return lines


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set: the kit's LEF is under $PDK_ROOT/ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def kit_area(cell_name, lef_path=None):
    text = pathlib.Path(lef_path or kit_lef()).read_text()
    match = re.search(rf"MACRO {re.escape(cell_name)}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not match:
        raise DatasheetError(f"no SIZE of {cell_name} in {lef_path}")
    return float(match.group(1)) * float(match.group(2))


def commit_of_tree():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def datasheet(cell, runs, rows, data, commit):
    """runs: [(label, command, values, figures)] in order; a corner shown by an earlier run is not repeated."""
    cell_spec = spec.cell(data, cell)
    what = cell_spec["what"]
    lines = [f"# {cell}", "", f"{what[0].upper()}{what[1:]}.", "",
             "Generated by `python3 -m stelvo.datasheet` from the sign-off runs named below; do not edit.",
             "", "## Runs", ""]
    for label, command, _values, _figures in runs:
        lines.append(f"- {label}: `{command}` on commit {commit}, extracted netlists, VBIAS from stv_bias.")
    vdds = sorted({vdd for _l, _c, values, _f in runs for row in values.values() for _corner, vdd in row})
    lines += ["", "## Levels and bias", "",
              "Each value is the least and greatest over the bench's states at that corner and supply.", "",
              "| row | unit | limit | corner | " + " | ".join(f"{v:.2f} V" for v in vdds) + " | run |",
              "|---" * (5 + len(vdds)) + "|"]
    for name in CELL_ROWS[cell] + SHARED_ROWS:
        if name not in rows:
            raise DatasheetError(f"no [[spec]] row named {name}")
        shown = set()
        for label, _command, values, _figures in runs:
            lines += row_lines(name, rows[name], values, label, vdds, shown)
            shown |= {corner for corner, _vdd in values.get(name, {})}
    area = None
    for _label, _command, _values, figures in runs:
        area = figures.get(f"{cell}.area_um2", area)
    if area is None:
        raise DatasheetError(f"no figure {cell}.area_um2 in the runs")
    kit = KIT_BESIDE[cell]
    lines += ["", "## Area", "", "| cell | area (um2) | source |", "|---|---|---|",
              f"| {cell} | {area:.2f} | signoff figure {cell}.area_um2 |",
              f"| {kit} | {kit_area(kit):.2f} | the kit's sg13g2_stdcell LEF SIZE |", ""]
    pending = pending_model_rows()
    if pending:
        lines += ["## Not in this datasheet yet", "",
                  "Delay, setup, hold, energy and leakage need the Liberty, and the ss_cold corner its own Liberty. "
                  "signoff/pending holds:", ""]
        lines += [f"- {key}: {reason}" for key, reason in pending] + [""]
    return "\n".join(lines)


def pending_model_rows(path=ROOT / "signoff" / "pending"):
    """The pending rows of the Liberty, arcs and logic checks: what the datasheet can't show yet."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"missing file {path}")
    rows = []
    for line in path.read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() else ""
        if key.split(":")[1:2] in (["liberty"], ["arcs"], ["logic"]):
            rows.append(line.split(None, 1))
    return rows


def load_run(name):
    folder = ROOT / "build" / "signoff" / name
    values = read_values(folder / "spec" / "values.csv")
    report = folder / "report.json"
    if not report.exists():
        raise DatasheetError(f"missing file {report}")
    return values, json.loads(report.read_text()).get("figures", {})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Stelvo datasheets from sign-off results.")
    parser.add_argument("--run", action="append", required=True, help="NAME=COMMAND: a signoff run and its command")
    parser.add_argument("--out", default=str(ROOT / "docs" / "datasheets"))
    parser.add_argument("--commit", help="the commit the runs were made on (default: the tree's, by git describe)")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        data = spec.load()
        rows = read_rows([ROOT / "signoff" / "stelvo.spec.toml", ROOT / "signoff" / "stelvo.cells.toml"])
        runs = []
        for item in args.run:
            name, _, command = item.partition("=")
            if not command:
                raise DatasheetError(f"--run {item!r}: want NAME=COMMAND")
            values, figures = load_run(name)
            runs.append((name, command, values, figures))
        commit = args.commit or commit_of_tree()
        pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            if cell not in CELL_ROWS:
                raise DatasheetError(f"no datasheet rows for cell {cell!r}")
            out = pathlib.Path(args.out) / f"{cell}.md"
            out.write_text(datasheet(cell, runs, rows, data, commit))
            print(f"wrote {out}")
    except (DatasheetError, spec.SpecError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
