"""The datasheet writer: it reads signoff's values.csv, shows the least and greatest value per corner and
supply and the mean, sigma and judged figure of each mismatch row, takes the kit cell's area from the kit's LEF,
lists signoff/pending's Liberty rows, and fails on a missing or garbled input. With the ff_cold Liberty at hand,
ff_cold has its timing and single-ended delays beside ss_cold; without it, the sheet fails unless a pending row
names the file. The clock buffer stv_buf_t1 has no mismatch rows, and its sheet says so where the latch's has
the mismatch table."""
import functools
import json
import pathlib
import shutil

import pytest

from stelvo import datasheet, liberty, spec
from stelvo.char import plan

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SPEC_ROWS = spec.ROOT / "signoff" / "stelvo.spec.toml"
CELLS_ROWS = spec.ROOT / "signoff" / "stelvo.cells.toml"


def mismatch_of_sheet(cell, corner, vdd):
    """Every mismatch row of a cell at one corner and supply: mean 400, sigma 10."""
    return {name: {(corner, vdd): datasheet.Mismatch(400.0, 10.0, 30)} for name in datasheet.MISMATCH_ROWS[cell]}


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
    # SIZE 1.92 BY 3.78 in the kit's LEF
    assert datasheet.kit_area("sg13g2_buf_1") == pytest.approx(7.26, abs=0.01)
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
    rows = datasheet.read_rows([SPEC_ROWS]) | {name: {"unit": "mV", "min": 0.5} for name in names}
    mismatch = mismatch_of_sheet("stv_latch", "tt", 1.5)
    runs = [("stelvo", "make signoff", values, mismatch, {"stv_latch.area_um2": 495.33})]
    sheet = datasheet.datasheet("stv_latch", runs, rows, spec.load(), "c05e316")
    assert "## Not in this datasheet yet" in sheet
    assert "- stelvo_cold:liberty:run: not built: the ff_cold Liberty" in sheet.splitlines()
    assert "stv_tie" not in sheet
    assert "| latch_swing | mV | >= 0.5 | tt | 1 to 2 | stelvo |" in sheet.splitlines()
    assert "## Under mismatch" in sheet.splitlines()
    assert "| latch_swing_mismatch_least | mV | >= 360 | 30 | tt | 400 / 10 / 370 met | stelvo |" in sheet.splitlines()
    assert "| latch_swing_mismatch_greatest | mV | <= 440 | 30 | tt | 400 / 10 / 430 met | stelvo |" \
        in sheet.splitlines()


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
    (folder / "spec" / "values.csv").write_text((CASES / "values_mismatch.csv").read_text())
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


