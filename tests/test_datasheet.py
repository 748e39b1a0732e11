"""The datasheet writer: it reads signoff's values.csv, shows the least and greatest value per corner and
supply, takes the kit cell's area from the kit's LEF, lists signoff/pending's Liberty rows, and fails on a
missing or garbled input."""
import functools
import pathlib

import pytest

from stelvo import datasheet, spec

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_values_are_grouped_by_corner_and_supply():
    values = datasheet.read_values(CASES / "values_good.csv")
    assert values["latch_swing"][("tt", 1.35)] == [386.9, 380.1]
    assert values["latch_swing"][("ss", 1.5)] == [391.0]


@pytest.mark.parametrize("values", [[380.1, 386.9], [386.9, 380.1]])
def test_span_gives_least_then_greatest_in_either_order(values):
    assert datasheet.span(values) == "380.1 to 386.9"


def test_row_lines_show_each_supply_and_skip_shown_corners():
    values = datasheet.read_values(CASES / "values_good.csv")
    row = {"unit": "mV", "min": 360, "max": 440}
    lines = datasheet.row_lines("latch_swing", row, values, "stelvo", [1.35, 1.5])
    assert lines == ["| latch_swing | mV | 360 to 440 | ss | - | 391 | stelvo |",
                     "| latch_swing | mV | 360 to 440 | tt | 380.1 to 386.9 | - | stelvo |"]
    assert len(datasheet.row_lines("latch_swing", row, values, "cold", [1.35, 1.5], {"tt"})) == 1


def test_garbled_value_fails_and_names_the_line():
    with pytest.raises(datasheet.DatasheetError, match="values_garbled.csv:2: garbled value"):
        datasheet.read_values(CASES / "values_garbled.csv")


def test_garbled_where_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatch_swing,tt at 1.35,386.9,mV,extracted\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled where"):
        datasheet.read_values(path)


def test_missing_file_and_wrong_columns_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing file"):
        datasheet.read_values(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("name,value\nx,1\n")
    with pytest.raises(datasheet.DatasheetError, match="not a values.csv"):
        datasheet.read_values(path)


def test_a_row_with_no_values_fails():
    values = datasheet.read_values(CASES / "values_good.csv")
    with pytest.raises(datasheet.DatasheetError, match="row latch_current has no values"):
        datasheet.row_lines("latch_current", {"min": 640, "max": 960}, values, "stelvo", [1.35])


def test_kit_areas_against_the_issue():
    # The issue "Use case 1, first cells" gives 30.84 um2 and 18.14 um2 for the kit cells.
    assert datasheet.kit_area("sg13g2_dlhq_1") == pytest.approx(30.84, abs=0.01)
    assert datasheet.kit_area("sg13g2_mux2_1") == pytest.approx(18.14, abs=0.01)
    with pytest.raises(datasheet.DatasheetError, match="no SIZE of nokit_cell"):
        datasheet.kit_area("nokit_cell")


def test_limit_text():
    assert datasheet.limit_text({"min": 360, "max": 440}) == "360 to 440"
    assert datasheet.limit_text({"min": 200}) == ">= 200"
    assert datasheet.limit_text({"max": 1.3, "stretch": True}) == "<= 1.3 (reported)"
    assert datasheet.limit_text({"stretch": True}) == "none (reported)"


def test_pending_model_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("stelvo*:liberty   no Liberty yet\nbrief:stv_tie   not built\nstelvo*:arcs  no Liberty yet\n")
    assert datasheet.pending_model_rows(path) == [["stelvo*:liberty", "no Liberty yet"],
                                                  ["stelvo*:arcs", "no Liberty yet"]]
    with pytest.raises(datasheet.DatasheetError, match="missing file"):
        datasheet.pending_model_rows(tmp_path / "none")


def test_sheet_lists_the_pending_liberty_rows(tmp_path, monkeypatch):
    pending = tmp_path / "pending"
    pending.write_text("stelvo_cold:liberty:run          not built: the ff_cold Liberty\n"
                       "brief:stv_tie                    not built: type I constant 1 and 0\n")
    monkeypatch.setattr(datasheet, "pending_model_rows", functools.partial(datasheet.pending_model_rows, pending))
    # The committed tt Liberty alone: the other corners' timing is not what this test is about.
    monkeypatch.setattr(datasheet, "corner_libs", lambda: {"tt": spec.ROOT / "lib" / "stelvo_tt_1p50V_27C.lib"})
    names = datasheet.CELL_ROWS["stv_latch"] + datasheet.SHARED_ROWS
    values = {name: {("tt", 1.5): [1.0, 2.0]} for name in names}
    rows = {name: {"unit": "mV", "min": 0.5} for name in names}
    runs = [("stelvo", "make signoff", values, {"stv_latch.area_um2": 495.33})]
    sheet = datasheet.datasheet("stv_latch", runs, rows, spec.load(), "c05e316")
    assert "## Not in this datasheet yet" in sheet
    assert "- stelvo_cold:liberty:run: not built: the ff_cold Liberty" in sheet.splitlines()
    assert "stv_tie" not in sheet
    assert "| latch_swing | mV | >= 0.5 | tt | 1 to 2 | stelvo |" in sheet.splitlines()


def test_kit_delays_against_the_issue():
    # The issue "Use case 1, models" gives 148 ps (sg13g2_dlhq_1 D to Q) and 97 ps (sg13g2_mux2_1 A to Y) at
    # 10 fF, 50 ps slew, typical 1.50 V: the larger of rise and fall.
    from stelvo import libtiming
    latch = libtiming.arc_delays(datasheet.kit_lib("tt"), "sg13g2_dlhq_1", "Q", "D", 0.05, 0.01)
    mux = libtiming.arc_delays(datasheet.kit_lib("tt"), "sg13g2_mux2_1", "X", "A0", 0.05, 0.01)
    assert max(latch) * 1000 == pytest.approx(148, abs=0.5)
    assert max(mux) * 1000 == pytest.approx(97, abs=0.5)


def test_a_pending_row_without_a_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("stelvo_cold:liberty:run\n")
    with pytest.raises(datasheet.DatasheetError, match="row stelvo_cold:liberty:run has no reason"):
        datasheet.pending_model_rows(path)


def test_a_missing_liberty_is_left_out_only_when_a_pending_row_names_it(tmp_path):
    present = spec.ROOT / "lib" / "stelvo_tt_1p50V_27C.lib"
    absent = spec.ROOT / "lib" / "stelvo_nokit_1p65V_m40C.lib"
    libs = {"tt": present, "ff_cold": absent}
    named = [["stelvo_cold:liberty:run", "not built: lib/stelvo_nokit_1p65V_m40C.lib"]]
    assert datasheet.libs_at_hand(libs, named) == {"tt": present}
    other = [["stelvo_cold:liberty:run", "not built: lib/stelvo_ff_1p65V_m40C.lib"]]
    with pytest.raises(datasheet.DatasheetError, match="corner ff_cold: no Liberty lib/stelvo_nokit_1p65V_m40C.lib"):
        datasheet.libs_at_hand(libs, other)


def test_a_garbled_report_fails_and_names_it(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "stelvo"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASES / "values_good.csv").read_text())
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    for text in ("{ cut", "[1, 2]"):
        (folder / "report.json").write_text(text)
        with pytest.raises(datasheet.DatasheetError, match="report.json: not a signoff report"):
            datasheet.load_run("stelvo")


