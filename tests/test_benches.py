"""The signoff benches of benches/ and their runner, stelvo/benchrun.py (issue "Use case 1, bias").

- The runner fails, naming the bench, on a missing figure, a garbled line, a failed measure, a missing vector,
  a missing netlist, an unknown corner, and an ngspice that is missing or exits non-zero (a fake ngspice on a
  tmp PATH).
- The decks' .param levels and sizes are those of spec/electrical.toml.
- Each figure kind is compared once with a hand calculation or a second simulation, at tt, 27 C, 1.50 V, on
  the schematic netlists of stv_bias, stv_latch and stv_mux2 (exported here by xschem). tail_ua is also
  compared on the stand-in stv_bias of tests/cases (an ideal current.tail_ua into a diode-connected tail-size
  sg13_lv_nmos, mirror ratio 1), startup_ns and vbias_err_pct on a slow RC stand-in.
- Planted faults (tests/faults, applied to copies): stv_bias without its start-up device, and the stand-in
  without its reference, fail bias_startup; a latch that cannot hold prints a negative swing_mv for its holding
  states.
One ngspice run a call, one thread, one folder a run under pytest's tmp_path.
"""
import math
import pathlib
import re
import subprocess
import tomllib

import pytest

from stelvo import benchrun, spec
from tests.test_ngspice import fake_ngspice

DATA = spec.load()
ROOT = spec.ROOT
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
STANDIN = CASES / "stv_bias_standin.spice"
VDD = DATA["supply"]["vcc_nom_v"]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def deck_params(path):
    """{name: value} of a deck's plain-number .param lines."""
    params = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[len(".param"):]):
                params[name] = spice_number(value)
    return params


def run(deck, *netlist_paths, workdir, params=None, wanted=()):
    return benchrun.run(deck, netlist_paths, "tt", VDD, workdir, wanted=wanted, params=params)


