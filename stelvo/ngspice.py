"""What every project-side ngspice run shares: the corners of the locked limits files, their model lines, the
kit folder, and the run folder's .spiceinit (the kit's OSDI models, then one thread a run).

Corners come from signoff/stelvo.limits.toml and signoff/stelvo_cold.limits.toml (locked); a corner named in
both files must be the same in both. The model sections follow what signoff writes for ihp-sg13g2: MOSlv and
MOShv take mos_PROCESS; RES, CAP and HBT take res_, cap_, hbt_ with typ where the corner names none; DIO takes
dio_ss or dio_ff for those processes and dio_tt otherwise.
"""
import dataclasses
import os
import pathlib
import re
import tomllib

from stelvo.spec import NUMBER, ROOT

LIMITS = ROOT / "signoff" / "stelvo.limits.toml"
COLD_LIMITS = ROOT / "signoff" / "stelvo_cold.limits.toml"


class NgspiceSetupError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    lib: tuple = ()


FIELDS = {"name": str, "process": str, "vdd": NUMBER, "temp": NUMBER, "res": str, "cap": str, "hbt": str,
          "lib": list}
DEFAULTS = {"res": "typ", "cap": "typ", "hbt": "typ", "lib": []}


def read_corner(entry, path):
    """The Corner of one [[corner]] table, its keys and value types checked."""
    where = f"{path}: [[corner]] {entry.get('name', '')}".rstrip()
    values = {}
    for key, wanted in FIELDS.items():
        if key not in entry and key not in DEFAULTS:
            raise NgspiceSetupError(f"{where} lacks '{key}'")
        value = entry.get(key, DEFAULTS.get(key))
        # bool is an int in Python; a corner's number is never a bool.
        garbled = isinstance(value, bool) or not isinstance(value, wanted)
        if garbled or (key == "lib" and not all(isinstance(item, str) for item in value)):
            raise NgspiceSetupError(f"{where}: key {key} has a garbled value {value!r}")
        values[key] = value
    return Corner(values["name"], values["process"], float(values["vdd"]), float(values["temp"]), values["res"],
                  values["cap"], values["hbt"], tuple(values["lib"]))


def load(path=LIMITS):
    """{name: Corner} of one limits file."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise NgspiceSetupError(f"{path}: missing file") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise NgspiceSetupError(f"{path}: garbled TOML: {error}") from None
    entries = data.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise NgspiceSetupError(f"{path}: corner is not an array of tables ([[corner]])")
    found = {}
    for entry in entries:
        corner = read_corner(entry, path)
        if corner.name in found:
            raise NgspiceSetupError(f"{path}: corner {corner.name} is named twice")
        found[corner.name] = corner
    if not found:
        raise NgspiceSetupError(f"{path}: no [[corner]]")
    return found


def load_all(paths=(LIMITS, COLD_LIMITS)):
    """{name: Corner} of all the limits files; a name in two files must mean one corner."""
    found = {}
    for path in paths:
        for name, corner in load(path).items():
            if name in found and found[name] != corner:
                raise NgspiceSetupError(f"corner {name} differs between the limits files ({path})")
            found[name] = corner
    return found


def get(name, path=None):
    corners = load(path) if path is not None else load_all()
    if name not in corners:
        where = pathlib.Path(path).name if path is not None else "the limits files"
        raise NgspiceSetupError(f"unknown corner {name!r}; {where} hold {', '.join(corners)}")
    return corners[name]


def kit_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceSetupError("PDK_ROOT is not set: the models are under $PDK_ROOT/ihp-sg13g2")
    return pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"


# The model parts whose sections have a *_mismatch twin in the kit, as signoff loads them for its samples.
MISMATCH_PARTS = ("MOSlv", "MOShv", "RES", "CAP", "HBT")


def model_lines(corner, mismatch=False):
    """The .lib lines of a Corner; with mismatch, the kit's per-instance mismatch sections."""
    folder = kit_dir() / "models"
    dio = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{dio}"}
    if mismatch:
        sections = {part: section + ("_mismatch" if part in MISMATCH_PARTS else "") for part, section in sections.items()}
    return [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]


# ngspice goes on after these and may still exit 0, so a run's output is searched for them.
TROUBLE = [re.compile(pattern, re.IGNORECASE) for pattern in (
    r"^\s*error\b", r"^\s*\.?meas\w*\b.*\bfailed", r"checkvalid", r"no simulations run", r"timestep too small",
    r"simulation\(s\) aborted", r"simulation interrupted", r"could not find a valid modelname", r"unknown subckt",
    r"^\s*fatal")]


def trouble_line(output):
    """The first line of ngspice's output that says the run went wrong, or None."""
    for line in output.splitlines():
        if any(pattern.search(line) for pattern in TROUBLE):
            return line.strip()
    return None


def prepare_folder(folder):
    """Writes the run folder's .spiceinit: ngspice reads it from its working folder."""
    kit_init = kit_dir() / ".spiceinit"
    if not kit_init.is_file():
        raise NgspiceSetupError(f"no {kit_init}")
    (pathlib.Path(folder) / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")


def environment():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
