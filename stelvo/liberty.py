"""Write build/lib/stelvo_CORNER.lib from build/char/CELL/CORNER.json (jinja2 template stelvo/templates/stelvo.lib.j2).

    python3 -m stelvo.liberty [--corners tt ss] [--cells ...] [--char build/char] [--out build/lib] [--area CELL=UM2]

Area is signoff's figure CELL.area_um2, read from the newest build/signoff/*/report.json that has it, unless
--area gives it; on a fresh clone, with no report yet, it is the SIZE of lef/CELL.lef (which signoff's liberty
check compares it with). The header names the source. Units: ns, pF, V, uW; energy in pJ (pF * V^2).
"""
import argparse
import json
import math
import pathlib
import re
import sys

import jinja2

from . import spec

ROOT = spec.ROOT
TEMPLATES = pathlib.Path(__file__).parent / "templates"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                         trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
# The logic of each cell, in Liberty's words (architecture, section 3).
FUNCTIONS = {
    "stv_latch": {"latch": {"enable": "!CK", "data_in": "D"}, "outputs": {"Q": "IQ", "Q_N": "IQN"}},
    "stv_mux2": {"latch": None, "outputs": {"Y": "(A & !S) | (B & S)", "Y_N": "!((A & !S) | (B & S))"}},
    "stv_buf_t1": {"latch": None, "outputs": {"Y": "A", "Y_N": "!A"}},
}
# The cells this module writes: those with an entry above.
DEFAULT_CELLS = tuple(FUNCTIONS)


class LibertyError(Exception):
    pass


class NoAreaReport(LibertyError):
    pass


def corner_file_name(corner):
    """stelvo_tt_1p50V_27C, stelvo_ss_1p35V_m40C: as the limits files name the Liberty of each corner (by
    process, supply and temperature; a minus sign is m)."""
    volts = f"{corner['vdd']:.2f}".replace(".", "p")
    degrees = f"{corner['temp']:g}".replace("-", "m")
    return f"stelvo_{corner['process']}_{volts}V_{degrees}C"


def load_char(path):
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise LibertyError(f"missing characterisation {path}: run `make char`, or `make char-cold` for a cold "
                           "corner") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: garbled JSON: {error}") from None
    for key in ("cell", "corner", "netlists", "slews_s", "loads_f", "arcs", "energy", "capacitance_f", "leakage",
                "thresholds_pct"):
        if key not in data:
            raise LibertyError(f"{path}: no {key!r}")
    return data


def area_from_reports(cell, root=ROOT):
    """signoff's CELL.area_um2 from the newest report.json under build/signoff that holds it."""
    found = []
    for report in (pathlib.Path(root) / "build" / "signoff").glob("*/report.json"):
        try:
            content = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise LibertyError(f"{report}: garbled JSON: {error}") from None
        if not isinstance(content, dict):
            raise LibertyError(f"{report}: not a signoff report (no JSON object)")
        figures = content.get("figures", {})
        if f"{cell}.area_um2" in figures:
            try:
                area = float(figures[f"{cell}.area_um2"])
            except (TypeError, ValueError):
                raise LibertyError(f"{report}: figure {cell}.area_um2 is no number") from None
            found.append((report.stat().st_mtime, area))
    if not found:
        raise NoAreaReport(f"no build/signoff/*/report.json holds {cell}.area_um2: run signoff's lvs, or pass --area")
    return max(found)[1]


def area_from_lef(cell, root=ROOT):
    path = pathlib.Path(root) / "lef" / f"{cell}.lef"
    try:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    except FileNotFoundError:
        raise LibertyError(f"no signoff report holds {cell}.area_um2, and there is no {path}") from None
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    return float(match[1]) * float(match[2])


def area_of(cell, root=ROOT):
    """(um2, where it came from)."""
    try:
        return area_from_reports(cell, root), "signoff's CELL.area_um2 (build/signoff/*/report.json)"
    except NoAreaReport:
        return area_from_lef(cell, root), f"the SIZE of lef/{cell}.lef (no signoff report yet)"


def ns(seconds):
    return f"{seconds * 1e9:.6g}"


def ns_up(seconds):
    """A constraint in ns, rounded up at its last written digit, so that the Liberty never states less than was
    found."""
    nanoseconds = seconds * 1e9
    written = float(f"{nanoseconds:.6g}")
    if written < nanoseconds:
        step = 10 ** (math.floor(math.log10(abs(nanoseconds))) - 5)
        written = float(f"{written + step:.6g}")
    return f"{written:.6g}"


def pf(farads):
    return f"{farads * 1e12:.6g}"


def rows(table, scale):
    return [[f"{value * scale:.6g}" for value in row] for row in table]


