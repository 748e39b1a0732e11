"""The characteriser, stelvo/char (issue 4).

- Crossing and slew on synthetic waveforms: a threshold just missed fails; an edge of the wrong sense is not
  taken for the right one; a swing just short of the least fails.
- Worst cases: the slowest side state, the larger of rise and fall, each given unequal values in both orders.
- A garbled, truncated or headless ngspice output, an ngspice error line, a run that did not finish, a missing
  netlist and a missing corner each fail with a message; an unknown corner stops the run before any ngspice.
- `make char-cold` characterises and writes every cold corner that `make char` leaves, ff_cold among them, and
  the ff_cold deck takes its process, models, supply and temperature from the cold limits file.
- The delay measure against a hand value: 1 kOhm into 100 fF, 0.69 RC = 69.3 ps, within 2 % (one ngspice run).
- Setup push-out: just past the limit fails, just inside passes, for a negative far delay too.
- The setup and hold search with the verdict at each gap chosen by the test: it fails when both ends of its
  window pass or both fail. The hold glitch is the larger move of Q and Q_N, and a grid point's least swing is
  the smallest of the pins', each in both orders.
- Charge against a hand integral; energy's sign and slope, and leakage, against hand figures from the committed
  Liberty (lib/stelvo_tt_1p50V_27C.lib).
- The plans: every arc is measured on both edges, in the sense its unateness gives, and the clock buffer
  stv_buf_t1 has exactly A to Y and A to Y_N from one side state, with A_N the complement of A. A type I output
  is timed at 50 % of its own swing, as a type II one is.
- The levels and legal expression that signoff_keys proposes are those of signoff/stelvo.cells.toml.
The second simulation of a Liberty delay with another time step is in test_liberty.py.
"""
import pathlib
import re
import subprocess
import tomllib

import numpy as np
import pytest

from stelvo import liberty, spec, verilog
from stelvo.char import CharError, cli, corners, decks, measure, plan, runner, setup_hold, signoff_keys, waves as wv

ROOT = spec.ROOT
CASES = ROOT / "tests" / "cases" / "char"
PORT = {"frequency_hz": 2.5e9, "resistance_ohm": 1600.0, "capacitance_f": 0.2e-12}


def ramp_waves(before, after, start, length, name="v(q_x)"):
    time = np.linspace(0, 200e-12, 2001)
    volts = before + (after - before) * np.clip((time - start) / length, 0, 1)
    return wv.Waves(time, {name: volts})


# Crossings and slews

def test_edge_on_a_ramp_gives_hand_delay_and_slew():
    waves = ramp_waves(0.9, 1.3, 50e-12, 100e-12)
    crossing, slew = wv.edge(waves, "v(q_x)", 0, 200e-12, True, 0.2)
    assert crossing == pytest.approx(100e-12, abs=0.01e-12)
    assert slew == pytest.approx(60e-12, abs=0.01e-12)


def test_falling_edge_is_not_taken_for_a_rising_one():
    waves = ramp_waves(1.3, 0.9, 50e-12, 100e-12)
    with pytest.raises(CharError, match="should rise"):
        wv.edge(waves, "v(q_x)", 0, 200e-12, True, 0.2)
    assert wv.crossings(waves.time, waves["v(q_x)"], 1.1, rising=True) == []
    assert len(wv.crossings(waves.time, waves["v(q_x)"], 1.1, rising=False)) == 1


def test_threshold_just_missed_has_no_crossing():
    waves = ramp_waves(0.9, 1.3, 50e-12, 100e-12)
    assert wv.crossings(waves.time, waves["v(q_x)"], 1.3001, rising=True) == []
    assert len(wv.crossings(waves.time, waves["v(q_x)"], 1.2999, rising=True)) == 1


def test_swing_just_short_fails():
    waves = ramp_waves(0.9, 1.1, 50e-12, 100e-12)
    with pytest.raises(CharError, match="at least 201 mV"):
        wv.edge(waves, "v(q_x)", 0, 200e-12, True, 0.201)
    wv.edge(waves, "v(q_x)", 0, 200e-12, True, 0.199)


