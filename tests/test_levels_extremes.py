"""stelvo/levels_extremes.py, the post of the levels benches: the least and greatest swing_mv and current_ua over
a run's states, the logs that must fail, and the real latch_levels bench on the schematic netlists."""
import os
import pathlib
import re
import subprocess
import tomllib

import pytest

from stelvo import benchrun, levels_extremes, spec

ROOT = spec.ROOT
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

def bench_post(bench):
    """The post command of a bench in signoff/stelvo.cells.toml."""
    cells = tomllib.loads((ROOT / "signoff" / "stelvo.cells.toml").read_text())
    return next(entry["post"] for entry in cells["bench"] if entry["name"] == bench)


@pytest.mark.parametrize("cell, bench, states", [("stv_latch", "latch_levels", 4), ("stv_mux2", "mux2_levels", 2)])
def test_bench_and_post_agree(netlist_dir, tmp_path, cell, bench, states):
    """The bench at tt and 1.50 V on the schematic netlists, then its post as signoff runs it (the command of
    signoff/stelvo.cells.toml from the project's root, SIGNOFF_DIR set to the run folder): the four figures are
    the least and greatest per-state figures, and every figure has settled to within 0.05 mV or 0.05 uA over the
    last 30 ns."""
    figures = benchrun.run(ROOT / "benches" / f"{bench}.sp",
                           [netlist_dir / "stv_bias.spice", netlist_dir / f"{cell}.spice"], "tt", VDD, tmp_path,
                           wanted=("swing_mv", "current_ua", "tail_node_mv", "swing_drift_mv", "current_drift_ua"))
    assert len(figures["swing_mv"]) == len(figures["current_ua"]) == len(figures["tail_node_mv"]) == states
    assert figures["swing_drift_mv"][0] < 0.05 and figures["current_drift_ua"][0] < 0.05, figures
    folder, = tmp_path.glob(f"{bench}-tt-*")
    done = subprocess.run(bench_post(bench), shell=True, cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    assert done.returncode == 0, done.stderr
    post = printed(done.stdout)
    assert post == {"swing_least_mv": pytest.approx(min(figures["swing_mv"]), rel=1e-9),
                    "swing_greatest_mv": pytest.approx(max(figures["swing_mv"]), rel=1e-9),
                    "current_least_ua": pytest.approx(min(figures["current_ua"]), rel=1e-9),
                    "current_greatest_ua": pytest.approx(max(figures["current_ua"]), rel=1e-9)}
    assert all(value > 0 for value in figures["swing_mv"]), f"a state was lost: {figures}"