def cell_view(char, area, area_source):
    name = char["cell"]
    if name not in FUNCTIONS:
        raise LibertyError(f"no Liberty function for {name}")
    function = FUNCTIONS[name]
    cell = spec.cell(spec.load(), name)
    inputs = []
    for pin in cell["inputs"]:
        if pin not in char["capacitance_f"]:
            raise LibertyError(f"{name}/{char['corner']['name']}: no capacitance of {pin}")
        constraints = []
        if function["latch"] and pin == function["latch"]["data_in"]:
            found = char.get("setup_hold") or {}
            for kind in ("setup", "hold"):
                if f"{kind}_rise_s" not in found or f"{kind}_fall_s" not in found:
                    raise LibertyError(f"{name}/{char['corner']['name']}: no {kind} of {pin}")
                constraints.append({"related": "CK", "timing_type": f"{kind}_rising",
                                    "rise": ns_up(found[f"{kind}_rise_s"]), "fall": ns_up(found[f"{kind}_fall_s"])})
        inputs.append({"name": pin, "capacitance": pf(char["capacitance_f"][pin]),
                       "complement": pin + "_N" if pin + "_N" in cell["inputs"] else None, "constraints": constraints})
    outputs = []
    for pin in cell["outputs"]:
        arcs = []
        for arc in (arc for arc in char["arcs"] if arc["pin"] == pin):
            tables = [{"kind": kind, "rows": rows(arc[f"{kind}_s"], 1e9)}
                      for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
            arcs.append({"related": arc["related"], "timing_type": arc["timing_type"], "timing_sense": arc["timing_sense"],
                         "when": arc.get("when", ""), "sdf_cond": sdf_condition(arc.get("when", "")), "tables": tables})
        if not arcs:
            raise LibertyError(f"{name}/{char['corner']['name']}: no arc to {pin}")
        power = [{"related": entry["related"], "tables": [{"kind": f"{edge}_power", "rows": rows(entry[f"{edge}_j"], 1e12)}
                                                          for edge in ("rise", "fall")]}
                 for entry in char["energy"] if entry["pin"] == pin]
        outputs.append({"name": pin, "function": function["outputs"][pin], "arcs": arcs, "power": power})
    shown = {key: str(pathlib.Path(path).relative_to(ROOT)) if pathlib.Path(path).is_relative_to(ROOT) else str(path)
             for key, path in char["netlists"].items() if key != "bias_source"}
    return {"name": name, "area": f"{area:.6g}", "area_source": area_source, "netlist": shown["cell"], "bias_netlist": shown["bias"],
            "bias_source": char["netlists"]["bias_source"], "leakage": f"{char['leakage']['mean_w'] * 1e6:.6g}",
            "latch": function["latch"], "inputs": inputs, "outputs": outputs, "pin_types": pin_types(cell)}


def when_terms(when):
    """[(pin, level)] of a Liberty condition that is a product of pins ("!A & B" is [("A", 0), ("B", 1)])."""
    terms = []
    for term in when.strip('"').split("&"):
        term = term.strip()
        if not re.fullmatch(r"!?[A-Z][A-Z0-9_]*", term):
            raise LibertyError(f"condition {when!r} is not a product of pins")
        terms.append((term.lstrip("!"), 0 if term.startswith("!") else 1))
    return terms


def sdf_condition(when):
    """A Liberty condition in SDF's words: "!A & B" is "A == 1'b0 && B == 1'b1"."""
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in when_terms(when)) if when else ""


def pin_types(cell):
    """The cell's signal pins by level type, in port order: "type I Y, Y_N; type II A, A_N"."""
    found = []
    for kind, name in (("type1", "type I"), ("type2", "type II")):
        pins = [port for port in cell["ports"] if cell["pin_types"][port] == kind]
        if pins:
            found.append(f"{name} {', '.join(pins)}")
    return "; ".join(found)


def swings(levels):
    """{"type1": "VCC to VCC - 0.4 V", ...} from the spec's levels."""
    below = lambda volts: f"VCC - {volts:g} V" if volts else "VCC"
    return {kind: f"{below(levels[kind]['high_below_vcc_v'])} to {below(levels[kind]['low_below_vcc_v'])}"
            for kind in ("type1", "type2")}


def render(chars, areas, sources):
    first = chars[0]
    for other in chars[1:]:
        for key in ("corner", "slews_s", "loads_f", "thresholds_pct"):
            if other[key] != first[key]:
                raise LibertyError(f"{other['cell']} and {first['cell']} differ in {key}")
    corner = first["corner"]
    name = corner_file_name(corner)
    slews = [ns(slew) for slew in first["slews_s"]]
    text = ENV.get_template("stelvo.lib.j2").render(
        name=name, corner=corner, conditions=f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C".replace(".", "p").replace("-", "m"),
        thresholds=first["thresholds_pct"], sources=sources, swings=swings(spec.load()["levels"]), slews=slews, loads=[pf(load) for load in first["loads_f"]],
        max_transition=ns(3 * first["slews_s"][-1]),
        cells=[cell_view(char, *areas[char["cell"]]) for char in chars])
    header = text.split("library (", 1)[0]
    if header.count("*/") != 1:
        raise LibertyError("the header comment closes more than once (a '*/' in its text)")
    return name, text


def write(corner, cells=DEFAULT_CELLS, char_dir=ROOT / "build" / "char", out=ROOT / "build" / "lib", areas=None):
    areas = {cell: (value, "--area") for cell, value in (areas or {}).items()}
    chars, sources = [], []
    for cell in cells:
        path = pathlib.Path(char_dir) / cell / f"{corner}.json"
        chars.append(load_char(path))
        sources.append(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path))
        if cell not in areas:
            areas[cell] = area_of(cell)
    for cell, (value, source) in areas.items():
        print(f"liberty: area of {cell} {value:.6g} um2 from {source}")
    name, text = render(chars, areas, sources)
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.lib"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.liberty", description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--cells", nargs="+", default=list(DEFAULT_CELLS))
    parser.add_argument("--char", default=str(ROOT / "build" / "char"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--area", action="append", default=[], help="CELL=UM2, in place of signoff's report")
    args = parser.parse_args(argv)
    areas = {}
    for given in args.area:
        cell, _, value = given.partition("=")
        areas[cell] = float(value)
    try:
        for corner in args.corners:
            print(f"liberty: wrote {write(corner, args.cells, args.char, args.out, areas)}")
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
