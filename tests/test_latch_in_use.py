"""The latch-in-use bench (stelvo/latch_in_use.py)."""

import numpy as np
import pytest

from stelvo import latch_in_use as li, libtiming, spec
from stelvo.char import plan, waves as wv

ROOT = spec.ROOT
CASES = ROOT / "tests" / "cases"
SMALL_LIB = CASES / "latch_in_use.lib"
TT_LIB = ROOT / "lib" / "stelvo_tt_1p50V_27C.lib"
PS = 1e-12


@pytest.fixture(scope="module")
def data():
    return spec.load()


# --- the Liberty -------------------------------------------------------------------------------------------

def test_a_good_liberty_is_read():
    facts = li.read_liberty(SMALL_LIB)
    assert facts.thresholds == li.Thresholds(0.625, 0.35)
    assert facts.constraints == pytest.approx({"setup_rise": 31.5 * PS, "setup_fall": 48.25 * PS,
                                               "hold_rise": 27 * PS, "hold_fall": -3.5 * PS})


def test_the_committed_liberty_agrees_with_the_datasheet_reader():
    facts = li.read_liberty(TT_LIB)
    for kind in ("setup", "hold"):
        rise_ns, fall_ns = libtiming.constraint(TT_LIB, "stv_latch", "D", "CK", f"{kind}_rising", 0.05)
        assert facts.constraints[f"{kind}_rise"] == pytest.approx(rise_ns * 1e-9)
        assert facts.constraints[f"{kind}_fall"] == pytest.approx(fall_ns * 1e-9)


def broken_liberty(tmp_path, old, new):
    text = SMALL_LIB.read_text()
    assert text.count(old) == 1
    path = tmp_path / "broken.lib"
    path.write_text(text.replace(old, new))
    return path


HOLD_FALL = 'fall_constraint (scalar) {\n          values ("-3.5");\n        }\n'


@pytest.mark.parametrize("old, message", [
    ("  output_threshold_pct_rise : 62.5;\n", "0 output_threshold_pct_rise attributes"),
    ("  output_threshold_pct_fall : 35;\n", "0 output_threshold_pct_fall attributes"),
    ('  time_unit : "1ps";\n', "no time_unit"),
    ("timing_type : hold_rising;", "0 hold_rising arcs"),
    (HOLD_FALL, "0 stv_latch D hold_rising fall_constraint tables"),
], ids=["rise threshold", "fall threshold", "time unit", "hold arc", "hold fall table"])
def test_a_missing_attribute_fails(tmp_path, old, message):
    new = "timing_type : hold_falling;" if old.startswith("timing_type") else ""
    with pytest.raises(li.LatchInUseError, match=message):
        li.read_liberty(broken_liberty(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ("output_threshold_pct_rise : 62.5;", "output_threshold_pct_rise : 6x2.5;", "output_threshold_pct_rise is '6x2.5'"),
    ("output_threshold_pct_fall : 35;", "output_threshold_pct_fall : 135;", "output_threshold_pct_fall is 135"),
    ("output_threshold_pct_fall : 35;", "output_threshold_pct_fall : nan;", "output_threshold_pct_fall is nan"),
    ('time_unit : "1ps";', 'time_unit : "1 fortnight";', "time_unit is garbled"),
    ('values ("48.25");', 'values ("48.2.5");', "setup_rising fall_constraint: .*garbled"),
    ('values ("27");', 'values ("27, 29");', "holds 2 values"),
    ("hold_rising;\n        rise_constraint (scalar)", "hold_rising;\n        rise_constraint (hold_2x2)",
     "is a table"),
], ids=["rise threshold", "fall threshold range", "fall threshold nan", "time unit", "setup value", "two values",
        "table"])
def test_a_garbled_value_fails(tmp_path, old, new, message):
    with pytest.raises(li.LatchInUseError, match=message):
        li.read_liberty(broken_liberty(tmp_path, old, new))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(li.LatchInUseError, match="no Liberty"):
        li.read_liberty(tmp_path / "none.lib")


