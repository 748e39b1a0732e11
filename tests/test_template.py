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
EDGES = ["top", "bottom", "left", "right"]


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


def outside_well_rails(problems):
    """The problems other than a well off its edge's rail, which the well tests below cover."""
    return [p for p in problems if "is not on V" not in p]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("layer, clearance", [
    ("nBuLay", 0.75), ("NWell", 0.31), ("SalBlock", 0.21), ("TopMetal1", 0.82),
    ("PolyRes", 0.025), ("nSD:block", 0.155), ("ThickGateOx", 0.43), ("TRANS", 1.055),
])
def test_clearance_from_each_edge(tmp_path, edge, layer, clearance):
    short = round(clearance - 0.01, 3)
    problems = problems_of(tmp_path, edge_shape=(layer, edge, short))
    assert any(f"{layer} comes {short:.3f} um from the {edge} edge" in p for p in problems), problems
    assert outside_well_rails(problems_of(tmp_path, edge_shape=(layer, edge, clearance))) == []


def edge_box(edge, distance, depth, length, width, start=2.00, height=26.46):
    """(x0, y0, x1, y1) of a box `depth` deep across an edge and `length` along it, `distance` inside the edge
    and from `start` along it (x along the top and bottom edges, y along the sides)."""
    if edge == "bottom":
        return (start, distance, start + length, distance + depth)
    if edge == "top":
        return (start, height - distance - depth, start + length, height - distance)
    if edge == "left":
        return (distance, start, distance + depth, start + length)
    return (width - distance - depth, start, width - distance, start + length)


def octagon(x0, y0, x1, y1, cut):
    """A box with its corners cut at 45 degrees."""
    points = [(x0 + cut, y0), (x1 - cut, y0), (x1, y0 + cut), (x1, y1 - cut), (x1 - cut, y1), (x0 + cut, y1),
              (x0, y1 - cut), (x0, y0 + cut)]
    return db.DPolygon([db.DPoint(x, y) for x, y in points])


def problems_with(tmp_path, shapes, width=9.60):
    """Check a frame of this width with extra shapes, each (layer, DBox or DPolygon)."""
    path = slice_fixture.build(tmp_path / "stv_latch.gds", width=width)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for layer, shape in shapes:
        cell.shapes(layout.layer(*LAYER_NUMBERS[layer])).insert(shape)
    layout.write(str(path))
    return template_check.check_gds(path)


LAYER_NUMBERS = {**template.LAYERS, **template.MARKERS, "RES": (24, 0)}
# A rail layer covers the top and bottom edges, so its wide and bent parts are held at the sides only.
SIDES = ["left", "right"]
# Vias near the top and bottom edges lie in a rail band, where the template reads them as rail stacks, so they
# are drawn in a stack column (x 2.88).
SHAPED_CASES = [
    # entry, clearance, layer drawn, depth, length, shape, edges, frame width, start along the edge
    ("PWell:block", 2.45, "PWell:block", 1.00, 2.00, "box", EDGES, 9.60, 3.00),
    ("N+Activ", 0.25, "Activ", 1.00, 4.00, "box", EDGES, 9.60, 2.00),
    ("Cont", 0.10, "Cont", 0.16, 0.16, "box", EDGES, 9.60, 2.00),
    ("ContBar", 0.18, "Cont", 0.16, 1.00, "box", EDGES, 9.60, 2.00),
    ("Metal1 wider than 0.30 um", 0.13, "Metal1", 0.31, 2.00, "box", SIDES, 9.60, 8.00),
    ("Metal1 wider than 10 um", 0.51, "Metal1", 10.01, 10.01, "box", SIDES, 15.36, 4.50),
    ("Metal1 bent at 45 degrees", 0.13, "Metal1", 0.25, 2.00, "octagon", SIDES, 9.60, 8.00),
    ("Metal2 wider than 0.39 um", 0.135, "Metal2", 0.40, 2.00, "box", EDGES, 9.60, 2.00),
    ("Metal2 wider than 10 um", 0.495, "Metal2", 10.01, 10.01, "box", EDGES, 15.36, 4.50),
    ("Metal2 bent at 45 degrees", 0.135, "Metal2", 0.25, 2.00, "octagon", EDGES, 9.60, 2.00),
    ("Metal3 wider than 0.39 um", 0.135, "Metal3", 0.40, 2.00, "box", SIDES, 9.60, 8.00),
    ("Metal3 wider than 10 um", 0.495, "Metal3", 10.01, 10.01, "box", SIDES, 15.36, 4.50),
    ("Metal3 bent at 45 degrees", 0.135, "Metal3", 0.25, 2.00, "octagon", SIDES, 9.60, 8.00),
    ("Metal4 wider than 0.39 um", 0.135, "Metal4", 0.40, 2.00, "box", EDGES, 9.60, 2.00),
    ("Metal4 wider than 10 um", 0.495, "Metal4", 10.01, 10.01, "box", EDGES, 15.36, 4.50),
    ("Metal4 bent at 45 degrees", 0.135, "Metal4", 0.25, 2.00, "octagon", EDGES, 9.60, 2.00),
    ("Metal5 wider than 0.39 um", 0.135, "Metal5", 0.40, 2.00, "box", SIDES, 9.60, 8.00),
    ("Metal5 wider than 10 um", 0.495, "Metal5", 10.01, 10.01, "box", SIDES, 15.36, 4.50),
    ("Metal5 bent at 45 degrees", 0.135, "Metal5", 0.25, 2.00, "octagon", SIDES, 9.60, 8.00),
    ("TopMetal2 wider than 5 um", 4.0, "TopMetal2", 5.01, 5.01, "box", EDGES, 14.40, 4.50),
] + [(f"Via{n}", 0.145, f"Via{n}", 0.19, 0.19, "box", EDGES, 9.60, 2.785) for n in range(1, 5)]