def apply_fault(source, patch, out_dir):
    """A copy of source with a tests/faults patch applied."""
    out = out_dir / source.name
    done = subprocess.run(["patch", "-s", "-o", str(out), str(source), str(patch)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


# --- the runner's failures ---

@pytest.mark.parametrize("case, message", [
    ("bench_no_figure", "printed no figure"),
    ("bench_garbled", "garbled figure line: tail_ua"),
    ("bench_failed_meas", "t_cross"),
    ("bench_missing_vector", "i\\(vnone\\)"),
])
def test_runner_fails_on_bad_output(tmp_path, case, message):
    with pytest.raises(benchrun.BenchError, match=f"^{case}: .*{message}"):
        run(CASES / f"{case}.sp", workdir=tmp_path)


def test_runner_fails_on_missing_wanted_figure(tmp_path):
    with pytest.raises(benchrun.BenchError, match="^bench_vdd_echo: no figure tail_ua"):
        run(CASES / "bench_vdd_echo.sp", workdir=tmp_path, wanted=("vcc_v", "tail_ua"))


def test_runner_fails_on_missing_netlist(tmp_path):
    with pytest.raises(benchrun.BenchError, match="^bias_ref: no netlist"):
        run(BENCHES / "bias_ref.sp", tmp_path / "stv_bias.spice", workdir=tmp_path)


def test_runner_fails_on_missing_deck(tmp_path):
    with pytest.raises(benchrun.BenchError, match="^no_deck: no deck"):
        run(tmp_path / "no_deck.sp", STANDIN, workdir=tmp_path)


def test_runner_fails_on_unknown_corner(tmp_path):
    with pytest.raises(benchrun.BenchError, match="^bias_ref: unknown corner 'ff'"):
        benchrun.run(BENCHES / "bias_ref.sp", [STANDIN], "ff", VDD, tmp_path)


def test_runner_reads_a_fake_ngspice(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "vcc_v = 1.500000e+00\n")
    assert benchrun.run(CASES / "bench_vdd_echo.sp", [], "tt", VDD, tmp_path) == {"vcc_v": [1.5]}


def test_runner_fails_when_ngspice_exits_nonzero(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path, "vcc_v = 1.500000e+00\n", exit_code=1)
    with pytest.raises(benchrun.BenchError, match="^bench_vdd_echo: ngspice exited 1; see .*run.log$"):
        benchrun.run(CASES / "bench_vdd_echo.sp", [], "tt", VDD, tmp_path)


def test_runner_fails_without_ngspice(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty_bin"))
    with pytest.raises(benchrun.BenchError, match="^bench_vdd_echo: ngspice is not on PATH"):
        benchrun.run(CASES / "bench_vdd_echo.sp", [], "tt", VDD, tmp_path)


@pytest.mark.parametrize("text, message", [
    ("tail_ua = nan\n", "tail_ua is nan"),
    ("tail_ua = inf\n", "tail_ua is inf"),
    ("tail_ua = 3.9e2 uA\n", "garbled"),
    ("tail_ua =\n", "garbled"),
    ("Note: nothing\n", "no figure"),
])
def test_parse_refuses(text, message):
    with pytest.raises(benchrun.BenchError, match=message):
        benchrun.parse_figures(text, "x")


def test_parse_keeps_every_value_in_order():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nswing_mv = 4.1e+02\nswing_mv = -3.9e+02\n" \
           "current_ua = 8.0e2\n"
    assert benchrun.parse_figures(text, "x", ("swing_mv",)) == {"swing_mv": [410.0, -390.0], "current_ua": [800.0]}


@pytest.mark.parametrize("line", [
    "Error: measure  t_cross  when(WHEN) : out of interval",
    " .meas tran t_cross when v(a)=2 rise=1 failed!",
    "Warning from checkvalid: vector y is not available or has zero length.",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
])
def test_check_output_refuses(line):
    with pytest.raises(benchrun.BenchError, match="ngspice says"):
        benchrun.check_output("No. of Data Rows : 1\n" + line + "\n", "x")


def test_runner_sets_vdd_models_and_temperature(tmp_path):
    figures = benchrun.run(CASES / "bench_vdd_echo.sp", [], "ss_cold", 1.35, tmp_path)
    assert figures == {"vcc_v": [pytest.approx(1.35)]}
    text = benchrun.deck_text(CASES / "bench_vdd_echo.sp", [], "ss_cold", 1.35)
    assert ".temp -40" in text and "mos_ss" in text and "hbt_wcs" in text and "res_wcs" in text
    assert "bench test input" not in text, "the title line is dropped"


# --- the decks hold the spec's numbers ---

def level_params():
    return {f"{t}_{w}_below": DATA["levels"][t][f"{w}_below_vcc_v"] for t in ("type1", "type2") for w in ("high", "low")}


@pytest.mark.parametrize("bench", ["bias_ref", "latch_levels", "mux2_levels", "buf_t1_levels", "mux2_chain",
                                   "bias_startup", "vee_sense", "abut_current", "stack_current"])
def test_deck_params_are_the_spec(bench):
    params = deck_params(BENCHES / f"{bench}.sp")
    levels = {k: v for k, v in params.items() if k.endswith("_below")}
    assert levels, f"{bench} holds no level"
    for name, value in levels.items():
        assert value == pytest.approx(level_params()[name]), name
    tail = DATA["devices"]["tail_nmos"]
    spec_size = {"tail_w": tail["w_um"] * 1e-6, "tail_l": tail["l_um"] * 1e-6, "tail_ng": tail["ng"]}
    for name, value in spec_size.items():
        if name in params:
            assert params[name] == pytest.approx(value), name
    assert "vdd" not in params, "signoff and the runner set vdd"


def test_startup_csparam_equals_param():
    """bias_startup holds its times twice, as .param for the netlist and .csparam for the .control part."""
    text = (BENCHES / "bias_startup.sp").read_text()
    csparams = {}
    for line in text.splitlines():
        if line.lower().startswith(".csparam"):
            csparams.update({n: spice_number(v) for n, v in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".csparam"):])})
    params = deck_params(BENCHES / "bias_startup.sp")
    assert set(csparams) == {"ramp_time", "stop_time", "band_pct"}
    assert all(params[name] == value for name, value in csparams.items()), (params, csparams)