# --- margins -----------------------------------------------------------------------------------------------

def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def report(needed_ps, liberty_ps):
    gaps = {kind: (10 * PS, 11 * PS) for kind in li.KINDS}
    return figures(li.report_lines({kind: value * PS for kind, value in needed_ps.items()},
                                   {kind: value * PS for kind, value in liberty_ps.items()}, gaps))


@pytest.mark.parametrize("past_ps", [0.01, -0.01], ids=["inside", "outside"])
def test_the_margin_changes_sign_where_the_liberty_meets_the_need(past_ps):
    needed = {kind: 30.0 for kind in li.KINDS}
    found = report(needed, {kind: 30.0 + past_ps for kind in li.KINDS})
    for kind in li.KINDS:
        assert found[f"{kind}_margin_ps"] == pytest.approx(past_ps)
    assert found["worst_margin_ps"] == pytest.approx(past_ps)


@pytest.mark.parametrize("order", [li.KINDS, tuple(reversed(li.KINDS))], ids=["forward", "reversed"])
def test_the_worst_margin_is_the_least_in_any_order(order):
    margins_ps = dict(zip(order, (4.0, -1.5, 2.25, 0.5)))
    needed = {kind: 40.0 for kind in li.KINDS}
    found = report(needed, {kind: 40.0 + margins_ps[kind] for kind in li.KINDS})
    assert found["worst_margin_ps"] == pytest.approx(-1.5)
    for kind in li.KINDS:
        assert found[f"{kind}_margin_ps"] == pytest.approx(margins_ps[kind])
        assert found[f"{kind}_needed_ps"] == 40.0
        assert (found[f"{kind}_drivers_fail_ps"], found[f"{kind}_drivers_pass_ps"]) == (10.0, 11.0)


# --- the pin times -----------------------------------------------------------------------------------------

def ramp_waves(start_v, end_v):
    """1.0 V to 1.4 V or back in a straight ramp from 100 ps to 200 ps, sampled every 1 ps."""
    time = np.linspace(0, 400 * PS, 401)
    volts = np.interp(time, [100 * PS, 200 * PS], [start_v, end_v])
    return wv.Waves(time, {"v(pin)": volts})


THRESHOLDS = li.Thresholds(rise=0.625, fall=0.35)


def test_a_rising_pin_is_timed_at_the_rise_threshold():
    # 1.0 V + 62.5 % of 0.4 V = 1.25 V, 62.5 ps into the ramp
    found = li.pin_time(ramp_waves(1.0, 1.4), "v(pin)", 0, 400 * PS, True, THRESHOLDS, 0.18)
    assert found == pytest.approx(162.5 * PS, abs=1e-3 * PS)


