"""The abutment arrays: their placements, junctions, netlists, LEF and current figure."""
import itertools
import pathlib
import tomllib

import klayout.db as db
import pytest

from stelvo import array_current, arrays, benchrun, composer, generate, lef, runlog, spec, template, template_check
from stelvo.cells import stv_abut, stv_abut_all, stv_stack

DATA = spec.load()
ROOT = spec.ROOT
WIDTHS = {"a": 9.60, "b": 18.72, "c": 116.64}


def adjacent(placements, widths):
    return arrays.side_junctions(placements, widths)


def made_up(count):
    """A library of `count` slices that no generator knows, of unequal widths on the pitch."""
    names = [f"slice{i}" for i in range(count)]
    return names, {name: 0.48 * (i + 2) for i, name in enumerate(names)}


# placements

@pytest.mark.parametrize("count", [4, 5, 16])
def test_abut_has_four_junctions_a_slice(count):
    # README, arrays: 4n junctions and 4n + 1 slices in one row, each junction a wanted one and none twice.
    names, widths = made_up(count)
    plan = stv_abut.plan(names)
    assert len(plan) == 4 * count + 1
    placed = stv_abut.placements(names, widths)
    assert [(p.cell, p.flip_x) for p in placed] == plan
    side = adjacent(placed, widths)
    assert len(side) == 4 * count
    assert len({arrays.junction_key(left, right) for left, right in side}) == 4 * count
    assert arrays.missing_junctions(side, stv_abut.wanted(names)) == []
    assert len(stv_abut.wanted(names)) == stv_abut.JUNCTIONS_PER_SLICE * count


def test_abut_plan_of_the_library():
    plan = stv_abut.plan(["stv_latch", "stv_mux2", "stv_buf_t1", "stv_bias"])
    mark = {False: "", True: "~"}
    assert " ".join(cell.removeprefix("stv_") + mark[mirrored] for cell, mirrored in plan) == (
        "latch~ latch latch mux2~ mux2 mux2 buf_t1~ buf_t1 buf_t1 bias~ bias bias latch~ bias~ buf_t1~ mux2~ latch~")


def test_abut_meets_each_slice_four_ways():
    placed = stv_abut.placements(["a", "b", "c"], WIDTHS)
    keys = {arrays.junction_key(left, right) for left, right in adjacent(placed, WIDTHS)}
    for cell, after in (("a", "b"), ("b", "c"), ("c", "a")):
        assert arrays.junction_key((cell, False), (cell, False)) in keys, f"{cell} beside itself"
        assert arrays.junction_key((cell, True), (cell, False)) in keys, f"{cell} beside its mirror image"
        assert arrays.junction_key((cell, False), (after, False)) in keys, f"{cell} beside {after}"
        assert arrays.junction_key((cell, False), (after, True)) in keys, f"{cell} beside {after} mirrored"


def test_a_slice_left_out_of_the_row_leaves_its_junctions_missing():
    placed = stv_abut.placements(["a", "b"], WIDTHS)
    missing = arrays.missing_junctions(adjacent(placed, WIDTHS), stv_abut.wanted(["a", "b", "c"]))
    assert missing and all("c" in (left[0], right[0]) for left, right in missing)


def test_junction_key_takes_a_junction_and_its_mirror_image_as_one():
    assert arrays.junction_key(("a", False), ("b", True)) == arrays.junction_key(("b", False), ("a", True))
    assert arrays.junction_key(("a", False), ("b", False)) == arrays.junction_key(("b", True), ("a", True))
    assert arrays.junction_key(("a", False), ("b", False)) != arrays.junction_key(("b", False), ("a", False))
    assert arrays.junction_key(("a", True), ("a", False)) != arrays.junction_key(("a", False), ("a", True))


@pytest.mark.parametrize("count", [1, 2, 3])
def test_abut_all_holds_every_ordered_pair_both_ways(count):
    slices = list(WIDTHS)[:count]
    placed = stv_abut_all.placements(slices, WIDTHS)
    assert len(placed) == 4 * count * count
    pairs = [(placed[i], placed[i + 1]) for i in range(0, len(placed), 2)]
    found = sorted((left.cell, right.cell, right.flip_x) for left, right in pairs)
    wanted = sorted((left, right, mirrored) for left, right in itertools.product(slices, repeat=2)
                    for mirrored in (False, True))
    assert found == wanted
    assert all(not left.flip_x and not left.flip_y and not right.flip_y for left, right in pairs)


