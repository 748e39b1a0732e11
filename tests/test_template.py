"""The template test: the slice numbers hold on a drawn frame, and a case just past each number fails.

It also holds every GDS in build/gds and every LEF in lef/ to the template when they exist; `make check`
builds them first.
"""
import glob
import pathlib

import pytest

from stelvo import lef, template_check
from tests import slice_fixture

ROOT = pathlib.Path(__file__).resolve().parent.parent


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
])
def test_just_past_each_number_fails(tmp_path, changes, words):
    problems = problems_of(tmp_path, **changes)
    assert any(words in p for p in problems), problems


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
        problems += template_check.check_gds(gds)
    for path in lef_files:
        name = pathlib.Path(path).stem
        problems += template_check.check_lef(path, gds_path=ROOT / "build" / "gds" / f"{name}.gds")
    assert problems == []
