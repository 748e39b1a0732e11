"""The Liberty's thresholds (stelvo/char/thresholds.py): the table lookup at and between grid points, where a
chain settles, the fit by hand on tables whose delays are known, the input skew against a second simulation, and
files and results that must fail."""
import json

import numpy as np
import pytest

from stelvo import spec
from stelvo.char import CharError, plan, thresholds as th

PS = 1e-12
FF = 1e-15
SLEWS = [5 * PS, 20 * PS, 50 * PS, 150 * PS]
LOADS = [2 * FF, 10 * FF, 30 * FF]


def grid_table(function):
    return [[function(slew, load) for load in LOADS] for slew in SLEWS]


# --- lookup and settling -----------------------------------------------------------------------------------

def test_bilinear_returns_grid_entries_and_averages_between():
    table = grid_table(lambda slew, load: slew / PS + 2 * load / FF)
    assert th.bilinear(SLEWS, LOADS, table, 20 * PS, 10 * FF) == pytest.approx(40)
    assert th.bilinear(SLEWS, LOADS, table, 150 * PS, 30 * FF) == pytest.approx(210)
    assert th.bilinear(SLEWS, LOADS, table, 35 * PS, 20 * FF) == pytest.approx(75)


@pytest.mark.parametrize("slew, load", [(4.9 * PS, 10 * FF), (151 * PS, 10 * FF), (20 * PS, 1.9 * FF),
                                        (20 * PS, 31 * FF)])
def test_bilinear_outside_the_grid_fails(slew, load):
    with pytest.raises(CharError, match="outside the grid"):
        th.bilinear(SLEWS, LOADS, grid_table(lambda s, c: s), slew, load)


def test_a_chain_settles_where_the_table_maps_a_slew_onto_itself():
    settled = th.settled_slews(SLEWS, LOADS, grid_table(lambda slew, load: 12 * PS + 0.5 * slew), 10 * FF)
    assert settled == [pytest.approx(24 * PS, abs=1e-3 * PS)]


def test_a_chain_that_alternates_takes_both_slews():
    # The table swaps 20 and 50 ps (70 ps - s), and the search starts at 50 ps.
    settled = th.settled_slews(SLEWS, LOADS, grid_table(lambda slew, load: 70 * PS - slew), 10 * FF)
    assert sorted(settled) == [pytest.approx(20 * PS, abs=1e-3 * PS), pytest.approx(50 * PS, abs=1e-3 * PS)]


def test_a_chain_that_never_settles_fails():
    # Each swing grows by a fifth until the slew leaves the grid.
    with pytest.raises(CharError, match="does not settle|outside the grid"):
        th.settled_slews(SLEWS, LOADS, grid_table(lambda slew, load: 60 * PS - 1.2 * (slew - 30 * PS)), 10 * FF)


# --- the fit -----------------------------------------------------------------------------------------------

LEVELS = (0.50, 0.55, 0.60, 0.65, 0.70)


def tables(rise_at, fall_at, rise_slew=30 * PS, fall_slew=15 * PS):
    """Tables whose delay at every grid point is rise_at(level) and fall_at(level), with constant transitions
    (so a chain settles at rise_slew and fall_slew)."""
    return {"slews_s": SLEWS, "loads_f": LOADS, "capacitance_f": 9 * FF,
            "rise_transition_s": grid_table(lambda s, c: rise_slew), "fall_transition_s": grid_table(lambda s, c: fall_slew),
            "cell_s": {f"{level:.2f}": {"rise": grid_table(lambda s, c: rise_at(level)),
                                        "fall": grid_table(lambda s, c: fall_at(level))} for level in LEVELS}}


def test_the_fit_by_hand():
    # Rising delay from the crossing 40 ps per unit of level; falling delay 30 ps less per unit. The chain wants
    # 14 ps rising and 12 ps falling. At level L the crossing must follow the event by (14 - 40 (L - 0.5)) ps,
    # which is (14 - 40 (L - 0.5)) / 50 of the rising ramp (30 ps / 0.6) and so (14 - 40 (L - 0.5)) / 2 ps on the
    # falling ramp (25 ps); the falling error (14 - 40 (L - 0.5)) / 2 + 10 - 30 (L - 0.5) - 12 vanishes at
    # L = 0.6.
    found = th.fit({"rise": 14 * PS, "fall": 12 * PS},
                   tables(lambda level: 40 * PS * (level - 0.5), lambda level: 10 * PS - 30 * PS * (level - 0.5)),
                   LEVELS)
    assert found["out_rise"] == found["out_fall"] == pytest.approx(0.6)
    assert found["rise"] == pytest.approx(0.5 - 0.2, abs=0.001) and found["fall"] == pytest.approx(0.7, abs=0.001)
    assert abs(found["falling_error_s"]) < 0.01 * PS