@pytest.mark.parametrize("count", [4, 5, 16])
def test_abut_all_junction_count(count):
    # README, arrays: 2n^2 ordered pairs both ways, 4n^2 slices and 4n^2 - 1 junctions in one row.
    names, widths = made_up(count)
    assert len(stv_abut_all.plan(names)) == 4 * count * count
    assert len(adjacent(stv_abut_all.placements(names, widths), widths)) == 4 * count * count - 1


def test_a_slice_added_adds_its_junctions_and_rows():
    assert len(stv_abut.plan(["a", "b", "c"])) - len(stv_abut.plan(["a", "b"])) == 4
    before_all = stv_abut_all.placements(["a", "b"], WIDTHS)
    after_all = stv_abut_all.placements(["a", "b", "c"], WIDTHS)
    assert len(after_all) - len(before_all) == 4 * 9 - 4 * 4
    assert {p.cell for p in after_all} == {"a", "b", "c"}
    before_stack = stv_stack.placements(["a", "b"], WIDTHS)
    after_stack = stv_stack.placements(["a", "b", "c"], WIDTHS)
    assert len(after_stack) - len(before_stack) == 3
    for row in range(3):
        assert sorted(p.cell for p in after_stack if p.row == row) == ["a", "b", "c"]


@pytest.mark.parametrize("place", [stv_abut.placements, stv_abut_all.placements])
def test_abut_slices_touch_and_the_row_is_their_sum(place):
    placed = place(["a", "b"], WIDTHS)
    for left, right in zip(placed, placed[1:]):
        assert right.x == pytest.approx(left.x + WIDTHS[left.cell])
    assert arrays.row_width(placed, WIDTHS) == pytest.approx(sum(WIDTHS[p.cell] for p in placed))
    assert all(p.row == 0 and not p.flip_y for p in placed)


def test_stack_middle_row_is_mirrored_and_the_top_row_reversed():
    placed = stv_stack.placements(["a", "b", "c"], WIDTHS)
    rows = {row: sorted((p for p in placed if p.row == row), key=lambda p: p.x) for row in range(3)}
    assert [p.cell for p in rows[0]] == [p.cell for p in rows[1]] == ["a", "b", "c"]
    assert [p.cell for p in rows[2]] == ["c", "b", "a"]
    assert all(p.flip_y for p in rows[1]) and not any(p.flip_y for p in rows[0] + rows[2])
    assert arrays.row_flipped(placed, 3) == {0: False, 1: True, 2: False}


@pytest.mark.parametrize("count", [4, 5, 16])
def test_stack_grows_linearly(count):
    # README, arrays: 3n slices, 3(n - 1) junctions side by side, n across VCC and at most 2n - 1 across VEE.
    names, widths = made_up(count)
    placed = stv_stack.placements(names, widths)
    assert len(placed) == 3 * count
    assert len(adjacent(placed, widths)) == 3 * (count - 1)
    rail = arrays.rail_junctions(placed, widths)
    assert rail[:count] == [(name, name) for name in names]
    assert count <= len(rail) - count <= 2 * count - 1


@pytest.mark.parametrize("place", [stv_abut.placements, stv_abut_all.placements, stv_stack.placements])
@pytest.mark.parametrize("slices, widths, words", [
    ([], WIDTHS, "no slices to place"),
    (["a", "x"], WIDTHS, "no width for slice x"),
    (["a", "a"], WIDTHS, "slices named twice: a"),
    (["a"], {"a": 0}, "garbled width 0"),
    (["a"], {"a": "9.6"}, "garbled width '9.6'"),
])
def test_bad_slice_lists_fail(place, slices, widths, words):
    with pytest.raises(arrays.ArrayError, match=words):
        place(slices, widths)


@pytest.mark.parametrize("plan", [stv_abut.plan, stv_abut_all.plan, stv_abut.wanted])
def test_bad_names_fail_the_plan(plan):
    with pytest.raises(arrays.ArrayError, match="no slices to place"):
        plan([])
    with pytest.raises(arrays.ArrayError, match="slices named twice: b"):
        plan(["a", "b", "b"])


def test_a_slice_missing_from_the_spec_list_fails():
    cells = {name: spec.cell(DATA, name) for name in arrays.slices(DATA)}
    del cells["stv_buf_t1"]
    with pytest.raises(arrays.ArrayError, match="slices missing from the cell list of spec/electrical.toml, so no "
                                                "array would place them: stv_buf_t1"):
        arrays.slices({"cells": cells})
    cells["stv_buf_t1"] = {}
    cells["stv_nokit"] = {}
    with pytest.raises(arrays.ArrayError, match="draws as no slice: stv_nokit"):
        arrays.slices({"cells": cells})