def test_standin_is_the_spec_tail_and_current():
    text = STANDIN.read_text()
    current = re.search(r"^IREF VCC VBIAS (\S+)$", text, re.MULTILINE)
    device = re.search(r"^XMREF VBIAS VBIAS VEE VEE sg13_lv_nmos w=(\S+) l=(\S+) ng=(\d+) m=1$", text, re.MULTILINE)
    assert current and device
    tail = DATA["devices"]["tail_nmos"]
    assert spice_number(current.group(1)) == pytest.approx(DATA["current"]["tail_ua"] * 1e-6)
    assert spice_number(device.group(1)) == pytest.approx(tail["w_um"] * 1e-6)
    assert spice_number(device.group(2)) == pytest.approx(tail["l_um"] * 1e-6)
    assert int(device.group(3)) == tail["ng"]


# --- each figure kind against a hand calculation ---

def rppd_ohm(tmp_path, r_spec, i_load, v_top):
    figures = run(CASES / "rppd_resistance.sp", workdir=tmp_path, wanted=("r_ohm",),
                  params={"r_w": r_spec["w_um"], "r_l": r_spec["l_um"], "i_load": i_load, "v_top": v_top})
    return figures["r_ohm"][0]


def npn_emitter_mv(tmp_path, base_below, i_tail):
    figures = run(CASES / "npn_vbe.sp", workdir=tmp_path, wanted=("emitter_mv",),
                  params={"base_below": base_below, "i_tail": i_tail})
    return figures["emitter_mv"][0]


# The states, in the order that each levels bench prints them, whose conducting base is the cell's own Q.
HOLDING_STATES = {"latch_levels": (2, 3), "mux2_levels": ()}


@pytest.mark.parametrize("cell, bench", [("stv_latch", "latch_levels"), ("stv_mux2", "mux2_levels")])
def test_levels_against_hand_calculation(netlist_dir, tmp_path, cell, bench):
    """swing = I_on * R_L, I_on = current_ua / 2 (of the two equal tails one runs through the loads, the other
    through Q5 or Q6 straight to VCC). The on tail sits 0.20 V lower than the other, so it carries about 2% less
    (tail drain-source voltage): 4% allowed, a factor of 2 (R_SH for R_L, both tails) is far outside.
    tail node = base - VBE(npn13G2 at I_on), the base being the type II high, VCC - 0.20 V, in the transparent
    and selecting states, and Q's high, VCC - I_on * R_SH (R_SH from the rppd op), in the holding states
    (about 8 mV lower at 414 uA): 5 mV allowed, where the other tail (VCC - VBE, 200 mV up) or VBE at twice the
    current (18 mV) is outside."""
    figures = run(BENCHES / f"{bench}.sp", netlist_dir / "stv_bias.spice", netlist_dir / f"{cell}.spice",
                  workdir=tmp_path, wanted=("swing_mv", "current_ua", "tail_node_mv"))
    states = len(figures["swing_mv"])
    assert states == {"latch_levels": 4, "mux2_levels": 2}[bench]
    assert len(figures["current_ua"]) == len(figures["tail_node_mv"]) == states
    type2_high_below = DATA["levels"]["type2"]["high_below_vcc_v"]
    rows = zip(figures["swing_mv"], figures["current_ua"], figures["tail_node_mv"])
    for state, (swing, current, tail_node) in enumerate(rows):
        i_on = current / 2 * 1e-6
        r_load = rppd_ohm(tmp_path, DATA["devices"]["r_load"], i_on, VDD - type2_high_below)
        assert swing == pytest.approx(i_on * r_load * 1e3, rel=0.04), (state, swing, current, r_load)
        base_below = type2_high_below
        if state in HOLDING_STATES[bench]:
            base_below = i_on * rppd_ohm(tmp_path, DATA["devices"]["r_shift"], i_on, VDD)
        assert tail_node == pytest.approx(npn_emitter_mv(tmp_path, base_below, i_on), abs=5.0), (state, base_below)


