"""Write docs/datasheets/CELL.md from signoff's results (architecture section 4).

It reads the spec rows that signoff judged (build/signoff/NAME/spec/values.csv) and the figures of the run
(build/signoff/NAME/report.json) for each configuration given, and the kit's LEF for the area of the kit cell
beside each Stelvo cell. It writes, per row, the least and greatest value at each corner and supply, the mean,
sigma and judged figure of each mismatch row, and names the command and commit of each run. A missing file, row
or column fails with a message.

    python3 -m stelvo.datasheet --run stelvo="make signoff" --run stelvo_cold="make cold" stv_latch stv_mux2 stv_buf_t1
"""
import argparse
import collections
import csv
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

from stelvo import libparse, libtiming, ngspice, spec

ROOT = spec.ROOT
# The rows each cell's datasheet shows (locked names in signoff/stelvo.spec.toml and the project's rows).
CELL_ROWS = {
    "stv_latch": ["latch_swing", "latch_current", "latch_tail_node", "latch_delay_agreement"],
    "stv_mux2": ["mux2_swing", "mux2_current", "mux2_tail_node", "mux2_delay_agreement", "mux2_chain_stage_delay"],
    "stv_buf_t1": ["buf_t1_swing", "buf_t1_current", "buf_t1_tail_node", "buf_t1_delay_agreement"],
}
SHARED_ROWS = ["bias_tail", "bias_startup_vbias", "bias_startup_tail", "vee_sensitivity"]
MISMATCH_ROWS = {
    "stv_latch": ["latch_swing_mismatch_least", "latch_swing_mismatch_greatest",
                  "latch_current_mismatch_least", "latch_current_mismatch_greatest"],
    "stv_mux2": ["mux2_swing_mismatch_least", "mux2_swing_mismatch_greatest",
                 "mux2_current_mismatch_least", "mux2_current_mismatch_greatest"],
    "stv_buf_t1": [],
}
KIT_BESIDE = {"stv_latch": "sg13g2_dlhq_1", "stv_mux2": "sg13g2_mux2_1", "stv_buf_t1": "sg13g2_buf_1"}
# Delay arcs (our pin, our related pin, the kit cell's pin, its related pin) and constraints (our pin, related,
# timing type, then the kit's) shown beside the kit cell.
ARCS = {
    "stv_latch": [("Q", "D", "Q", "D"), ("Q", "CK", "Q", "GATE")],
    "stv_mux2": [("Y", "A", "X", "A0"), ("Y", "B", "X", "A1"), ("Y", "S", "X", "S")],
    "stv_buf_t1": [("Y", "A", "X", "A")],
}
CONSTRAINTS = {
    "stv_latch": [("D", "CK", "setup_rising", "D", "GATE", "setup_falling"),
                  ("D", "CK", "hold_rising", "D", "GATE", "hold_falling")],
    "stv_mux2": [],
    "stv_buf_t1": [],
}
# The kit's Liberty at the supply of each of our corners (1.50 V typical, 1.35 V slow). The kit has none at
# -40 C, so ss_cold (1.35 V) and ff_cold (1.65 V) stand alone.
KIT_LIBS = {"tt": "sg13g2_stdcell_typ_1p50V_25C.lib", "ss": "sg13g2_stdcell_slow_1p35V_125C.lib"}
# The comparison point of the issue "Use case 1, models": 50 ps input slew, 10 fF load.
SLEW_NS = 0.05
LOAD_PF = 0.01
# "tt vdd=1.35", or "tt" for a row run at its corner's own supply. A statistic row adds ", 3sigma of 30 samples".
WHERE = re.compile(r"^(?P<corner>[^\s=,]+)(?: vdd=(?P<vdd>[0-9.]+))?"
                   r"(?:, (?P<statistic>\S+) of (?P<samples>\S+) samples)?$")
