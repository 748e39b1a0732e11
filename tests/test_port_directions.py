"""Port directions and LEF USE through stelvo/port_directions.py, on the real views and on faulty copies."""
import re
import shutil
import subprocess
import sys

import pytest

from stelvo import port_directions, spec

ROOT = spec.ROOT
CELLS = sorted(spec.load()["cells"])


class Views:
    """Copies of one cell's symbol, schematic and LEF in a tmp folder."""

    def __init__(self, tmp_path, cell):
        self.cell = cell
        self.xschem = tmp_path / "xschem"
        self.lef_folder = tmp_path / "lef"
        self.xschem.mkdir()
        self.lef_folder.mkdir()
        self.sym = self.xschem / f"{cell}.sym"
        self.sch = self.xschem / f"{cell}.sch"
        self.lef = self.lef_folder / f"{cell}.lef"
        shutil.copy(ROOT / "xschem" / f"{cell}.sym", self.sym)
        shutil.copy(ROOT / "xschem" / f"{cell}.sch", self.sch)
        shutil.copy(ROOT / "lef" / f"{cell}.lef", self.lef)

    def problems(self):
        return port_directions.problems(self.cell, xschem_dir=self.xschem,
                                        lef_pattern=str(self.lef_folder / "{cell}.lef"))

    def replace(self, path, old, new):
        text = path.read_text()
        assert text.count(old) == 1, f"{old!r} is not exactly once in {path.name}"
        path.write_text(text.replace(old, new))

    def symbol_line(self, port):
        lines = [line for line in self.sym.read_text().splitlines(keepends=True)
                 if line.startswith("B 5 ") and f"{{name={port} " in line]
        assert len(lines) == 1, port
        return lines[0]

    def schematic_line(self, port):
        pattern = re.compile(rf"^C \{{(?:i|o|io)pin\.sym\}} .*\blab={port}\}}\n", re.M)
        lines = pattern.findall(self.sch.read_text())
        assert len(lines) == 1, port
        return lines[0]

    def lef_block(self, port):
        match = re.search(rf"^  PIN {port}\n.*?^  END {port}\n", self.lef.read_text(), re.M | re.S)
        assert match, port
        return match.group(0)

    def change_lef_pin(self, port, old, new):
        block = self.lef_block(port)
        assert block.count(old) == 1, f"{old!r} is not exactly once in PIN {port}"
        self.replace(self.lef, block, block.replace(old, new))


@pytest.fixture
def latch(tmp_path):
    return Views(tmp_path, "stv_latch")


# Real views

@pytest.mark.parametrize("cell", CELLS)
def test_real_cell_agrees(cell):
    assert port_directions.problems(cell) == []


# Flipped directions

def test_flip_in_symbol_names_port_and_both_views(latch):
    latch.replace(latch.sym, "{name=Q dir=out ", "{name=Q dir=in ")
    assert latch.problems() == [
        f"stv_latch: port Q is in in {latch.sym} but opin.sym in {latch.sch}",
        f"stv_latch: port Q is in in {latch.sym} but OUTPUT in {latch.lef}",
    ]


def test_flip_in_lef_names_port_and_both_views(latch):
    latch.change_lef_pin("D", "DIRECTION INPUT ;", "DIRECTION OUTPUT ;")
    assert latch.problems() == [f"stv_latch: port D is in in {latch.sym} but OUTPUT in {latch.lef}"]


def test_flip_in_schematic_only_fails(latch):
    line = latch.schematic_line("CK_N")
    latch.replace(latch.sch, line, line.replace("{ipin.sym}", "{iopin.sym}"))
    assert latch.problems() == [f"stv_latch: port CK_N is in in {latch.sym} but iopin.sym in {latch.sch}"]


