"""The template test: the slice numbers hold on a drawn frame, and a case just past each number fails.

It also holds every slice's GDS in build/gds and every LEF in lef/ to the template; `make check` builds them
first.
"""
import glob
import pathlib
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from stelvo import arrays, lef, spec, template, template_check
from tests import slice_fixture

ROOT = pathlib.Path(__file__).resolve().parent.parent
PORTS = slice_fixture.PORTS_ON_TRACKS
# Rail stacks on every other pad column, 1.92 um apart, so that one missing via opens a gap past the limit.
SPARSE_STACKS = [0.96, 2.88, 4.80, 6.72, 8.64]


def problems_of(tmp_path, **changes):
    path = slice_fixture.build(tmp_path / "stv_latch.gds", **changes)
    return template_check.check_gds(path)


def test_frame_passes(tmp_path):
    assert problems_of(tmp_path) == []


@pytest.mark.parametrize("changes, words", [
    ({"metal3_rail_right": 9.59}, "VEE rail on Metal3"),          # a rail 0.01 um short
    ({"rail_top": 1.99}, "VEE rail on Metal1"),                   # a rail band 0.01 um low
    ({"width": 9.61}, "not a multiple of 0.48"),                  # a width off the pitch
    ({"pin_shift": 0.01}, "off the tracks"),                      # a pin off its track
    ({"outside": True}, "outside the box"),                       # a shape outside the box
    ({"vbias_width": 0.79}, "VBIAS on Metal3 does not cover"),    # VBIAS 0.01 um narrow
    ({"extra_metal3_y": 2.40}, "other than VBIAS"),               # Metal3 in the VBIAS keep-out
    ({"stray_metal4": True}, "Metal4 outside the pins"),          # Metal4 that is no pin or pad
    ({"boundary_height": 26.47}, "height 26.470 um is not 26.46"),
    ({"boundary_height": 26.465}, "height 26.465 um"),
    ({"tap_left": 0.49}, "ptap1 strip spans x 0.490"),
    ({"tap_right": 0.49}, "ptap1 strip spans x 0.300..9.110"),
    ({"pin_size": (0.49, 2.00)}, "pin D is 0.490 x 2.000 um"),
    ({"pin_size": (0.48, 2.01)}, "pin D is 0.480 x 2.010 um"),
    ({"pin_size": (0.47, 2.00)}, "pin D is 0.470 x 2.000 um"),
    ({"pin_lift": 0.005}, "pin D is centred at y 13.235"),
    ({"pin_shift": 0.005}, "pin D at x 0.485 is off the tracks"),
    ({"ports_on_tracks": ["D", "D_N", "CK", "CK_N", "Q"]}, "pin Q_N: 0 labelled Metal4 pin shapes"),
    ({"ports_on_tracks": PORTS + ["D"]}, "pin D: 2 labelled Metal4 pin shapes"),
    ({"ports_on_tracks": PORTS + ["X"]}, "label X names no signal port"),
    ({"ports_on_tracks": ["D", None, "D_N", "CK", "CK_N", "Q", "Q_N"]}, "pins D and D_N are not on adjacent"),
    ({"ports_on_tracks": ["D_N", "D", "CK", "CK_N", "Q", "Q_N"]}, "pins D and D_N are not on adjacent"),
    ({"ports_on_tracks": ["D", "D_N", "Q", "Q_N", "CK", "CK_N"]}, "input pin lies right of an output pin"),
    ({"missing_via": ("VCC", "Via2", None)}, "VCC rail has no Via2"),
    ({"stack_xs": SPARSE_STACKS, "missing_via": ("VEE", "Via3", 4.80)}, "VEE rail Via3 stacks are 3.840 um"),
    ({"stack_xs": [0.96, 1.92, 2.88, 3.84, 4.805, 5.76, 6.72, 7.68, 8.64]}, "rail pad at x 4.805"),
    ({"missing_via": ("VEE", "Via3", 4.80)}, "VEE rail stack at x 4.800 lacks Via3"),   # the others 1.92 apart
    ({"tap_gap": (3.00, 3.01)}, "ptap1 strip under the VEE rail is in 2 pieces"),
    ({"pad_width": 0.49}, "reaches a pin track"),                                       # 0.005 onto each track
])
def test_just_past_each_number_fails(tmp_path, changes, words):
    problems = problems_of(tmp_path, **changes)
    assert any(words in p for p in problems), problems


@pytest.mark.parametrize("changes", [
    {"tap_left": 0.48, "tap_right": 0.48},
    {"stack_xs": SPARSE_STACKS},
    {"ports_on_tracks": ["D", "D_N", None, "CK", "CK_N", None, "Q", "Q_N"]},
    {"width": 10.08},
    {"pad_width": 0.48},
])
def test_just_inside_each_number_passes(tmp_path, changes):
    assert problems_of(tmp_path, **changes) == []


@pytest.mark.parametrize("edge", ["top", "bottom", "left", "right"])
@pytest.mark.parametrize("layer, clearance", [("nBuLay", 0.75), ("NWell", 0.31), ("SalBlock", 0.21),
                                              ("TopMetal1", 0.82)])