def test_load_run_keeps_the_mismatch_pairs_apart(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "signoff" / "stelvo"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text((CASES / "values_mismatch.csv").read_text())
    (folder / "report.json").write_text('{"figures": {"stv_latch.area_um2": 495.33}}')
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    values, mismatch, figures = datasheet.load_run("stelvo")
    assert values == {"latch_swing": {("tt", 1.35): [386.9]}}
    assert mismatch["latch_swing_mismatch_least"][("tt", 1.35)] == (410.0, 10.0, 30)
    assert figures == {"stv_latch.area_um2": 495.33}


def test_a_row_run_at_its_corners_own_supply(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nmux2_chain_stage_delay,tt,12.95,ps,layout\n"
                    "mux2_chain_stage_delay,ss,17.57,ps,layout\n")
    values = datasheet.read_values(path)
    assert values["mux2_chain_stage_delay"] == {("tt", 1.5): [12.95], ("ss", 1.35): [17.57]}
    path.write_text("row,where,value,unit,netlist\nmux2_chain_stage_delay,nokit,12.95,ps,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="corner 'nokit' is in no limits file"):
        datasheet.read_values(path)


# The fast-cold corner beside the slow-cold one

FF_COLD_LIB = "lib/stelvo_ff_1p65V_m40C.lib"


def cold_tree(tmp_path, monkeypatch, pending_text, with_ff_cold):
    """A tree whose lib/ holds the committed Liberty, and the ff_cold one written from tests/cases/char if asked."""
    root = tmp_path / "tree"
    (root / "lib").mkdir(parents=True)
    for path in (spec.ROOT / "lib").glob("*.lib"):
        shutil.copy(path, root / "lib")
    (root / FF_COLD_LIB).unlink(missing_ok=True)
    if with_ff_cold:
        for cell in liberty.DEFAULT_CELLS:
            (tmp_path / "char" / cell).mkdir(parents=True)
            shutil.copy(CASES / "char" / f"{cell}_ff_cold.json", tmp_path / "char" / cell / "ff_cold.json")
        liberty.write("ff_cold", char_dir=tmp_path / "char", out=root / "lib",
                      areas={cell: 495.33 for cell in liberty.DEFAULT_CELLS})
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    monkeypatch.setattr(datasheet, "ROOT", root)
    monkeypatch.setattr(datasheet, "pending_model_rows", functools.partial(datasheet.pending_model_rows, pending))
    return root


def cold_sheet():
    names = datasheet.CELL_ROWS["stv_latch"] + datasheet.SHARED_ROWS
    rows = datasheet.read_rows([SPEC_ROWS]) | {name: {"unit": "mV", "min": 0.5} for name in names}
    cold = mismatch_of_sheet("stv_latch", "ss_cold", 1.35)
    for name, spread in mismatch_of_sheet("stv_latch", "ff_cold", 1.65).items():
        cold[name] |= spread
    runs = [("stelvo", "make signoff", {name: {("tt", 1.5): [1.0]} for name in names},
             mismatch_of_sheet("stv_latch", "tt", 1.5), {"stv_latch.area_um2": 495.33}),
            ("stelvo_cold", "make cold", {name: {("ss_cold", 1.35): [2.0], ("ff_cold", 1.65): [3.0]} for name in names},
             cold, {})]
    differential = {corner: {"d_d_q_rise": {"extracted": 13.0, "schematic": 11.9},
                             "d_d_q_fall": {"extracted": 12.8, "schematic": 11.7}} for corner in ("ss_cold", "ff_cold")}
    return datasheet.datasheet("stv_latch", runs, rows, spec.load(), "c05e316", differential).splitlines()


AT_20_PS, AT_50_PS = plan.SLEWS_S.index(20e-12), plan.SLEWS_S.index(50e-12)


def ps_at(corner_file, pin, related, slew_index, load_index):
    """Rise / fall in ps of an arc at a grid point, straight from the characterisation."""
    arc = next(arc for arc in json.loads(corner_file.read_text())["arcs"]
               if arc["pin"] == pin and arc["related"] == related)
    return " / ".join(f"{arc[kind][slew_index][load_index] * 1e12:.1f}" for kind in ("cell_rise_s", "cell_fall_s"))


def test_sheet_shows_ff_cold_beside_ss_cold_when_its_liberty_is_at_hand(tmp_path, monkeypatch):
    cold_tree(tmp_path, monkeypatch, "brief:stv_tie   not built: type I constant 1 and 0\n", with_ff_cold=True)
    lines = cold_sheet()
    case = CASES / "char" / "stv_latch_ff_cold.json"
    # 50 ps and 10 fF are the second points of both axes; 20 ps is the first slew.
    assert f"| D to Q | ff_cold | {ps_at(case, 'Q', 'D', AT_50_PS, 1)} | D to Q | no kit Liberty |" in lines
    assert f"| CK to Q | ff_cold | {ps_at(case, 'Q', 'CK', AT_50_PS, 1)} | GATE to Q | no kit Liberty |" in lines
    for corner in ("ss_cold", "ff_cold"):
        assert any(line.startswith(f"| setup_rising D to CK | {corner} | ") for line in lines), corner
        assert any(line.startswith(f"| hold_rising D to CK | {corner} | ") for line in lines), corner
    assert f"| D to Q | ff_cold | 13.0 / 12.8 | 11.9 / 11.7 | {ps_at(case, 'Q', 'D', AT_20_PS, 1)} |" in lines
    assert "| latch_swing | mV | >= 0.5 | ff_cold | - | - | 3 | stelvo_cold |" in lines
    assert "| latch_swing | mV | >= 0.5 | ss_cold | 2 | - | - | stelvo_cold |" in lines
    assert "| latch_current_mismatch_least | uA | >= 640 | 30 | ff_cold | - | - | 400 / 10 / 370 not met | " \
        "stelvo_cold |" in lines
    assert "| latch_current_mismatch_greatest | uA | <= 960 | 30 | tt | - | 400 / 10 / 430 met | - | stelvo |" in lines
    assert "## Not in this datasheet yet" not in lines


def test_sheet_leaves_out_ff_cold_timing_when_a_pending_row_names_its_liberty(tmp_path, monkeypatch):
    cold_tree(tmp_path, monkeypatch, f"stelvo_cold:liberty:run  not built: the fast-cold Liberty {FF_COLD_LIB}\n",
              with_ff_cold=False)
    lines = cold_sheet()
    assert not any(line.startswith("| D to Q | ff_cold | ") and "no kit Liberty" in line for line in lines)
    assert any(line.startswith("| D to Q | ss_cold | ") and "no kit Liberty" in line for line in lines)
    assert "| D to Q | ff_cold | 13.0 / 12.8 | 11.9 / 11.7 | no Liberty |" in lines
    assert f"- stelvo_cold:liberty:run: not built: the fast-cold Liberty {FF_COLD_LIB}" in lines


def test_a_missing_ff_cold_liberty_that_no_pending_row_names_fails(tmp_path, monkeypatch):
    cold_tree(tmp_path, monkeypatch, "stelvo_cold:liberty:run  not built: lib/stelvo_nokit_1p65V_m40C.lib\n",
              with_ff_cold=False)
    with pytest.raises(datasheet.DatasheetError,
                       match=f"corner ff_cold: no Liberty {FF_COLD_LIB}, and no pending row names it"):
        cold_sheet()


# The mismatch rows: signoff writes mean - 3 sigma, then mean + 3 sigma


def test_mismatch_pairs_give_mean_and_sigma():
    mismatch = datasheet.read_mismatch(CASES / "values_mismatch.csv")
    assert mismatch["latch_swing_mismatch_least"] == {("tt", 1.35): (410.0, 10.0, 30), ("ss", 1.5): (386.0, 8.0, 30)}
    assert mismatch["latch_swing_mismatch_greatest"] == {("tt", 1.35): (400.0, 10.0, 30)}
    assert mismatch["latch_current_mismatch_least"] == {("tt", 1.35): (760.0, 20.0, 20)}
    assert "latch_swing" not in mismatch
    assert "latch_swing_mismatch_least" not in datasheet.read_values(CASES / "values_mismatch.csv")


def test_a_mismatch_pair_in_the_wrong_order_fails():
    with pytest.raises(datasheet.DatasheetError,
                       match="values_mismatch_reversed.csv:2: row latch_swing_mismatch_least at tt vdd=1.35: "
                             "mean - 3 sigma 440 is above mean \\+ 3 sigma 380 on line 3"):
        datasheet.read_mismatch(CASES / "values_mismatch_reversed.csv")


def test_a_lone_mismatch_line_fails():
    with pytest.raises(datasheet.DatasheetError,
                       match="row latch_swing_mismatch_least at tt vdd=1.35 has 1 3sigma lines \\(lines 2\\)"):
        datasheet.read_mismatch(CASES / "values_mismatch_lone.csv")


def test_a_garbled_sample_count_fails():
    with pytest.raises(datasheet.DatasheetError,
                       match="values_mismatch_samples.csv:2: garbled sample count 'thirty'"):
        datasheet.read_values(CASES / "values_mismatch_samples.csv")


@pytest.mark.parametrize("where, message", [
    ("tt vdd=1.35, 3sigma of 0 samples", "garbled sample count '0'"),
    ("tt vdd=1.35, median of 30 samples", "statistic 'median', only 3sigma is known"),
    ("tt vdd=1.35; 3sigma of 30 samples", "garbled where"),
    ("tt vdd=1.3.5, 3sigma of 30 samples", "garbled where"),
])
def test_a_garbled_statistic_where_fails(tmp_path, where, message):
    path = tmp_path / "values.csv"
    path.write_text(f'row,where,value,unit,netlist\nlatch_swing_mismatch_least,"{where}",380.0,mV,layout\n')
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_mismatch(path)


def test_a_row_with_both_plain_and_mismatch_lines_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "values_mismatch.csv").read_text()
                    + "latch_swing_mismatch_least,tt vdd=1.35,380.0,mV,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="row latch_swing_mismatch_least has both plain and 3sigma"):
        datasheet.read_values(path)


def spec_row(name):
    return datasheet.read_rows([SPEC_ROWS])[name]


@pytest.mark.parametrize("name, past, met", [
    ("latch_swing_mismatch_least", -0.1, False),
    ("latch_swing_mismatch_least", 0.0, True),
    ("latch_swing_mismatch_least", 0.1, True),
    ("mux2_current_mismatch_least", -0.1, False),
    ("latch_swing_mismatch_greatest", 0.1, False),
    ("latch_swing_mismatch_greatest", 0.0, True),
    ("latch_swing_mismatch_greatest", -0.1, True),
    ("mux2_current_mismatch_greatest", 0.1, False),
])
def test_the_judged_figure_against_the_limit(name, past, met):
    row = spec_row(name)
    least = "min" in row
    limit = row["min"] if least else row["max"]
    # sigma 10: the judged figure sits 30 below the mean for a least row and 30 above it for a greatest row
    mean = limit + past + (30 if least else -30)
    figure, verdict = datasheet.judged(name, row, datasheet.Mismatch(mean, 10.0, 30))
    assert figure == pytest.approx(limit + past)
    assert verdict is met


def test_the_same_pair_is_judged_on_its_low_end_for_least_and_high_end_for_greatest():
    spread = datasheet.Mismatch(410.0, 10.0, 30)
    assert datasheet.judged("least", {"min": 360}, spread) == (380.0, True)
    assert datasheet.judged("greatest", {"max": 440}, spread) == (440.0, True)
    assert datasheet.judged("least", {"min": 381}, spread) == (380.0, False)
    assert datasheet.judged("greatest", {"max": 439}, spread) == (440.0, False)


@pytest.mark.parametrize("row", [{"min": 360, "max": 440}, {}])
def test_a_mismatch_row_needs_exactly_one_limit(row):
    with pytest.raises(datasheet.DatasheetError, match="needs exactly one of min and max"):
        datasheet.judged("latch_swing_mismatch_least", row, datasheet.Mismatch(410.0, 10.0, 30))


def test_mismatch_lines_show_each_supply_and_skip_shown_corners():
    mismatch = datasheet.read_mismatch(CASES / "values_mismatch.csv")
    least = spec_row("latch_swing_mismatch_least")
    lines = datasheet.mismatch_lines("latch_swing_mismatch_least", least, mismatch, "stelvo", [1.35, 1.5])
    assert lines == ["| latch_swing_mismatch_least | mV | >= 360 | 30 | ss | - | 386 / 8 / 362 met | stelvo |",
                     "| latch_swing_mismatch_least | mV | >= 360 | 30 | tt | 410 / 10 / 380 met | - | stelvo |"]
    greatest = spec_row("latch_swing_mismatch_greatest")
    assert datasheet.mismatch_lines("latch_swing_mismatch_greatest", greatest, mismatch, "stelvo", [1.35]) == \
        ["| latch_swing_mismatch_greatest | mV | <= 440 | 30 | tt | 400 / 10 / 430 met | stelvo |"]
    current = spec_row("latch_current_mismatch_least")
    assert datasheet.mismatch_lines("latch_current_mismatch_least", current, mismatch, "stelvo", [1.35]) == \
        ["| latch_current_mismatch_least | uA | >= 640 | 20 | tt | 760 / 20 / 700 met | stelvo |"]
    assert len(datasheet.mismatch_lines("latch_swing_mismatch_least", least, mismatch, "cold", [1.5], {"tt"})) == 1


def test_a_mismatch_row_not_met_is_shown_as_such():
    least = spec_row("latch_swing_mismatch_least")
    mismatch = {"latch_swing_mismatch_least": {("ss", 1.35): datasheet.Mismatch(389.9, 10.0, 30)}}
    assert datasheet.mismatch_lines("latch_swing_mismatch_least", least, mismatch, "stelvo", [1.35]) == \
        ["| latch_swing_mismatch_least | mV | >= 360 | 30 | ss | 389.9 / 10 / 359.9 not met | stelvo |"]


def test_a_mismatch_row_missing_from_a_run_or_not_3sigma_fails():
    mismatch = datasheet.read_mismatch(CASES / "values_mismatch.csv")
    with pytest.raises(datasheet.DatasheetError, match="row mux2_swing_mismatch_least has no 3sigma pairs in the run"):
        datasheet.mismatch_lines("mux2_swing_mismatch_least", spec_row("mux2_swing_mismatch_least"), mismatch,
                                 "stelvo", [1.35])
    with pytest.raises(datasheet.DatasheetError, match="row latch_swing is not a 3sigma row"):
        datasheet.mismatch_lines("latch_swing", spec_row("latch_swing"), mismatch, "stelvo", [1.35])


# The clock buffer: no mismatch rows, one arc beside sg13g2_buf_1


def test_every_row_a_sheet_names_is_a_row_of_the_signoff_files():
    rows = datasheet.read_rows([SPEC_ROWS, CELLS_ROWS])
    for cell, names in datasheet.CELL_ROWS.items():
        assert not set(names + datasheet.SHARED_ROWS + datasheet.MISMATCH_ROWS[cell]) - set(rows), cell
    assert set(datasheet.CELL_ROWS) == set(datasheet.MISMATCH_ROWS) == set(datasheet.KIT_BESIDE) == \
        set(datasheet.ARCS) == set(datasheet.CONSTRAINTS) == set(datasheet.AGREEMENT_BENCH)


def sheet_with_char_liberty(cell, tmp_path, monkeypatch, mismatch, differential):
    """The sheet of cell at tt, its timing read from a Liberty written from tests/cases/char."""
    for name in liberty.DEFAULT_CELLS:
        (tmp_path / "char" / name).mkdir(parents=True)
        shutil.copy(CASES / "char" / f"{name}_tt.json", tmp_path / "char" / name / "tt.json")
    lib = liberty.write("tt", char_dir=tmp_path / "char", out=tmp_path / "lib",
                        areas={name: 495.33 for name in liberty.DEFAULT_CELLS})
    pending = tmp_path / "pending"
    pending.write_text("brief:stv_tie   not built: type I constant 1 and 0\n")
    monkeypatch.setattr(datasheet, "pending_model_rows", functools.partial(datasheet.pending_model_rows, pending))
    monkeypatch.setattr(datasheet, "corner_libs", lambda: {"tt": lib})
    names = datasheet.CELL_ROWS[cell] + datasheet.SHARED_ROWS
    values = {name: {("tt", 1.5): [1.0, 2.0]} for name in names}
    rows = datasheet.read_rows([SPEC_ROWS, CELLS_ROWS])
    runs = [("stelvo", "make signoff", values, mismatch, {f"{cell}.area_um2": 250.0})]
    return datasheet.datasheet(cell, runs, rows, spec.load(), "c05e316", differential).splitlines()


BUFFER_DIFFERENTIAL = {"tt": {"a_a_y_rise": {"extracted": 9.4, "schematic": 8.2},
                              "a_a_y_fall": {"extracted": 9.1, "schematic": 8.0}}}


def test_buffer_sheet_has_no_mismatch_table(tmp_path, monkeypatch):
    lines = sheet_with_char_liberty("stv_buf_t1", tmp_path, monkeypatch, {}, BUFFER_DIFFERENTIAL)
    at = lines.index("## Under mismatch")
    assert lines[at + 2] == "The specification holds no mismatch rows for this cell."
    assert not any(line.startswith("| row | unit | limit | samples |") for line in lines)
    for row, limit in (("buf_t1_swing", "360 to 440"), ("buf_t1_current", "320 to 480"),
                       ("buf_t1_tail_node", ">= 200"), ("buf_t1_delay_agreement", "<= 20")):
        assert any(line.startswith(f"| {row} | ") and f" | {limit} | tt | " in line for line in lines), row


def test_buffer_sheet_sets_its_arc_beside_the_kit_buffer(tmp_path, monkeypatch):
    lines = sheet_with_char_liberty("stv_buf_t1", tmp_path, monkeypatch, {}, BUFFER_DIFFERENTIAL)
    case = CASES / "char" / "stv_buf_t1_tt.json"
    from stelvo import libtiming
    kit = libtiming.arc_delays(datasheet.kit_lib("tt"), "sg13g2_buf_1", "X", "A", 0.05, 0.01)
    assert f"| A to Y | tt | {ps_at(case, 'Y', 'A', AT_50_PS, 1)} | A to X | {datasheet.ps_pair(kit)} |" in lines
    assert "| stv_buf_t1 | 250.00 | signoff figure stv_buf_t1.area_um2 |" in lines
    assert "| sg13g2_buf_1 | 7.26 | the kit's sg13g2_stdcell LEF SIZE |" in lines
    # one arc, no constraint
    timing = lines[lines.index("## Timing"):lines.index("## Differential delay")]
    assert len([line for line in timing if line.startswith("| A to Y | ")]) == 1
    assert not any(line.startswith(("| setup", "| hold")) for line in timing)
    # the differential delay beside the single-ended one at 20 ps and 10 fF
    assert f"| A to Y | tt | 9.4 / 9.1 | 8.2 / 8.0 | {ps_at(case, 'Y', 'A', AT_20_PS, 1)} |" in lines
    assert any("agreement bench buf_t1_agreement" in line for line in lines)


def test_latch_sheet_keeps_its_mismatch_table(tmp_path, monkeypatch):
    lines = sheet_with_char_liberty("stv_latch", tmp_path, monkeypatch, mismatch_of_sheet("stv_latch", "tt", 1.5), None)
    assert "The specification holds no mismatch rows for this cell." not in lines
    assert "| latch_swing_mismatch_least | mV | >= 360 | 30 | tt | 400 / 10 / 370 met | stelvo |" in lines
    assert "## Differential delay" not in lines