def test_bias_ref_against_standin_mirror_ratio(tmp_path):
    """The stand-in mirrors current.tail_ua 1:1 (a tail-size reference device). The unit tail's drain sits at
    about 0.47 V against the reference's 0.58 V, so it carries about 3% less: 5% allowed."""
    figures = run(BENCHES / "bias_ref.sp", STANDIN, workdir=tmp_path, wanted=("tail_ua",))
    assert figures["tail_ua"] == [pytest.approx(1.0 * DATA["current"]["tail_ua"], rel=0.05)]


def with_reference_sense(bias_netlist, out_dir):
    """A copy of stv_bias.spice with VREFSENSE, a 0 V source, in the drain lead of its replica MREF."""
    text = bias_netlist.read_text()
    line = re.search(r"^XMREF (\S+) VBIAS (VEE VEE sg13_lv_nmos .*)$", text, re.MULTILINE)
    assert line, "stv_bias has no replica XMREF on VBIAS"
    out = out_dir / "stv_bias.spice"
    out.write_text(text.replace(line.group(0), f"VREFSENSE {line.group(1)} ref_d 0\nXMREF ref_d VBIAS {line.group(2)}"))
    return out


def test_bias_ref_against_bias_mirror_ratio(netlist_dir, tmp_path):
    """stv_bias's replica MREF is a tail of devices.bias.replica's width at the tail's length, its drain held
    near a settled tail node: a unit tail carries (tail w / replica w) times MREF's current. 5% allowed (the
    replica's drain sits within 20 mV of the tail's); a ratio off by 2 is far outside."""
    tail, replica = DATA["devices"]["tail_nmos"], DATA["devices"]["bias"]["replica"]
    assert tail["l_um"] == replica["l_um"]
    ratio = tail["w_um"] / replica["w_um"]
    sensed = with_reference_sense(netlist_dir / "stv_bias.spice", tmp_path)
    reference = run(CASES / "bias_reference_current.sp", sensed, workdir=tmp_path, wanted=("ref_ua",))
    figures = run(BENCHES / "bias_ref.sp", netlist_dir / "stv_bias.spice", workdir=tmp_path, wanted=("tail_ua",))
    assert figures["tail_ua"] == [pytest.approx(ratio * reference["ref_ua"][0], rel=0.05)]


def test_vee_sense_against_gate_step(netlist_dir, tmp_path):
    """A tail whose VEE (source and body) rises 1 mV sees its gate 1 mV lower (and its drain-source voltage 1 mV
    less): the bench's %/mV against a second simulation that steps the gate of a lone tail at the bench's VBIAS
    and drain voltage. 10% allowed (the drain-source part is a few %); a sum for a mean, or a swapped sense, is
    far outside."""
    figures = run(BENCHES / "vee_sense.sp", netlist_dir / "stv_bias.spice", workdir=tmp_path,
                  wanted=("tail_pct_per_mv", "vbias_mv", "drain_mv"))
    tail = DATA["devices"]["tail_nmos"]
    step = run(CASES / "nmos_gate_step.sp", workdir=tmp_path, wanted=("pct_per_mv",),
               params={"v_gate": figures["vbias_mv"][0] / 1e3, "v_drain": figures["drain_mv"][0] / 1e3,
                       "tail_w": tail["w_um"], "tail_l": tail["l_um"], "tail_ng": tail["ng"]})
    assert step["pct_per_mv"][0] > 0
    assert figures["tail_pct_per_mv"][0] == pytest.approx(step["pct_per_mv"][0], rel=0.10)