def test_last_crossing_is_taken_after_a_glitch():
    time = np.linspace(0, 200e-12, 2001)
    volts = np.interp(time, [0, 40e-12, 50e-12, 60e-12, 100e-12, 110e-12, 200e-12], [0.9, 0.9, 1.2, 0.9, 0.9, 1.3, 1.3])
    crossing, _ = wv.edge(wv.Waves(time, {"v(q_x)": volts}), "v(q_x)", 0, 200e-12, True, 0.2)
    assert crossing == pytest.approx(105e-12, abs=0.05e-12)


def test_charge_against_a_hand_integral():
    time = np.linspace(0, 100e-12, 1001)
    # the source delivers 1 mA standing and 2 mA more for 10 ps: i(v) is negative when it delivers
    amperes = -(1e-3 + 2e-3 * ((time > 40e-12) & (time <= 50e-12)))
    assert wv.charge(wv.Waves(time, {"i(vcc_x)": amperes}), "i(vcc_x)", 0, 100e-12) == pytest.approx(20e-15, rel=0.02)


# Worst cases, in both orders

@pytest.mark.parametrize("entries", [[("a", 5e-12, 30e-12), ("b", 7e-12, 20e-12)],
                                     [("b", 7e-12, 20e-12), ("a", 5e-12, 30e-12)]])
def test_slowest_side_state_in_both_orders(entries):
    assert measure.slowest(entries)[0] == "b"


def test_slowest_of_nothing_fails():
    with pytest.raises(CharError, match="no side state"):
        measure.slowest([])


def figures_with(arcs):
    return {"arcs": arcs, "energy": {}, "capacitance": {}, "leakage_w": []}


@pytest.mark.parametrize("first, second", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_table_takes_slowest_side_state(first, second, monkeypatch):
    monkeypatch.setattr(plan, "SLEWS_S", (50e-12,))
    monkeypatch.setattr(plan, "LOADS_F", (2e-15,))
    arcs = {}
    for arc in plan.cell_plan("stv_mux2")["arcs"]:
        names = arc.states * 2 if arc.states else ("x", "y")
        for rises in (True, False):
            arcs.setdefault((arc.pin, arc.related, rises), []).extend([(names[0], first, 1e-11), (names[1], second, 2e-11)])
    figures = figures_with(arcs) | {"capacitance": {"A": [1e-15]}, "leakage_w": [1e-3]}
    table, _, _, _ = cli.tables("stv_mux2", {(0, 0): figures})
    assert table[0]["cell_rise_s"][0][0] == 9e-12
    assert table[0]["rise_transition_s"][0][0] == (2e-11 if second > first else 1e-11)


# Garbled, truncated, missing

@pytest.mark.parametrize("case, message", [("truncated.txt", "columns"), ("garbled.txt", "finite"),
                                           ("no_header.txt", "header"), ("words.txt", "garbled"),
                                           ("absent.txt", "no output")])
def test_bad_ngspice_output_fails(case, message):
    with pytest.raises(CharError, match=message):
        wv.read(CASES / case)


def test_run_ending_early_fails():
    wv.read(CASES / "good.txt", until=60e-12)
    with pytest.raises(CharError, match="short of"):
        wv.read(CASES / "good.txt", until=61e-12)


def test_missing_vector_fails():
    with pytest.raises(CharError, match="no vector"):
        wv.read(CASES / "good.txt", wanted=["v(q_n_x)"])


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 7e-09",
                                  "Error: unknown subckt: x1 a b stv_nothing", "Error on line 3"])
def test_ngspice_trouble_line_fails(line):
    with pytest.raises(CharError, match="ngspice says"):
        runner.check_output(f"some text\n{line}\npoints = 1.0e3\n", "run.log")


def test_unfinished_run_fails():
    with pytest.raises(CharError, match="did not finish"):
        runner.check_output("Circuit: x\nNo. of Data Rows : 10\n", "run.log")
    runner.check_output("points = 3.527e+03\n", "run.log")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="missing netlist"):
        cli.netlists("stv_latch", extracted=tmp_path, schematic=tmp_path)
    (tmp_path / "stv_latch.spice").write_text(".subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS\n.ends\n")
    with pytest.raises(CharError, match="stv_bias"):
        cli.netlists("stv_latch", extracted=tmp_path, schematic=tmp_path)