# The agreement bench of each cell (stelvo/agreement.py) and its condition, a grid point of our Liberty.
AGREEMENT_BENCH = {"stv_latch": "latch_agreement", "stv_mux2": "mux2_agreement", "stv_buf_t1": "buf_t1_agreement"}
DIFFERENTIAL_SLEW_NS = 0.02
DIFFERENTIAL_LOAD_PF = 0.01
DELAY_LINE = re.compile(r"^(?P<name>\w+)_(?P<side>extracted|schematic)_ps = (?P<value>\S+)$")


class DatasheetError(Exception):
    pass


# The spread of a 3sigma row at one corner and supply
Mismatch = collections.namedtuple("Mismatch", "mean sigma samples")


def read_values(path):
    """{row: {(corner, vdd): [values]}} of the plain rows of a values.csv."""
    return read_results(path)[0]


def read_mismatch(path):
    """{row: {(corner, vdd): Mismatch}} of the 3sigma rows of a values.csv."""
    return read_results(path)[1]


def read_results(path):
    """(plain rows, 3sigma rows) of a values.csv, as read_values and read_mismatch give them."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"missing file {path}")
    values, pairs = {}, {}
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
            try:
                vdd = float(match["vdd"]) if match["vdd"] else corner_vdd(match["corner"], path)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: garbled where {record['where']!r}") from None
            key = (match["corner"], vdd)
            if match["statistic"] is None:
                values.setdefault(record["row"], {}).setdefault(key, []).append(value)
                continue
            if match["statistic"] != "3sigma":
                raise DatasheetError(f"{path}:{number}: statistic {match['statistic']!r}, only 3sigma is known")
            if not match["samples"].isdigit() or int(match["samples"]) == 0:
                raise DatasheetError(f"{path}:{number}: garbled sample count {match['samples']!r}")
            pairs.setdefault(record["row"], {}).setdefault(key, []).append((number, int(match["samples"]), value))
    both = sorted(set(values) & set(pairs))
    if both:
        raise DatasheetError(f"{path}: row {both[0]} has both plain and 3sigma lines")
    return values, {name: {key: mismatch_of(path, name, key, lines) for key, lines in keys.items()}
                    for name, keys in pairs.items()}


def mismatch_of(path, name, key, lines):
    """signoff writes each 3sigma row as a pair of lines, mean - 3 sigma first, then mean + 3 sigma."""
    corner, vdd = key
    if len(lines) != 2:
        raise DatasheetError(f"{path}: row {name} at {corner} vdd={vdd:g} has {len(lines)} 3sigma lines (lines "
                             f"{', '.join(str(number) for number, _s, _v in lines)}), want a pair: mean - 3 sigma, "
                             "then mean + 3 sigma")
    (first, first_samples, low), (second, second_samples, high) = lines
    if first_samples != second_samples:
        raise DatasheetError(f"{path}:{second}: row {name} at {corner} vdd={vdd:g} has {second_samples} samples, "
                             f"line {first} {first_samples}")
    if low > high:
        raise DatasheetError(f"{path}:{first}: row {name} at {corner} vdd={vdd:g}: mean - 3 sigma {low:g} is above "
                             f"mean + 3 sigma {high:g} on line {second}")
    return Mismatch((low + high) / 2, (high - low) / 6, first_samples)


def corner_vdd(name, path):
    """The supply of a corner of the limits files, for a row that signoff ran at its corner's own."""
    try:
        corners = ngspice.load_all()
    except ngspice.NgspiceSetupError as error:
        raise DatasheetError(str(error)) from None
    if name not in corners:
        raise DatasheetError(f"{path}: corner {name!r} is in no limits file")
    return corners[name].vdd