def test_startup_against_rc_hand_calculation(tmp_path):
    """A stand-in whose VBIAS follows 0.4 * VCC through tau = 100 ns. VCC ramps in T: at the ramp's end VBIAS lags
    by V * (tau / T) * (1 - exp(-T / tau)), then the lag decays with tau. So startup_ns = tau * ln(lag / (1% V))
    and vbias_err_pct = 100 * lag / V * exp(-(stop - T) / tau). Allowed: 2 ns (step 0.1 ns, the tail's gate adds
    0.2% to C) and 3% of the error; measuring from t = 0 (10 ns more) or a swapped sense is outside."""
    params = deck_params(BENCHES / "bias_startup.sp")
    ramp, stop, band = params["ramp_time"], params["stop_time"], params["band_pct"] / 100
    tau = 1e3 * 100e-12
    lag = (tau / ramp) * (1 - math.exp(-ramp / tau))
    figures = run(BENCHES / "bias_startup.sp", CASES / "stv_bias_rc_slow.spice", workdir=tmp_path,
                  wanted=("vbias_err_pct", "startup_ns", "tail_ua"))
    assert figures["startup_ns"] == [pytest.approx(tau * math.log(lag / band) * 1e9, abs=2.0)]
    assert figures["vbias_err_pct"] == [pytest.approx(100 * lag * math.exp(-(stop - ramp) / tau), rel=0.03)]


def test_startup_settles_with_standin(tmp_path):
    """The stand-in's ideal current source holds VBIAS from t = 0: it is never outside 1%."""
    figures = run(BENCHES / "bias_startup.sp", STANDIN, workdir=tmp_path,
                  wanted=("vbias_err_pct", "startup_ns", "tail_ua"))
    assert figures["vbias_err_pct"][0] < 0.01
    assert figures["startup_ns"] == [0.0]
    assert figures["tail_ua"] == [pytest.approx(DATA["current"]["tail_ua"], rel=0.05)]


def startup_fails(figures):
    """Outside the proposed start-up rows: VBIAS more than 1% off, or the tail outside the bias_tail band."""
    band = DATA["current"]["tail_ua"] * DATA["current"]["band_pct"] / 100
    return figures["vbias_err_pct"][0] > 1 or abs(figures["tail_ua"][0] - DATA["current"]["tail_ua"]) > band


# --- planted faults ---

def test_startup_settles_with_bias(netlist_dir, tmp_path):
    figures = run(BENCHES / "bias_startup.sp", netlist_dir / "stv_bias.spice", workdir=tmp_path,
                  wanted=("vbias_err_pct", "startup_ns", "tail_ua"))
    assert not startup_fails(figures), figures
    assert 0 < figures["startup_ns"][0] < 100, figures


@pytest.mark.parametrize("source, patch", [("stv_bias", "bias_no_startup"), ("standin", "standin_no_reference")])
def test_startup_fails_on_zero_current_state(netlist_dir, tmp_path, source, patch):
    """A bias whose zero-current state is stable: the figures are outside the proposed start-up rows (or the
    run is void, naming the bench)."""
    original = STANDIN if source == "standin" else netlist_dir / "stv_bias.spice"
    broken = apply_fault(original, FAULTS / f"{patch}.patch", tmp_path)
    assert broken.read_text() != original.read_text()
    try:
        figures = run(BENCHES / "bias_startup.sp", broken, workdir=tmp_path)
    except benchrun.BenchError as error:
        assert str(error).startswith("bias_startup: ")
        return
    assert startup_fails(figures), figures