def shaped(layer, edge, distance, depth, length, kind, width, start):
    box = edge_box(edge, distance, depth, length, width, start)
    if kind == "octagon":
        return layer, octagon(*box, cut=0.10)
    return layer, db.DBox(*box)


# Metal4 holds only pins and rail pads, so a Metal4 test shape also draws these two complaints.
METAL4_STRAYS = ("Metal4 outside the pins", "Metal4 rail pad")


@pytest.mark.parametrize("entry, clearance, layer, depth, length, kind, edge, width, start", [
    (entry, clearance, layer, depth, length, kind, edge, width, start)
    for entry, clearance, layer, depth, length, kind, edges, width, start in SHAPED_CASES for edge in edges
])
def test_shaped_clearance_from_each_edge(tmp_path, entry, clearance, layer, depth, length, kind, edge, width,
                                         start):
    short = round(clearance - 0.01, 3)
    problems = problems_with(tmp_path, [shaped(layer, edge, short, depth, length, kind, width, start)], width)
    assert any(f"{entry} comes {short:.3f} um from the {edge} edge" in p for p in problems), problems
    problems = problems_with(tmp_path, [shaped(layer, edge, clearance, depth, length, kind, width, start)], width)
    assert [p for p in problems if not any(stray in p for stray in METAL4_STRAYS)] == []


def test_n_activ_under_psd_is_held_to_activ_only(tmp_path):
    # Activ 0.20 um from the left edge fails N+Activ bare and passes under pSD (P+ Activ keeps Act.b's half).
    activ = ("Activ", db.DBox(0.20, 8.00, 1.20, 10.00))
    problems = problems_with(tmp_path, [activ])
    assert any("N+Activ comes 0.200 um from the left edge" in p for p in problems), problems
    assert problems_with(tmp_path, [activ, ("pSD", db.DBox(0.17, 7.97, 1.23, 10.03))]) == []


def test_square_conts_are_no_contbar(tmp_path):
    conts = [("Cont", db.DBox(0.10 + 0.34 * i, 8.00, 0.26 + 0.34 * i, 8.16)) for i in range(3)]
    assert problems_with(tmp_path, conts) == []


def well_box(edge, distance, width=9.60, height=26.46):
    """A 2.00 um square well `distance` inside one edge, clear of the other edges by more than the well rail."""
    if edge in ("bottom", "top"):
        y0 = distance if edge == "bottom" else height - distance - 2.00
        return (3.00, y0, 5.00, y0 + 2.00)
    x0 = distance if edge == "left" else width - distance - 2.00
    return (x0, 8.00, x0 + 2.00, 10.00)


def tied_well(edge, distance, rail, width=9.60, height=26.46):
    """An NWell with an ntap in its middle, a Cont and a Metal1 strip running to the given rail."""
    x0, y0, x1, y1 = well_box(edge, distance, width, height)
    xc, yc = (x0 + x1) / 2, (y0 + y1) / 2
    rail_y = 1.90 if rail == "VEE" else height - 1.90
    return [("NWell", db.DBox(x0, y0, x1, y1)), ("Activ", db.DBox(xc - 0.30, yc - 0.30, xc + 0.30, yc + 0.30)),
            ("Cont", db.DBox(xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)),
            ("Metal1", db.DBox(xc - 0.10, min(yc - 0.10, rail_y), xc + 0.10, max(yc + 0.10, rail_y)))]


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("layer", ["NWell", "nBuLay"])
def test_floating_well_near_an_edge_fails(tmp_path, edge, layer):
    rail = template_check.edge_rail(edge)
    problems = problems_with(tmp_path, [(layer, db.DBox(*well_box(edge, 2.44)))])
    assert any(f"{layer} at " in p and f"within 2.45 um of the {edge} edge and is not on {rail}" in p
               for p in problems), problems
    assert problems_with(tmp_path, [(layer, db.DBox(*well_box(edge, 2.45)))]) == []


