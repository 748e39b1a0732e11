"""The agreement bench (stelvo/agreement.py): the differential delay against a hand calculation, the pick of
the worst arc, inputs that must fail, the clock buffer's deck and arcs, and the figures against a run with half
the time step."""
import concurrent.futures
import math
import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from stelvo import agreement, ngspice, spec
from stelvo.char import waves as wv

ROOT = spec.ROOT
RAMP_S = 20e-12 / 0.6      # a 20 ps (20 to 80 %) ramp, end to end
TAU_S = 5e-12
CROSS_S = 200e-12


def rc_crossing_delay(ramp, tau):
    """Hand calculation: complementary linear ramps over `ramp` into equal RC of `tau`. The difference of the
    outputs is the difference ramp through one RC, which crosses zero u after the ramp starts, where
    u - tau (1 - exp(-u / tau)) = ramp / 2 (fixed point, converges for u > tau). Returns u - ramp / 2."""
    u = ramp / 2 + tau
    for _ in range(50):
        u = ramp / 2 + tau * (1 - math.exp(-u / tau))
    return u - ramp / 2


RC_DECK = """rc crossing: complementary ramps into two RC
VX x 0 pwl(0 0.9 {start} 0.9 {end} 1.3)
VXN xn 0 pwl(0 1.3 {start} 1.3 {end} 0.9)
RX x y 1k
CY y 0 {cap}
RXN xn yn 1k
CYN yn 0 {cap}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.05p 400p 0 0.05p
wrdata rc.txt v(x) v(xn) v(y) v(yn)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def rc_waves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    deck = RC_DECK.format(start=CROSS_S - RAMP_S / 2, end=CROSS_S + RAMP_S / 2, cap=TAU_S / 1e3)
    (folder / "rc.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=ngspice.environment())
    assert run.returncode == 0, run.stdout + run.stderr
    return wv.read(folder / "rc.txt")


def test_differential_crossing_against_the_hand_calculation(rc_waves):
    time = rc_waves.time
    measured = agreement.output_crossing(time, rc_waves["v(y)"], rc_waves["v(yn)"], 100e-12, 390e-12, True)
    expected = CROSS_S + rc_crossing_delay(RAMP_S, TAU_S)
    assert measured == pytest.approx(expected, abs=0.5e-12)
    # the input pair itself crosses at the middle of its ramps
    inputs = agreement.output_crossing(time, rc_waves["v(x)"], rc_waves["v(xn)"], 100e-12, 390e-12, True)
    assert inputs == pytest.approx(CROSS_S, abs=0.1e-12)


def test_the_swapped_pair_gives_the_opposite_edge(rc_waves):
    time = rc_waves.time
    straight = agreement.output_crossing(time, rc_waves["v(y)"], rc_waves["v(yn)"], 100e-12, 390e-12, True)
    swapped = agreement.output_crossing(time, rc_waves["v(yn)"], rc_waves["v(y)"], 100e-12, 390e-12, False)
    assert swapped == pytest.approx(straight, abs=1e-15)
    with pytest.raises(agreement.AgreementError, match="never cross rising"):
        agreement.output_crossing(time, rc_waves["v(yn)"], rc_waves["v(y)"], 100e-12, 390e-12, True)
    with pytest.raises(agreement.AgreementError, match="never cross falling"):
        agreement.output_crossing(time, rc_waves["v(y)"], rc_waves["v(yn)"], 100e-12, 390e-12, False)


def test_a_window_with_too_few_samples_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(agreement.AgreementError, match="fewer than 3 samples"):
        agreement.output_crossing(time, time, -time, 0.5e-9, 0.55e-9, True)


# --- the worst arc -----------------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_error_pct_is_the_larger_error_in_either_order(order):
    errors = {"a": (11.0e-12, 10.0e-12), "b": (12.5e-12, 10.0e-12)}   # 10 % and 25 %
    extracted = {name: errors[name][0] for name in order}
    schematic = {name: errors[name][1] for name in order}
    delays = agreement.compare(extracted, schematic)
    assert agreement.worst(delays).name == "b"
    assert agreement.report_lines(delays)[-1] == "error_pct = 25.000"


def test_an_extracted_delay_below_the_schematic_counts_as_an_error():
    delays = agreement.compare({"a": 7.0e-12, "b": 10.5e-12}, {"a": 10.0e-12, "b": 10.0e-12})
    assert agreement.worst(delays).name == "a"
    assert agreement.report_lines(delays)[-1] == "error_pct = 30.000"


def test_an_arc_on_one_side_only_fails():
    with pytest.raises(agreement.AgreementError, match="one side only: b"):
        agreement.compare({"a": 1e-12, "b": 1e-12}, {"a": 1e-12})


def test_no_arc_and_a_schematic_delay_that_is_not_positive_fail():
    with pytest.raises(agreement.AgreementError, match="no arc"):
        agreement.compare({}, {})
    with pytest.raises(agreement.AgreementError, match="not positive"):
        agreement.compare({"a": 1e-12}, {"a": -0.5e-12})


# --- inputs that must fail ---------------------------------------------------------------------------------

def test_the_schematic_subcircuit_is_renamed_once():
    text = "** sch\n.subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS\nXQ1 a b c d npn13G2\n.ends\n"
    assert ".subckt stv_latch_schematic D D_N" in agreement.renamed_schematic(text, "stv_latch")
    with pytest.raises(agreement.AgreementError, match="0 '.subckt stv_latch' lines"):
        agreement.renamed_schematic(text.replace("stv_latch", "stv_mux2"), "stv_latch")
    with pytest.raises(agreement.AgreementError, match="2 '.subckt stv_latch' lines"):
        agreement.renamed_schematic(text + text, "stv_latch")


def test_outside_signoff_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main(["stv_latch"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = agreement.main(["stv_latch", "--corner", "tt", "--schematic", str(tmp_path / "none.spice")])
    assert code == 1
    assert "no schematic netlist" in capsys.readouterr().err


def test_a_cell_without_a_plan_fails_with_a_message(tmp_path, capsys, monkeypatch, netlist_dir):
    # We point ROOT at tmp_path because a run by hand writes into build/agreement and reads build/extracted.
    monkeypatch.setattr(agreement, "ROOT", tmp_path)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(netlist_dir / "stv_bias.spice", tmp_path / "build" / "extracted")
    code = agreement.main(["stv_bias", "--corner", "tt", "--schematic", str(netlist_dir / "stv_bias.spice"),
                           "--bias", str(netlist_dir / "stv_bias.spice")])
    assert code == 1
    assert "no characterisation plan for 'stv_bias'" in capsys.readouterr().err


def test_a_garbled_ngspice_output_fails(tmp_path, monkeypatch, netlist_dir):
    """ngspice 'runs' (a stand-in) and leaves a wrdata file that can't be read: the bench fails."""
    def fake_ngspice(folder, deck):
        (pathlib.Path(folder) / "agreement.txt").write_text("time v(q_d_extracted)\n0 0.9\n1e-12 nope\n")
        return "points = 2\n"
    monkeypatch.setattr(agreement.runner, "run_ngspice", fake_ngspice)
    setting = agreement.hand_setting("stv_latch", "tt", folder=tmp_path / "run")
    setting.extracted = netlist_dir / "stv_latch.spice"
    with pytest.raises(agreement.AgreementError, match="garbled ngspice output"):
        agreement.run("stv_latch", setting, netlist_dir / "stv_latch.spice", netlist_dir / "stv_bias.spice")


