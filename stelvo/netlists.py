"""Export the xschem schematics as SPICE netlists (architecture section 4).

    python3 -m stelvo.netlists --out build/netlist CELL [CELL ...]

For each cell, xschem writes two forms of xschem/CELL.sch, each a .subckt CELL with the ports in the order of
the spec file's cells.CELL.ports (the order of the pins of xschem/CELL.sym):
- build/netlist/CELL.spice: the simulation form (signoff's schematic, the benches, the function check);
- build/netlist/CELL.lvs.spice: the LVS form (`set lvs_netlist 1`: Q/R/M lines as the kit's KLayout deck reads
  them).
The schematics hold no ptap1. VEE is the substrate: every npn13G2 substrate, sg13_lv_nmos bulk and rppd body is
on VEE, and the layout ties the substrate to VEE (the npn13G2 rings). The kit's KLayout deck extracts a ptap1
only when its substrate side is a net of its own (probe: a lone kit ptap1 PCell gave `R$1 VEE $1 ptap1`); next
to the VEE-tied rings it extracts none, even for the kit's PCell placed under the VEE rail of stv_latch.gds. So a
schematic ptap1 from VEE to VEE failed LVS ("Netlists don't match", TAP unmatched), and without it both cells
matched (probe on the drawn stv_latch.gds and stv_mux2.gds).
An NWell is a net of its own, so the deck does extract an ntap1: stv_bias carries one (TAPN, VCC to the PMOS
bulk net `well`) in both forms, and signoff's lvs takes it as a wire. The kit symbol's LVS line writes an
npn13G2's Nx as m, while the deck reads Nx; each QB (Nx = 4) overrides lvs_format in the schematic to give Nx and m = 1.
Nothing is edited after xschem: the module only checks what xschem wrote. xschem exits 0 even when it writes
nothing or leaves a device out ("IS MISSING"), so every file is read back and checked; a problem fails the run
with a message that names the cell.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

from stelvo import spec

ROOT = spec.ROOT
XSCHEM_DIR = ROOT / "xschem"
RCFILE = XSCHEM_DIR / "xschemrc"
XSCHEM_TIMEOUT_S = 120

# form -> (file name, extra Tcl for xschem)
FORMS = {
    "sim": ("{cell}.spice", ""),
    "lvs": ("{cell}.lvs.spice", "set lvs_netlist 1; "),
}

# signoff's extractor matches the simulation form's npn13G2 lines in this shape (architecture 8).
NPN_SIM_LINE = re.compile(r"^XQ\w* \S+ \S+ \S+ \S+ npn13G2 Nx=\d+$")


SUBSTRATE_ON_FOURTH = ("npn13G2", "sg13_lv_nmos")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with SPICE continuation lines ('+ ...') joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    """Ports of `.subckt CELL ...` in the netlist, or None when it has no such line."""
    for line in logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    return None


def rppd_bodies(text):
    """(instance, body net) of every rppd in a netlist of either form.

    Simulation form: `XRL1 p Q_N VEE rppd w=... l=...` (the body is the node before the model).
    LVS form: `RRL1 p Q_N 1005.6 $SUB=VEE $[rppd] w=... l=...`.
    """
    found = []
    for line in logical_lines(text):
        words = line.split()
        if "$[rppd]" in words:
            body = next((w.split("=", 1)[1] for w in words if w.upper().startswith("$SUB=")), None)
            found.append((words[0], body))
        elif len(words) >= 5 and words[0][:1].upper() == "X" and "rppd" in words[1:]:
            model_at = words.index("rppd")
            found.append((words[0], words[model_at - 1] if model_at >= 4 else None))
    return found


def bad_rppd_bodies(text, vee="VEE"):
    """rppd instances whose body terminal is not VEE (design review O3: the kit symbol defaults to sub!)."""
    return [(name, body) for name, body in rppd_bodies(text) if body != vee]


def problems(text, cell, ports, form):
    """What is wrong with one written netlist, as a list of messages (empty: good)."""
    found = []
    for line in text.splitlines():
        if "IS MISSING" in line:
            found.append(f"xschem left a device out: {line.strip()}")
    got = subckt_ports(text, cell)
    if got is None:
        found.append(f"no '.subckt {cell}' line")
    elif got != list(ports):
        found.append(f"ports {' '.join(got)}; the spec file's order is {' '.join(ports)}")
    if not any(line.lower().startswith(".ends") for line in logical_lines(text)):
        found.append("no '.ends' line")
    for name, body in bad_rppd_bodies(text):
        found.append(f"rppd {name} has its body on {body}, not VEE")
    for line in logical_lines(text):
        words = line.split()
        # Both forms: C B E S npn13G2 and D G S B sg13_lv_nmos; the fourth node is the substrate or bulk.
        if len(words) >= 6 and words[5] in SUBSTRATE_ON_FOURTH and words[4] != "VEE":
            found.append(f"{words[5]} {words[0]} has its substrate or bulk on {words[4]}, not VEE")
        if "ptap1" in words and len(words) >= 3 and words[1] == words[2]:
            found.append(f"ptap1 {words[0]} has both sides on {words[1]}: the kit's KLayout deck extracts none such")
    if form == "sim":
        for line in logical_lines(text):
            words = line.split()
            if "npn13G2" in words and not NPN_SIM_LINE.match(line):
                found.append(f"npn13G2 line not in the form 'XQ1 C B E VEE npn13G2 Nx=1': {line}")
    return found


def instances(text):
    """{name: (nodes, model, {param: value})} of the simulation form's X lines (name without the X)."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        found[words[0][1:]] = (positional[:-1], positional[-1], params)
    return found


