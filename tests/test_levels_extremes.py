"""stelvo/levels_extremes.py, the post of the levels benches: the least and greatest swing_mv and current_ua over
a run's states, and the logs that must fail. Then latch_levels on the schematic netlists: against the same states
settled from power-up, and with a holding copy started in the wrong state, which must fail the swing rows."""
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from stelvo import benchrun, levels_extremes, spec

ROOT = spec.ROOT
CASES = ROOT / "tests" / "cases"
VDD = spec.load()["supply"]["vcc_nom_v"]
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

SWING = [398.5, 412.25, 389.75, 405.0]
CURRENT = [821.5, 790.25, 845.0, 812.75]


def run_log(swings, currents, extra=""):
    """A levels run's log as ngspice prints it: three figures a state, then the drift figures."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "", "No. of Data Rows : 1502"]
    for swing, current in zip(swings, currents):
        lines += [f"swing_mv = {swing:.10e}", f"current_ua = {current:.10e}", "tail_node_mv = 4.6e+02"]
    lines += ["swing_drift_mv = 1.2e-03", "current_drift_ua = 1.5e-03", extra,
              "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def printed(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def run_post(folder, states, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = levels_extremes.main([str(states)])
    out, err = capsys.readouterr()
    return code, out, err


# --- least and greatest ---

@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_least_and_greatest_in_either_order(tmp_path, monkeypatch, capsys, order):
    swings, currents = (SWING, CURRENT) if order == "as listed" else (SWING[::-1], CURRENT[::-1])
    (tmp_path / "run.log").write_text(run_log(swings, currents))
    code, out, err = run_post(tmp_path, 4, monkeypatch, capsys)
    assert code == 0, err
    assert printed(out) == {"swing_least_mv": 389.75, "swing_greatest_mv": 412.25,
                            "current_least_ua": 790.25, "current_greatest_ua": 845.0}


def test_two_states_and_a_log_given_by_hand(tmp_path, capsys):
    log = tmp_path / "elsewhere.log"
    log.write_text(run_log([-402.0, 401.5], [830.0, 829.5]))
    assert levels_extremes.main(["2", "--log", str(log)]) == 0
    assert printed(capsys.readouterr().out) == {"swing_least_mv": -402.0, "swing_greatest_mv": 401.5,
                                                "current_least_ua": 829.5, "current_greatest_ua": 830.0}


# --- logs that fail ---

@pytest.mark.parametrize("states, swings, message", [
    (4, SWING[:3], "3 values of swing_mv for 4 states: a state printed none"),
    (2, SWING, "4 values of swing_mv for 2 states"),
])
def test_a_wrong_count_fails(tmp_path, monkeypatch, capsys, states, swings, message):
    (tmp_path / "run.log").write_text(run_log(swings, CURRENT[:len(swings)]))
    code, out, err = run_post(tmp_path, states, monkeypatch, capsys)
    assert code == 1 and out == ""
    assert message in err


def test_a_state_without_a_current_fails(tmp_path, monkeypatch, capsys):
    text = run_log(SWING, CURRENT).replace(f"current_ua = {CURRENT[2]:.10e}\n", "")
    (tmp_path / "run.log").write_text(text)
    code, out, err = run_post(tmp_path, 4, monkeypatch, capsys)
    assert code == 1 and out == ""
    assert "3 values of current_ua for 4 states: a state printed none" in err


@pytest.mark.parametrize("line, message", [
    ("swing_mv = nan", "swing_mv of state 5 is not a number: 'nan'"),
    ("current_ua = 8.2e+02 uA", "current_ua of state 5 is not a number: '8.2e+02 uA'"),
    ("swing_mv =", "swing_mv of state 5 is not a number: ''"),
    ("current_ua = inf", "not a number: 'inf'"),
])
def test_a_garbled_value_fails(tmp_path, monkeypatch, capsys, line, message):
    (tmp_path / "run.log").write_text(run_log(SWING, CURRENT, extra=line))
    code, out, err = run_post(tmp_path, 4, monkeypatch, capsys)
    assert code == 1 and out == ""
    assert message in err


def test_a_missing_run_log_fails(tmp_path, monkeypatch, capsys):
    code, out, err = run_post(tmp_path, 4, monkeypatch, capsys)
    assert code == 1 and out == ""
    assert f"no run log {tmp_path / 'run.log'}" in err


def test_an_unreadable_run_log_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").mkdir()
    code, out, err = run_post(tmp_path, 4, monkeypatch, capsys)
    assert code == 1 and out == ""
    assert "cannot read the run log" in err


def test_no_signoff_folder_and_no_log_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert levels_extremes.main(["4"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_zero_states_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(run_log(SWING, CURRENT))
    assert levels_extremes.main(["0", "--log", str(tmp_path / "run.log")]) == 1
    assert "at least one state" in capsys.readouterr().err


# --- the real bench ---

FIGURES = ("swing_mv", "current_ua", "tail_node_mv")

# The .ic line of ho1 in benches/latch_levels.sp, and the one that tests/cases/latch_levels_stored_wrong.sp has in
# its place.
HO1_STORED_1 = ".ic v(q_ho1)={vdd - type2_high_below} v(qn_ho1)={vdd - type2_low_below}\n"
HO1_STORED_0 = ".ic v(q_ho1)={vdd - type2_low_below} v(qn_ho1)={vdd - type2_high_below}\n"


def bench_post(bench):
    """The post command of a bench in signoff/stelvo.cells.toml."""
    cells = tomllib.loads((ROOT / "signoff" / "stelvo.cells.toml").read_text())
    return next(entry["post"] for entry in cells["bench"] if entry["name"] == bench)


def run_bench_post(bench, folder):
    """The post as signoff runs it: its command from the project's root, SIGNOFF_DIR set to the run folder."""
    done = subprocess.run(bench_post(bench), shell=True, cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert done.returncode == 0, done.stderr
    return printed(done.stdout)


def locked_min(row):
    """The min of a row of the locked specification."""
    rows = tomllib.loads((ROOT / "signoff" / "stelvo.spec.toml").read_text())["spec"]
    return next(entry["min"] for entry in rows if entry["name"] == row)


def latch_run(deck, netlist_dir, tmp_path, corner="tt", vdd=VDD):
    """One run of a latch_levels deck on the schematic netlists, and its run folder."""
    workdir = tmp_path / deck.stem
    workdir.mkdir()
    figures = benchrun.run(deck, [netlist_dir / "stv_bias.spice", netlist_dir / "stv_latch.spice"], corner, vdd,
                           workdir, wanted=FIGURES)
    folder, = workdir.iterdir()
    return figures, folder


def test_latch_bench_agrees_with_power_up(netlist_dir, tmp_path):
    """latch_levels starts from an operating point with its holding copies held and reads the figures at the end of
    a short transient. The second simulation is tests/cases/latch_levels_power_up.sp, the same four states settled
    from power-up over 400 ns: every per-state figure agrees within 0.1 mV or 0.1 uA. The point is ss, 125 C,
    1.35 V, where the operating point goes by gmin stepping and nodesets alone leave the holding copies balanced.
    The post, as signoff runs it, then prints the least and greatest per-state figures of the bench's run."""
    figures, folder = latch_run(ROOT / "benches" / "latch_levels.sp", netlist_dir, tmp_path, "ss", 1.35)
    power_up, _ = latch_run(CASES / "latch_levels_power_up.sp", netlist_dir, tmp_path, "ss", 1.35)
    for name in FIGURES:
        assert len(figures[name]) == len(power_up[name]) == 4, name
        assert figures[name] == pytest.approx(power_up[name], abs=0.1), name
    assert all(value > 0 for value in figures["swing_mv"]), f"a state was lost: {figures}"
    assert run_bench_post("latch_levels", folder) == {
        "swing_least_mv": pytest.approx(min(figures["swing_mv"]), rel=1e-9),
        "swing_greatest_mv": pytest.approx(max(figures["swing_mv"]), rel=1e-9),
        "current_least_ua": pytest.approx(min(figures["current_ua"]), rel=1e-9),
        "current_greatest_ua": pytest.approx(max(figures["current_ua"]), rel=1e-9)}


def test_a_latch_in_the_wrong_state_fails_the_swing_rows(netlist_dir, tmp_path):
    """tests/cases/latch_levels_stored_wrong.sp is the bench with ho1 held at a stored 0 where it is to hold a 1.
    ho1 settles there, so its swing_mv is negative, and the post's swing_least_mv falls below the locked rows
    latch_swing and latch_swing_mismatch_least, while the other three states stay in the band."""
    bench = (ROOT / "benches" / "latch_levels.sp").read_text().splitlines(keepends=True)
    body = "".join(bench[1:])
    assert body.count(HO1_STORED_1) == 1, "the bench's ho1 .ic line has changed; mend the case and this test"
    case = (CASES / "latch_levels_stored_wrong.sp").read_text()
    assert case.splitlines()[0].startswith("latch_levels_stored_wrong: DELIBERATE TEST CASE")
    assert case.endswith(body.replace(HO1_STORED_1, HO1_STORED_0)), "the case differs from the bench elsewhere"

    figures, folder = latch_run(CASES / "latch_levels_stored_wrong.sp", netlist_dir, tmp_path)
    swing_min = locked_min("latch_swing")
    transparent_1, transparent_0, held_1, held_0 = figures["swing_mv"]
    assert held_1 < 0, figures
    assert min(transparent_1, transparent_0, held_0) > swing_min, figures
    post = run_bench_post("latch_levels", folder)
    assert post["swing_least_mv"] == pytest.approx(held_1, rel=1e-9)
    assert post["swing_least_mv"] < locked_min("latch_swing_mismatch_least")
