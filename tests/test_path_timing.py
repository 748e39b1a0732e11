"""The path-timing bench (stelvo/path_timing.py): margins at their limits, the late and early picks, inputs that
must fail, OpenSTA against a hand lookup of the tt Liberty, and the transistor measurement against the same
table entries under the characteriser's own condition."""

import pytest

from stelvo import libtiming, path_timing as pt, spec
from stelvo.char import plan, waves as wv

ROOT = spec.ROOT
TT_LIB = ROOT / "lib" / "stelvo_tt_1p50V_27C.lib"
GRID_SLEW_S = 50e-12
GRID_LOAD_F = 10e-15
PS = 1e-12


@pytest.fixture(scope="module")
def data():
    return spec.load()


# --- margins -----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sim_ps, allowance_ps", [(100.0, 5.0), (20.0, 2.0)], ids=["5 %", "2 ps"])
def test_the_late_margin_changes_sign_at_the_allowance(sim_ps, allowance_ps):
    assert pt.allowance(sim_ps * PS) == pytest.approx(allowance_ps * PS)
    inside, _ = pt.margins(sim_ps * PS, sim_ps * PS, (sim_ps - allowance_ps + 0.01) * PS, sim_ps * PS)
    outside, _ = pt.margins(sim_ps * PS, sim_ps * PS, (sim_ps - allowance_ps - 0.01) * PS, sim_ps * PS)
    assert inside == pytest.approx(0.01 * PS) and outside == pytest.approx(-0.01 * PS)


@pytest.mark.parametrize("sim_ps, allowance_ps", [(100.0, 5.0), (20.0, 2.0)], ids=["5 %", "2 ps"])
def test_the_early_margin_changes_sign_at_the_allowance(sim_ps, allowance_ps):
    _, inside = pt.margins(sim_ps * PS, sim_ps * PS, sim_ps * PS, (sim_ps + allowance_ps - 0.01) * PS)
    _, outside = pt.margins(sim_ps * PS, sim_ps * PS, sim_ps * PS, (sim_ps + allowance_ps + 0.01) * PS)
    assert inside == pytest.approx(0.01 * PS) and outside == pytest.approx(-0.01 * PS)


def test_a_pessimistic_liberty_keeps_both_margins_positive():
    late, early = pt.margins(40 * PS, 30 * PS, 45 * PS, 25 * PS)
    assert late == pytest.approx(7 * PS) and early == pytest.approx(7 * PS)


# --- late and early picks ----------------------------------------------------------------------------------

@pytest.mark.parametrize("delays", [(31e-12, 44e-12, 38e-12), (44e-12, 38e-12, 31e-12)])
def test_late_is_the_largest_and_early_the_least_in_any_order(delays):
    assert pt.late_early(delays) == (44e-12, 31e-12)


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("swap", [False, True])
def test_the_clock_figures_pick_over_both_copies(swap):
    delays = {"clock_a0b1": (40e-12, 36e-12), "clock_a1b0": (35e-12, 42e-12), "chain": (57e-12, 55e-12)}
    arrivals = {"clock_a0b1": {"rise": (29e-12, 27e-12), "fall": (27e-12, 26e-12)},
                "clock_a1b0": {"rise": (26e-12, 25e-12), "fall": (28e-12, 27e-12)},
                "chain": {"rise": (52e-12, 50e-12), "fall": (30e-12, 12e-12)}}
    if swap:
        delays["clock_a0b1"], delays["clock_a1b0"] = delays["clock_a1b0"], delays["clock_a0b1"]
        arrivals["clock_a0b1"], arrivals["clock_a1b0"] = arrivals["clock_a1b0"], arrivals["clock_a0b1"]
    edges = {name: {"rise": pt.Edge(rise, 30e-12, 8e-12), "fall": pt.Edge(fall, 8e-12, 30e-12)}
             for name, (rise, fall) in delays.items()}
    found = figures(pt.report_lines(edges, arrivals))
    assert (found["clock_sim_late_ps"], found["clock_sim_early_ps"]) == (42.0, 35.0)
    assert (found["clock_sta_late_ps"], found["clock_sta_early_ps"]) == (29.0, 25.0)
    assert found["clock_late_margin_ps"] == pytest.approx(29.0 - 42.0 + 2.1)
    assert found["clock_early_margin_ps"] == pytest.approx(35.0 - 25.0 + 2.0)
    assert found["chain_late_margin_ps"] == pytest.approx(52.0 - 57.0 + 2.85)
    assert found["chain_in_rise_slew_ps"] == 30.0


