"""Path delays of Stelvo cells driven by Stelvo cells: transistors against OpenSTA on the Liberty.

    python3 -m stelvo.path_timing                                   as signoff's command bench (reads $SIGNOFF_*)
    python3 -m stelvo.path_timing --corner tt [--lib FILE]          by hand, on build/extracted

The characteriser drives each input pair with equal and opposite straight ramps, but a Stelvo output pair is
not like that: its rising pin is an RC edge and its falling pin a fast one. Here every path starts at the output
pair of a real stv_mux2 and ends on the A pair of a load stv_mux2, so the Liberty is held to the edges that the
cells give each other.

clock   stv_buf_t1 A to Y, then stv_mux2 S to Y, in two copies with (A, B) of that mux at (0, 1) and (1, 0). The
        buffer also drives CK/CK_N of one stv_latch and CK_N/CK of another, as in the retimer.
chain   four stv_mux2 in a chain, A to Y, with S and B low.

Both ends of a path are read where their pins cross the Liberty's output threshold, as OpenSTA takes the arrival
on a net that a cell drives. OpenSTA times the same netlist less the driver, with the path input's simulated
slews (between the Liberty's slew thresholds) on its input ports, and reports each input edge.
"""
import argparse
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import sys

import jinja2

from stelvo import libtiming, liberty, ngspice, spec
from stelvo.char import CharError, decks, plan, runner, waves as wv

ROOT = spec.ROOT
DRIVE_SLEW_S = 20e-12
EDGES_S = (0.5e-9, 1.5e-9)      # the driven pair rises, then falls
RUN_AFTER_S = 1.0e-9
MAX_STEP_S = 1e-12
SETTLE_BEFORE_S = 20e-12
ALLOWANCE_SHARE = 0.05
ALLOWANCE_LEAST_S = 2e-12
STA_HANG_S = 300
TOP = "path_timing"
CELLS = ("stv_mux2", "stv_buf_t1", "stv_latch", "stv_bias")
SUPPLY_NODES = {"VCC": "vcc", "VEE": "vee", "VBIAS": "vbias"}
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(pathlib.Path(__file__).parent / "templates"),
                         undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class PathTimingError(Exception):
    pass


# --- the circuit ---------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: dict         # signal port: node
    timed: bool = True  # also in OpenSTA's netlist; a driver is not, its output is an input port there


@dataclasses.dataclass(frozen=True)
class Path:
    name: str           # figure prefix (clock_a0b1)
    input: str          # node of the path's true input pin; its complement is input + "_n"
    end: str            # node of the path's true end pin
    inverting: bool


@dataclasses.dataclass
class Circuit:
    instances: list
    paths: list
    driven: list        # nodes whose pair takes the ideal ramps (type II)
    slew: float = DRIVE_SLEW_S
    loads: dict = dataclasses.field(default_factory=dict)   # node: F


def held_node(pin_type, logic):
    return f"{pin_type}_{'high' if logic else 'low'}"


def pin_nodes(data, cell, pairs):
    """{port: node} of every signal port. A pair's value is a node (its complement is node_n), an explicit
    (true, complement) tuple, or a logic level held at the pin type's levels."""
    pin_types = spec.cell(data, cell)["pin_types"]
    nodes = {}
    for pin, value in pairs.items():
        complement = plan.complement(pin)
        if isinstance(value, int):
            nodes[pin] = held_node(pin_types[pin], value)
            nodes[complement] = held_node(pin_types[complement], 1 - value)
        elif isinstance(value, tuple):
            nodes[pin], nodes[complement] = value
        else:
            nodes[pin], nodes[complement] = value, value + "_n"
    missing = [port for port, kind in pin_types.items() if kind in ("type1", "type2") and port not in nodes]
    if missing:
        raise PathTimingError(f"{cell}: pins {', '.join(missing)} are not connected")
    return nodes


def driver(data, name, output):
    return Instance(f"{name}_driver", "stv_mux2", pin_nodes(data, "stv_mux2", {"A": f"{name}_drive", "B": 0, "S": 0,
                                                                              "Y": output}), timed=False)


def load(data, name, node):
    return Instance(f"{name}_load", "stv_mux2", pin_nodes(data, "stv_mux2", {"A": node, "B": 0, "S": 0,
                                                                            "Y": f"{name}_load_y"}))