def read_rows(paths):
    """{row name: spec table} of the [[spec]] rows in the given TOML files."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    text = " to ".join(f"{v:g}" for v in (low, high) if v is not None) or "none"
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


def judged(name, row, mismatch):
    """(figure, met) of a 3sigma row: mean - 3 sigma against its min, or mean + 3 sigma against its max."""
    low, high = row.get("min"), row.get("max")
    if (low is None) == (high is None):
        raise DatasheetError(f"row {name}: a 3sigma row needs exactly one of min and max")
    if low is not None:
        figure = mismatch.mean - 3 * mismatch.sigma
        return figure, figure >= low
    figure = mismatch.mean + 3 * mismatch.sigma
    return figure, figure <= high


def mismatch_lines(name, row, mismatch, run_label, vdds, skip_corners=()):
    """One table line per corner of this run: mean / sigma / judged figure and the verdict at each supply."""
    if row.get("statistic") != "3sigma":
        raise DatasheetError(f"row {name} is not a 3sigma row of the specification")
    if name not in mismatch:
        raise DatasheetError(f"row {name} has no 3sigma pairs in the run {run_label}")
    corners = sorted({corner for corner, _vdd in mismatch[name]} - set(skip_corners))
    lines = []
    for corner in corners:
        cells, samples = [], set()
        for vdd in vdds:
            if (corner, vdd) not in mismatch[name]:
                cells.append("-")
                continue
            spread = mismatch[name][(corner, vdd)]
            figure, met = judged(name, row, spread)
            samples.add(spread.samples)
            cells.append(f"{number(spread.mean)} / {number(spread.sigma)} / {number(figure)} "
                         + ("met" if met else "not met"))
        lines.append(f"| {name} | {row.get('unit', '')} | {limit_text(row)} | "
                     + ", ".join(str(count) for count in sorted(samples)) + f" | {corner} | "
                     + " | ".join(cells) + f" | {run_label} |")
    return lines


def kit_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set: the kit's LEF is under $PDK_ROOT/ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def kit_area(cell_name, lef_path=None):
    lef_path = pathlib.Path(lef_path or kit_lef())
    text = lef_path.read_text()
    match = re.search(rf"MACRO {re.escape(cell_name)}\s.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not match:
        raise DatasheetError(f"no SIZE of {cell_name} in {lef_path}")
    return float(match.group(1)) * float(match.group(2))


def commit_of_tree():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def datasheet(cell, runs, rows, data, commit, differential=None):
    """runs: [(label, command, values, mismatch, figures)] in order; a corner shown by an earlier run is not
    repeated.
    differential: {corner: {arc: {"extracted": ps, "schematic": ps}}} of the cell's agreement bench, or None
    to leave that section out."""
    cell_spec = spec.cell(data, cell)
    what = cell_spec["what"]
    lines = [f"# {cell}", "", f"{what[0].upper()}{what[1:]}.", "",
             "Generated by `python3 -m stelvo.datasheet` from the sign-off runs named below; do not edit.",
             "", "## Runs", ""]
    for label, command, _values, _mismatch, _figures in runs:
        lines.append(f"- {label}: `{command}` on commit {commit}, extracted netlists, VBIAS from stv_bias.")
    vdds = sorted({vdd for _l, _c, values, _m, _f in runs for row in values.values() for _corner, vdd in row})
    lines += ["", "## Sign-off rows", "",
              "Each value is the least and greatest over the bench's states at that corner and supply.", "",
              "| row | unit | limit | corner | " + " | ".join(f"{v:.2f} V" for v in vdds) + " | run |",
              "|---" * (5 + len(vdds)) + "|"]
    lines += lines_over_runs(CELL_ROWS[cell] + SHARED_ROWS, rows, [(r[0], r[2]) for r in runs], vdds, row_lines)
    lines += mismatch_section(cell, runs, rows)
    area = None
    for _label, _command, _values, _mismatch, figures in runs:
        area = figures.get(f"{cell}.area_um2", area)
    if area is None:
        raise DatasheetError(f"no figure {cell}.area_um2 in the runs")
    kit = KIT_BESIDE[cell]
    lines += ["## Area", "", "| cell | area (um2) | source |", "|---|---|---|",
              f"| {cell} | {area:.2f} | signoff figure {cell}.area_um2 |",
              f"| {kit} | {kit_area(kit):.2f} | the kit's sg13g2_stdcell LEF SIZE |", ""]
    pending = pending_model_rows()
    libs = libs_at_hand(corner_libs(), pending)
    lines += timing_lines(cell, libs, commit)
    if differential is not None:
        lines += differential_lines(cell, differential, libs)
    if pending:
        lines += ["## Not in this datasheet yet", "",
                  "Timing at a corner needs that corner's Liberty. signoff/pending holds:", ""]
        lines += [f"- {key}: {reason}" for key, reason in pending] + [""]
    return "\n".join(lines)


def mismatch_section(cell, runs, rows):
    if not MISMATCH_ROWS[cell]:
        return ["", "## Under mismatch", "", "The specification holds no mismatch rows for this cell.", ""]
    vdds = sorted({vdd for _l, _c, _v, mismatch, _f in runs for row in mismatch.values() for _corner, vdd in row})
    lines = ["", "## Under mismatch", "",
             "Each sample is one draw of device mismatch, in which the levels bench takes the least and the "
             "greatest swing and current over the cell's states. A least row is judged on mean - 3 sigma of the "
             "least values over the samples, and a greatest row on mean + 3 sigma of the greatest values.", "",
             "Each supply gives mean / sigma / judged figure in the row's unit, then whether the judged figure "
             "meets the limit.", "",
             "| row | unit | limit | samples | corner | " + " | ".join(f"{v:.2f} V" for v in vdds) + " | run |",
             "|---" * (6 + len(vdds)) + "|"]
    lines += lines_over_runs(MISMATCH_ROWS[cell], rows, [(r[0], r[3]) for r in runs], vdds, mismatch_lines)
    return lines + [""]


def lines_over_runs(names, rows, labelled, vdds, render):
    """render's table lines for each named row over the runs, (label, {row: {(corner, vdd): ...}}) in order;
    a corner that an earlier run showed is not shown again."""
    lines = []
    for name in names:
        if name not in rows:
            raise DatasheetError(f"no [[spec]] row named {name}")
        shown = set()
        for label, found in labelled:
            lines += render(name, rows[name], found, label, vdds, shown)
            shown |= {corner for corner, _vdd in found.get(name, {})}
    return lines


def corner_libs():
    """{corner: our Liberty path} from the locked limits files (stelvo/ngspice.py reads them)."""
    try:
        corners = ngspice.load_all()
    except ngspice.NgspiceSetupError as error:
        raise DatasheetError(str(error)) from None
    found = {name: ROOT / corner.lib[0] for name, corner in corners.items() if corner.lib}
    if not found:
        raise DatasheetError("no corner of the limits files names a lib")
    return found


def libs_at_hand(libs, pending):
    """The corners whose Liberty exists. A missing one is left out only where a pending row names its file."""
    found = {}
    for corner, lib in libs.items():
        if lib.is_file():
            found[corner] = lib
            continue
        name = lib.relative_to(ROOT) if lib.is_relative_to(ROOT) else lib
        if not any(str(name) in reason for _key, reason in pending):
            raise DatasheetError(f"corner {corner}: no Liberty {name}, and no pending row names it")
    return found


def kit_lib(corner):
    return kit_lef().parent.parent / "lib" / KIT_LIBS[corner]


def ps_pair(pair):
    return " / ".join(f"{value * 1000:.1f}" for value in pair)


def timing_lines(cell, libs, commit):
    """The timing section: our Liberty and the kit cell's at SLEW_NS and LOAD_PF, per corner."""
    kit = KIT_BESIDE[cell]
    lines = ["## Timing", "",
             f"Rise / fall in ps at {SLEW_NS * 1000:.0f} ps input slew and {LOAD_PF * 1000:.0f} fF load, read from "
             f"the committed Liberty (`make char`, and `make char-cold` for the cold corners, on commit {commit}, "
             "extracted netlists, stv_bias in the fixture) "
             f"and from the kit's Liberty for {kit} (bilinear between its grid points). Our delays run between "
             "the Liberty's thresholds, where a Stelvo pair is taken to arrive (docs/characterisation.md, "
             "thresholds and input edges), so they add up along a path of Stelvo cells; the kit's run from 50 % to "
             "50 %.", "",
             f"| arc | corner | {cell} (ps) | {kit} arc | {kit} (ps) |", "|---|---|---|---|---|"]
    for corner, lib in libs.items():
        with_kit = corner in KIT_LIBS
        try:
            for pin, related, kit_pin, kit_related in ARCS[cell]:
                ours = libtiming.arc_delays(lib, cell, pin, related, SLEW_NS, LOAD_PF)
                theirs = libtiming.arc_delays(kit_lib(corner), kit, kit_pin, kit_related, SLEW_NS, LOAD_PF) \
                    if with_kit else None
                lines.append(f"| {related} to {pin} | {corner} | {ps_pair(ours)} | {kit_related} to {kit_pin} | "
                             f"{ps_pair(theirs) if theirs else 'no kit Liberty'} |")
            for pin, related, kind, kit_pin, kit_related, kit_kind in CONSTRAINTS[cell]:
                ours = libtiming.constraint(lib, cell, pin, related, kind, SLEW_NS)
                theirs = libtiming.constraint(kit_lib(corner), kit, kit_pin, kit_related, kit_kind, SLEW_NS) \
                    if with_kit else None
                lines.append(f"| {kind} {pin} to {related} | {corner} | {ps_pair(ours)} | "
                             f"{kit_kind} {kit_pin} to {kit_related} | {ps_pair(theirs) if theirs else 'no kit Liberty'} |")
        except (libtiming.TimingError, libparse.LibertyParseError, FileNotFoundError) as error:
            raise DatasheetError(f"{cell} at {corner}: {error}") from None
    return lines + [""]