def test_rows_of_unequal_width_or_mixed_mirroring_fail():
    uneven = [arrays.Placement("x0", "a", 0, 0), arrays.Placement("x1", "b", 0, 1)]
    with pytest.raises(arrays.ArrayError, match="unequal width"):
        arrays.row_width(uneven, WIDTHS)
    mixed = [arrays.Placement("x0", "a", 0, 0), arrays.Placement("x1", "a", 9.6, 0, flip_y=True)]
    with pytest.raises(arrays.ArrayError, match="mixes mirrored"):
        arrays.row_flipped(mixed, 1)
    with pytest.raises(arrays.ArrayError, match="want 0..2"):
        arrays.row_flipped([arrays.Placement("x0", "a", 0, 0)], 3)


@pytest.mark.parametrize("flip_x, flip_y", [(False, False), (True, False), (False, True), (True, True)])
def test_a_mirrored_slice_stays_in_its_place(flip_x, flip_y):
    placement = arrays.Placement("x0", "a", 19.2, 2, flip_x=flip_x, flip_y=flip_y)
    trans = arrays.transform(placement, 9.6, 26.46)
    box = trans * db.DBox(0, 0, 9.6, 26.46)
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((19.2, 52.92, 28.8, 79.38))
    corner = trans * db.DPoint(0, 0)
    assert corner.x == pytest.approx(28.8 if flip_x else 19.2)
    assert corner.y == pytest.approx(79.38 if flip_y else 52.92)


# junctions

def test_junction_counts():
    placed = stv_abut_all.placements(["a", "b", "c"], WIDTHS)
    side = adjacent(placed, WIDTHS)
    assert len(side) == 4 * 9 - 1
    mirrored_right = {(left[0], right[0]) for left, right in side if not left[1] and right[1]}
    assert mirrored_right == set(itertools.product("abc", repeat=2))
    stack = stv_stack.placements(["a", "b", "c"], WIDTHS)
    assert len(adjacent(stack, WIDTHS)) == 3 * 2
    rail = arrays.rail_junctions(stack, WIDTHS)
    # Across VCC each slice meets its mirror image. Across VEE row 1 (a b c from x 0) meets row 2 (c b a): c
    # (116.64) under a, b and c, and b and a over c.
    assert rail[:3] == [("a", "a"), ("b", "b"), ("c", "c")]
    assert sorted(rail[3:]) == sorted([("a", "c"), ("b", "c"), ("c", "c"), ("c", "b"), ("c", "a")])


# netlists

def test_input_nets_by_type_and_sense():
    latch = spec.cell(DATA, "stv_latch")
    assert [arrays.input_net(latch, port) for port in arrays.signal_inputs(latch)] == ["T2", "T2_N", "T1", "T1_N"]
    buffer = spec.cell(DATA, "stv_buf_t1")
    assert [arrays.input_net(buffer, port) for port in arrays.signal_inputs(buffer)] == ["T2", "T2_N"]


def fake_netlists(folder):
    for cell in arrays.slices(DATA):
        ports = " ".join(spec.cell(DATA, cell)["ports"])
        (folder / f"{cell}.spice").write_text(f"** {cell}\n.subckt {cell} {ports}\nR1 VCC VEE 1k\n.ends\n")


def test_netlist_joins_every_input_by_type(tmp_path):
    fake_netlists(tmp_path)
    widths = {cell: 9.6 for cell in arrays.slices(DATA)}
    placed = stv_stack.placements(arrays.slices(DATA), widths)
    text = arrays.netlist_text("stv_stack", placed, DATA, tmp_path)
    lines = text.splitlines()
    assert lines[1] == ".subckt stv_stack VCC VEE VBIAS T1 T1_N T2 T2_N"
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == len(placed)
    latch = next(line for line in instances if line.endswith(" stv_latch"))
    assert latch.split()[1:5] == ["T2", "T2_N", "T1", "T1_N"]
    assert latch.split()[5:7] == [f"{latch.split()[0]}_q", f"{latch.split()[0]}_q_n"]
    assert sum(line.lower().startswith(".subckt") for line in lines) == 1 + len(arrays.slices(DATA))