def clock_copy(data, a, b):
    name = f"clock_a{a}b{b}"
    clock = f"{name}_ck"
    instances = [
        driver(data, name, f"{name}_in"),
        Instance(f"{name}_buffer", "stv_buf_t1", pin_nodes(data, "stv_buf_t1", {"A": f"{name}_in", "Y": clock})),
        Instance(f"{name}_latch", "stv_latch",
                 pin_nodes(data, "stv_latch", {"D": 0, "CK": clock, "Q": f"{name}_latch_q"})),
        Instance(f"{name}_latch_swapped", "stv_latch",
                 pin_nodes(data, "stv_latch", {"D": 0, "CK": (clock + "_n", clock), "Q": f"{name}_latch_swapped_q"})),
        Instance(f"{name}_mux", "stv_mux2", pin_nodes(data, "stv_mux2", {"A": a, "B": b, "S": clock,
                                                                         "Y": f"{name}_out"})),
        load(data, name, f"{name}_out"),
    ]
    return instances, Path(name, f"{name}_in", f"{name}_out", inverting=(a == 1))


def chain(data, length=4):
    name = "chain"
    nodes = [f"{name}_in"] + [f"{name}_y{k}" for k in range(1, length)] + [f"{name}_out"]
    instances = [driver(data, name, nodes[0])]
    for k in range(length):
        instances.append(Instance(f"{name}_mux{k + 1}", "stv_mux2",
                                  pin_nodes(data, "stv_mux2", {"A": nodes[k], "B": 0, "S": 0, "Y": nodes[k + 1]})))
    instances.append(load(data, name, nodes[-1]))
    return instances, Path(name, nodes[0], nodes[-1], inverting=False)


def bench_circuit(data):
    """Both clock copies and the chain in one transient."""
    instances, paths = [], []
    for part in (clock_copy(data, 0, 1), clock_copy(data, 1, 0), chain(data)):
        instances += part[0]
        paths.append(part[1])
    return Circuit(instances, paths, driven=[f"{path.name}_drive" for path in paths])


def single_mux_circuit(data, slew, load_f):
    """One stv_mux2, A to Y, its A pair on the ideal ramps and load_f on each output: the characteriser's own
    condition, for the tests."""
    mux = Instance("mux", "stv_mux2", pin_nodes(data, "stv_mux2", {"A": "in", "B": 0, "S": 0, "Y": "out"}))
    return Circuit([mux], [Path("mux", "in", "out", inverting=False)], driven=["in"], slew=slew,
                   loads={"out": load_f, "out_n": load_f})


# --- the transistor deck -----------------------------------------------------------------------------------

def stop_time():
    return EDGES_S[-1] + RUN_AFTER_S + plan.STOP_OFFSET_S


def saved_vectors(circuit):
    names = []
    for path in circuit.paths:
        names += [f"v({path.input})", f"v({path.input}_n)", f"v({path.end})", f"v({path.end}_n)"]
    return names


def cell_ports(data, netlists, cells):
    """{cell: the spec's ports}, each cell's netlist holding its subcircuit with those ports in that order."""
    ports = {}
    for cell in cells:
        if cell not in netlists:
            raise PathTimingError(f"no netlist given for {cell}")
        try:
            found = decks.netlist_ports(netlists[cell], cell)
        except CharError as error:
            raise PathTimingError(str(error)) from None
        wanted = spec.cell(data, cell)["ports"]
        if [port.upper() for port in found] != [port.upper() for port in wanted]:
            raise PathTimingError(f"{netlists[cell]}: ports {' '.join(found)} differ from the spec's {' '.join(wanted)}")
        ports[cell] = wanted
    return ports