def test_a_falling_edge_slow_at_every_level_takes_the_least_error():
    found = th.fit({"rise": 14 * PS, "fall": 4 * PS},
                   tables(lambda level: 40 * PS * (level - 0.5), lambda level: 10 * PS - 30 * PS * (level - 0.5)),
                   LEVELS)
    assert found["out_rise"] == pytest.approx(0.70)
    assert found["falling_error_s"] > 0


def test_a_falling_edge_fast_at_every_level_fails():
    with pytest.raises(CharError, match="faster than the chain's"):
        th.fit({"rise": 14 * PS, "fall": 40 * PS},
               tables(lambda level: 40 * PS * (level - 0.5), lambda level: 10 * PS - 30 * PS * (level - 0.5)), LEVELS)


def test_a_threshold_past_its_bound_fails():
    with pytest.raises(CharError, match="rising input threshold comes to"):
        th.fit({"rise": 60 * PS, "fall": 12 * PS},
               tables(lambda level: 40 * PS * (level - 0.5), lambda level: 10 * PS - 30 * PS * (level - 0.5)), LEVELS)


@pytest.mark.parametrize("share, expected", [(0.31249, 0.312), (0.31251, 0.313)])
def test_thresholds_round_to_a_tenth_of_a_percent(share, expected):
    assert th.rounded(share, "test") == pytest.approx(expected)


# --- the skew ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("rises", [True, False])
def test_skewed_inputs_cross_in_the_middle_k_ramps_after_the_event(rises):
    shares = dict(plan.MIDDLE, rise=0.4, fall=0.6)
    levels = (0.9, 1.3)
    event, slew = 1e-9, 30 * PS
    true = plan.pwl(0 if rises else 1, [(event, 1 if rises else 0, slew)], levels, shares)
    complement = plan.pwl(1 if rises else 0, [(event, 0 if rises else 1, slew)], levels, shares)
    times = np.linspace(0.8e-9, 1.2e-9, 40001)
    difference = np.interp(times, *zip(*true)) - np.interp(times, *zip(*complement))
    crossing = times[np.argmin(np.abs(difference))]
    assert crossing - event == pytest.approx(0.1 * plan.ramp_s(slew), abs=0.02 * PS)
    assert np.interp(crossing, *zip(*true)) == pytest.approx(1.1, abs=1e-4)
    assert np.interp(event, *zip(*true)) == pytest.approx(0.9 + 0.4 * (0.4 if rises else 0.6), abs=1e-6)


# --- the file ----------------------------------------------------------------------------------------------

GOOD = {"rise": 0.396, "fall": 0.604, "out_rise": 0.61, "out_fall": 0.61}


def test_a_good_file_loads(tmp_path):
    (tmp_path / "tt.json").write_text(json.dumps(GOOD))
    assert th.load("tt", tmp_path) == GOOD


@pytest.mark.parametrize("text, message", [
    (None, "no thresholds"),
    ("{\"rise\": 0.3, ", "Expecting"),
    (json.dumps(dict(GOOD, out_fall=None)), "out_fall threshold is None"),
    (json.dumps(dict(GOOD, rise="0.396")), "rise threshold is '0.396'"),
    (json.dumps(dict(GOOD, out_rise=0.96)), "out_rise threshold is 0.96"),
    (json.dumps(dict(GOOD, rise=True)), "rise threshold is True"),
    (json.dumps(dict(GOOD, fall=0.61)), "add up to 100.6 %"),
], ids=["missing", "garbled", "no output fall", "a string", "past its bound", "a bool", "not symmetric"])
def test_a_bad_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "tt.json").write_text(text)
    with pytest.raises(CharError, match=message):
        th.load("tt", tmp_path)


def test_the_chain_measures_its_steady_stages():
    circuit = th.chain_circuit(spec.load())
    assert [path.name for path in circuit.paths] == [f"stage{k}" for k in th.MEASURED_STAGES]
    assert [inst.name for inst in circuit.instances][0] == "cal_driver"
    assert len(circuit.instances) == th.CHAIN_LENGTH + 2
    assert [inst.name for inst in th.a_instances()] == ["a_b0", "a_b1"]
