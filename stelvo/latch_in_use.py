"""Setup and hold that stv_latch needs when Stelvo cells drive D and CK, against the Liberty's constraints.

    python3 -m stelvo.latch_in_use                                  as signoff's command bench (reads $SIGNOFF_*)
    python3 -m stelvo.latch_in_use --corner tt [--lib FILE]         by hand, on build/extracted

The characteriser finds setup and hold with equal and opposite straight ramps on D and CK. Here a stv_mux2
drives D/D_N and a stv_mux2 with a stv_buf_t1 drives CK/CK_N, and the searches of stelvo/char/setup_hold.py move
the ramp of D's driver against that of CK's. STA takes an arrival on a net driven by a Stelvo cell as the time
its true pin crosses the Liberty's output threshold, so every result is stated between those crossings of D and
CK at the latch pins.
"""
import dataclasses
import math
import pathlib
import re
import sys

import jinja2

from stelvo import libparse, libtiming, ngspice, path_timing as pt, spec
from stelvo.char import CharError, bias_port, plan, runner, setup_hold, waves as wv

ROOT = spec.ROOT
DRIVE_SLEW_S = 20e-12
T0_S = setup_hold.T0_S
FAR_S = setup_hold.FAR_S
LOW_S, HIGH_S = setup_hold.LOW_S, setup_hold.HIGH_S
STEPS = 9
RUN_AFTER_S = 1.0e-9
SETTLE_BEFORE_S = 20e-12
MAX_STEP_S = 1e-12
SEARCHES = setup_hold.SEARCHES
KINDS = tuple(f"{kind}_{'rise' if rises else 'fall'}" for kind, rises in SEARCHES)
CELL = "stv_latch"
ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(pathlib.Path(__file__).parent / "templates"),
                         undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class LatchInUseError(Exception):
    pass


# --- the Liberty -------------------------------------------------------------------------------------------

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


@dataclasses.dataclass(frozen=True)
class Thresholds:
    rise: float     # share of a pin's own swing, from its low level
    fall: float

    def share(self, rising):
        return self.rise if rising else self.fall


@dataclasses.dataclass(frozen=True)
class LibertyFacts:
    thresholds: Thresholds
    constraints: dict   # kind (setup_rise): s


def time_unit(library, path):
    text = library.attributes.get("time_unit")
    if text is None:
        raise LatchInUseError(f"{path}: no time_unit")
    match = re.fullmatch(r"\s*(1|10|100)\s*([munpf]?s)\s*", text)
    if not match:
        raise LatchInUseError(f"{path}: time_unit is garbled ({text!r})")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def output_thresholds(path):
    try:
        shares = libtiming.thresholds(path)
    except libtiming.TimingError as error:
        raise LatchInUseError(str(error)) from None
    return Thresholds(shares["output_rise"], shares["output_fall"])


def latch_constraints(library, path, unit):
    """{kind: s} of the scalar setup_rising and hold_rising constraints of D against CK."""
    try:
        pin = library.one("cell", CELL).one("pin", "D")
    except libparse.LibertyParseError as error:
        raise LatchInUseError(f"{path}: {error}") from None
    found = {}
    for kind in ("setup", "hold"):
        arcs = [group for group in pin.all("timing") if group.attributes.get("related_pin") == "CK"
                and group.attributes.get("timing_type") == f"{kind}_rising"]
        if len(arcs) != 1:
            raise LatchInUseError(f"{path}: {len(arcs)} {kind}_rising arcs of {CELL} D against CK")
        for edge in ("rise", "fall"):
            what = f"{CELL} D {kind}_rising {edge}_constraint"
            tables = arcs[0].all(f"{edge}_constraint")
            if len(tables) != 1:
                raise LatchInUseError(f"{path}: {len(tables)} {what} tables")
            if tables[0].args != ["scalar"]:
                raise LatchInUseError(f"{path}: {what} is a table on {tables[0].args}; we read scalar constraints")
            try:
                rows = libparse.values(tables[0])
            except libparse.LibertyParseError as error:
                raise LatchInUseError(f"{path}: {what}: {error}") from None
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LatchInUseError(f"{path}: {what} holds {sum(len(row) for row in rows)} values, not one")
            found[f"{kind}_{edge}"] = rows[0][0] * unit
    return found