def deck_text(circuit, data, header, netlists, vdd, wrdata, title, max_step=MAX_STEP_S):
    ports = cell_ports(data, netlists, {inst.cell for inst in circuit.instances} | {"stv_bias"})

    instances, used = [], set()
    for inst in circuit.instances:
        nodes = dict(inst.nodes) | SUPPLY_NODES
        instances.append((inst.name, [nodes[port] for port in ports[inst.cell]], inst.cell))
        used |= set(inst.nodes.values())

    held = {}
    for pin_type in ("type1", "type2"):
        low, high = vdd - data["levels"][pin_type]["low_below_vcc_v"], vdd - data["levels"][pin_type]["high_below_vcc_v"]
        for logic, volts in ((0, low), (1, high)):
            if held_node(pin_type, logic) in used:
                held[held_node(pin_type, logic)] = volts

    levels = plan.pin_levels(data, "stv_mux2", vdd)["A"]
    edges = [(EDGES_S[0], 1, circuit.slew), (EDGES_S[1], 0, circuit.slew)]
    ramps = {}
    for node in circuit.driven:
        ramps[node] = plan.pwl(0, edges, levels)
        ramps[node + "_n"] = plan.pwl(1, [(at, 1 - level, slew) for at, level, slew in edges], levels)

    netlist_paths = [pathlib.Path(netlists[cell]).resolve() for cell in sorted(ports)]
    return ENV.get_template("path_timing.sp.j2").render(
        title=title, header=header, netlists=netlist_paths, vdd=f"{vdd:g}", held=held, ramps=ramps,
        instances=instances, loads=circuit.loads, slew_ps=f"{circuit.slew * 1e12:g}", saved=saved_vectors(circuit),
        step_s=f"{max_step / 2:.3g}", stop_s=f"{stop_time():.12g}", max_step_s=f"{max_step:.3g}", wrdata=wrdata)


def simulate(circuit, data, header, netlists, vdd, folder, name, title, max_step=MAX_STEP_S):
    """Waves of one transient in folder; every failure raises PathTimingError."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrdata = folder / f"{name}.txt"
    wrdata.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck_text(circuit, data, header, netlists, vdd, wrdata.name, title, max_step))
    try:
        ngspice.prepare_folder(folder)
        output = runner.run_ngspice(folder, f"{name}.sp")
        (folder / f"{name}.log").write_text(output)
        runner.check_output(output, folder / f"{name}.log")
        return wv.read(wrdata, saved_vectors(circuit), until=stop_time())
    except (CharError, ngspice.NgspiceSetupError) as error:
        raise PathTimingError(str(error)) from None


# --- the measurement ---------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Edge:
    delay_s: float
    input_slew_s: float             # the true input pin's own 20 % to 80 %
    complement_slew_s: float        # and its complement's, which moves the other way


def edge_windows(slew):
    """[(start, end)] of each input edge: from just before its ramp to just before the next one's."""
    half = plan.ramp_s(slew) / 2
    starts = [at - half - SETTLE_BEFORE_S for at in EDGES_S]
    return list(zip(starts, starts[1:] + [stop_time() - 1e-12]))


LIBERTY_MIDDLE = {"output_rise": 0.5, "output_fall": 0.5, "slew_lower_rise": 0.2, "slew_lower_fall": 0.2,
                  "slew_upper_rise": 0.8, "slew_upper_fall": 0.8}


def edge_shares(levels, rising):
    """(lower, arrival, upper) as shares of an edge's own move, from the Liberty's levels (shares of the swing,
    counted from the low level): a falling pin passes its upper slew level first."""
    if rising:
        return levels["slew_lower_rise"], levels["output_rise"], levels["slew_upper_rise"]
    return 1 - levels["slew_upper_fall"], 1 - levels["output_fall"], 1 - levels["slew_lower_fall"]


def path_edges(waves, circuit, least_swing, levels=LIBERTY_MIDDLE):
    """{path name: {"rise": Edge, "fall": Edge}}, named by the input's edge. Both ends of a path are taken where
    they cross the Liberty's output threshold of their edge, as OpenSTA takes an arrival on a net that a cell
    drives; slews between its slew thresholds."""
    found = {}
    for path in circuit.paths:
        found[path.name] = {}
        for (start, end), rising in zip(edge_windows(circuit.slew), (True, False)):
            ends_rising = rising != path.inverting
            try:
                input_at, input_slew = wv.edge(waves, f"v({path.input})", start, end, rising, least_swing,
                                               edge_shares(levels, rising))
                _, complement_slew = wv.edge(waves, f"v({path.input}_n)", start, end, not rising, least_swing,
                                             edge_shares(levels, not rising))
                end_at, _ = wv.edge(waves, f"v({path.end})", start, end, ends_rising, least_swing,
                                    edge_shares(levels, ends_rising))
            except CharError as error:
                raise PathTimingError(f"{path.name}: {error}") from None
            found[path.name]["rise" if rising else "fall"] = Edge(end_at - input_at, input_slew, complement_slew)
    return found


