"""stv_buf_t1 as the clock driver of stv_latch, and one Liberty delay of it against a second simulation."""
import re

import pytest

from stelvo import benchrun, libparse, libtiming, spec, verilog
from tests.test_benches import deck_params, level_params

DATA = spec.load()
ROOT = spec.ROOT
CASES = ROOT / "tests" / "cases"
CLOCK_DECK = CASES / "buf_t1_latch_clock.sp"
DELAY_DECK = CASES / "buf_t1_delay.sp"
COMMITTED_TT = ROOT / "lib" / "stelvo_tt_1p50V_27C.lib"
VDD = DATA["supply"]["vcc_nom_v"]

CHECKS = ("follow_1_mv", "hold_1_mv", "follow_0_mv", "hold_0_mv")


def clock_run(netlist_dir, workdir, buffered):
    netlists = [netlist_dir / f"{cell}.spice" for cell in ("stv_bias", "stv_mux2", "stv_latch", "stv_buf_t1")]
    figures = benchrun.run(CLOCK_DECK, netlists, "tt", VDD, workdir, wanted=CHECKS, params={"buffered": buffered})
    found = {name: figures[name][0] for name in CHECKS}
    print("buffered" if buffered else "direct", {name: round(value, 1) for name, value in found.items()})
    return found


def failed_checks(found):
    """The checks whose Q - Q_N (signed towards the expected state) is under half the nominal swing."""
    least = DATA["levels"]["swing_v"] * 1e3 / 2
    return {name for name, value in found.items() if value < least}


@pytest.mark.parametrize("deck", [CLOCK_DECK, DELAY_DECK], ids=lambda path: path.stem)
def test_case_levels_are_the_spec(deck):
    levels = {name: value for name, value in deck_params(deck).items() if name.endswith("_below")}
    assert levels
    for name, value in levels.items():
        assert value == pytest.approx(level_params()[name]), name


def test_latch_clocked_through_buffer_follows_and_holds(netlist_dir, tmp_path):
    found = clock_run(netlist_dir, tmp_path, buffered=1)
    assert failed_checks(found) == set(), found


def test_latch_clocked_by_type2_signal_loses_hold(netlist_dir, tmp_path):
    """Design review finding O2. With CK/CK_N at type II levels, CK high equals the data high, so Q5 and the
    data transistor split tail_d while the latch should hold: the data pair still steers current into the
    loads, and when D changes during the hold, Q follows it. Following D while CK is low still passes these
    checks (with a wrong swing, near 490 mV at tt), so the hold checks alone fail."""
    found = clock_run(netlist_dir, tmp_path, buffered=0)
    assert failed_checks(found) == {"hold_1_mv", "hold_0_mv"}, found
    assert found["hold_1_mv"] < 0 and found["hold_0_mv"] < 0, found


# Second simulation of a Liberty delay

def committed_cell():
    if not COMMITTED_TT.is_file():
        pytest.fail(f"missing {COMMITTED_TT.relative_to(ROOT)}: run `make char` and `make char-commit`")
    library = libparse.parse(COMMITTED_TT.read_text())
    if "stv_buf_t1" not in [cell.args[0] for cell in library.all("cell")]:
        pytest.fail(f"{COMMITTED_TT.relative_to(ROOT)} has no cell stv_buf_t1: run `make char` and `make char-commit`")
    return library, library.one("cell", "stv_buf_t1")


def characterised_netlists():
    """The netlists of stv_buf_t1 and its stv_bias fixture that the Liberty's header names."""
    header = COMMITTED_TT.read_text().split("library (", 1)[0]
    named = re.search(r"stv_buf_t1: (\S+); its fixture stv_bias: (\S+)", header)
    if not named:
        pytest.fail(f"the header of {COMMITTED_TT.relative_to(ROOT)} names no netlist of stv_buf_t1")
    paths = [ROOT / named[1], ROOT / named[2]]
    for path in paths:
        if not path.is_file():
            pytest.fail(f"missing {path.relative_to(ROOT)}: run `make extract` and `make netlists`")
    return paths


def test_liberty_delay_against_a_second_simulation(tmp_path):
    """Y rise from A at 20 ps and 10 fF: the characteriser's deck (2 ps step, gear) against tests/cases'
    own (0.5 ps step, trapezoidal) on the netlists that the Liberty names. On the schematic netlists the two
    differed by 2 %."""
    library, cell = committed_cell()
    slews, loads = verilog.template_axes(library)
    y = cell.one("pin", "Y")
    timing = next(t for t in y.all("timing") if t.attributes["related_pin"] == "A")
    template = f"stelvo_delay_{len(slews)}x{len(loads)}"
    stated = libparse.values(timing.one("cell_rise", template))[slews.index(0.02)][loads.index(0.01)] * 1e-9
    levels = libtiming.thresholds(COMMITTED_TT)
    skew = (0.5 - levels["input_rise"]) * 20e-12 / 0.6
    figures = benchrun.run(DELAY_DECK, characterised_netlists(), "tt", VDD, tmp_path, wanted=("y_rise_ps",),
                           params={"slew_s": 20e-12, "load_f": 10e-15, "skew_s": skew,
                                   "output_share": levels["output_rise"]})
    second = figures["y_rise_ps"][0] * 1e-12
    print(f"Y rise from A at 20 ps, 10 fF: Liberty {stated * 1e12:.3f} ps, second simulation {second * 1e12:.3f} ps")
    assert second == pytest.approx(stated, rel=0.05)