def test_netlist_with_a_missing_or_double_slice_netlist_fails(tmp_path):
    fake_netlists(tmp_path)
    widths = {cell: 9.6 for cell in arrays.slices(DATA)}
    placed = stv_abut.placements(arrays.slices(DATA), widths)
    (tmp_path / "stv_mux2.spice").unlink()
    with pytest.raises(arrays.ArrayError, match="missing slice netlist .*stv_mux2.spice"):
        arrays.netlist_text("stv_abut", placed, DATA, tmp_path)
    (tmp_path / "stv_mux2.spice").write_text(".subckt stv_mux2 A\n.ends\n.subckt extra B\n.ends\n")
    with pytest.raises(arrays.ArrayError, match="holds subcircuits"):
        arrays.netlist_text("stv_abut", placed, DATA, tmp_path)


def test_stv_bias_cells_in_parallel_share_vbias():
    placed = [arrays.Placement("x0", "stv_bias", 0, 0), arrays.Placement("x1", "stv_bias", 116.64, 0),
              arrays.Placement("x2", "stv_latch", 233.28, 0), arrays.Placement("x3", "stv_mux2", 252.0, 0),
              arrays.Placement("x4", "stv_buf_t1", 270.72, 0)]
    block = arrays.block_of("stv_abut", placed, DATA)
    assert block.nets["VBIAS"] == [(p.name, "VBIAS") for p in placed]


def test_an_array_without_a_type_fails():
    placed = [arrays.Placement("x0", "stv_bias", 0, 0), arrays.Placement("x1", "stv_buf_t1", 116.64, 0)]
    with pytest.raises(arrays.ArrayError, match="no slice has an input on T1"):
        arrays.block_of("stv_abut", placed, DATA)


def test_unknown_array_fails(tmp_path):
    with pytest.raises(arrays.ArrayError, match="unknown array 'stv_nokit'"):
        arrays.module("stv_nokit")
    assert arrays.main(["--netlist", str(tmp_path), "stv_nokit"]) == 1
    assert list(tmp_path.iterdir()) == []


# layout and LEF, on arrays built here

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    for name in generate.SLICES + generate.ARRAYS:
        generate.write(name, folder)
    return folder


@pytest.mark.parametrize("name, rows", [("stv_abut", 1), ("stv_stack", 3), ("stv_abut_all", 1)])
def test_array_lef_has_every_port_and_covers_its_metal4(built, tmp_path, name, rows):
    out = tmp_path / f"{name}.lef"
    arrays.write_lef(built / f"{name}.gds", out, name)
    macro = template_check.parse_lef(out.read_text())
    assert list(macro["pins"]) == arrays.PORTS
    assert macro["pins"]["VBIAS"]["direction"] == "OUTPUT"
    assert macro["size"][1] == pytest.approx(rows * template.load().height)
    assert len(macro["pins"]["VBIAS"]["layers"]["Metal3"]) == rows
    layout, top = arrays.read_cell(built / f"{name}.gds", name)
    lef_metal4 = [r for pin in macro["pins"].values() for r in pin["layers"].get("Metal4", [])]
    lef_metal4 += macro["obs"].get("Metal4", [])
    covered = db.Region()
    for rect in lef_metal4:
        covered.insert(db.DBox(*rect).to_itype(layout.dbu))
    uncovered = template_check.lef.layer_region(layout, top, "Metal4") - covered
    assert uncovered.is_empty(), uncovered.bbox().to_dtype(layout.dbu)


def test_array_input_labels_one_a_pin(built):
    layout, top = arrays.read_cell(built / "stv_abut.gds", "stv_abut")
    labels = template_check.lef.labels(layout, top, "Metal4.text")
    widths = arrays.slice_widths(DATA, built)
    placed = stv_abut.placements(arrays.slices(DATA), widths)
    for net in arrays.PORTS[3:]:
        want = sum(1 for p in placed for port in arrays.signal_inputs(spec.cell(DATA, p.cell))
                   if arrays.input_net(spec.cell(DATA, p.cell), port) == net)
        assert len(labels[net]) == want, net


def test_array_lef_of_a_missing_or_wrong_gds_fails(tmp_path, built):
    with pytest.raises(lef.LefError, match="stv_abut.gds: missing file"):
        arrays.write_lef(tmp_path / "stv_abut.gds", tmp_path / "stv_abut.lef", "stv_abut")
    with pytest.raises(arrays.ArrayError, match="top cell stv_stack, want stv_abut"):
        arrays.write_lef(built / "stv_stack.gds", tmp_path / "stv_abut.lef", "stv_abut")


# the current figure

def run_log(*values):
    return "".join(f"current_ua = {value}\n" for value in values)