def test_clearance_from_each_edge(tmp_path, edge, layer, clearance):
    short = round(clearance - 0.01, 3)
    problems = problems_of(tmp_path, edge_shape=(layer, edge, short))
    assert any(f"{layer} comes {short:.3f} um from the {edge} edge" in p for p in problems), problems
    assert problems_of(tmp_path, edge_shape=(layer, edge, clearance)) == []


@pytest.mark.parametrize("edge", ["left", "right"])
def test_metal1_at_a_side_outside_the_rails_fails(tmp_path, edge):
    problems = problems_of(tmp_path, edge_shape=("Metal1", edge, 0.08))
    assert any(f"Metal1 comes 0.080 um from the {edge} edge" in p for p in problems), problems
    assert problems_of(tmp_path, edge_shape=("Metal1", edge, 0.09)) == []


def test_metal3_at_a_side_outside_the_rails_and_vbias_fails(tmp_path):
    problems = problems_of(tmp_path, edge_shape=("Metal3", "left", 0.0))
    assert any("Metal3 comes 0.000 um from the left edge at (0,8;0.105,10)" in p for p in problems), problems


def test_rail_layer_lifted_off_the_edge_fails(tmp_path):
    problems = problems_of(tmp_path, rail_lift=("Metal5", 0.01))
    assert any("Metal5 rail does not cover the 0.105 um next to the bottom edge" in p for p in problems), problems


@pytest.mark.parametrize("table, words", [
    ({"nokit_layer": 0.5}, "names 'nokit_layer'"),
    ({"nBuLay": -0.75}, "garbled value -0.75"),
    ({"nBuLay": 0}, "garbled value 0"),
    ({"nBuLay": True}, "garbled value True"),
    ({"nBuLay": "0.75"}, "garbled value '0.75'"),
])
def test_garbled_edge_clearance_table_fails(table, words):
    with pytest.raises(spec.SpecError, match=words):
        template.edge_clearance(table)


def test_stack_pitch_limit(tmp_path):
    # Stacks at 1.00 um from each side and 2.00 um apart pass; 2.01 um apart fails. These stacks are off the
    # pad columns on purpose; only the pitch messages are read here.
    problems = problems_of(tmp_path, stack_xs=[1.0, 3.0, 5.0, 7.0, 8.6])
    assert not any("stacks are" in p for p in problems), problems
    problems = problems_of(tmp_path, stack_xs=[1.0, 3.01, 5.0, 7.0, 8.6])
    assert any("stacks are 2.010 um apart" in p for p in problems), problems
    problems = problems_of(tmp_path, stack_xs=[1.01, 3.0, 5.0, 7.0, 8.6])
    assert any("stacks are 2.020 um apart" in p for p in problems), problems