@pytest.mark.parametrize("edge, rail", [("top", "VCC"), ("left", "VCC"), ("right", "VCC"), ("bottom", "VEE")])
def test_well_tied_to_its_edge_rail_passes(tmp_path, edge, rail):
    assert problems_with(tmp_path, tied_well(edge, 1.50, rail)) == []


@pytest.mark.parametrize("edge, rail", [("top", "VEE"), ("left", "VEE"), ("right", "VEE"), ("bottom", "VCC")])
def test_well_tied_to_the_other_rail_fails(tmp_path, edge, rail):
    problems = problems_with(tmp_path, tied_well(edge, 1.50, rail))
    wanted = f"within 2.45 um of the {edge} edge and is not on {template_check.edge_rail(edge)}"
    assert any(wanted in p for p in problems), problems


def test_nbulay_joined_to_a_tied_nwell_passes(tmp_path):
    shapes = tied_well("top", 1.50, "VCC")
    x0, y0, x1, y1 = well_box("top", 1.50)
    shapes.append(("nBuLay", db.DBox(x0 + 0.20, y0 + 0.20, x1 - 0.20, y1 - 0.20)))
    assert problems_with(tmp_path, shapes) == []


def test_layer_outside_the_table_fails(tmp_path):
    problems = problems_with(tmp_path, [("RES", db.DBox(3.00, 8.00, 4.00, 9.00))])
    assert any("layer 24/0 is drawn but in no row of the clearance table" in p for p in problems), problems
    assert problems_with(tmp_path, [("EmWind", db.DBox(3.00, 8.00, 4.00, 9.00))]) == []


# Each rule that acts across a junction, with the two entries that meet there.
RULES = [
    ("NBL.b", 1.50, "nBuLay", "nBuLay"), ("NBL.e", 1.00, "nBuLay", "N+Activ"), ("NBL.f", 0.50, "nBuLay", "Activ"),
    ("NW.b", 0.62, "NWell", "NWell"), ("NW.d", 0.31, "NWell", "N+Activ"), ("NW.d1", 0.62, "NWell", "ThickGateOx"),
    ("NW.f", 0.24, "NWell", "Activ"), ("NW.f1", 0.62, "NWell", "ThickGateOx"), ("nmosi.c", 0.39, "NWell", "Activ"),
    ("PWB.b", 0.62, "PWell:block", "PWell:block"), ("PWB.c", 0.62, "PWell:block", "NWell"),
    ("PWB.e", 0.31, "PWell:block", "N+Activ"), ("PWB.e1", 0.62, "PWell:block", "ThickGateOx"),
    ("PWB.f", 0.24, "PWell:block", "Activ"), ("PWB.f1", 0.62, "PWell:block", "ThickGateOx"),
    ("NW.b1 (PWell:block on NWell)", 1.80, "PWell:block", "NWell"),
    ("NBL.c (PWell:block on nBuLay)", 3.20, "PWell:block", "nBuLay"),
    ("NBL.d (PWell:block on NWell)", 2.20, "PWell:block", "nBuLay"),
    ("Act.b", 0.21, "Activ", "Activ"), ("Gat.b", 0.18, "GatPoly", "GatPoly"), ("Gat.d", 0.07, "GatPoly", "Activ"),
    ("Gat.b1", 0.25, "ThickGateOx", "ThickGateOx"),
    ("TGO.b", 0.27, "ThickGateOx", "Activ"), ("TGO.d", 0.34, "ThickGateOx", "GatPoly"),
    ("TGO.e", 0.86, "ThickGateOx", "ThickGateOx"),
    ("pSD.b", 0.31, "pSD", "pSD"), ("pSD.d", 0.18, "pSD", "N+Activ"), ("pSD.j", 0.30, "pSD", "N+Activ"),
    ("pSD.j1", 0.40, "pSD", "ThickGateOx"), ("pSD.m", 0.18, "pSD", "PolyRes"), ("pSD.m", 0.18, "pSD", "GatPoly"),
    ("nSDB.b", 0.31, "nSD:block", "nSD:block"), ("nSDB.c", 0.31, "nSD:block", "pSD"),
    ("EXTB.b", 0.31, "EXTBlock", "EXTBlock"), ("EXTB.c", 0.31, "EXTBlock", "pSD"),
    ("Sal.b", 0.42, "SalBlock", "SalBlock"), ("Sal.d", 0.20, "SalBlock", "Activ"),
    ("Sal.d", 0.20, "SalBlock", "GatPoly"), ("Sal.d", 0.20, "SalBlock", "PolyRes"), ("Sal.e", 0.20, "SalBlock", "Cont"),
    ("Cnt.b", 0.18, "Cont", "Cont"), ("Cnt.b1", 0.20, "Cont", "Cont"), ("Cnt.e", 0.14, "Cont", "Activ"),
    ("Cnt.f", 0.11, "Cont", "GatPoly"), ("Cnt.g1", 0.09, "Cont", "pSD"),
    ("CntB.b", 0.28, "ContBar", "ContBar"), ("CntB.b1", 0.36, "ContBar", "ContBar"),
    ("CntB.b2", 0.22, "ContBar", "Cont"),
    ("npnG2.d", 1.21, "TRANS", "N+Activ"), ("npnG2.d", 1.21, "TRANS", "NWell"),
    ("npnG2.d", 1.21, "TRANS", "PWell:block"), ("npnG2.d", 1.21, "TRANS", "nBuLay"),
    ("npnG2.d", 1.21, "TRANS", "nSD:block"), ("npnG2.d1", 0.90, "TRANS", "GatPoly"),
    ("npnG2.d2", 0.90, "TRANS", "SalBlock"), ("npnG2.e", 0.27, "TRANS", "Cont"),
    ("M1.b", 0.18, "Metal1", "Metal1"), ("M1.e", 0.22, "Metal1 wider than 0.30 um", "Metal1"),
    ("M1.f", 0.60, "Metal1 wider than 10 um", "Metal1"), ("M1.i", 0.22, "Metal1 bent at 45 degrees", "Metal1"),
    ("TV1.b", 0.42, "TopVia1", "TopVia1"), ("TM1.b", 1.64, "TopMetal1", "TopMetal1"),
    ("TV2.b", 1.06, "TopVia2", "TopVia2"), ("TM2.b", 2.00, "TopMetal2", "TopMetal2"),
    ("TM2.bR", 5.00, "TopMetal2 wider than 5 um", "TopMetal2"),
]
for n in range(2, 6):
    RULES += [(f"M{n}.b", 0.21, f"Metal{n}", f"Metal{n}"),
              (f"M{n}.e", 0.24, f"Metal{n} wider than 0.39 um", f"Metal{n}"),
              (f"M{n}.f", 0.60, f"Metal{n} wider than 10 um", f"Metal{n}"),
              (f"M{n}.i", 0.24, f"Metal{n} bent at 45 degrees", f"Metal{n}")]