def test_nominal_current_is_the_hand_sum():
    # stv_abut places each of the four slices four times and its first, stv_latch, once more:
    # 4 x (800 + 800 + 400 + 481) + 800 uA. stv_abut_all places each slice 16 times.
    widths = {cell: 9.6 for cell in arrays.slices(DATA)}
    placed = stv_abut.placements(arrays.slices(DATA), widths)
    assert array_current.nominal_current(placed, DATA) == pytest.approx(4 * (800 + 800 + 400 + 481) + 800)
    found = array_current.figures(run_log("1.07240e+04"), placed, DATA)
    assert found["current_pct"] == pytest.approx(100.0)
    found = array_current.figures(run_log("8.5792e+03"), placed, DATA)
    assert found["current_pct"] == pytest.approx(80.0)
    placed = stv_abut_all.placements(arrays.slices(DATA), widths)
    assert array_current.nominal_current(placed, DATA) == pytest.approx(16 * (800 + 800 + 400 + 481))


@pytest.mark.parametrize("text, words", [
    ("", "0 values of current_ua for 1 states"),
    (run_log(1.0, 2.0), "2 values of current_ua"),
    (run_log("nan"), "not a number"),
    (run_log("12x"), "not a number"),
])
def test_bad_run_logs_fail(text, words):
    with pytest.raises(runlog.RunLogError, match=words):
        array_current.bench_current(text)


def test_post_prints_figures_and_fails_without_a_log(tmp_path, capsys, monkeypatch):
    fake = tmp_path / "gds"
    fake.mkdir()
    for cell in arrays.slices(DATA):
        layout = db.Layout()
        top = layout.create_cell(cell)
        top.shapes(layout.layer(189, 0)).insert(db.DBox(0, 0, 9.6, 26.46))
        layout.write(str(fake / f"{cell}.gds"))
    log = tmp_path / "run.log"
    log.write_text(run_log("7.443e+03"))
    assert array_current.main(["stv_stack", "--log", str(log), "--gds", str(fake)]) == 0
    printed = capsys.readouterr().out
    assert "nominal_ua = 7.4430000000e+03" in printed and "current_pct = 1.0000000000e+02" in printed
    assert array_current.main(["stv_stack", "--log", str(tmp_path / "none.log"), "--gds", str(fake)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert array_current.main(["stv_stack", "--gds", str(fake)]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_the_array_band_is_the_sum_of_the_locked_bands():
    # 80 to 120 % of the nominal sum holds only while every slice's locked current row is nominal +-band_pct.
    rows = tomllib.loads((ROOT / "signoff" / "stelvo.spec.toml").read_text())["spec"]
    band = DATA["current"]["band_pct"] / 100
    cells_rows = tomllib.loads((ROOT / "signoff" / "stelvo.cells.toml").read_text())["spec"]
    cells_rows += tomllib.loads((ROOT / "signoff" / "stelvo_abut.toml").read_text())["spec"]
    for array in ("abut_vcc_current", "stack_vcc_current", "abut_all_vcc_current"):
        row = next(r for r in cells_rows if r["name"] == array)
        assert (row["min"], row["max"]) == pytest.approx((100 * (1 - band), 100 * (1 + band)))
    checked = 0
    for cell in arrays.slices(DATA):
        prefix = cell.removeprefix("stv_")
        row = next((r for r in rows if r["name"] == f"{prefix}_current"), None)
        if row is None:
            continue
        nominal = spec.cell(DATA, cell)["current_ua"]
        assert (row["min"], row["max"]) == pytest.approx((nominal * (1 - band), nominal * (1 + band))), cell
        checked += 1
    assert checked == 3


def test_block_refusals_reach_the_array():
    with pytest.raises(composer.ComposerError):
        arrays.block_of("stv_abut", [arrays.Placement("y0", "stv_latch", 0, 0)], DATA)


# the bench against a second simulation

def test_stack_bench_agrees_with_an_operating_point(tmp_path):
    netlist = ROOT / "build" / "netlist" / "stv_stack.spice"
    if not netlist.exists():
        pytest.fail("no build/netlist/stv_stack.spice: run `make arrays` first")
    vdd = DATA["supply"]["vcc_nom_v"]
    settled = benchrun.run(ROOT / "benches" / "stack_current.sp", [netlist], "tt", vdd, tmp_path,
                           wanted=("current_ua",))
    solved = benchrun.run(ROOT / "tests" / "cases" / "stack_current_op.sp", [netlist], "tt", vdd, tmp_path,
                          wanted=("current_ua",))
    assert settled["current_ua"][0] == pytest.approx(solved["current_ua"][0], rel=0.005)
    # Three of each slice: 3 x (800 + 800 + 400 + 481) uA nominal, and every slice is on.
    assert 0.8 * 7443 < settled["current_ua"][0] < 1.2 * 7443