def least_swing(data):
    return data["levels"]["swing_min_v"] / 2


# --- OpenSTA -----------------------------------------------------------------------------------------------

def verilog_text(circuit, data):
    """The timed instances as a structural netlist: held pins on constants, each path's input pair and end pin
    as ports, VBIAS and the supplies unconnected."""
    constants = {held_node(pin_type, logic): f"1'b{logic}" for pin_type in ("type1", "type2") for logic in (0, 1)}
    inputs = [node for path in circuit.paths for node in (path.input, path.input + "_n")]
    outputs = [path.end for path in circuit.paths]
    timed = [inst for inst in circuit.instances if inst.timed]
    wires = sorted({node for inst in timed for node in inst.nodes.values()} - set(constants) - set(inputs)
                   - set(outputs))
    lines = [f"module {TOP} ({', '.join(inputs + outputs)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs)};"]
    if wires:
        lines.append(f"  wire {', '.join(wires)};")
    for inst in timed:
        ports = [port for port in spec.cell(data, inst.cell)["ports"] if port in inst.nodes]
        connections = ", ".join(f".{port}({constants.get(inst.nodes[port], inst.nodes[port])})" for port in ports)
        lines.append(f"  {inst.cell} {inst.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(circuit, lib, verilog, slews):
    """slews: {port: (rise, fall) in s}. Reports every path's latest and earliest arrival, in ps."""
    inputs = [node for path in circuit.paths for node in (path.input, path.input + "_n")]
    outputs = [path.end for path in circuit.paths]
    lines = [f"read_liberty {{{lib}}}", f"read_verilog {{{verilog}}}", f"link_design {TOP}",
             "set_cmd_units -time ps -capacitance fF",
             "create_clock -name virtual -period 10000",
             f"set_input_delay 0 -clock virtual [get_ports {{{' '.join(inputs)}}}]",
             f"set_output_delay 0 -clock virtual [get_ports {{{' '.join(outputs)}}}]"]
    for port in inputs:
        rise, fall = slews[port]
        lines.append(f"set_input_transition -rise {rise * 1e12:.4f} [get_ports {port}]")
        lines.append(f"set_input_transition -fall {fall * 1e12:.4f} [get_ports {port}]")
    for node, farads in circuit.loads.items():
        where = "get_ports" if node in inputs + outputs else "get_nets"
        lines.append(f"set_load {farads * 1e15:.4f} [{where} {node}]")
    for path in circuit.paths:
        for edge in ("rise", "fall"):
            for kind in ("max", "min"):
                lines.append(f'puts "path {path.name} {edge} {kind}"')
                lines.append(f"report_checks -{edge}_from [get_ports {path.input}] -to [get_ports {path.end}] "
                             f"-path_delay {kind} -format full -digits 4")
    lines.append('puts "end of paths"')
    return "\n".join(lines) + "\n"


def sta_trouble(output):
    """The first line of OpenSTA's output that says it failed to read, link or time the design, or None."""
    for line in output.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line) or "No paths found" in line:
            return line.strip()
    return None


def parse_arrivals(output, circuit):
    """{path name: {"rise": (latest, earliest), "fall": (latest, earliest)} in s}, by the input's edge, from the
    report of sta_script."""
    sections = re.split(r"^path (\S+) (rise|fall) (max|min)\s*$", output, flags=re.M)
    found = {}
    for name, edge, kind, text in zip(sections[1::4], sections[2::4], sections[3::4], sections[4::4]):
        match = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+data arrival time\s*$", text, re.M)
        if not match:
            raise PathTimingError(f"OpenSTA's report of {name} ({edge}, {kind}) holds no data arrival time")
        found[(name, edge, kind)] = float(match.group(1)) * 1e-12
    if "end of paths" not in output:
        raise PathTimingError("OpenSTA's report stops before its end")
    arrivals = {}
    for path in circuit.paths:
        arrivals[path.name] = {}
        for edge in ("rise", "fall"):
            if (path.name, edge, "max") not in found or (path.name, edge, "min") not in found:
                raise PathTimingError(f"OpenSTA's report has no {edge} arrival of {path.name}")
            arrivals[path.name][edge] = (found[(path.name, edge, "max")], found[(path.name, edge, "min")])
    return arrivals