def test_netlist_without_the_subcircuit_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt stv_mux2 A B\n.ends\n")
    with pytest.raises(CharError, match="no .subckt stv_latch"):
        decks.netlist_ports(path, "stv_latch")


def test_missing_corner_fails():
    assert corners.get("tt").vdd == spec.load()["supply"]["vcc_nom_v"]
    with pytest.raises(CharError, match="unknown corner 'ff'"):
        corners.get("ff")


def test_unknown_corner_stops_the_run_before_any_ngspice(tmp_path, capsys):
    assert cli.main(["--cells", "stv_latch", "--corners", "ff_cold", "nokit_cold", "--out", str(tmp_path)]) == 1
    printed = capsys.readouterr()
    assert re.search(r"unknown corner 'nokit_cold'; the limits files hold .*\bff_cold\b", printed.err), printed.err
    assert printed.out == "" and not (tmp_path / "stv_latch").exists()


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CharError, match="missing file"):
        corners.load(tmp_path / "none.toml")


def test_unknown_cell_has_no_plan():
    with pytest.raises(CharError, match="no characterisation plan"):
        plan.cell_plan("stv_xor_sym")


# The cold corners of make char-cold

def dry_run(target):
    done = subprocess.run(["make", "-n", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout


def corners_of(recipe, module):
    """The corners that the recipe's `python3 -m module` line names."""
    for line in recipe.splitlines():
        words = line.split()
        if module in words and "--corners" in words:
            found = []
            for word in words[words.index("--corners") + 1:]:
                if word.startswith("--"):
                    break
                found.append(word)
            return found
    pytest.fail(f"no `{module} --corners` line in:\n{recipe}")


def test_char_cold_makes_every_cold_corner_that_char_leaves():
    recipe = dry_run("char-cold")
    made = {module: corners_of(recipe, module) for module in ("stelvo.char", "stelvo.liberty")}
    assert all("ff_cold" in names for names in made.values()), made
    cold = set(corners.load(corners.COLD_LIMITS)) - set(corners_of(dry_run("char"), "stelvo.char"))
    for module, names in made.items():
        assert sorted(names) == sorted(cold), module


def test_ff_cold_deck_takes_its_corner_from_the_limits_file(tmp_path):
    data = spec.load()
    paths = {"cell": tmp_path / "stv_mux2.spice", "bias": tmp_path / "stv_bias.spice"}
    paths["cell"].write_text(f".subckt stv_mux2 {' '.join(data['cells']['stv_mux2']['ports'])}\n.ends\n")
    paths["bias"].write_text(".subckt stv_bias VCC VEE VBIAS\n.ends\n")
    corner = corners.get("ff_cold")
    assert (corner.process, corner.res, corner.cap, corner.hbt, corner.vdd, corner.temp) == \
        ("ff", "bcs", "bcs", "bcs", 1.65, -40.0)
    instances = plan.cell_plan("stv_mux2")["instances"]
    lines = decks.tran("stv_mux2", corner, instances, 20e-12, 10e-15, paths, data, "out.txt", bias_port=PORT).splitlines()
    sections = [line.split()[-1] for line in lines if line.startswith(".lib ")]
    assert sections == ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"]
    assert ".temp -40.0" in lines and ".param vdd=1.65" in lines
    supplies = [line for line in lines if line.startswith("VCC")]
    assert len(supplies) == len(instances) + 1 and all(line.endswith(" 0 1.65") for line in supplies)
    # Every input level lies below the 1.65 V rail by the spec's amounts.
    levels = plan.pin_levels(data, "stv_mux2", 1.65)
    for inst in instances:
        for pin, (low, high) in levels.items():
            if pin not in data["cells"]["stv_mux2"]["inputs"]:
                continue
            source = next(line for line in lines if line.startswith(f"V{pin}_{inst.name} "))
            volts = [float(word) for word in source.split("pwl(")[1].rstrip(" )").split()[1::2]]
            assert all(min(abs(volt - low), abs(volt - high)) < 1e-6 for volt in volts), source


# Levels and drive

def test_pin_levels_come_from_the_spec():
    data = spec.load()
    levels = plan.pin_levels(data, "stv_latch", 1.5)
    type1, type2 = data["levels"]["type1"], data["levels"]["type2"]
    assert levels["CK"] == pytest.approx((1.5 - type1["low_below_vcc_v"], 1.5 - type1["high_below_vcc_v"]))
    assert levels["D_N"] == pytest.approx((1.5 - type2["low_below_vcc_v"], 1.5 - type2["high_below_vcc_v"]))


def test_complement_moves_the_other_way_at_the_same_time():
    data = spec.load()
    inst = plan.cell_plan("stv_latch")["instances"][0]
    found = plan.sources(inst, plan.pin_levels(data, "stv_latch", 1.5), 50e-12)
    for (t, v), (t_n, v_n) in zip(found["D"], found["D_N"]):
        assert t == t_n and v + v_n == pytest.approx(1.5 - 0.2 + 1.5 - 0.6)
    # the 20 % to 80 % time of the ramp is the slew
    (t0, _), (t1, _) = found["D"][1:3]
    assert (t1 - t0) * 0.6 == pytest.approx(50e-12)


# Setup push-out, both sides of the limit

@pytest.mark.parametrize("far", [20e-12, -7e-12, 0.5e-12])
def test_setup_push_out_limit(far):
    limit = setup_hold.pushed_out(far)
    assert limit - far == pytest.approx(max(0.1 * abs(far), 2e-12))
    assert limit > far


# Setup and hold search, with the verdict at each gap chosen by the test

class VerdictPool:
    """Stands in for runner.Pool: each run writes a wrdata file of time alone, and no deck is made."""

    def __init__(self, folder):
        self.folder, self.names = folder, []

    def run(self, name, deck_text, count_as):
        self.names.append(name)
        path = self.folder / f"{name}.txt"
        path.write_text("time\n0\n1e-6\n")
        return path, ""


def gap_of(inst, kind):
    data, clock = (event.at_s for event in inst.events)
    return clock - data if kind == "setup" else data - clock


def search(works, monkeypatch, tmp_path):
    def judge(waves, inst, kind, rises, mid, swing, far_delay=None, shares=None):
        if far_delay is None:
            return True, 10e-12
        return works(gap_of(inst, kind)), 0.0

    monkeypatch.setattr(setup_hold, "judge", judge)
    pool = VerdictPool(tmp_path)
    result = setup_hold.run(pool, "stv_latch", corners.get("tt"), {}, spec.load(), plan.LOADS_F[0], "sh", PORT)
    return result, pool


def test_setup_hold_search_converges_on_the_chosen_gap(monkeypatch, tmp_path):
    result, pool = search(lambda gap: gap >= 30e-12, monkeypatch, tmp_path)
    resolution = (setup_hold.HIGH_S - setup_hold.LOW_S) / 2 ** setup_hold.STEPS
    for key in ("setup_rise_s", "setup_fall_s", "hold_rise_s", "hold_fall_s"):
        assert 30e-12 <= result[key] < 30e-12 + resolution, key
    assert len(pool.names) == result["runs"] == 1 + setup_hold.STEPS


@pytest.mark.parametrize("works, message", [(lambda gap: True, "passes at LOW_S"), (lambda gap: False, "fails at HIGH_S")],
                         ids=["passes everywhere", "fails everywhere"])
def test_setup_hold_search_needs_a_failing_and_a_passing_end(works, message, monkeypatch, tmp_path):
    with pytest.raises(CharError, match=message):
        search(works, monkeypatch, tmp_path)


# Hold glitch, the larger move of Q and Q_N

def held_waves(inst, old, q_share, q_n_share, low=1.1, high=1.5):
    """Q held at the old level and Q_N at the other; each moves its share of the swing towards the other level
    and back, 100 ps after D moves."""
    time = np.arange(0, 5e-9, 1e-12)
    centre = inst.events[0].at_s + 100e-12
    bump = np.interp(time, [centre - 20e-12, centre - 5e-12, centre + 5e-12, centre + 20e-12], [0, 1, 1, 0])
    towards = 1 if old == 0 else -1
    q_level, q_n_level = (low, high) if old == 0 else (high, low)
    return wv.Waves(time, {f"v(q_{inst.name})": q_level + towards * q_share * (high - low) * bump,
                           f"v(q_n_{inst.name})": q_n_level - towards * q_n_share * (high - low) * bump})


@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("larger_on_q", [True, False])
def test_hold_glitch_is_the_larger_move_of_q_and_q_n(rises, larger_on_q):
    inst = setup_hold.instance("hold", rises, 50e-12, "g")
    old = 0 if rises else 1
    for share, works in ((setup_hold.GLITCH + 0.002, False), (setup_hold.GLITCH - 0.002, True)):
        shares = (share, 0.1) if larger_on_q else (0.1, share)
        ok, figure = setup_hold.judge(held_waves(inst, old, *shares), inst, "hold", rises, 1.3, 0.4)
        assert ok == works and figure == pytest.approx(share, rel=1e-6)


# Least swing of a grid point

def point_waves(inst, moved):
    """Y rises by moved volts 50 ps after A; both VCC sources deliver a steady 1 mA."""
    time = np.arange(0, 3.1e-9, 1e-12)
    start = plan.event_at(inst, 0) + 50e-12
    steady = np.full(time.size, -1e-3)
    return wv.Waves(time, {"v(y_x)": 1.1 + moved * np.clip((time - start) / 50e-12, 0, 1),
                           "i(vcc_x)": steady, "i(vccb_x)": steady,
                           "i(va_x)": np.zeros(time.size), "i(va_n_x)": np.zeros(time.size)})


@pytest.mark.parametrize("order", [("A", "A_N"), ("A_N", "A")])
def test_point_takes_the_least_swing_of_the_pins(order):
    # A swings 200 mV and A_N 600 mV, so an output edge must move at least 100 mV.
    swings = {"A": (1.3, 1.5), "A_N": (0.9, 1.5)}
    levels = {pin: swings[pin] for pin in order}
    inst = plan.Instance("x", {"A": 0}, (plan.Event("A", 1, True),), (plan.Measure(0, "A", (("Y", True),)),))
    found = measure.point(point_waves(inst, 0.15), [inst], {}, levels, 1.5, 50e-12, 2e-15)
    (name, delay, _), = found["arcs"][("Y", "A", True)]
    assert name == "x" and delay == pytest.approx(75e-12, abs=0.1e-12)
    with pytest.raises(CharError, match="at least 100 mV"):
        measure.point(point_waves(inst, 0.09), [inst], {}, levels, 1.5, 50e-12, 2e-15)


# The delay measure against 0.69 RC, in ngspice

def test_rc_delay_against_hand_value(tmp_path):
    pool = runner.Pool(tmp_path, workers=1)
    deck = (CASES / "rc_step.sp").read_text()
    path, _ = pool.run("rc_step", lambda wrdata: deck.replace("{wrdata}", wrdata), "rc")
    waves = wv.read(path, wanted=["v(in)", "v(out)"], until=1.2e-9)
    crossing, _ = wv.edge(waves, "v(out)", 90e-12, 1.2e-9, True, 0.9)
    hand = np.log(2) * 1e3 * 100e-15
    assert crossing - 100e-12 == pytest.approx(hand, rel=0.02)
    assert pool.counts["rc"] == 1


# The plans: arcs, unateness and side states

def measured_edges(cell):
    """{(pin, related, output rises): [(instance, related rises)]} over the cell's plan."""
    found = {}
    for inst in plan.cell_plan(cell)["instances"]:
        for entry in inst.measures:
            event = inst.events[entry.event]
            assert event.pin == entry.related and event.measured, (cell, inst.name, entry)
            for pin, rises in entry.outputs:
                found.setdefault((pin, entry.related, rises), []).append((inst.name, event.level == 1))
    return found


@pytest.mark.parametrize("cell", sorted(plan.CELLS))
def test_every_arc_is_measured_on_both_edges_in_the_sense_of_its_unateness(cell):
    arcs = plan.cell_plan(cell)["arcs"]
    found = measured_edges(cell)
    assert {(pin, related) for pin, related, _ in found} == {(arc.pin, arc.related) for arc in arcs}
    for arc in arcs:
        for rises in (True, False):
            states = [(name, related_rises) for name, related_rises in found.get((arc.pin, arc.related, rises), [])
                      if not arc.states or name in arc.states]
            assert states, (arc, rises)
            if arc.timing_sense == "non_unate":
                continue
            wanted = rises if arc.timing_sense == "positive_unate" else not rises
            assert all(related_rises == wanted for _, related_rises in states), (arc, rises, states)


def test_the_select_arcs_split_by_the_data_pins():
    arcs = [arc for arc in plan.cell_plan("stv_mux2")["arcs"] if arc.related == "S"]
    assert sorted((arc.pin, arc.timing_sense, arc.when, arc.states) for arc in arcs) == [
        ("Y", "negative_unate", "A & !B", ("s_a1b0",)), ("Y", "positive_unate", "!A & B", ("s_a0b1",)),
        ("Y_N", "negative_unate", "!A & B", ("s_a0b1",)), ("Y_N", "positive_unate", "A & !B", ("s_a1b0",))]
    starts = {inst.name: inst.start for inst in plan.cell_plan("stv_mux2")["instances"]}
    assert starts["s_a0b1"]["A"] == 0 and starts["s_a0b1"]["B"] == 1
    assert starts["s_a1b0"]["A"] == 1 and starts["s_a1b0"]["B"] == 0


def test_buffer_plan_has_its_two_arcs_from_one_side_state():
    buffer = plan.cell_plan("stv_buf_t1")
    assert buffer["arcs"] == (plan.Arc("Y", "A", "combinational", "positive_unate"),
                              plan.Arc("Y_N", "A", "combinational", "negative_unate"))
    found = measured_edges("stv_buf_t1")
    assert sorted(found) == sorted((pin, "A", rises) for pin in ("Y", "Y_N") for rises in (True, False))
    # one input pair, so there is no side state to choose from
    assert all(len(states) == 1 for states in found.values())
    inst, = buffer["instances"]
    assert inst.start == {"A": 0}
    assert [(event.pin, event.level, event.measured) for event in inst.events] == [("A", 1, True), ("A", 0, True)]


def test_buffer_drives_a_n_as_the_complement_that_its_legal_expression_wants():
    data = spec.load()
    assert signoff_keys.legal(data, "stv_buf_t1") == "(A ^ A_N)"
    levels = plan.pin_levels(data, "stv_buf_t1", 1.5)
    inst, = plan.cell_plan("stv_buf_t1")["instances"]
    found = plan.sources(inst, levels, 20e-12)
    assert set(found) == {"A", "A_N"}
    low, high = levels["A"]
    for (t, v), (t_n, v_n) in zip(found["A"], found["A_N"]):
        assert t == t_n and v + v_n == pytest.approx(low + high)
    assert [v for _, v in found["A"]] == pytest.approx([low, low, high, high, low])


def test_buffer_pins_take_the_levels_of_their_types():
    data = spec.load()
    levels = plan.pin_levels(data, "stv_buf_t1", 1.5)
    type1, type2 = data["levels"]["type1"], data["levels"]["type2"]
    for pin in ("A", "A_N"):
        assert levels[pin] == pytest.approx((1.5 - type2["low_below_vcc_v"], 1.5 - type2["high_below_vcc_v"]))
    for pin in ("Y", "Y_N"):
        assert levels[pin] == pytest.approx((1.5 - type1["low_below_vcc_v"], 1.5 - type1["high_below_vcc_v"]))


def test_buffer_tables_hold_both_arcs_and_the_energy_of_y(monkeypatch):
    monkeypatch.setattr(plan, "SLEWS_S", (50e-12,))
    monkeypatch.setattr(plan, "LOADS_F", (2e-15,))
    arcs = {(pin, "A", rises): [("a", 6e-12 if rises else 9e-12, 3e-11)] for pin in ("Y", "Y_N") for rises in (True, False)}
    energy = {("Y", "A", rises): [-2e-14] for rises in (True, False)}
    figures = figures_with(arcs) | {"energy": energy, "capacitance": {"A": [6e-15], "A_N": [6e-15]}, "leakage_w": [6e-4]}
    table, power, capacitance, leakage = cli.tables("stv_buf_t1", {(0, 0): figures})
    assert [(entry["pin"], entry["timing_sense"]) for entry in table] == [("Y", "positive_unate"), ("Y_N", "negative_unate")]
    assert all(entry["cell_rise_s"] == [[6e-12]] and entry["cell_fall_s"] == [[9e-12]] for entry in table)
    assert [(entry["pin"], entry["related"]) for entry in power] == [("Y", "A")]
    assert capacitance == {"A": 6e-15, "A_N": 6e-15} and leakage["mean_w"] == 6e-4


# A type I output is timed at 50 % of its own swing

def output_waves(inst, pin, before, after, vdd=1.5):
    """The pin moves from before to after in a straight 40 ps ramp that starts 10 ps after the input's 50 %;
    both VCC sources deliver a steady 1 mA."""
    time = np.arange(0, plan.stop_time([inst]) + 1e-12, 0.5e-12)
    start = plan.event_at(inst, 0) + 10e-12
    steady = np.full(time.size, -1e-3)
    return wv.Waves(time, {f"v({pin.lower()}_x)": before + (after - before) * np.clip((time - start) / 40e-12, 0, 1),
                           "i(vcc_x)": steady, "i(vccb_x)": steady,
                           "i(va_x)": np.zeros(time.size), "i(va_n_x)": np.zeros(time.size)})


@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("cell, before, after", [("stv_buf_t1", 1.1, 1.5), ("stv_buf_t1", 1.1, 1.47),
                                                 ("stv_mux2", 0.9, 1.3)],
                         ids=["type I", "type I, high below VCC", "type II"])
def test_output_is_timed_at_the_middle_of_its_own_swing(rises, cell, before, after):
    """A type I high sits at VCC, less what its load draws: the thresholds follow the settled levels, not the
    spec's."""
    data = spec.load()
    levels = plan.pin_levels(data, cell, 1.5)
    assert levels["Y"] == pytest.approx((1.1, 1.5) if cell == "stv_buf_t1" else (0.9, 1.3))
    if not rises:
        before, after = after, before
    inst = plan.Instance("x", {"A": 0}, (plan.Event("A", 1, True),), (plan.Measure(0, "A", (("Y", rises),)),))
    found = measure.point(output_waves(inst, "Y", before, after), [inst], {}, levels, 1.5, 50e-12, 2e-15)
    (_, delay, slew), = found["arcs"][("Y", "A", rises)]
    assert delay == pytest.approx(30e-12, abs=0.1e-12)
    assert slew == pytest.approx(24e-12, abs=0.1e-12)


# Keys for signoff

def test_signoff_keys_are_those_of_the_cells_file():
    data = spec.load()
    configured = {cell["name"]: cell for cell in
                  tomllib.loads((ROOT / "signoff" / "stelvo.cells.toml").read_text())["cell"] if "legal" in cell}
    assert sorted(configured) == sorted(signoff_keys.LOGIC_CELLS) == sorted(cli.DEFAULT_CELLS)
    assert sorted(cli.DEFAULT_CELLS) == sorted(liberty.DEFAULT_CELLS) == sorted(verilog.DEFAULT_CELLS)
    for name in signoff_keys.LOGIC_CELLS:
        assert signoff_keys.legal(data, name) == configured[name]["legal"], name
        assert signoff_keys.levels(data, name) == configured[name]["levels"], name
    assert signoff_keys.levels(data, "stv_buf_t1")["Y"] == ["vdd - 0.3", "vdd - 0.1"]


# The latch's constraints: the characteriser's, raised to what the latch needs when Stelvo cells drive it

@pytest.mark.parametrize("fixture, needed, stated", [(32e-12, 34e-12, 34e-12), (34e-12, 32e-12, 34e-12)])
def test_a_constraint_takes_the_larger_of_fixture_and_use(fixture, needed, stated):
    found = cli.with_needs({"setup_rise_s": fixture, "hold_rise_s": 29e-12, "runs": 11},
                           {"setup_rise": needed, "hold_rise": -12e-12})
    assert found["setup_rise_s"] == stated and found["hold_rise_s"] == 29e-12
    assert found["fixture_s"] == {"setup_rise": fixture, "hold_rise": 29e-12}
    assert found["in_use_s"] == {"setup_rise": needed, "hold_rise": -12e-12}
    assert found["runs"] == 11


@pytest.mark.parametrize("needs", [{"setup_fall": 40e-12}, {}], ids=["a kind the characteriser lacks", "no search"])
def test_needs_without_their_constraint_fail(needs):
    with pytest.raises(CharError, match="no constraint to raise"):
        cli.with_needs({"setup_rise_s": 32e-12}, needs)