def test_no_delay_fails():
    with pytest.raises(pt.PathTimingError, match="no delay"):
        pt.late_early([])


# --- inputs that must fail ---------------------------------------------------------------------------------

def test_a_missing_liberty_fails(tmp_path, capsys):
    code = pt.main(["--corner", "tt", "--lib", str(tmp_path / "none.lib"), "--folder", str(tmp_path)])
    assert code == 1
    assert "no Liberty" in capsys.readouterr().err


def test_a_missing_netlist_fails(tmp_path, capsys):
    code = pt.main(["--corner", "tt", "--extracted", str(tmp_path), "--folder", str(tmp_path)])
    assert code == 1
    err = capsys.readouterr().err
    assert "no stv_mux2 netlist" in err and len(err.strip().splitlines()) == 1


def test_outside_signoff_without_a_corner_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert pt.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


REPORT = """path mux rise max
Startpoint: in (input port clocked by virtual)
   0.0000    0.0000 ^ in (in)
  18.3996   18.3996 ^ mux/Y (stv_mux2)
            18.3996   data arrival time
path mux rise min
  18.3996   18.3996 ^ mux/Y (stv_mux2)
            18.3996   data arrival time
path mux fall max
  22.7026   22.7026 v mux/Y (stv_mux2)
            22.7026   data arrival time
path mux fall min
   2.3163    2.3163 v mux/Y (stv_mux2)
             2.3163   data arrival time
end of paths
"""


def test_a_whole_report_is_read(data):
    circuit = pt.single_mux_circuit(data, GRID_SLEW_S, GRID_LOAD_F)
    found = pt.parse_arrivals(REPORT, circuit)["mux"]
    assert found["rise"] == (pytest.approx(18.3996 * PS), pytest.approx(18.3996 * PS))
    assert found["fall"] == (pytest.approx(22.7026 * PS), pytest.approx(2.3163 * PS))


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("2.3163   data arrival time", "2.3163   data arrival"), "no data arrival time"),
    (lambda text: text.replace("22.7026   data arrival time", "22.7x26   data arrival time"), "no data arrival time"),
    (lambda text: text.replace("end of paths\n", ""), "stops before its end"),
    (lambda text: text.replace("path mux fall min", "path other fall min"), "no fall arrival of mux"),
], ids=["no arrival line", "garbled number", "truncated", "path missing"])
def test_a_garbled_report_fails(data, garble, message):
    circuit = pt.single_mux_circuit(data, GRID_SLEW_S, GRID_LOAD_F)
    with pytest.raises(pt.PathTimingError, match=message):
        pt.parse_arrivals(garble(REPORT), circuit)


@pytest.mark.parametrize("line", ["Warning 198: top.v line 5, module stv_mux3 not found. Creating black box for u1.",
                                  "Error: cannot read file none.lib.", "No paths found."])
def test_an_opensta_complaint_is_trouble(line):
    assert pt.sta_trouble(f"OpenSTA 3.1.0\n{line}\nend of paths\n") == line


