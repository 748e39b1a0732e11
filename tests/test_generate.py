"""The layout generator: an unknown cell fails and names it, a cell is written into a folder, and the
generation-time checks refuse a width just off the pitch and a shape just outside the box."""
import os
import subprocess
import sys

import klayout.db as db
import pytest

from stelvo import generate, spec, template, template_check

ROOT = spec.ROOT


def run_generate(*args):
    return subprocess.run([sys.executable, "-m", "stelvo.generate", *args], capture_output=True, text=True)


def test_unknown_cell_fails_and_names_it(tmp_path):
    result = run_generate("--out", str(tmp_path), "stv_nonesuch")
    assert result.returncode != 0
    assert "stv_nonesuch" in result.stderr
    assert not list(tmp_path.iterdir())


def test_no_cell_named_fails(tmp_path):
    assert run_generate("--out", str(tmp_path)).returncode != 0


def test_latch_written_and_held_to_the_template(tmp_path):
    result = run_generate("--out", str(tmp_path), "stv_latch")
    assert result.returncode == 0, result.stderr
    path = tmp_path / "stv_latch.gds"
    assert template_check.check_gds(path) == []
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["stv_latch"]
    pin_layer = layout.layer(*template.LAYERS["Metal4.text"])
    labels = [shape.text_string for shape in top[0].each_shape(pin_layer) if shape.is_text()]
    signal_ports = spec.cell(spec.load(), "stv_latch")["ports"][:6]
    assert sorted(labels) == sorted(signal_ports)
    # Self-contained: the kit's PCells were written as plain cells, no library references.
    assert not any(cell.is_proxy() for cell in layout.each_cell())


def frame_cell(width, extra=None):
    """A bare cell with a boundary of the given width and, optionally, one Metal1 box; the layout is
    returned too, since a cell lives only as long as its layout."""
    layout = generate.new_layout()
    cell = layout.create_cell("probe")
    tpl = template.load()
    boundary = layout.layer(*template.LAYERS["prBoundary"])
    cell.shapes(boundary).insert(db.DBox(0, 0, width, tpl.height))
    if extra is not None:
        cell.shapes(layout.layer(*template.LAYERS["Metal1"])).insert(db.DBox(*extra))
    return layout, cell, tpl


def test_width_on_the_pitch_passes():
    _layout, cell, tpl = frame_cell(4 * 0.48, extra=(0, 0, 4 * 0.48, 1.0))
    generate.check_cell(cell, tpl)


@pytest.mark.parametrize("width", [4 * 0.48 + 0.005, 4 * 0.48 - 0.005])
def test_width_just_off_the_pitch_fails(width):
    _layout, cell, tpl = frame_cell(width)
    with pytest.raises(generate.GenerateError, match="pitch"):
        generate.check_cell(cell, tpl)


@pytest.mark.parametrize("extra", [(-0.005, 1, 1, 2), (1, 1, 4 * 0.48 + 0.005, 2), (1, -0.005, 1.5, 1),
                                   (1, 26.0, 1.5, 26.465)])
def test_shape_just_outside_the_box_fails(extra):
    _layout, cell, tpl = frame_cell(4 * 0.48, extra=extra)
    with pytest.raises(generate.GenerateError, match="outside the box"):
        generate.check_cell(cell, tpl)


def test_missing_boundary_fails():
    layout = generate.new_layout()
    cell = layout.create_cell("probe")
    with pytest.raises(generate.GenerateError, match="prBoundary"):
        generate.check_cell(cell, template.load())


def test_bias_written_and_held_to_the_template(tmp_path):
    result = run_generate("--out", str(tmp_path), "stv_bias")
    assert result.returncode == 0, result.stderr
    assert template_check.check_gds(tmp_path / "stv_bias.gds") == []


def test_pcells_load_while_another_generator_holds_the_kit_temp_names(tmp_path):
    """The kit writes its preprocessed PCell modules to fixed names in the temp folder; a name taken by another
    process (here a folder in its place) must not stop a generator."""
    (tmp_path / "via_stack_code_pre.py").mkdir()
    run = subprocess.run([sys.executable, "-c", "from stelvo.layout import kit; kit.load_library()"], cwd=ROOT,
                         env={**os.environ, "TMPDIR": str(tmp_path)}, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    assert sorted(p.name for p in tmp_path.iterdir()) == ["via_stack_code_pre.py"]