for n in range(1, 5):
    RULES.append((f"V{n}.b1", 0.29, f"Via{n}", f"Via{n}"))


@pytest.mark.parametrize("rule, value, first, second", RULES)
def test_entries_meeting_at_a_junction_add_up_to_the_rule(rule, value, first, second):
    clearance = template.load().edge_clearance
    assert clearance[first] + clearance[second] >= value - 1e-9, f"{rule}: {first} + {second} < {value}"


def test_wells_off_the_rails_keep_the_different_net_rules():
    tpl = template.load()
    clearance = tpl.edge_clearance
    for rule, value, near in (("NW.b1", 1.80, "NWell"), ("NBL.d", 2.20, "NWell"), ("NBL.d", 2.20, "nBuLay"),
                              ("NBL.c", 3.20, "nBuLay")):
        assert tpl.well_rail + clearance[near] >= value - 1e-9, rule
    assert 2 * tpl.well_rail >= 3.20 - 1e-9, "NBL.c between two wells off the rails"


@pytest.mark.parametrize("edge", SIDES)
def test_metal1_at_a_side_outside_the_rails_fails(tmp_path, edge):
    # A Metal1 line 0.20 um wide, narrow enough for M1.b alone.
    problems = problems_with(tmp_path, [shaped("Metal1", edge, 0.08, 0.20, 2.00, "box", 9.60, 8.00)])
    assert any(f"Metal1 comes 0.080 um from the {edge} edge" in p for p in problems), problems
    assert problems_with(tmp_path, [shaped("Metal1", edge, 0.09, 0.20, 2.00, "box", 9.60, 8.00)]) == []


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
    ({"Metal9 wider than 0.39 um": 0.135}, "names 'Metal9 wider than 0.39 um'"),
    ({"Metal2 wider than some um": 0.135}, "names 'Metal2 wider than some um'"),
    ({"TopMetal1 bent at 45 degrees": 0.82}, "names 'TopMetal1 bent at 45 degrees'"),
    ({"Metal1 wider than 0.30 um": 0}, "garbled value 0"),
])
def test_garbled_edge_clearance_table_fails(table, words):
    with pytest.raises(spec.SpecError, match=words):
        template.edge_clearance(table)


@pytest.mark.parametrize("table", [{}, {"well_rail_um": 0}, {"well_rail_um": -2.45}, {"well_rail_um": "2.45"},
                                   {"well_rail_um": True}])
def test_garbled_well_rail_fails(table):
    with pytest.raises(spec.SpecError, match="well_rail_um"):
        template.well_rail(table)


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