def test_opensta_on_a_garbled_liberty_fails(data, tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(TT_LIB.read_text()[:5000])
    circuit = pt.single_mux_circuit(data, GRID_SLEW_S, GRID_LOAD_F)
    slews = {port: (GRID_SLEW_S, GRID_SLEW_S) for port in ("in", "in_n")}
    with pytest.raises(pt.PathTimingError, match="OpenSTA"):
        pt.sta_arrivals(circuit, data, garbled, slews, tmp_path)


# --- OpenSTA against the table -----------------------------------------------------------------------------

def test_opensta_returns_the_table_entry_at_a_grid_point(data, tmp_path):
    circuit = pt.single_mux_circuit(data, GRID_SLEW_S, GRID_LOAD_F)
    slews = {port: (GRID_SLEW_S, GRID_SLEW_S) for port in ("in", "in_n")}
    found = pt.sta_arrivals(circuit, data, TT_LIB, slews, tmp_path)["mux"]
    rise_ns, fall_ns = libtiming.arc_delays(TT_LIB, "stv_mux2", "Y", "A", GRID_SLEW_S * 1e9, GRID_LOAD_F * 1e12)
    for edge, table_ns in (("rise", rise_ns), ("fall", fall_ns)):
        assert found[edge] == (pytest.approx(table_ns * 1e-9, abs=1e-4 * PS), pytest.approx(table_ns * 1e-9, abs=1e-4 * PS))


def test_the_bench_netlist_times_every_path(data, tmp_path):
    circuit = pt.bench_circuit(data)
    assert {path.name for path in circuit.paths} == {"clock_a0b1", "clock_a1b0", "chain"}
    assert not any(inst.timed for inst in circuit.instances if inst.name.endswith("_driver"))
    slews = {port: (34 * PS, 8 * PS) for path in circuit.paths for port in (path.input, path.input + "_n")}
    arrivals = pt.sta_arrivals(circuit, data, TT_LIB, slews, tmp_path)
    for found in arrivals.values():
        for late, early in found.values():
            assert late >= early > 0
    assert "stv_latch clock_a0b1_latch_swapped (.D(1'b0), .D_N(1'b1), .CK(clock_a0b1_ck_n), .CK_N(clock_a0b1_ck)" in (
        tmp_path / "path_timing.v").read_text()


# --- the transistors under the Liberty's own condition -----------------------------------------------------

def test_one_mux_under_the_characteriser_condition_matches_the_table(data, tmp_path):
    """A second simulation of two table entries and of the thresholds: on equal ramps centred at the edge times
    the pins cross their input thresholds (50 % - k and 50 % + k) k ramps before the centre, and the table runs
    from there to the output's threshold."""
    setting = pt.hand_setting("tt", lib=TT_LIB, folder=tmp_path)
    pt.check_inputs(setting)
    circuit = pt.single_mux_circuit(data, GRID_SLEW_S, GRID_LOAD_F)
    waves = pt.simulate(circuit, data, setting.header, setting.netlists, setting.vdd, tmp_path, "mux",
                        "stv_mux2 A to Y at tt: 50 ps ramps, 10 fF")
    levels = libtiming.thresholds(TT_LIB)
    skew = (0.5 - levels["input_rise"]) * plan.ramp_s(GRID_SLEW_S)
    assert levels["input_fall"] - 0.5 == pytest.approx(0.5 - levels["input_rise"])
    rise_ns, fall_ns = libtiming.arc_delays(TT_LIB, "stv_mux2", "Y", "A", GRID_SLEW_S * 1e9, GRID_LOAD_F * 1e12)
    for (start, end), rises, table_ns in zip(pt.edge_windows(GRID_SLEW_S), (True, False), (rise_ns, fall_ns)):
        centre, _ = wv.edge(waves, "v(in)", start, end, rises, pt.least_swing(data))
        output, _ = wv.edge(waves, "v(out)", start, end, rises, pt.least_swing(data), pt.edge_shares(levels, rises))
        assert output - centre + skew == pytest.approx(table_ns * 1e-9, abs=1 * PS)


def test_a_falling_pin_is_read_at_its_levels_from_the_top():
    levels = {"output_rise": 0.5, "output_fall": 0.45, "slew_lower_rise": 0.2, "slew_lower_fall": 0.1,
              "slew_upper_rise": 0.8, "slew_upper_fall": 0.9}
    assert pt.edge_shares(levels, True) == (0.2, 0.5, 0.8)
    assert pt.edge_shares(levels, False) == (pytest.approx(0.1), pytest.approx(0.55), pytest.approx(0.9))