def sta_arrivals(circuit, data, lib, slews, folder):
    """{path name: (latest, earliest) in s} from OpenSTA on the Liberty; every failure raises PathTimingError."""
    lib = pathlib.Path(lib)
    if not lib.is_file():
        raise PathTimingError(f"no Liberty {lib}")
    if not shutil.which("sta"):
        raise PathTimingError("OpenSTA (sta) is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{TOP}.v").write_text(verilog_text(circuit, data))
    (folder / f"{TOP}.tcl").write_text(sta_script(circuit, lib.resolve(), f"{TOP}.v", slews))
    try:
        done = subprocess.run(["sta", "-no_init", "-exit", f"{TOP}.tcl"], cwd=folder, capture_output=True, text=True,
                              timeout=STA_HANG_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise PathTimingError(f"OpenSTA hung for {STA_HANG_S} s on {folder / (TOP + '.tcl')}") from None
    output = done.stdout + done.stderr
    log = folder / f"{TOP}.sta.log"
    log.write_text(output)
    if done.returncode != 0:
        raise PathTimingError(f"OpenSTA exited {done.returncode}; see {log}")
    trouble = sta_trouble(output)
    if trouble is not None:
        raise PathTimingError(f"OpenSTA says {trouble!r}; see {log}")
    return parse_arrivals(output, circuit)


def port_slews(circuit, edges):
    """{input port: (rise, fall)} from the measured edges: the true pin rises at the rising input edge, its
    complement at the falling one."""
    slews = {}
    for path in circuit.paths:
        rise, fall = edges[path.name]["rise"], edges[path.name]["fall"]
        slews[path.input] = (rise.input_slew_s, fall.input_slew_s)
        slews[path.input + "_n"] = (fall.complement_slew_s, rise.complement_slew_s)
    return slews


# --- the figures -------------------------------------------------------------------------------------------

def allowance(delay):
    return max(ALLOWANCE_SHARE * delay, ALLOWANCE_LEAST_S)


def late_early(delays):
    delays = list(delays)
    if not delays:
        raise PathTimingError("no delay was measured")
    return max(delays), min(delays)


def margins(sim_late, sim_early, sta_late, sta_early):
    """(late, early) margin: negative where OpenSTA's latest is earlier, or its earliest later, than the
    transistors' by more than the allowance."""
    return sta_late - sim_late + allowance(sim_late), sim_early - sta_early + allowance(sim_early)


GROUPS = (("clock", ("clock_a0b1", "clock_a1b0")), ("chain", ("chain",)))


def report_lines(edges, arrivals, groups=GROUPS):
    lines = []

    def add(name, seconds):
        lines.append(f"{name} = {seconds * 1e12:.3f}")

    for group, copies in groups:
        for copy in copies:
            for sense in ("rise", "fall"):
                add(f"{copy}_{sense}_ps", edges[copy][sense].delay_s)
                add(f"{copy}_sta_{sense}_late_ps", arrivals[copy][sense][0])
                add(f"{copy}_sta_{sense}_early_ps", arrivals[copy][sense][1])
            add(f"{copy}_in_rise_slew_ps", edges[copy]["rise"].input_slew_s)
            add(f"{copy}_in_fall_slew_ps", edges[copy]["fall"].input_slew_s)
        sim_late, sim_early = late_early(edges[copy][sense].delay_s for copy in copies for sense in ("rise", "fall"))
        sta_late = max(arrivals[copy][sense][0] for copy in copies for sense in ("rise", "fall"))
        sta_early = min(arrivals[copy][sense][1] for copy in copies for sense in ("rise", "fall"))
        late_margin, early_margin = margins(sim_late, sim_early, sta_late, sta_early)
        add(f"{group}_sim_late_ps", sim_late)
        add(f"{group}_sim_early_ps", sim_early)
        add(f"{group}_sta_late_ps", sta_late)
        add(f"{group}_sta_early_ps", sta_early)
        add(f"{group}_late_margin_ps", late_margin)
        add(f"{group}_early_margin_ps", early_margin)
    return lines


# --- one run -----------------------------------------------------------------------------------------------

@dataclasses.dataclass
class Setting:
    name: str           # the corner, for the deck's title
    header: list        # lines: models, temperature, vdd
    vdd: float
    netlists: dict      # cell: path
    lib: pathlib.Path
    folder: pathlib.Path


def default_lib(corner, vdd):
    name = liberty.corner_file_name({"process": corner.process, "vdd": vdd, "temp": corner.temp})
    return ROOT / "lib" / f"{name}.lib"


def extracted_netlists(folder):
    return {cell: pathlib.Path(folder) / f"{cell}.spice" for cell in CELLS}


def signoff_setting(lib=None, cell="stv_mux2"):
    """The corner as signoff hands it to a command bench; SIGNOFF_NETLIST is its copy of cell."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise PathTimingError(f"not run by signoff: {', '.join(missing)} unset (give --corner to run by hand)")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise PathTimingError(f"SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}") from None
    name = os.environ["SIGNOFF_CORNER"]
    try:
        corner = ngspice.get(name)
    except ngspice.NgspiceSetupError as error:
        raise PathTimingError(str(error)) from None
    netlists = extracted_netlists(ROOT / "build" / "extracted")
    netlists[cell] = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    return Setting(name, [f".include {os.environ['SIGNOFF_HEADER']}"], vdd, netlists,
                   pathlib.Path(lib) if lib else default_lib(corner, vdd), pathlib.Path(os.environ["SIGNOFF_DIR"]))


def hand_setting(corner_name, lib=None, folder=None, extracted=None, bench="path_timing"):
    try:
        corner = ngspice.get(corner_name)
        models = ngspice.model_lines(corner)
    except ngspice.NgspiceSetupError as error:
        raise PathTimingError(str(error)) from None
    header = models + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return Setting(corner_name, header, corner.vdd, extracted_netlists(extracted or ROOT / "build" / "extracted"),
                   pathlib.Path(lib) if lib else default_lib(corner, corner.vdd),
                   pathlib.Path(folder or ROOT / "build" / bench / corner_name))


def check_inputs(setting):
    for cell, path in setting.netlists.items():
        if not pathlib.Path(path).is_file():
            raise PathTimingError(f"no {cell} netlist {path}")
    if not setting.lib.is_file():
        raise PathTimingError(f"no Liberty {setting.lib}")


def run(setting, data=None, max_step=MAX_STEP_S):
    """(edges, arrivals) of one corner; every failure raises PathTimingError."""
    data = data or spec.load()
    check_inputs(setting)
    circuit = bench_circuit(data)
    title = f"Stelvo path timing at {setting.name}: clock (two copies) and chain, extracted cells"
    waves = simulate(circuit, data, setting.header, setting.netlists, setting.vdd, setting.folder, "path_timing",
                     title, max_step)
    edges = path_edges(waves, circuit, least_swing(data), liberty_levels(setting.lib))
    arrivals = sta_arrivals(circuit, data, setting.lib, port_slews(circuit, edges), setting.folder)
    return edges, arrivals


def liberty_levels(lib):
    try:
        return libtiming.thresholds(lib)
    except libtiming.TimingError as error:
        raise PathTimingError(str(error)) from None


def bench_arguments(bench, description, lib_help, argv):
    """The arguments of a command bench that signoff runs, or that runs by hand with --corner."""
    parser = argparse.ArgumentParser(prog=f"python3 -m stelvo.{bench}", description=description)
    parser.add_argument("--corner", help="run by hand at this corner of the limits files, not under signoff")
    parser.add_argument("--lib", help=f"{lib_help} (default lib/<the corner's name>.lib)")
    parser.add_argument("--folder", help=f"with --corner: the run folder (default build/{bench}/CORNER)")
    parser.add_argument("--extracted", help="with --corner: the netlists' folder (default build/extracted)")
    parser.add_argument("--max-step-ps", type=float, default=MAX_STEP_S * 1e12)
    return parser.parse_args(argv)


def bench_setting(args, cell, bench):
    """By hand with --corner, else as signoff hands the corner over with cell as its netlist."""
    if args.corner:
        return hand_setting(args.corner, args.lib, args.folder, args.extracted, bench)
    return signoff_setting(args.lib, cell)


def main(argv=None):
    args = bench_arguments("path_timing", __doc__.splitlines()[0], "the Liberty to time", argv)
    try:
        setting = bench_setting(args, "stv_mux2", "path_timing")
        edges, arrivals = run(setting, max_step=args.max_step_ps * 1e-12)
        lines = report_lines(edges, arrivals)
    except (PathTimingError, CharError, spec.SpecError) as error:
        print(f"path_timing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