@pytest.mark.parametrize("cell, port, old, new, pin_type", [
    ("stv_latch", "VCC", "POWER", "GROUND", "supply"),
    ("stv_mux2", "VEE", "GROUND", "POWER", "supply"),
    ("stv_bias", "VBIAS", "ANALOG", "SIGNAL", "bias"),
])
def test_flipped_use_fails(tmp_path, cell, port, old, new, pin_type):
    views = Views(tmp_path, cell)
    views.change_lef_pin(port, f"USE {old} ;", f"USE {new} ;")
    assert views.problems() == [
        f"{cell}: port {port} is USE {new} in {views.lef} but {pin_type} (USE {old}) in spec/electrical.toml"]


# Missing ports and files

@pytest.mark.parametrize("view", ["sym", "sch", "lef"])
def test_port_missing_from_a_view_fails(latch, view):
    if view == "sym":
        latch.replace(latch.sym, latch.symbol_line("Q_N"), "")
    elif view == "sch":
        latch.replace(latch.sch, latch.schematic_line("Q_N"), "")
    else:
        latch.replace(latch.lef, latch.lef_block("Q_N"), "")
    assert latch.problems() == [f"stv_latch: port Q_N is missing from {getattr(latch, view)}"]


@pytest.mark.parametrize("view", ["sym", "sch", "lef"])
def test_missing_file_fails(latch, view):
    path = getattr(latch, view)
    path.unlink()
    assert latch.problems() == [f"stv_latch: {path}: missing file"]


# Garbled lines

@pytest.mark.parametrize("old, new, wanted", [
    ("{name=D dir=in ", "{dir=in ", "pin box without name="),
    ("{name=D dir=in ", "{name=D dir=input ", "pin box D has an unknown dir=input"),
])
def test_garbled_symbol_pin_fails(latch, old, new, wanted):
    latch.replace(latch.sym, old, new)
    found = latch.problems()
    assert len(found) == 1
    assert re.fullmatch(rf"stv_latch: {re.escape(str(latch.sym))} line \d+: {re.escape(wanted)}", found[0])


@pytest.mark.parametrize("new, wanted", [
    ("", "PIN VBIAS has no DIRECTION"),
    ("    DIRECTION INPUT ;\n    DIRECTION INPUT ;\n", "PIN VBIAS has a second DIRECTION"),
])
def test_lef_pin_without_one_direction_fails(latch, new, wanted):
    latch.change_lef_pin("VBIAS", "    DIRECTION INPUT ;\n", new)
    found = latch.problems()
    assert len(found) == 1
    assert re.fullmatch(rf"stv_latch: {re.escape(str(latch.lef))} line \d+: {wanted}", found[0])


def test_unknown_cell_names_cell_and_spec():
    with pytest.raises(port_directions.UnknownCell, match="stv_nonesuch: unknown cell, spec/electrical.toml"):
        port_directions.problems("stv_nonesuch")


# Command line

def test_command_line_passes_on_real_cells():
    cells = ["stv_latch", "stv_mux2", "stv_buf_t1", "stv_bias"]
    result = subprocess.run([sys.executable, "-m", "stelvo.port_directions", *cells],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = spec.load()
    assert result.stdout.splitlines() == [f"{cell}: {len(spec.cell(data, cell)['ports'])} ports agree"
                                          for cell in cells]


def test_command_line_exits_1_on_a_problem(latch, capsys):
    latch.change_lef_pin("Q", "DIRECTION OUTPUT ;", "DIRECTION INPUT ;")
    code = port_directions.main(["--xschem", str(latch.xschem), "--lef", str(latch.lef_folder / "{cell}.lef"),
                                 "stv_latch"])
    assert code == 1
    assert capsys.readouterr().out == f"stv_latch: port Q is out in {latch.sym} but INPUT in {latch.lef}\n"


def test_command_line_exits_2_on_unknown_cell(capsys):
    assert port_directions.main(["stv_latch", "stv_nonesuch"]) == 2
    assert "stv_nonesuch: unknown cell" in capsys.readouterr().err