def test_missing_and_garbled_gds_fail(tmp_path):
    assert "missing file" in template_check.check_gds(tmp_path / "none.gds")[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds file at all")
    assert template_check.check_gds(garbled) != []


def test_two_top_cells_fail(tmp_path):
    path = slice_fixture.build(tmp_path / "stv_latch.gds", stray_top_cell="stv_mux2")
    assert template_check.check_gds(path) == [f"{path}: 2 top cells, want 1"]


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "stv_latch.gds"
    db.Layout().write(str(path))
    assert template_check.check_gds(path) == [f"{path}: 0 top cells, want 1"]


def test_lef_from_frame_passes_and_shows_rail_pads(tmp_path):
    gds = slice_fixture.build(tmp_path / "stv_latch.gds")
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    assert template_check.check_lef(out, gds_path=gds) == []
    macro = template_check.parse_lef(out.read_text())
    assert macro["pins"]["VEE"]["layers"]["Metal4"], "rail pads missing from the VEE pin"
    assert macro["pins"]["Q"]["direction"] == "OUTPUT"
    assert macro["pins"]["D"]["direction"] == "INPUT"


@pytest.mark.parametrize("old, new, words", [
    ("CLASS BLOCK", "CLASS CORE", "not BLOCK"),
    ("SIZE 9.600 BY 26.460", "SIZE 9.600 BY 26.450", "height 26.450"),
    ("DIRECTION OUTPUT", "DIRECTION INPUT", "DIRECTION INPUT, want OUTPUT"),
    ("      RECT 0.000 0.000 9.600 26.460 ;\n  END", "      RECT 0.000 0.000 9.590 26.460 ;\n  END",
     "OBS on Metal3"),
])
def test_lef_just_past_fails(tmp_path, old, new, words):
    gds = slice_fixture.build(tmp_path / "stv_latch.gds")
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    text = out.read_text()
    assert old in text
    out.write_text(text.replace(old, new, 1))
    problems = template_check.check_lef(out)
    assert any(words in p for p in problems), problems


def lef_problems_of(tmp_path, against=None, **changes):
    """Write the LEF of a frame with the given changes and check it, against a second frame if asked."""
    gds = slice_fixture.build(tmp_path / "stv_latch.gds", **changes)
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    if against is None:
        return template_check.check_lef(out)
    other = slice_fixture.build(tmp_path / "other.gds", **against)
    return template_check.check_lef(out, gds_path=other)


@pytest.mark.parametrize("changes, words", [
    ({"width": 9.61}, "width 9.610 um is not a multiple of 0.48"),
    ({"ports_on_tracks": PORTS + ["D"]}, "PIN D has 2 Metal4 rects, want 1"),
    ({"pin_shift": 0.005}, "pin D at x 0.485 is off the tracks"),
    ({"against": {"boundary_height": 26.465}}, "differs from the GDS box (9.600, 26.465)"),
    ({"against": {"width": 10.08}}, "differs from the GDS box (10.080, 26.460)"),
])
def test_lef_from_frame_just_past_fails(tmp_path, changes, words):
    problems = lef_problems_of(tmp_path, **changes)
    assert any(words in p for p in problems), problems


def test_lef_of_next_width_passes(tmp_path):
    assert lef_problems_of(tmp_path, width=10.08, against={"width": 10.08}) == []


def test_lef_without_a_pin_fails(tmp_path):
    gds = slice_fixture.build(tmp_path / "stv_latch.gds")
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    text = out.read_text()
    start = text.index("  PIN Q_N\n")
    end = text.index("  END Q_N\n") + len("  END Q_N\n")
    out.write_text(text[:start] + text[end:])
    assert "no PIN Q_N" in "\n".join(template_check.check_lef(out, gds_path=gds))


def test_lef_against_the_gds_of_another_cell_fails(tmp_path):
    gds = slice_fixture.build(tmp_path / "stv_latch.gds")
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    other = slice_fixture.build(tmp_path / "other.gds", name="stv_mux2")
    problems = template_check.check_lef(out, gds_path=other)
    assert any("MACRO stv_latch is not the GDS cell stv_mux2" in p for p in problems), problems


def test_lef_against_a_missing_or_empty_gds_fails(tmp_path):
    gds = slice_fixture.build(tmp_path / "stv_latch.gds")
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    problems = template_check.check_lef(out, gds_path=tmp_path / "none.gds")
    assert any("none.gds: missing file" in p for p in problems), problems
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    problems = template_check.check_lef(out, gds_path=empty)
    assert any("0 top cells, want 1" in p for p in problems), problems


def test_lef_without_rail_pads_fails_against_gds(tmp_path):
    gds = slice_fixture.build(tmp_path / "stv_latch.gds")
    out = tmp_path / "stv_latch.lef"
    lef.write_lef(gds, out, "stv_latch")
    lines = out.read_text().splitlines()
    kept, in_pad = [], False
    for line in lines:
        if line.strip() == "LAYER Metal4 ;" and kept and "PORT" not in kept[-1] and "VE" in "".join(kept[-12:]):
            in_pad = True
            continue
        if in_pad and line.strip().startswith("RECT"):
            continue
        in_pad = False
        kept.append(line)
    out.write_text("\n".join(kept))
    problems = template_check.check_lef(out, gds_path=gds)
    assert any("in no LEF pin" in p for p in problems), problems


def test_garbled_lef_fails(tmp_path):
    out = tmp_path / "bad.lef"
    out.write_text("MACRO stv_latch\n  SIZE nine BY 26.46 ;\n")
    assert template_check.check_lef(out) != []
    out.write_text("MACRO stv_latch\n  WOBBLE 3 ;\n")
    assert "not understood" in template_check.check_lef(out)[0]
    assert "missing file" in template_check.check_lef(tmp_path / "none.lef")[0]


def test_built_views_hold_the_template():
    gds_files = sorted(glob.glob(str(ROOT / "build" / "gds" / "*.gds")))
    lef_files = sorted(glob.glob(str(ROOT / "lef" / "*.lef")))
    if not gds_files:
        pytest.fail("no GDS in build/gds: run `make layout` first")
    problems = []
    for gds in gds_files:
        # The abutment arrays are no slices: signoff's drc, lvs and lef judge them as cells.
        if pathlib.Path(gds).stem in arrays.ARRAYS:
            continue
        problems += template_check.check_gds(gds)
    for path in lef_files:
        name = pathlib.Path(path).stem
        problems += template_check.check_lef(path, gds_path=ROOT / "build" / "gds" / f"{name}.gds")
    assert problems == []


@pytest.mark.parametrize("patch, cell, words", [
    ("bias_nbulay_at_vcc_edge.patch", "stv_bias", "nBuLay comes 0.320 um from the top edge"),
    ("buf_t1_salblock_at_side.patch", "stv_buf_t1", "SalBlock comes 0.160 um from the left edge"),
])
def test_planted_abutment_faults_fail_the_template(tmp_path, patch, cell, words):
    # The same patches make signoff's drc of stv_stack and stv_abut fail (signoff/stelvo.toml, faults).
    for folder in ("stelvo", "spec"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-s", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run([sys.executable, "-m", "stelvo.generate", "--out", "gds", cell], cwd=tmp_path,
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    problems = template_check.check_gds(tmp_path / "gds" / f"{cell}.gds")
    assert any(words in p for p in problems), problems
