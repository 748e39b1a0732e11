"""Delays and constraints read from a Liberty file at one input slew and load, for the datasheets.

A table's index comes from the table itself or, where it has none, from its lu_table_template. Between grid
points the value is bilinear in slew and load; outside the grid it fails (no extrapolation).
"""
import bisect
import pathlib
import re

from stelvo import libparse


class TimingError(Exception):
    pass


def cell_text(lib_path, cell):
    """The text of `cell (NAME) { ... }` in a Liberty file, with a library shell around it, so that a kit
    Liberty of many cells need not be read whole."""
    text = pathlib.Path(lib_path).read_text()
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
    if not match:
        raise TimingError(f"no cell {cell} in {lib_path}")
    depth, at = 1, match.end()
    while depth and at < len(text):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        at += 1
    if depth:
        raise TimingError(f"cell {cell} in {lib_path} does not close")
    templates = re.findall(r"lu_table_template\s*\([^)]*\)\s*\{[^}]*\}", text[:match.start()])
    return "library (part) {\n" + "\n".join(templates) + "\n" + text[match.start():at] + "\n}\n"


def numbers(word_list):
    return [float(w) for w in re.split(r"[,\s]+", word_list[0].strip()) if w]


DELAY_VARIABLES = (("input_net_transition", "input_transition_time"), ("total_output_net_capacitance",))
CONSTRAINT_VARIABLES = (("constrained_pin_transition",), ("related_pin_transition",))


def table_axes(library, table, variables=DELAY_VARIABLES):
    """(index_1, index_2) of a table, from its own index or its template's; the template's variables must be
    the ones wanted, in that order."""
    template = library.one("lu_table_template", table.args[0])
    found = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
    if found[0] not in variables[0] or found[1] not in variables[1]:
        raise TimingError(f"template {table.args[0]} has variables {found}, want {variables}")
    source = table.complex if "index_1" in table.complex else template.complex
    return numbers(source["index_1"][0]), numbers(source["index_2"][0])


def bracket(axis, value, what):
    if not axis[0] - 1e-12 <= value <= axis[-1] + 1e-12:
        raise TimingError(f"{what} {value} is outside the table's {axis[0]}..{axis[-1]}")
    at = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    share = (value - axis[at]) / (axis[at + 1] - axis[at])
    return at, share


def table_at(library, table, first, second, variables=DELAY_VARIABLES):
    """The table's value at (first, second) on its two axes, bilinear between grid points; a scalar table
    is its one value."""
    grid = libparse.values(table)
    if table.args[0] == "scalar":
        return grid[0][0]
    axis_1, axis_2 = table_axes(library, table, variables)
    i, a = bracket(axis_1, first, variables[0][0])
    j, b = bracket(axis_2, second, variables[1][0])
    return ((1 - a) * (1 - b) * grid[i][j] + a * (1 - b) * grid[i + 1][j]
            + (1 - a) * b * grid[i][j + 1] + a * b * grid[i + 1][j + 1])


def arc_delays(lib_path, cell, pin, related, slew_ns, load_pf):
    """(rise, fall) delay in ns of the arcs related -> pin at one slew and load: the largest of each over the
    arcs that Liberty gives for that pair (one a side state)."""
    library = libparse.parse(cell_text(lib_path, cell))
    group = library.one("cell", cell).one("pin", pin)
    arcs = [t for t in group.all("timing") if t.attributes.get("related_pin") == related
            and t.attributes.get("timing_type", "combinational") in ("combinational", "rising_edge", "falling_edge")]
    if not arcs:
        raise TimingError(f"{cell}: no delay arc {related} -> {pin}")
    return tuple(max(table_at(library, one_table(arc, name), slew_ns, load_pf) for arc in arcs)
                 for name in ("cell_rise", "cell_fall"))


def one_table(arc, name):
    tables = arc.all(name)
    if len(tables) != 1:
        raise TimingError(f"{len(tables)} {name} tables in one arc")
    return tables[0]


def constraint(lib_path, cell, pin, related, timing_type, slew_ns):
    """(rise, fall) of a setup or hold constraint in ns, both pins at one slew (a scalar is its value)."""
    library = libparse.parse(cell_text(lib_path, cell))
    group = library.one("cell", cell).one("pin", pin)
    found = [t for t in group.all("timing") if t.attributes.get("related_pin") == related
             and t.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise TimingError(f"{cell}: {len(found)} {timing_type} arcs {related} -> {pin}")
    return tuple(table_at(library, one_table(found[0], name), slew_ns, slew_ns, CONSTRAINT_VARIABLES)
                 for name in ("rise_constraint", "fall_constraint"))


THRESHOLD_ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise", "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise", "slew_upper_fall": "slew_upper_threshold_pct_fall",
}


def thresholds(lib_path):
    """{"input_rise": share, ...} of the Liberty's library-level thresholds, as shares of a pin's swing; a
    missing or garbled one, or one outside 0..100 %, fails."""
    text = pathlib.Path(lib_path).read_text()
    header = text[:text.find("cell (")] if "cell (" in text else text
    found = {}
    for key, attribute in THRESHOLD_ATTRIBUTES.items():
        matches = re.findall(rf"^\s*{attribute}\s*:\s*([^;]*);", header, re.M)
        if len(matches) != 1:
            raise TimingError(f"{lib_path}: {len(matches)} {attribute} attributes")
        try:
            value = float(matches[0])
        except ValueError:
            raise TimingError(f"{lib_path}: {attribute} is {matches[0]!r}") from None
        if not 0 < value < 100:
            raise TimingError(f"{lib_path}: {attribute} is {value}")
        found[key] = value / 100
    return found