def latch_problems(cell_spec, sim_text, lvs_text):
    """Design review L4: a latch has no type I output, and an rppd R_SH (> 0 Ohm) from VCC to its load node.

    With R_SH = 0 the latch pair's bases sit at VCC and fight the data pair; so no latch is a _t1 variant.
    """
    found = [f"output {p} is type1" for p in cell_spec["outputs"] if cell_spec["pin_types"][p] == "type1"]
    devices = instances(sim_text)
    nodes, model, _ = devices.get("RSH", ([], None, {}))
    if model != "rppd" or "VCC" not in nodes[:2] or nodes[0] == nodes[1]:
        return found + ["no rppd RSH from VCC to the load node"]
    load_node = nodes[1] if nodes[0] == "VCC" else nodes[0]
    for out in cell_spec["outputs"]:
        if not any(m == "rppd" and set(ns[:2]) == {load_node, out} for ns, m, _ in devices.values()):
            found.append(f"no load rppd from {load_node} to {out}")
    values = [line.split() for line in logical_lines(lvs_text) if line.split()[0] == "RRSH"]
    try:
        ohms = float(values[0][3])
    except (IndexError, ValueError):
        return found + ["no R_SH value in the LVS form"]
    if not ohms > 0:
        found.append(f"R_SH is {ohms} Ohm")
    return found


def xschem_env():
    """Environment for xschem: a HOME with a .xschem folder, and the IHP kit whatever PDK the machine names."""
    env = dict(os.environ)
    if not env.get("PDK_ROOT"):
        raise NetlistError("PDK_ROOT is not set: xschem/xschemrc sources $PDK_ROOT/ihp-sg13g2's xschemrc")
    home = env.get("HOME", "")
    if not home or not os.access(home, os.W_OK):
        home = tempfile.mkdtemp(prefix="stelvo-xschem-home-")
        env["HOME"] = home
    pathlib.Path(home, ".xschem").mkdir(parents=True, exist_ok=True)
    env["PDK"] = "ihp-sg13g2"
    return env


def export(cell, out_dir, data=None, env=None):
    """Write both forms of one cell into out_dir; returns {form: path}. Raises NetlistError naming the cell."""
    data = data if data is not None else spec.load()
    try:
        ports = spec.cell(data, cell)["ports"]
    except spec.SpecError as error:
        raise NetlistError(str(error)) from None
    schematic = XSCHEM_DIR / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"{cell}: no schematic {schematic.relative_to(ROOT)}")
    out_dir = pathlib.Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    env = env if env is not None else xschem_env()
    written = {}
    # One xschem at a time (serial runs; undo_type memory as well, so no two share undo files in ~/.xschem).
    for form, (pattern, tcl) in FORMS.items():
        name = pattern.format(cell=cell)
        path = out_dir / name
        if path.exists():
            path.unlink()  # a stale file must not pass for a new one
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE),
                   "--tcl", f"set top_is_subckt 1; set undo_type memory; {tcl}",
                   "-o", str(out_dir), "-N", name, str(schematic)]
        try:
            run = subprocess.run(command, cwd=XSCHEM_DIR, env=env, capture_output=True, text=True,
                                 timeout=XSCHEM_TIMEOUT_S, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise NetlistError(f"{cell}: xschem is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{cell}: xschem ran over {XSCHEM_TIMEOUT_S} s on the {form} form") from None
        tail = (run.stdout + run.stderr).strip()[-2000:]
        if run.returncode != 0:
            raise NetlistError(f"{cell}: xschem exited {run.returncode} on the {form} form\n{tail}")
        if not path.is_file():
            raise NetlistError(f"{cell}: xschem exited 0 but wrote no {path}\n{tail}")
        found = problems(path.read_text(), cell, ports, form)
        if found:
            raise NetlistError(f"{cell}: {path} (the {form} form):\n  " + "\n  ".join(found))
        written[form] = path
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.netlists", description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "netlist"), help="folder for CELL.spice and CELL.lvs.spice")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        data = spec.load()
        unknown = [c for c in args.cells if c not in data["cells"]]
        if unknown:
            raise NetlistError(f"unknown cell {', '.join(unknown)}: {spec.DEFAULT_PATH.relative_to(ROOT)} holds "
                               f"{', '.join(sorted(data['cells']))}")
        env = xschem_env()
        for cell in args.cells:
            for path in export(cell, args.out, data, env).values():
                print(f"wrote {path}")
    except (NetlistError, spec.SpecError) as error:
        print(f"netlists: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
