"""The function tables of stv_latch and stv_mux2 on their exported simulation netlists (stelvo/function_check.py).

tt, 27 C, VCC nominal, ideal VBIAS. One ngspice run a netlist, one thread a run, run folders under tmp. A run
whose ngspice writes no log fails (a fake ngspice on a tmp PATH).
"""
import pytest

from stelvo import function_check, spec
from tests.test_ngspice import fake_ngspice

DATA = spec.load()
CELLS = sorted(function_check.TABLES)


@pytest.fixture
def workdir(tmp_path):
    return tmp_path


@pytest.mark.parametrize("cell", CELLS)
def test_function_table_holds_and_its_swap_fails_every_row(netlist_dir, workdir, cell):
    """The swapped table drives the same inputs, so it is judged on the levels of the same run."""
    failures, levels = function_check.check(cell, netlist_dir / f"{cell}.spice", workdir, data=DATA)
    for row, got in zip(function_check.TABLES[cell], levels):
        print(cell, row.what, {p: round(v, 3) for p, v in got.items()})
    assert failures == [], "\n".join(f"row {f.index} ({f.row.what}): {f.reason}" for f in failures)
    assert len(levels) == len(function_check.TABLES[cell])

    table = function_check.swapped(function_check.TABLES[cell])
    failures = function_check.judge(cell, table, levels, DATA)
    assert [f.index for f in failures] == list(range(len(table)))


def test_latch_without_cross_coupling_fails_hold_rows(netlist_dir, workdir):
    """A planted fault: the latch pair's bases exchanged (negative feedback) loses the stored state."""
    text = (netlist_dir / "stv_latch.spice").read_text()
    broken = text.replace("XQ3 Q_N Q tail_h", "XQ3 Q_N Q_N tail_h").replace("XQ4 Q Q_N tail_h", "XQ4 Q Q tail_h")
    assert broken != text
    path = workdir / "stv_latch.spice"
    path.write_text(broken)
    failures, _ = function_check.check("stv_latch", path, workdir, data=DATA)
    table = function_check.TABLES["stv_latch"]
    failed = {f.index for f in failures}
    holds = {i for i, row in enumerate(table) if row.inputs["CK"] == 1}
    assert failed and failed <= holds, [(f.index, f.reason) for f in failures]


def test_missing_netlist_raises(workdir):
    with pytest.raises(function_check.FunctionCheckError, match="no netlist .*no_such.spice"):
        function_check.check("stv_mux2", workdir / "no_such.spice", workdir, data=DATA)


@pytest.mark.parametrize("exit_code", [0, 1])
def test_run_without_ngspice_log_raises(tmp_path, monkeypatch, exit_code):
    fake_ngspice(monkeypatch, tmp_path, "Note: No compatibility mode selected!\n", exit_code)
    netlist = tmp_path / "stv_mux2.spice"
    netlist.write_text("* stand-in: the fake ngspice reads no deck\n")
    with pytest.raises(function_check.FunctionCheckError, match=f"^stv_mux2: ngspice wrote no log .*exit {exit_code}"):
        function_check.check("stv_mux2", netlist, tmp_path, data=DATA)


def test_failed_or_missing_measure_raises():
    log = "r0_y                =  1.304648e+00\nError: measure  r0_y_n  find(AT) : out of interval\n" \
          " .meas tran r0_y_n find v(y_n) at=5n failed!\n"
    with pytest.raises(function_check.FunctionCheckError, match="r0_y_n"):
        function_check.parse_measures(log, {"r0_y", "r0_y_n"})
    with pytest.raises(function_check.FunctionCheckError, match="r1_y"):
        function_check.parse_measures("r0_y = 1.3\n", {"r0_y", "r1_y"})
    assert function_check.parse_measures("r0_y = 1.3\n", {"r0_y"}) == {"r0_y": 1.3}


@pytest.mark.parametrize("want", [1, 0])
@pytest.mark.parametrize("limit", ["high", "low"])
@pytest.mark.parametrize("past", [False, True])
def test_judge_at_each_limit(want, limit, past):
    """A level 1 mV inside each limit passes; 1 mV past it fails. 'high' is the output that should be high."""
    table = [function_check.Row("one", {"S": 0, "A": want, "B": 1 - want}, {"Y": want})]
    high = spec.level(DATA, "type2", "high") - function_check.TOLERANCE_V
    low = spec.level(DATA, "type2", "low") + function_check.TOLERANCE_V
    high_pin, low_pin = ("Y", "Y_N") if want else ("Y_N", "Y")
    got = {high_pin: high + 0.001, low_pin: low - 0.001}
    step = -0.002 if limit == "high" else 0.002
    if past:
        got[high_pin if limit == "high" else low_pin] += step
    failures = function_check.judge("stv_mux2", table, [got], DATA)
    assert len(failures) == (1 if past else 0), failures


def test_judge_fails_a_pair_that_splits_its_tail():
    table = [function_check.Row("one", {"S": 0, "A": 1, "B": 0}, {"Y": 1})]
    vcc = DATA["supply"]["vcc_nom_v"]
    split = {"Y": vcc - 0.40, "Y_N": vcc - 0.40}  # a type II level on S: both pairs share the tail (O2)
    assert len(function_check.judge("stv_mux2", table, [split], DATA)) == 1


def test_table_that_leaves_an_input_undriven_raises(netlist_dir, workdir):
    table = [function_check.Row("no S", {"A": 1, "B": 0}, {"Y": 1})]
    with pytest.raises(function_check.FunctionCheckError, match="drives no S"):
        function_check.check("stv_mux2", netlist_dir / "stv_mux2.spice", workdir, table=table, data=DATA)
