"""Liberty tables read at one slew and load for the datasheets (stelvo/libtiming.py), on a small Liberty whose
values give hand results."""
import pathlib

import pytest

from stelvo import libtiming

LIB = pathlib.Path(__file__).resolve().parent / "cases" / "timing_small.lib"


def test_grid_point_and_midpoint_by_hand():
    # cell_rise of the first arc: 10, 30 / 50, 70 ps over slew (0.02, 0.10) x load (0.001, 0.011).
    rise, _fall = libtiming.arc_delays(LIB, "two_arcs", "Y", "A", 0.02, 0.001)
    assert rise == pytest.approx(0.020)            # the second arc's 20 ps is the larger here
    rise, _fall = libtiming.arc_delays(LIB, "two_arcs", "Y", "A", 0.06, 0.006)
    assert rise == pytest.approx(0.040)            # bilinear centre: (10 + 30 + 50 + 70) / 4
    rise, _fall = libtiming.arc_delays(LIB, "two_arcs", "Y", "A", 0.10, 0.001)
    assert rise == pytest.approx(0.050)            # slew is index_1, not load: 50, not 30


def test_the_larger_of_two_side_arcs_in_either_order():
    # Arc 1 fall 100 ps, arc 2 fall 200 ps; rise at (0.10, 0.011): arc 1 70 ps, arc 2 20 ps.
    rise, fall = libtiming.arc_delays(LIB, "two_arcs", "Y", "A", 0.10, 0.011)
    assert (rise, fall) == pytest.approx((0.070, 0.200))


def test_outside_the_grid_fails():
    with pytest.raises(libtiming.TimingError, match="outside the table"):
        libtiming.arc_delays(LIB, "two_arcs", "Y", "A", 0.101, 0.001)
    with pytest.raises(libtiming.TimingError, match="outside the table"):
        libtiming.arc_delays(LIB, "two_arcs", "Y", "A", 0.05, 0.0009)


def test_a_template_with_swapped_variables_fails():
    with pytest.raises(libtiming.TimingError, match="has variables"):
        libtiming.arc_delays(LIB, "two_arcs", "Y", "B", 0.05, 0.005)


def test_constraints_table_and_scalar():
    rise, fall = libtiming.constraint(LIB, "two_arcs", "A", "C", "setup_rising", 0.06)
    assert rise == pytest.approx(0.025)
    assert fall == pytest.approx(0.005)


def test_missing_cell_arc_and_garbled_file_fail(tmp_path):
    with pytest.raises(libtiming.TimingError, match="no cell nokit_cell"):
        libtiming.arc_delays(LIB, "nokit_cell", "Y", "A", 0.05, 0.005)
    with pytest.raises(libtiming.TimingError, match="no delay arc C -> Y"):
        libtiming.arc_delays(LIB, "two_arcs", "Y", "C", 0.05, 0.005)
    cut = tmp_path / "cut.lib"
    cut.write_text(LIB.read_text()[:900])
    with pytest.raises(libtiming.TimingError, match="does not close"):
        libtiming.arc_delays(cut, "two_arcs", "Y", "A", 0.05, 0.005)


def test_thresholds_as_shares():
    found = libtiming.thresholds(LIB)
    assert found["input_rise"] == pytest.approx(0.307) and found["input_fall"] == pytest.approx(0.519)
    assert found["output_fall"] == pytest.approx(0.45)
    assert (found["slew_lower_fall"], found["slew_upper_fall"]) == (pytest.approx(0.1), pytest.approx(0.9))


@pytest.mark.parametrize("old, new, message", [
    ("  output_threshold_pct_fall : 45;\n", "", "0 output_threshold_pct_fall"),
    ("output_threshold_pct_fall : 45;", "output_threshold_pct_fall : 4x5;", "is '4x5'"),
    ("input_threshold_pct_rise : 30.7;", "input_threshold_pct_rise : 100;", "is 100.0"),
    ("input_threshold_pct_rise : 30.7;", "input_threshold_pct_rise : 30.7;\n  input_threshold_pct_rise : 31;",
     "2 input_threshold_pct_rise"),
], ids=["missing", "garbled", "out of range", "twice"])
def test_a_bad_threshold_fails(tmp_path, old, new, message):
    text = LIB.read_text()
    assert old in text
    (tmp_path / "bad.lib").write_text(text.replace(old, new))
    with pytest.raises(libtiming.TimingError, match=message):
        libtiming.thresholds(tmp_path / "bad.lib")