def test_a_falling_pin_is_timed_at_the_fall_threshold_above_its_low_level():
    # 1.0 V + 35 % of 0.4 V = 1.14 V, 65 ps into the ramp from 1.4 V
    found = li.pin_time(ramp_waves(1.4, 1.0), "v(pin)", 0, 400 * PS, False, THRESHOLDS, 0.18)
    assert found == pytest.approx(165 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("start_v, end_v, rising, least_v, message", [
    (1.4, 1.0, True, 0.18, "should rise"),
    (1.0, 1.4, False, 0.18, "should fall"),
    (1.0, 1.1, True, 0.18, "at least 180 mV"),
], ids=["rising on a fall", "falling on a rise", "too small"])
def test_a_wrong_edge_fails(start_v, end_v, rising, least_v, message):
    with pytest.raises(li.LatchInUseError, match=message):
        li.pin_time(ramp_waves(start_v, end_v), "v(pin)", 0, 400 * PS, rising, THRESHOLDS, least_v)


# --- the deck ----------------------------------------------------------------------------------------------

BIAS = {"vbias_v": 0.587, "resistance_ohm": 1595.0, "capacitance_f": 1.95e-13}


def test_every_copy_has_its_own_vbias_port_and_the_clock_load_of_the_retimer(data):
    setting = li.hand_setting("tt")
    copies = [li.Search(kind, rises).copy(0, "x") for kind, rises in li.SEARCHES]
    text = li.deck_text(copies, data, setting.header, setting.netlists, setting.vdd, BIAS, "x.txt", "title")
    lines = text.splitlines()
    assert "VBIAS vbias 0 0.587000" in lines
    for copy in copies:
        assert f"RB_{copy.name} vbias {copy.name}_vbias 1595" in lines
        assert f"CB_{copy.name} {copy.name}_vbias vee 1.95e-13" in lines
    assert ("Xhold_r_x_latch_swapped type2_low type2_high hold_r_x_ck_n hold_r_x_ck hold_r_x_swapped_q "
            "hold_r_x_swapped_q_n vcc vee hold_r_x_vbias stv_latch") in lines
    assert ("Xsetup_f_x_latch setup_f_x_d setup_f_x_d_n setup_f_x_ck setup_f_x_ck_n setup_f_x_q setup_f_x_q_n "
            "vcc vee setup_f_x_vbias stv_latch") in lines
    assert any(line.startswith("Xsetup_f_x_select_load ") and " setup_f_x_ck setup_f_x_ck_n " in line
               for line in lines)


@pytest.mark.parametrize("output, message", [
    ("v(vbias) = 5.869855e-01\n", "printed no z_imag, z_real"),
    ("z_real = 1.2e+03\nz_imag = -6.0e+02\n", "printed 0 lines v\\(vbias\\)"),
], ids=["no impedance", "no vbias"])
def test_a_short_bias_run_fails(monkeypatch, tmp_path, output, message):
    monkeypatch.setattr(li.runner, "run_ngspice", lambda folder, deck: output + "points = 1\n")
    setting = li.hand_setting("tt", folder=tmp_path)
    with pytest.raises(li.LatchInUseError, match=message):
        li.bias_point(setting)


# --- inputs that must fail ---------------------------------------------------------------------------------

def test_a_missing_liberty_fails_in_one_line(tmp_path, capsys):
    assert li.main(["--corner", "tt", "--lib", str(tmp_path / "none.lib"), "--folder", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "no Liberty" in err and len(err.strip().splitlines()) == 1


def test_a_missing_netlist_fails_in_one_line(tmp_path, capsys):
    assert li.main(["--corner", "tt", "--extracted", str(tmp_path), "--folder", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "netlist" in err and len(err.strip().splitlines()) == 1


def test_outside_signoff_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert li.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_an_unknown_corner_fails(tmp_path, capsys):
    assert li.main(["--corner", "nokit", "--folder", str(tmp_path)]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


# --- one end of a search on the transistors ----------------------------------------------------------------

def test_the_hold_search_passes_at_its_far_end(data, tmp_path):
    setting = li.hand_setting("tt", lib=TT_LIB, folder=tmp_path)
    li.check_netlists(setting)
    copy = li.Search("hold", True).copy(li.HIGH_S, "high")
    waves = li.simulate([copy], data, setting, li.bias_point(setting), "hold_high",
                        "stv_latch at tt: hold, D rising, far end")
    q_levels = plan.pin_levels(data, "stv_latch", setting.vdd)["Q"]
    outcome = li.judge(waves, copy, li.read_liberty(TT_LIB).thresholds, q_levels, li.least_swing(data))
    assert outcome.passed and outcome.figure < 0.25
    assert outcome.data_s > copy.data_s and outcome.clock_s > copy.clock_s
    # CK's path has the buffer more than D's, so the pins are closer than the drivers
    assert li.HIGH_S - 100 * PS < outcome.needed("hold") < li.HIGH_S
