"""The signoff keys that drive Stelvo's cells in logic and arcs, from spec/electrical.toml.

stv_bias takes verilog = "" where [library] names a Verilog per cell: it has none, and signoff would look for
one to learn the direction of its spare port VBIAS.

    python3 -m stelvo.char.signoff_keys [--dev build/dev/models.toml]

Prints levels and legal for each cell with logic (a proposal for signoff/stelvo.cells.toml, which the lead owns),
or writes a whole dev configuration with them. Inputs drive between their pin type's levels; an output's entry
is (the highest 0, the lowest 1): its levels moved a quarter of the swing inwards.
"""
import argparse
import pathlib
import sys

from .. import spec
from . import plan

LOGIC_CELLS = tuple(plan.CELLS)
OUTPUT_MARGIN = 0.25  # share of the swing between a settled output level and its bound


def below(volts):
    return f"vdd - {volts:.3g}" if volts else "vdd"


def levels(data, cell_name):
    cell = spec.cell(data, cell_name)
    found = {}
    for pin, pin_type in cell["pin_types"].items():
        if pin_type not in ("type1", "type2"):
            continue
        low, high = data["levels"][pin_type]["low_below_vcc_v"], data["levels"][pin_type]["high_below_vcc_v"]
        if pin in cell["outputs"]:
            margin = OUTPUT_MARGIN * (low - high)
            low, high = low - margin, high + margin
        found[pin] = [below(low), below(high)]
    return found


def legal(data, cell_name):
    cell = spec.cell(data, cell_name)
    pairs = [f"({pin} ^ {pin}_N)" for pin in cell["inputs"] if f"{pin}_N" in cell["inputs"]]
    return " & ".join(pairs)


def cell_block(data, name):
    pins = ", ".join(f'{pin} = ["{low}", "{high}"]' for pin, (low, high) in levels(data, name).items())
    return "\n".join(["[[cell]]", f'name = "{name}"', f'legal = "{legal(data, name)}"', f"levels = {{{pins}}}", ""])


DEV_HEAD = '''# Dev configuration of the models checks (issue 4), written by stelvo/char/signoff_keys.py; not the project's.
include = "signoff/stelvo.limits.toml"
name = "dev_models"

[library]
cells = ["stv_latch", "stv_mux2", "stv_buf_t1", "stv_bias"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
lef = "lef/{cell}.lef"
verilog = "build/verilog/{cell}.v"
row = false
joined = ["VCC", "VEE", "VBIAS"]
bias = {VBIAS = "open"}
fixture = "xfixture_bias VCC VEE VBIAS stv_bias"

[[cell]]
name = "stv_bias"
fixture = ""
verilog = ""
bench = "bias_ref"
reason = "it has no logic: it makes VBIAS for the tails"

[[bench]]
name = "bias_ref"
deck = "benches/bias_ref.sp"

'''


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.char.signoff_keys", description=__doc__.splitlines()[0])
    parser.add_argument("--dev", help="write a whole dev configuration here")
    parser.add_argument("cells", nargs="*", default=list(LOGIC_CELLS))
    args = parser.parse_args(argv)
    data = spec.load()
    blocks = "\n".join(cell_block(data, name) for name in args.cells)
    if args.dev:
        path = pathlib.Path(args.dev)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(DEV_HEAD + blocks)
        print(f"signoff_keys: wrote {path}")
    else:
        print(blocks, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