def read_differential(folder):
    """{corner: {arc: {"extracted": ps, "schematic": ps}}} from the command logs of one agreement bench
    (build/signoff/NAME/spec/BENCH/CORNER/command.log)."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise DatasheetError(f"no agreement run under {folder}")
    found = {}
    for log in logs:
        arcs = {}
        for line in log.read_text().splitlines():
            match = DELAY_LINE.match(line.strip())
            if not match:
                continue
            try:
                value = float(match["value"])
            except ValueError:
                raise DatasheetError(f"{log}: garbled delay {line.strip()!r}") from None
            arcs.setdefault(match["name"], {})[match["side"]] = value
        if not arcs or any(set(sides) != {"extracted", "schematic"} for sides in arcs.values()):
            raise DatasheetError(f"{log}: no complete pair of extracted and schematic delays")
        found[log.parent.name] = arcs
    return found


def slowest_edges(arcs, side):
    """{(related, output): (rise ps, fall ps)}: the slowest side state of each arc and edge."""
    found = {}
    for name, sides in arcs.items():
        try:
            _state, related, output, edge = name.rsplit("_", 3)
        except ValueError:
            raise DatasheetError(f"arc {name!r} is not STATE_RELATED_OUTPUT_EDGE") from None
        if edge not in ("rise", "fall"):
            raise DatasheetError(f"arc {name!r} ends in neither rise nor fall")
        key = (related.upper(), output.upper())
        at = 0 if edge == "rise" else 1
        pair = list(found.get(key, (None, None)))
        pair[at] = sides[side] if pair[at] is None else max(pair[at], sides[side])
        found[key] = tuple(pair)
    return found


def differential_lines(cell, differential, libs):
    """Differential delay per corner, extracted and schematic, beside the Liberty's single-ended delays at the
    same input slew and load."""
    lines = ["## Differential delay", "",
             f"Rise / fall in ps from the input crossing (X = X_N) to the output crossing, with complementary "
             f"{DIFFERENTIAL_SLEW_NS * 1000:.0f} ps ramps (20 to 80 %) and {DIFFERENTIAL_LOAD_PF * 1000:.0f} fF on "
             f"each output, from the agreement bench {AGREEMENT_BENCH[cell]} of the runs above (stelvo/agreement.py). "
             "The Liberty's delays are the committed Liberty's at the same slew and load, between its thresholds.", "",
             "The two differ because the Liberty's arrival is not the crossing: its input pins cross their "
             "thresholds before the pair crosses, and its output is read where a Stelvo pair that a data input "
             "switched is taken to arrive. A CML receiver sees the crossing of the pair, which the differential "
             "delay gives.", "",
             "| arc | corner | extracted (ps) | schematic (ps) | Liberty (ps) |",
             "|---|---|---|---|---|"]
    for corner in sorted(differential):
        extracted = slowest_edges(differential[corner], "extracted")
        schematic = slowest_edges(differential[corner], "schematic")
        for related, output in sorted(extracted):
            lib = libs.get(corner)
            single = "no Liberty"
            if lib is not None:
                try:
                    single = ps_pair(libtiming.arc_delays(lib, cell, output, related, DIFFERENTIAL_SLEW_NS,
                                                          DIFFERENTIAL_LOAD_PF))
                except (libtiming.TimingError, libparse.LibertyParseError) as error:
                    raise DatasheetError(f"{cell} at {corner}: {error}") from None
            lines.append(f"| {related} to {output} | {corner} | {pair_text(extracted[(related, output)])} | "
                         f"{pair_text(schematic[(related, output)])} | {single} |")
    return lines + [""]


def pair_text(pair):
    return " / ".join("-" if value is None else f"{value:.1f}" for value in pair)


def pending_model_rows(path=ROOT / "signoff" / "pending"):
    """The pending rows of the Liberty, arcs and logic checks: what the datasheet can't show yet."""
    path = pathlib.Path(path)
    if not path.exists():
        raise DatasheetError(f"missing file {path}")
    rows = []
    for line in path.read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() else ""
        if key.split(":")[1:2] in (["liberty"], ["arcs"], ["logic"]):
            row = line.split(None, 1)
            if len(row) != 2:
                raise DatasheetError(f"{path}: row {key} has no reason")
            rows.append(row)
    return rows