def read_liberty(path):
    """The output thresholds and the latch's constraints; a missing file, attribute or arc, or a garbled value,
    raises LatchInUseError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LatchInUseError(f"no Liberty {path}")
    try:
        library = libparse.parse(path.read_text())
    except (libparse.LibertyParseError, UnicodeDecodeError) as error:
        raise LatchInUseError(f"{path}: {error}") from None
    unit = time_unit(library, path)
    return LibertyFacts(output_thresholds(path), latch_constraints(library, path, unit))


# --- the circuit ---------------------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Copy:
    name: str
    kind: str       # setup or hold
    rises: bool     # D's edge
    gap: float      # between the drivers' ramps: CK's after D's for setup, D's after CK's for hold

    @property
    def data_s(self):
        return T0_S if self.kind == "setup" else T0_S + self.gap

    @property
    def clock_s(self):
        return T0_S + self.gap if self.kind == "setup" else T0_S

    @property
    def start_s(self):
        return min(self.data_s, self.clock_s) - plan.ramp_s(DRIVE_SLEW_S) / 2 - SETTLE_BEFORE_S

    @property
    def end_s(self):
        return max(self.data_s, self.clock_s) + RUN_AFTER_S

    def node(self, pin):
        return f"{self.name}_{pin}"


def copy_instances(data, copy):
    """The cells of one copy. The buffer carries what it carries in the retimer: the latch under test, CK_N/CK
    of a second latch and S/S_N of a stv_mux2."""
    node = copy.node
    clock, clock_n = node("ck"), node("ck_n")
    pairs = [
        ("data_driver", "stv_mux2", {"A": node("data_drive"), "B": 0, "S": 0, "Y": node("d")}),
        ("clock_driver", "stv_mux2", {"A": node("clock_drive"), "B": 0, "S": 0, "Y": node("clock_in")}),
        ("buffer", "stv_buf_t1", {"A": node("clock_in"), "Y": clock}),
        ("latch", CELL, {"D": node("d"), "CK": clock, "Q": node("q")}),
        ("latch_swapped", CELL, {"D": 0, "CK": (clock_n, clock), "Q": node("swapped_q")}),
        ("select_load", "stv_mux2", {"A": 0, "B": 1, "S": clock, "Y": node("select_y")}),
        ("q_load", "stv_mux2", {"A": node("q"), "B": 0, "S": 0, "Y": node("q_load_y")}),
    ]
    return [pt.Instance(node(name), cell, pt.pin_nodes(data, cell, connections)) for name, cell, connections in pairs]


def copy_ramps(data, copy, vdd):
    """PWL points of the drivers' A pairs, at type II levels."""
    levels = plan.pin_levels(data, "stv_mux2", vdd)["A"]
    old = 0 if copy.rises else 1
    return {
        copy.node("data_drive"): plan.pwl(old, [(copy.data_s, 1 - old, DRIVE_SLEW_S)], levels),
        copy.node("data_drive_n"): plan.pwl(1 - old, [(copy.data_s, old, DRIVE_SLEW_S)], levels),
        copy.node("clock_drive"): plan.pwl(0, [(copy.clock_s, 1, DRIVE_SLEW_S)], levels),
        copy.node("clock_drive_n"): plan.pwl(1, [(copy.clock_s, 0, DRIVE_SLEW_S)], levels),
    }


def saved_vectors(copies):
    return [f"v({copy.node(pin)})" for copy in copies for pin in ("d", "ck", "q", "q_n")]


def stop_time(copies):
    return max(copy.end_s for copy in copies) + plan.STOP_OFFSET_S


