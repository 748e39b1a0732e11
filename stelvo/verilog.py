"""Write build/verilog/CELL.v: a behavioural model with specify delays read from the Liberty.

    python3 -m stelvo.verilog [--lib build/lib/stelvo_tt_1p50V_27C.lib] [--out build/verilog] [cells]

Inputs are differential: a pair gives a level only where its two pins differ, else x. Each path delay is the
Liberty table entry at SPECIFY_SLEW_NS and SPECIFY_LOAD_PF (a grid point), rise and fall; an arc with a
when condition is a state-dependent path. $setuphold takes the larger of the rise and fall constraints. VBIAS is an input with no logic.
"""
import argparse
import pathlib
import sys

import jinja2

from . import libparse, liberty, spec

ROOT = spec.ROOT
TEMPLATES = pathlib.Path(__file__).parent / "templates"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                         trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
DEFAULT_LIB = ROOT / "build" / "lib" / "stelvo_tt_1p50V_27C.lib"
SPECIFY_SLEW_NS = 0.05
SPECIFY_LOAD_PF = 0.01

BEHAVIOUR = {
    "stv_latch": ["always @(d or ck)", "  if (ck === 1'b0) state = d;", "  else if (ck !== 1'b1) state = 1'bx;"],
    "stv_mux2": ["always @(a or b or s)", "  state = (s === 1'b0) ? a : (s === 1'b1) ? b : (a === b ? a : 1'bx);"],
    "stv_buf_t1": ["always @(a)", "  state = a;"],
}
# The cells this module writes: those with an entry above.
DEFAULT_CELLS = tuple(BEHAVIOUR)


class VerilogError(Exception):
    pass


def entry(table, slews, loads):
    """The table value at the grid point (SPECIFY_SLEW_NS, SPECIFY_LOAD_PF)."""
    try:
        i, j = slews.index(SPECIFY_SLEW_NS), loads.index(SPECIFY_LOAD_PF)
    except ValueError:
        raise VerilogError(f"the Liberty grid has no point at {SPECIFY_SLEW_NS} ns, {SPECIFY_LOAD_PF} pF") from None
    return libparse.values(table)[i][j]


def condition(when, cell):
    """A Liberty when ("!A & B") as a specify condition on the model's pair levels ("a == 1'b0 && b == 1'b1")."""
    if not when.strip('"'):
        return ""
    try:
        terms = liberty.when_terms(when)
    except liberty.LibertyError as error:
        raise VerilogError(f"{cell}: {error}") from None
    return " && ".join(f"{pin.lower()} == 1'b{level}" for pin, level in terms)


def template_axes(library):
    templates = library.all("lu_table_template")
    if len(templates) != 1:
        raise VerilogError(f"expected one lu_table_template, found {len(templates)}")
    axes = [[float(word) for word in template.complex[key][0][0].split(",")] for template in templates for key in ("index_1", "index_2")]
    return axes


def cell_model(library, name):
    cell = library.one("cell", name)
    slews, loads = template_axes(library)
    inputs, outputs, paths, checks = [], [], [], []
    for pin in cell.all("pin"):
        pin_name, direction = pin.args[0], pin.attributes.get("direction")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            outputs.append(pin_name)
        else:
            raise VerilogError(f"{name}: pin {pin_name} has direction {direction!r}")
        for timing in pin.all("timing"):
            kind, related = timing.attributes.get("timing_type", "combinational"), timing.attributes["related_pin"]
            if kind in ("combinational", "falling_edge", "rising_edge"):
                rise, fall = (entry(timing.one(f"cell_{edge}", f"stelvo_delay_{len(slews)}x{len(loads)}"), slews, loads)
                              for edge in ("rise", "fall"))
                paths.append({"related": related, "pin": pin_name, "rise": f"{rise:.6g}", "fall": f"{fall:.6g}",
                              "condition": condition(timing.attributes.get("when", ""), name)})
            elif kind in ("setup_rising", "hold_rising"):
                limit = max(libparse.values(timing.one(f"{edge}_constraint", "scalar"))[0][0] for edge in ("rise", "fall"))
                checks.append({"kind": kind.split("_")[0], "related": related, "pin": pin_name, "value": limit})
            else:
                raise VerilogError(f"{name}: timing_type {kind} is not written to Verilog")
    setuphold = None
    if checks:
        setup = [check for check in checks if check["kind"] == "setup"]
        hold = [check for check in checks if check["kind"] == "hold"]
        if len(setup) != 1 or len(hold) != 1 or setup[0]["pin"] != hold[0]["pin"]:
            raise VerilogError(f"{name}: expected one setup and one hold on one pin")
        setuphold = {"clock": setup[0]["related"], "data": setup[0]["pin"], "setup": f"{setup[0]['value']:.6g}",
                     "hold": f"{hold[0]['value']:.6g}"}
    return {"name": name, "inputs": inputs, "outputs": outputs, "paths": paths, "setuphold": setuphold}


def render(library, lib_path, name):
    if name not in BEHAVIOUR:
        raise VerilogError(f"no behaviour for {name}")
    model = cell_model(library, name)
    cell = spec.cell(spec.load(), name)
    if set(model["inputs"]) != set(cell["inputs"]) | {"VBIAS"} or set(model["outputs"]) != set(cell["outputs"]):
        raise VerilogError(f"{name}: the Liberty pins differ from the spec's")
    pairs = [pin for pin in cell["inputs"] if not pin.endswith("_N")]
    return ENV.get_template("cell.v.j2").render(
        model=model, lib=lib_path, ports=[port for port in cell["ports"] if port not in ("VCC", "VEE")],
        pairs=pairs, behaviour=BEHAVIOUR[name], true_output=cell["outputs"][0], slew=SPECIFY_SLEW_NS,
        load=SPECIFY_LOAD_PF)


def write(cells, lib_path=DEFAULT_LIB, out=ROOT / "build" / "verilog"):
    lib_path = pathlib.Path(lib_path).resolve()
    try:
        library = libparse.parse(lib_path.read_text())
    except FileNotFoundError:
        raise VerilogError(f"missing Liberty {lib_path}: run `make char`") from None
    except libparse.LibertyParseError as error:
        raise VerilogError(f"{lib_path}: {error}") from None
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    shown = str(lib_path.relative_to(ROOT)) if lib_path.is_relative_to(ROOT) else str(lib_path)
    written = []
    for name in cells:
        path = out / f"{name}.v"
        path.write_text(render(library, shown, name))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.verilog", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=list(DEFAULT_CELLS))
    parser.add_argument("--lib", default=str(DEFAULT_LIB))
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    args = parser.parse_args(argv)
    try:
        for path in write(args.cells, args.lib, args.out):
            print(f"verilog: wrote {path}")
    except (VerilogError, libparse.LibertyParseError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