def load_run(name):
    folder = ROOT / "build" / "signoff" / name
    values, mismatch = read_results(folder / "spec" / "values.csv")
    report = folder / "report.json"
    if not report.exists():
        raise DatasheetError(f"missing file {report}")
    try:
        figures = json.loads(report.read_text()).get("figures", {})
    except (json.JSONDecodeError, AttributeError):
        raise DatasheetError(f"{report}: not a signoff report") from None
    return values, mismatch, figures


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
            values, mismatch, figures = load_run(name)
            runs.append((name, command, values, mismatch, figures))
        differential = {cell: {} for cell in args.cells}
        for name, _command, _values, _mismatch, _figures in runs:
            for cell in args.cells:
                if cell in AGREEMENT_BENCH:
                    found = read_differential(ROOT / "build" / "signoff" / name / "spec" / AGREEMENT_BENCH[cell])
                    differential[cell].update({corner: arcs for corner, arcs in found.items()
                                               if corner not in differential[cell]})
        commit = args.commit or commit_of_tree()
        pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
        for cell in args.cells:
            if cell not in CELL_ROWS:
                raise DatasheetError(f"no datasheet rows for cell {cell!r}")
            out = pathlib.Path(args.out) / f"{cell}.md"
            out.write_text(datasheet(cell, runs, rows, data, commit, differential.get(cell)))
            print(f"wrote {out}")
    except (DatasheetError, spec.SpecError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