def deck_text(copies, data, header, netlists, vdd, bias, wrdata, title, max_step=MAX_STEP_S):
    filled, used = [], set()
    for copy in copies:
        instances = copy_instances(data, copy)
        filled.append({"name": copy.name, "vbias": copy.node("vbias"), "ramps": copy_ramps(data, copy, vdd),
                       "instances": instances})
        for inst in instances:
            used |= set(inst.nodes.values())
    ports = pt.cell_ports(data, netlists, sorted({inst.cell for copy in filled for inst in copy["instances"]}))
    for copy in filled:
        supplies = {"VCC": "vcc", "VEE": "vee", "VBIAS": copy["vbias"]}
        copy["instances"] = [(inst.name, [(inst.nodes | supplies)[port] for port in ports[inst.cell]], inst.cell)
                             for inst in copy["instances"]]

    held = {}
    for pin_type in ("type1", "type2"):
        levels = data["levels"][pin_type]
        for logic, below in ((0, levels["low_below_vcc_v"]), (1, levels["high_below_vcc_v"])):
            if pt.held_node(pin_type, logic) in used:
                held[pt.held_node(pin_type, logic)] = vdd - below

    netlist_paths = [pathlib.Path(netlists[cell]).resolve() for cell in sorted(ports)]
    return ENV.get_template("latch_in_use.sp.j2").render(
        title=title, header=header, netlists=netlist_paths, vdd=f"{vdd:g}", held=held, copies=filled,
        vbias=f"{bias['vbias_v']:.6f}", port_r=f"{bias['resistance_ohm']:.6g}", port_c=f"{bias['capacitance_f']:.6g}",
        slew_ps=f"{DRIVE_SLEW_S * 1e12:g}", saved=saved_vectors(copies), step_s=f"{max_step / 2:.3g}",
        stop_s=f"{stop_time(copies):.12g}", max_step_s=f"{max_step:.3g}", wrdata=wrdata)


def bias_point(setting):
    """{"vbias_v", "resistance_ohm", "capacitance_f"} of a stv_bias alone at the setting's corner, from
    stelvo/char/bias_port.py's deck under the setting's header."""
    folder = pathlib.Path(setting.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias.sp").write_text(bias_port.deck_text(setting.name, setting.header, setting.vdd,
                                                        setting.netlists["stv_bias"]))
    try:
        ngspice.prepare_folder(folder)
        output = runner.run_ngspice(folder, "bias.sp")
        (folder / "bias.log").write_text(output)
        runner.check_output(output, folder / "bias.log")
        resistance, capacitance = bias_port.fit(output)
        vbias = bias_port.operating_point(output)
    except (CharError, ngspice.NgspiceSetupError) as error:
        raise LatchInUseError(f"{error}; see {folder / 'bias.log'}") from None
    return {"vbias_v": vbias, "resistance_ohm": resistance, "capacitance_f": capacitance}