AGREEMENT_LOG = """d_d_q_fall_extracted_ps = 15.203
d_d_q_fall_schematic_ps = 13.754
d_d_q_rise_extracted_ps = 15.338
d_d_q_rise_schematic_ps = 13.869
ck_r_ck_q_rise_extracted_ps = {first}
ck_r_ck_q_rise_schematic_ps = 18.885
ck_f_ck_q_fall_extracted_ps = 22.988
ck_f_ck_q_fall_schematic_ps = 18.886
error_pct = 21.815
"""


def write_agreement(folder, corner, text):
    path = folder / corner / "command.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_agreement_logs_are_read_per_corner(tmp_path):
    write_agreement(tmp_path, "tt", AGREEMENT_LOG.format(first=23.005))
    write_agreement(tmp_path, "ss", AGREEMENT_LOG.format(first=29.8))
    found = datasheet.read_differential(tmp_path)
    assert sorted(found) == ["ss", "tt"]
    assert found["tt"]["ck_r_ck_q_rise"] == {"extracted": 23.005, "schematic": 18.885}
    edges = datasheet.slowest_edges(found["tt"], "extracted")
    assert edges == {("D", "Q"): (15.338, 15.203), ("CK", "Q"): (23.005, 22.988)}


@pytest.mark.parametrize("values", [(12.8, 13.0), (13.0, 12.8)])
def test_the_slowest_side_state_in_either_order(values):
    arcs = {"a_b0_a_y_rise": {"extracted": values[0], "schematic": 10.0},
            "a_b1_a_y_rise": {"extracted": values[1], "schematic": 10.0}}
    assert datasheet.slowest_edges(arcs, "extracted") == {("A", "Y"): (13.0, None)}


def test_a_missing_or_garbled_agreement_log_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no agreement run"):
        datasheet.read_differential(tmp_path)
    write_agreement(tmp_path, "tt", AGREEMENT_LOG.format(first="2x.0"))
    with pytest.raises(datasheet.DatasheetError, match="garbled delay"):
        datasheet.read_differential(tmp_path)


def test_an_agreement_log_with_one_side_of_an_arc_fails(tmp_path):
    text = "\n".join(line for line in AGREEMENT_LOG.format(first=23.0).splitlines()
                     if not line.startswith("d_d_q_fall_schematic"))
    write_agreement(tmp_path, "tt", text)
    with pytest.raises(datasheet.DatasheetError, match="no complete pair"):
        datasheet.read_differential(tmp_path)


def test_an_arc_name_without_an_edge_fails():
    with pytest.raises(datasheet.DatasheetError, match="neither rise nor fall"):
        datasheet.slowest_edges({"d_d_q_up": {"extracted": 1.0, "schematic": 1.0}}, "extracted")


def test_a_row_run_at_its_corners_own_supply(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmux2_chain_stage_delay,tt,12.95,ps,layout\n"
                    "mux2_chain_stage_delay,ss,17.57,ps,layout\n")
    values = datasheet.read_values(path)
    assert values["mux2_chain_stage_delay"] == {("tt", 1.5): [12.95], ("ss", 1.35): [17.57]}
    path.write_text("row,where,value,unit,netlist\nmux2_chain_stage_delay,nokit,12.95,ps,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="corner 'nokit' is in no limits file"):
        datasheet.read_values(path)
