"""Hold every port to one direction in the xschem symbol and schematic and in the LEF."""
import argparse
import pathlib
import re
import sys

from stelvo import lef, spec

ROOT = spec.ROOT
XSCHEM_DIR = ROOT / "xschem"
LEF_PATTERN = str(ROOT / "lef" / "{cell}.lef")

SYMBOL_DIRECTIONS = ("in", "out", "inout")
SCHEMATIC_PINS = {"ipin.sym": "in", "opin.sym": "out", "iopin.sym": "inout"}
LEF_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
LEF_USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SIGNAL_USE = {"type1": "SIGNAL", "type2": "SIGNAL", "bias": "ANALOG"}

PIN_SYMBOLS = {direction: symbol for symbol, direction in SCHEMATIC_PINS.items()}
LEF_WORDS = {direction: word for word, direction in LEF_DIRECTIONS.items()}

# xschem draws symbol pins as boxes on layer 5.
PIN_LAYER = "5"

RECORD_PART = re.compile(r"\{((?:\\.|[^{}\\]|\{(?:\\.|[^{}\\])*\})*)\}|(\S+)", re.S)
PROPERTY = re.compile(r'([A-Za-z_][\w.]*)=("(?:\\.|[^"\\])*"|\S*)')


class PortError(Exception):
    pass


class UnknownCell(PortError):
    pass


def shown(path):
    path = pathlib.Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise PortError(f"{shown(path)}: missing file") from None


# xschem records

def records(text, where):
    """(line number, record text) for each object; a {...} property may run over several lines."""
    found = []
    depth = 0
    start = 0
    line = 1
    first_line = 1
    escaped = False
    for index, char in enumerate(text):
        if escaped:
            escaped = False
        elif char == "\\":
            escaped = True
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise PortError(f"{where} line {line}: unbalanced }}")
        elif char == "\n" and depth == 0:
            if text[start:index].strip():
                found.append((first_line, text[start:index].strip()))
            start = index + 1
            first_line = line + 1
        if char == "\n":
            line += 1
    if depth != 0:
        raise PortError(f"{where} line {first_line}: unclosed {{")
    if text[start:].strip():
        found.append((first_line, text[start:].strip()))
    return found


def split_record(record, where, number):
    """Words outside braces and the brace groups of one record, in order."""
    words = []
    groups = []
    for match in RECORD_PART.finditer(record):
        if match.group(1) is not None:
            groups.append(match.group(1))
        elif "{" in match.group(2) or "}" in match.group(2):
            raise PortError(f"{where} line {number}: garbled record {record!r}")
        else:
            words.append(match.group(2))
    return words, groups


def properties(group):
    found = {}
    for key, value in PROPERTY.findall(group):
        if value.startswith('"') and value.endswith('"') and len(value) >= 2:
            value = value[1:-1]
        found[key] = value
    return found


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# Symbol pins

def parse_symbol_pins(text, where):
    """{port: in|out|inout} from the pin boxes of a .sym file."""
    pins = {}
    for number, record in records(text, where):
        if not record.startswith("B"):
            continue
        words, groups = split_record(record, where, number)
        if words[0] != "B" or len(words) != 6 or len(groups) != 1 or not all(is_number(w) for w in words[1:]):
            raise PortError(f"{where} line {number}: garbled box {record!r}")
        if words[1] != PIN_LAYER:
            continue
        props = properties(groups[0])
        name = props.get("name", "")
        if not name:
            raise PortError(f"{where} line {number}: pin box without name=")
        if "dir" not in props:
            raise PortError(f"{where} line {number}: pin box {name} without dir=")
        if props["dir"] not in SYMBOL_DIRECTIONS:
            raise PortError(f"{where} line {number}: pin box {name} has an unknown dir={props['dir']}")
        if name in pins:
            raise PortError(f"{where} line {number}: a second pin box named {name}")
        pins[name] = props["dir"]
    return pins


def read_symbol_pins(path):
    return parse_symbol_pins(read_text(path), shown(path))


# Schematic pins

def parse_schematic_pins(text, where):
    """{port: in|out|inout} from the ipin, opin and iopin instances of a .sch file."""
    pins = {}
    for number, record in records(text, where):
        if not record.startswith("C"):
            continue
        words, groups = split_record(record, where, number)
        if words[0] != "C" or len(groups) != 2:
            raise PortError(f"{where} line {number}: garbled instance {record!r}")
        symbol = groups[0].strip().rsplit("/", 1)[-1]
        if symbol not in SCHEMATIC_PINS:
            continue
        name = properties(groups[1]).get("lab", "")
        if not name:
            raise PortError(f"{where} line {number}: {symbol} without lab=")
        if name in pins:
            raise PortError(f"{where} line {number}: a second pin labelled {name}")
        pins[name] = SCHEMATIC_PINS[symbol]
    return pins


def read_schematic_pins(path):
    return parse_schematic_pins(read_text(path), shown(path))


# LEF pins

def pin_statement(words, keyword, allowed, port, pin, where, number):
    if keyword in pin:
        raise PortError(f"{where} line {number}: PIN {port} has a second {keyword}")
    if len(words) != 3 or words[2] != ";" or words[1] not in allowed:
        raise PortError(f"{where} line {number}: PIN {port} has a garbled {keyword} {' '.join(words[1:])!r}")
    pin[keyword] = words[1]