def test_an_ngspice_error_line_fails(tmp_path, monkeypatch, netlist_dir):
    monkeypatch.setattr(agreement.runner, "run_ngspice",
                        lambda folder, deck: "Error: unknown subckt: x_d_extracted stv_latch\npoints = 9\n")
    setting = agreement.hand_setting("stv_latch", "tt", folder=tmp_path / "run")
    setting.extracted = netlist_dir / "stv_latch.spice"
    with pytest.raises(agreement.AgreementError, match="unknown subckt"):
        agreement.run("stv_latch", setting, netlist_dir / "stv_latch.spice", netlist_dir / "stv_bias.spice")


# --- the clock buffer ----------------------------------------------------------------------------------------

def buffer_deck():
    netlists = ["/x/stv_buf_t1.spice", "/x/stv_buf_t1_schematic.spice", "/x/stv_bias.spice"]
    return agreement.deck_text("stv_buf_t1", spec.load(), [".temp 27"], netlists, 1.5, "agreement.txt").splitlines()


def test_buffer_deck_drives_both_copies_from_one_complementary_pair():
    lines = buffer_deck()
    cells = sorted(line.split() for line in lines if line.startswith("X_"))
    assert cells == [["X_a_extracted", "a_a", "a_n_a", "y_a_extracted", "y_n_a_extracted", "vcc_a_extracted", "vee",
                      "vbias_a", "stv_buf_t1"],
                     ["X_a_schematic", "a_a", "a_n_a", "y_a_schematic", "y_n_a_schematic", "vcc_a_schematic", "vee",
                      "vbias_a", "stv_buf_t1_schematic"]]
    loads = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("CL_")}
    assert loads == {f"{pin}_a_{side}": agreement.LOAD_F for pin in ("y", "y_n") for side in agreement.SIDES}
    assert agreement.LOAD_F == 10e-15 and agreement.SLEW_S == 20e-12
    sources = {}
    for line in lines:
        if line.startswith(("VA_a ", "VA_N_a ")):
            words = line.split("pwl(")[1].rstrip(" )").split()
            sources[line.split()[0]] = [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]
    assert sorted(sources) == ["VA_N_a", "VA_a"]
    for (t, v), (t_n, v_n) in zip(sources["VA_a"], sources["VA_N_a"]):
        assert t == t_n and v + v_n == pytest.approx(1.3 + 0.9)
    # 20 % to 80 % of each ramp in 20 ps, both edges
    ramps = [(b[0] - a[0]) * 0.6 for a, b in zip(sources["VA_a"], sources["VA_a"][1:]) if a[1] != b[1]]
    assert ramps == pytest.approx([20e-12, 20e-12], abs=0.01e-12)