def simulate(copies, data, setting, bias, name, title, max_step=MAX_STEP_S):
    """Waves of one transient in the setting's folder; every failure raises LatchInUseError."""
    folder = pathlib.Path(setting.folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrdata = folder / f"{name}.txt"
    wrdata.unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(deck_text(copies, data, setting.header, setting.netlists, setting.vdd, bias,
                                                 wrdata.name, title, max_step))
    try:
        ngspice.prepare_folder(folder)
        output = runner.run_ngspice(folder, f"{name}.sp")
        (folder / f"{name}.log").write_text(output)
        runner.check_output(output, folder / f"{name}.log")
        return wv.read(wrdata, saved_vectors(copies), until=stop_time(copies))
    except (CharError, ngspice.NgspiceSetupError) as error:
        raise LatchInUseError(str(error)) from None


# --- the measurement ---------------------------------------------------------------------------------------

def pin_time(waves, name, start, end, rising, thresholds, least_swing):
    """When the pin crosses the Liberty's output threshold for its edge, a share of the way from its low to its
    high settled level (the values at start and end); the last such crossing counts."""
    try:
        time, volts = wv.window(waves, name, start, end)
    except CharError as error:
        raise LatchInUseError(str(error)) from None
    before, after = volts[0], volts[-1]
    moved = after - before
    if (moved > 0) != rising or abs(moved) < least_swing:
        raise LatchInUseError(f"{name} should {'rise' if rising else 'fall'} by at least {least_swing * 1e3:.0f} mV "
                              f"between {start * 1e9:.4g} ns and {end * 1e9:.4g} ns; it moves {moved * 1e3:+.1f} mV")
    low, high = min(before, after), max(before, after)
    found = wv.crossings(time, volts, low + thresholds.share(rising) * (high - low), rising)
    if not found:
        raise LatchInUseError(f"{name} never crosses its threshold between {start * 1e9:.4g} and {end * 1e9:.4g} ns")
    return float(found[-1])


@dataclasses.dataclass(frozen=True)
class Outcome:
    passed: bool
    figure: float   # setup: D to Q delay in s; hold: the glitch as a share of the swing
    data_s: float   # D crosses its threshold
    clock_s: float  # CK crosses its threshold

    def needed(self, kind):
        return self.clock_s - self.data_s if kind == "setup" else self.data_s - self.clock_s


def judge(waves, copy, thresholds, q_levels, least_swing, far_delay=None):
    """The characteriser's criteria (stelvo/char/setup_hold.py), with D's time taken at the latch pin."""
    low, high = q_levels
    mid, swing = (low + high) / 2, high - low
    start, end = copy.start_s, copy.end_s
    data_at = pin_time(waves, f"v({copy.node('d')})", start, end, copy.rises, thresholds, least_swing)
    clock_at = pin_time(waves, f"v({copy.node('ck')})", start, end, True, thresholds, least_swing)
    q, q_n = f"v({copy.node('q')})", f"v({copy.node('q_n')})"
    stored = 1 if waves.at(q, end) > waves.at(q_n, end) else 0
    if copy.kind == "setup":
        wanted = 1 if copy.rises else 0
        found = [time for time in wv.crossings(waves.time, waves[q], mid, copy.rises) if time > start]
        if stored != wanted or not found:
            return Outcome(False, math.inf, data_at, clock_at)
        delay = found[-1] - data_at
        return Outcome(far_delay is None or delay <= setup_hold.pushed_out(far_delay), delay, data_at, clock_at)

    # hold: the larger move of Q and Q_N toward the other level
    wanted = 0 if copy.rises else 1
    moved = max(wv.excursion(waves, q, start, end, towards_high=(wanted == 0)),
                wv.excursion(waves, q_n, start, end, towards_high=(wanted == 1)))
    share = moved / swing
    return Outcome(stored == wanted and share <= setup_hold.GLITCH, share, data_at, clock_at)


@dataclasses.dataclass
class Search:
    kind: str
    rises: bool
    low: float = LOW_S      # fails
    high: float = HIGH_S    # passes
    passed: Outcome = None  # at high
    trace: list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return f"{self.kind}_{'rise' if self.rises else 'fall'}"

    @property
    def gap(self):
        return (self.low + self.high) / 2

    def copy(self, gap, tag):
        return Copy(f"{self.kind}_{'r' if self.rises else 'f'}_{tag}", self.kind, self.rises, gap)


def least_swing(data):
    return data["levels"]["swing_min_v"] / 2


def search_all(setting, data, thresholds, bias, max_step=MAX_STEP_S):
    """The four searches of one corner, run to their end; every failure raises LatchInUseError."""
    q_levels = plan.pin_levels(data, CELL, setting.vdd)["Q"]
    swing = least_swing(data)
    searches = [Search(kind, rises) for kind, rises in SEARCHES]

    def simulate_copies(copies, name, stem):
        title = f"{CELL} at {setting.name} driven by Stelvo cells: setup and hold, {stem}"
        return simulate(copies, data, setting, bias, name, title, max_step)

    far = {rises: Copy(f"far_{'r' if rises else 'f'}", "setup", rises, FAR_S) for rises in (True, False)}
    ends = [(search, search.copy(gap, tag), tag == "high") for search in searches
            for gap, tag in ((search.low, "low"), (search.high, "high"))]
    waves = simulate_copies(list(far.values()) + [copy for _, copy, _ in ends], "ends", "the far gap and the ends")
    far_delay = {}
    for rises, copy in far.items():
        outcome = judge(waves, copy, thresholds, q_levels, swing)
        if not outcome.passed:
            raise LatchInUseError(f"{setting.name}: the latch does not store D {'rising' if rises else 'falling'} "
                                  f"with CK's driver {FAR_S * 1e12:.0f} ps after D's")
        far_delay[rises] = outcome.figure
    for search, copy, at_high in ends:
        outcome = judge(waves, copy, thresholds, q_levels, swing, far_delay[search.rises])
        if outcome.passed != at_high:
            raise LatchInUseError(f"{setting.name}: {search.name} {'fails' if at_high else 'passes'} with the drivers "
                                  f"{copy.gap * 1e12:.0f} ps apart, the {'passing' if at_high else 'failing'} end of "
                                  f"the search: widen it")
        if at_high:
            search.passed = outcome

    for step in range(STEPS):
        copies = [search.copy(search.gap, f"s{step}") for search in searches]
        waves = simulate_copies(copies, f"step{step}", f"step {step}")
        for search, copy in zip(searches, copies):
            outcome = judge(waves, copy, thresholds, q_levels, swing, far_delay[search.rises])
            search.trace.append((copy.gap, outcome))
            if outcome.passed:
                search.high, search.passed = copy.gap, outcome
            else:
                search.low = copy.gap
    return searches


# --- the figures -------------------------------------------------------------------------------------------

def margin(liberty, needed):
    """Positive where the Liberty states at least what the latch needs."""
    return liberty - needed


def report_lines(needed, liberty, gaps):
    """needed, liberty: {kind: s}; gaps: {kind: (failing, passing) gap of the drivers in s}."""
    lines = []

    def add(name, seconds):
        lines.append(f"{name} = {seconds * 1e12:.3f}")

    margins = {}
    for kind in KINDS:
        margins[kind] = margin(liberty[kind], needed[kind])
        add(f"{kind}_needed_ps", needed[kind])
        add(f"{kind}_liberty_ps", liberty[kind])
        add(f"{kind}_margin_ps", margins[kind])
        add(f"{kind}_drivers_fail_ps", gaps[kind][0])
        add(f"{kind}_drivers_pass_ps", gaps[kind][1])
    add("worst_margin_ps", min(margins.values()))
    return lines


# --- one run -----------------------------------------------------------------------------------------------

def hand_setting(corner_name, lib=None, folder=None, extracted=None):
    return pt.hand_setting(corner_name, lib, folder, extracted, bench="latch_in_use")


def check_netlists(setting):
    for cell, path in setting.netlists.items():
        if not pathlib.Path(path).is_file():
            raise LatchInUseError(f"no {cell} netlist {path}")


RUNS = 2 + STEPS    # the stv_bias alone, the ends, the steps


def needs(corner_name, output_shares, folder, data=None, extracted=None):
    """{kind: s} that the latch needs at a corner when Stelvo cells drive D and CK, between the pins' crossings
    of these output thresholds ({"rise": share, "fall": share}); the characteriser's constraints take the larger
    of this and its own. Every failure raises LatchInUseError."""
    data = data or spec.load()
    setting = hand_setting(corner_name, folder=folder, extracted=extracted)
    check_netlists(setting)
    thresholds = Thresholds(rise=output_shares["rise"], fall=output_shares["fall"])
    searches = search_all(setting, data, thresholds, bias_point(setting))
    return {search.name: search.passed.needed(search.kind) for search in searches}


def run(setting, data=None, max_step=MAX_STEP_S):
    """The report lines of one corner; every failure raises LatchInUseError."""
    data = data or spec.load()
    facts = read_liberty(setting.lib)
    check_netlists(setting)
    searches = search_all(setting, data, facts.thresholds, bias_point(setting), max_step)
    needed = {search.name: search.passed.needed(search.kind) for search in searches}
    gaps = {search.name: (search.low, search.high) for search in searches}
    return report_lines(needed, facts.constraints, gaps)


def main(argv=None):
    args = pt.bench_arguments("latch_in_use", __doc__.splitlines()[0], "the Liberty to hold to the latch", argv)
    try:
        setting = pt.bench_setting(args, CELL, "latch_in_use")
        lines = run(setting, max_step=args.max_step_ps * 1e-12)
    except (LatchInUseError, pt.PathTimingError, CharError, spec.SpecError) as error:
        print(f"latch_in_use: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