def parse_lef_pins(text, where, cell=None):
    """{port: {"DIRECTION": word, "USE": word}} from the PIN blocks of the one MACRO of a .lef file."""
    pins = {}
    macros = []
    port = None
    pin = None
    in_port = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if port is None:
            if words[0] == "MACRO" and len(words) == 2:
                macros.append(words[1])
            elif words[0] == "PIN":
                if len(words) != 2:
                    raise PortError(f"{where} line {number}: garbled PIN line {line.strip()!r}")
                port = words[1]
                if port in pins:
                    raise PortError(f"{where} line {number}: a second PIN {port}")
                pin = {"line": number}
            continue
        if in_port:
            in_port = words != ["END"]
        elif words == ["END", port]:
            for keyword in ("DIRECTION", "USE"):
                if keyword not in pin:
                    raise PortError(f"{where} line {pin['line']}: PIN {port} has no {keyword}")
            pins[port] = {"DIRECTION": pin["DIRECTION"], "USE": pin["USE"]}
            port = None
        elif words[0] in ("PIN", "MACRO", "END"):
            raise PortError(f"{where} line {number}: PIN {port} of line {pin['line']} has no END {port}")
        elif words[0] == "PORT":
            in_port = True
        elif words[0] == "DIRECTION":
            pin_statement(words, "DIRECTION", LEF_DIRECTIONS, port, pin, where, number)
        elif words[0] == "USE":
            pin_statement(words, "USE", LEF_USES, port, pin, where, number)
    if port is not None:
        raise PortError(f"{where}: PIN {port} of line {pin['line']} has no END {port}")
    if len(macros) != 1:
        raise PortError(f"{where}: {len(macros)} MACROs, want exactly one")
    if cell is not None and macros[0] != cell:
        raise PortError(f"{where}: MACRO {macros[0]}, want {cell}")
    return pins


def read_lef_pins(path, cell=None):
    return parse_lef_pins(read_text(path), shown(path), cell)


# Cross-check

def wanted_use(port, pin_type):
    if pin_type == "supply":
        return lef.SUPPLY_USE.get(port)
    return SIGNAL_USE[pin_type]


def unknown_cell(cell, data, spec_path):
    return f"{cell}: unknown cell, {shown(spec_path)} holds {', '.join(sorted(data['cells']))}"


def problems(cell, data=None, xschem_dir=XSCHEM_DIR, lef_pattern=LEF_PATTERN, spec_path=spec.DEFAULT_PATH):
    """Messages for every disagreement of one cell; an empty list is a pass."""
    data = data or spec.load(spec_path)
    if cell not in data["cells"]:
        raise UnknownCell(unknown_cell(cell, data, spec_path))
    cell_spec = spec.cell(data, cell)
    ports = cell_spec["ports"]
    found = []
    if len(set(ports)) != len(ports):
        found.append(f"a port is listed twice in cells.{cell}.ports of {shown(spec_path)}")

    # Read the three views
    xschem_dir = pathlib.Path(xschem_dir)
    symbol_path = xschem_dir / f"{cell}.sym"
    schematic_path = xschem_dir / f"{cell}.sch"
    lef_path = pathlib.Path(lef_pattern.replace("{cell}", cell))
    views = []
    lef_pins = {}
    try:
        views.append((shown(symbol_path), read_symbol_pins(symbol_path), str))
    except PortError as error:
        found.append(str(error))
    try:
        views.append((shown(schematic_path), read_schematic_pins(schematic_path), PIN_SYMBOLS.get))
    except PortError as error:
        found.append(str(error))
    try:
        lef_pins = read_lef_pins(lef_path, cell)
        directions = {port: LEF_DIRECTIONS[pin["DIRECTION"]] for port, pin in lef_pins.items()}
        views.append((shown(lef_path), directions, LEF_WORDS.get))
    except PortError as error:
        found.append(str(error))

    # Port sets
    for where, pins, _ in views:
        for port in ports:
            if port not in pins:
                found.append(f"port {port} is missing from {where}")
        for port in pins:
            if port not in ports:
                found.append(f"port {port} in {where} is no port of cells.{cell} in {shown(spec_path)}")

    # Directions against the first view that has the port
    for port in ports:
        present = [(where, pins[port], word) for where, pins, word in views if port in pins]
        if not present:
            continue
        first_where, first, first_word = present[0]
        for where, direction, word in present[1:]:
            if direction != first:
                found.append(f"port {port} is {first_word(first)} in {first_where} "
                             f"but {word(direction)} in {where}")

    # USE against the pin type
    for port in ports:
        if port not in lef_pins:
            continue
        pin_type = cell_spec["pin_types"][port]
        want = wanted_use(port, pin_type)
        if want is None:
            found.append(f"port {port} is a supply in {shown(spec_path)} but neither VCC nor VEE, "
                         f"so it has no USE")
        elif lef_pins[port]["USE"] != want:
            found.append(f"port {port} is USE {lef_pins[port]['USE']} in {shown(lef_path)} but {pin_type} "
                         f"(USE {want}) in {shown(spec_path)}")
    return [f"{cell}: {message}" for message in found]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m stelvo.port_directions",
        description="Check that every port has one direction in the xschem symbol and schematic and in the LEF.")
    parser.add_argument("--lef", default=LEF_PATTERN, help="LEF path with {cell} in it (default lef/{cell}.lef)")
    parser.add_argument("--xschem", default=str(XSCHEM_DIR), help="folder of CELL.sym and CELL.sch")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if "{cell}" not in args.lef:
        parser.error("--lef must contain {cell}")

    try:
        data = spec.load()
    except spec.SpecError as error:
        print(f"port_directions: {error}", file=sys.stderr)
        return 1
    unknown = [cell for cell in args.cells if cell not in data["cells"]]
    if unknown:
        for cell in unknown:
            print(f"port_directions: {unknown_cell(cell, data, spec.DEFAULT_PATH)}", file=sys.stderr)
        return 2

    failed = False
    for cell in args.cells:
        found = problems(cell, data, args.xschem, args.lef)
        for message in found:
            print(message)
        if not found:
            print(f"{cell}: {len(data['cells'][cell]['ports'])} ports agree")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
