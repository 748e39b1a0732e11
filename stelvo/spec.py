"""Read spec/electrical.toml, the one source of Stelvo's numbers.

load() checks every key that the project reads and fails with a message that names the file and the key.
"""
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_PATH = ROOT / "spec" / "electrical.toml"

NUMBER = (int, float)
PIN_TYPES = ("type1", "type2", "supply", "bias")

# Every scalar key the project reads, with the type its value must have.
REQUIRED = {
    "supply.vcc_nom_v": NUMBER, "supply.vcc_min_v": NUMBER, "supply.vcc_max_v": NUMBER,
    "supply.vee_v": NUMBER,
    "npn13G2.vce_max_v": NUMBER, "npn13G2.vbe_reverse_max_v": NUMBER,
    "npn13G2.vbc_forward_max_v": NUMBER,
    "headroom.tail_node_min_v": NUMBER, "headroom.tail_vdsat_max_v": NUMBER,
    "headroom.vbe_27c_v": NUMBER, "headroom.vbe_m40c_v": NUMBER, "headroom.vbe_125c_v": NUMBER,
    "levels.swing_v": NUMBER, "levels.swing_min_v": NUMBER, "levels.swing_max_v": NUMBER,
    "levels.type1.high_below_vcc_v": NUMBER, "levels.type1.low_below_vcc_v": NUMBER,
    "levels.type2.high_below_vcc_v": NUMBER, "levels.type2.low_below_vcc_v": NUMBER,
    "current.tail_ua": NUMBER, "current.band_pct": NUMBER,
    "current.r_load_ohm": NUMBER, "current.r_shift_ohm": NUMBER,
    "rails.vee_budget_mv": NUMBER, "rails.strap_every_slices": int, "rails.strap_every_um": NUMBER,
    "devices.npn_nx": int,
    "devices.tail_nmos.w_um": NUMBER, "devices.tail_nmos.l_um": NUMBER, "devices.tail_nmos.ng": int,
    "devices.r_load.w_um": NUMBER, "devices.r_load.l_um": NUMBER,
    "devices.r_shift.w_um": NUMBER, "devices.r_shift.l_um": NUMBER,
    "template.height_um": NUMBER, "template.width_pitch_um": NUMBER, "template.rail_band_um": NUMBER,
    "template.rail_layers": list, "template.rail_pin_layer": str,
    "template.via_stack_pitch_max_um": NUMBER,
    "template.vbias_layer": str, "template.vbias_width_um": NUMBER, "template.vbias_y_um": NUMBER,
    "template.vbias_keepout_um": list,
    "template.pin_layer": str, "template.pin_width_um": NUMBER, "template.pin_height_um": NUMBER,
    "template.pin_track_first_um": NUMBER, "template.pin_track_pitch_um": NUMBER,
    "template.obs_layers": list, "template.rail_pad_layer": str, "template.rail_pad_pitch_um": NUMBER,
    "template.edge_clearance_um": dict,
}

CELL_REQUIRED = {
    "what": str, "tails": int, "current_ua": NUMBER, "lowest_conducting_base_below_vcc_v": NUMBER,
    "ports": list, "inputs": list, "outputs": list, "pin_types": dict,
}


class SpecError(Exception):
    pass


def lookup(data, dotted_key, where):
    node = data
    for part in dotted_key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SpecError(f"{where}: missing key {dotted_key}")
        node = node[part]
    return node


def check_type(value, wanted, key, where):
    # bool is an int in Python; a spec number is never a bool.
    if isinstance(value, bool) or not isinstance(value, wanted):
        raise SpecError(f"{where}: key {key} has a garbled value {value!r}")


def check_cell(name, cell, where):
    for key, wanted in CELL_REQUIRED.items():
        full_key = f"cells.{name}.{key}"
        check_type(lookup(cell, key, where), wanted, full_key, where)
    ports = cell["ports"]
    for port in ports:
        if port not in cell["pin_types"]:
            raise SpecError(f"{where}: missing key cells.{name}.pin_types.{port}")
    for port, pin_type in cell["pin_types"].items():
        if pin_type not in PIN_TYPES:
            raise SpecError(f"{where}: key cells.{name}.pin_types.{port} has a garbled value {pin_type!r}")
        if port not in ports:
            raise SpecError(f"{where}: key cells.{name}.pin_types.{port} names no port")
    for group in ("inputs", "outputs"):
        for port in cell[group]:
            if port not in ports:
                raise SpecError(f"{where}: key cells.{name}.{group} names {port!r}, which is no port")


def load(path=DEFAULT_PATH):
    path = pathlib.Path(path)
    where = str(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{where}: missing file") from None
    except UnicodeDecodeError as error:
        raise SpecError(f"{where}: garbled TOML: {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{where}: garbled TOML: {error}") from None
    for key, wanted in REQUIRED.items():
        check_type(lookup(data, key, where), wanted, key, where)
    for name, cell in lookup(data, "cells", where).items():
        check_cell(name, cell, where)
    return data


def level(data, pin_type, which):
    """Absolute voltage of a pin type's 'high' or 'low' level at the nominal supply."""
    vcc = data["supply"]["vcc_nom_v"]
    return vcc - data["levels"][pin_type][f"{which}_below_vcc_v"]


def cell(data, name):
    cells = data["cells"]
    if name not in cells:
        raise SpecError(f"unknown cell {name!r}; the spec holds {', '.join(sorted(cells))}")
    return cells[name]