def test_latch_that_cannot_hold_prints_negative_swing(netlist_dir, tmp_path):
    latch = apply_fault(netlist_dir / "stv_latch.spice", FAULTS / "latch_no_hold.patch", tmp_path)
    figures = run(BENCHES / "latch_levels.sp", netlist_dir / "stv_bias.spice", latch, workdir=tmp_path,
                  wanted=("swing_mv",))
    transparent, holding = figures["swing_mv"][:2], figures["swing_mv"][2:]
    swing_min = DATA["levels"]["swing_min_v"] * 1e3
    assert all(s > swing_min for s in transparent), figures
    assert all(s < swing_min for s in holding), figures


# Start values: ngspice drops a .nodeset or .ic on a node that does not exist without a word, so every node that
# a levels bench starts must be a net of the deck or of the netlists that signoff and the tests simulate.

START_LINE = re.compile(r"^\s*(\.nodeset|\.ic|\+)\s", re.IGNORECASE)
START_NODE = re.compile(r"\bv\(([^)]+)\)", re.IGNORECASE)


def deck_lines(text):
    """The deck's lines after its title, continuations joined to the line before."""
    joined = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def started_nodes(text):
    nodes = []
    for line in deck_lines(text):
        if re.match(r"^\s*\.(nodeset|ic)\s", line, re.IGNORECASE):
            nodes += START_NODE.findall(line)
    return nodes


def instances_of(text):
    """{instance: subcircuit} of the deck's x lines."""
    found = {}
    for line in deck_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = words[-1].lower()
    return found


def subcircuit_nets(path, name):
    """Every net of `.subckt name` in a flat netlist: its ports and the nodes of its element lines."""
    nets, inside = set(), False
    for line in deck_lines("title\n" + pathlib.Path(path).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
            if inside:
                nets |= {word.lower() for word in words[2:] if "=" not in word}
            continue
        if words[0].lower() == ".ends":
            inside = False
        elif inside:
            nets |= {word.lower() for word in words[1:] if "=" not in word}
    if not nets:
        pytest.fail(f"{path} holds no .subckt {name}")
    return nets


def missing_start_nodes(text, netlist_folders):
    instances = instances_of(text)
    top = {word.lower() for line in deck_lines(text) for word in line.split()[1:3]
           if line.split() and line.split()[0][0].lower() in "vxrc"}
    top |= {word.lower() for line in deck_lines(text) for word in line.split()[1:-1]
            if line.split() and line.split()[0].lower().startswith("x")}
    missing = []
    for node in started_nodes(text):
        node = node.lower()
        if "." not in node:
            if node not in top:
                missing.append(node)
            continue
        instance, net = node.split(".", 1)
        if instance not in instances:
            missing.append(node)
            continue
        for folder in netlist_folders:
            if net not in subcircuit_nets(pathlib.Path(folder) / f"{instances[instance]}.spice", instances[instance]):
                missing.append(f"{node} in {folder}")
    return missing


@pytest.mark.parametrize("bench", ["latch_levels", "mux2_levels", "buf_t1_levels"])
def test_every_started_node_is_a_net(bench, netlist_dir):
    folders = [netlist_dir]
    extracted = ROOT / "build" / "extracted"
    if not extracted.is_dir():
        pytest.fail(f"missing {extracted}: run `make extract`")
    folders.append(extracted)
    text = (BENCHES / f"{bench}.sp").read_text()
    assert started_nodes(text), f"{bench} starts no node"
    assert missing_start_nodes(text, folders) == []


def test_a_misspelt_started_node_is_found(netlist_dir):
    text = (BENCHES / "mux2_levels.sp").read_text().replace("v(xbias.ot)", "v(xbias.out_typo)")
    assert missing_start_nodes(text, [netlist_dir]) == [f"xbias.out_typo in {netlist_dir}"]


def test_every_node_that_the_fixture_starts_is_a_net(netlist_dir):
    fixture = tomllib.loads((ROOT / "signoff" / "stelvo.cells.toml").read_text())["library"]["fixture"]
    text = "fixture\n" + fixture
    assert started_nodes(text), "the fixture starts no node"
    assert missing_start_nodes(text, [netlist_dir, ROOT / "build" / "extracted"]) == []
