"""Fill the deck templates (jinja2) of stelvo/char/templates."""
import pathlib

import jinja2

from . import CharError, corners, plan

TEMPLATES = pathlib.Path(__file__).parent / "templates"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                         keep_trailing_newline=True)
MAX_STEP_S = 2e-12


def netlist_ports(path, cell):
    """The port order of `.subckt cell` in the netlist; fails on a missing file or subcircuit."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"missing netlist {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[2:]
    raise CharError(f"{path} holds no .subckt {cell}")


def saved_vectors(instance_names, inputs, outputs):
    names = []
    for inst in instance_names:
        names += [f"v({pin.lower()}_{inst})" for pin in inputs + outputs]
        names += [f"i(v{pin.lower()}_{inst})" for pin in inputs]
        names += [f"i(vcc_{inst})"]
    return names


def tran(cell, corner, instances, slew, load, netlists, data, wrdata, max_step=MAX_STEP_S, title=None,
         bias_port=None, bias_per_instance=False, shares=plan.MIDDLE):
    """The text of one transient deck: instances of cell at one slew and load. One stv_bias sets VBIAS, and each
    instance takes it through bias_port, stv_bias's output impedance (bias_port.measure). With bias_per_instance
    each instance has a stv_bias of its own instead, as in signoff's decks; the tests compare the two."""
    if not bias_per_instance and not bias_port:
        raise CharError("a deck that shares one stv_bias needs its output impedance (stelvo/char/bias_port.py)")
    cell_spec = data["cells"][cell]
    ports = netlist_ports(netlists["cell"], cell)
    if [port.upper() for port in ports] != [port.upper() for port in cell_spec["ports"]]:
        raise CharError(f"{netlists['cell']}: ports {' '.join(ports)} differ from the spec's {' '.join(cell_spec['ports'])}")
    netlist_ports(netlists["bias"], "stv_bias")
    levels = plan.pin_levels(data, cell, corner.vdd)
    filled = []
    for inst in instances:
        nodes = {port: f"{port.lower()}_{inst.name}" for port in cell_spec["ports"]}
        nodes |= {"VCC": f"vcc_{inst.name}", "VEE": "vee", "VBIAS": f"vbias_{inst.name}"}
        filled.append({"name": inst.name, "nodes": nodes, "sources": plan.sources(inst, levels, slew, shares)})
    stop = plan.stop_time(instances)
    return ENV.get_template("tran.sp.j2").render(
        title=title or f"{cell} at {corner.name}: slew {slew * 1e12:g} ps, load {load * 1e15:g} fF",
        corner=corner, models=corners.model_lines(corner), cell=cell, ports=cell_spec["ports"],
        cell_netlist=pathlib.Path(netlists["cell"]).resolve(), bias_netlist=pathlib.Path(netlists["bias"]).resolve(),
        bias_per_instance=bias_per_instance, port_r=f"{bias_port['resistance_ohm']:.6g}" if bias_port else "",
        port_c=f"{bias_port['capacitance_f']:.6g}" if bias_port else "",
        instances=filled, outputs=cell_spec["outputs"], load_f=f"{load:.6g}",
        saved=saved_vectors([inst.name for inst in instances], cell_spec["inputs"], cell_spec["outputs"]),
        step_s=f"{max_step / 2:.3g}", stop_s=f"{stop:.12g}", max_step_s=f"{max_step:.3g}", wrdata=wrdata)