def crossing_waves(rise_s, fall_s):
    """Y - Y_N of each side crosses zero rise_s after A rises and fall_s after it falls: both outputs move
    between the type I levels in 20 ps straight ramps centred on the crossing."""
    inst, = agreement.plan.cell_plan("stv_buf_t1")["instances"]
    time = np.arange(0, agreement.plan.stop_time([inst]), 0.25e-12)
    columns = {}
    for side, scale in zip(agreement.SIDES, (1.1, 1.0)):
        rise_at = agreement.plan.event_at(inst, 0) + rise_s * scale
        fall_at = agreement.plan.event_at(inst, 1) + fall_s * scale
        share = np.clip((time - rise_at) / 20e-12 + 0.5, 0, 1) - np.clip((time - fall_at) / 20e-12 + 0.5, 0, 1)
        columns[f"v(y_a_{side})"] = 1.1 + 0.4 * share
        columns[f"v(y_n_a_{side})"] = 1.5 - 0.4 * share
    return wv.Waves(time, columns), [inst]


def test_buffer_delays_are_a_to_y_on_both_edges():
    waves, instances = crossing_waves(8e-12, 9e-12)
    schematic = agreement.differential_delays(waves, instances, "schematic")
    assert schematic == pytest.approx({"a_a_y_rise": 8e-12, "a_a_y_fall": 9e-12}, abs=0.01e-12)
    delays = agreement.compare(agreement.differential_delays(waves, instances, "extracted"), schematic)
    assert agreement.report_lines(delays)[-1] == "error_pct = 10.000"


def test_buffer_schematic_against_itself(tmp_path, netlist_dir):
    """The schematic netlist on both sides, in ngspice: equal delays, every one positive."""
    setting = agreement.hand_setting("stv_buf_t1", "tt", folder=tmp_path / "run")
    setting.extracted = netlist_dir / "stv_buf_t1.spice"
    delays = agreement.run("stv_buf_t1", setting, netlist_dir / "stv_buf_t1.spice", netlist_dir / "stv_bias.spice")
    assert [delay.name for delay in delays] == ["a_a_y_fall", "a_a_y_rise"]
    for delay in delays:
        assert delay.extracted_s == pytest.approx(delay.schematic_s, abs=1e-15) and delay.schematic_s > 0


# --- the figures against half the time step -----------------------------------------------------------------

def test_delays_against_half_the_time_step(tmp_path):
    """On stv_latch, the cell of the locked row latch_delay_agreement. Its extracted netlist comes from `make`
    (make extract), as in `make check`. We take the xschem stv_bias for VBIAS, because its extracted netlist
    nearly doubled both runs and the time steps under test are the latch's."""
    cell = "stv_latch"
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert extracted.is_file(), f"no {extracted.relative_to(ROOT)}: run make first"

    def one(step_s):
        setting = agreement.hand_setting(cell, "tt", folder=tmp_path / f"step_{step_s * 1e12:g}")
        return agreement.run(cell, setting, ROOT / "build" / "netlist" / f"{cell}.spice",
                             ROOT / "build" / "netlist" / "stv_bias.spice", max_step=step_s)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        coarse, fine = pool.map(one, (agreement.MAX_STEP_S, agreement.MAX_STEP_S / 2))
    for a, b in zip(coarse, fine, strict=True):
        assert a.name == b.name
        assert a.extracted_s == pytest.approx(b.extracted_s, abs=0.2e-12), a.name
        assert a.schematic_s == pytest.approx(b.schematic_s, abs=0.2e-12), a.name
