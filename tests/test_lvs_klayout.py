"""The kit's KLayout LVS deck on the cells, and the verdict read from its log (stelvo/lvs_klayout.py)."""
import pathlib
import shutil
import subprocess
import sys

import pytest

from stelvo import generate, lvs_klayout, spec

ROOT = spec.ROOT
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "lvs_klayout"
FAULTS = pathlib.Path(__file__).resolve().parent / "faults"
CELLS = ["stv_latch", "stv_mux2", "stv_buf_t1", "stv_bias"]
NETLIST = "/nowhere/stv_latch.lvs.spice"

# fault patch -> the cell whose KLayout verdict it must fail
FAULT_CELLS = {
    "mux2_data_select_swapped.patch": "stv_mux2",
    "latch_cross_couple_cut.patch": "stv_latch",
    "latch_tail_width_past_tolerance.patch": "stv_latch",
}


def case(name):
    return (CASES / name).read_text().replace("@NETLIST@", NETLIST)


# --- the verdict of one log ---------------------------------------------------------------------------------

def test_a_matching_log_passes():
    result = lvs_klayout.verdict(case("match.txt"), NETLIST)
    assert result.matched, result.reason


def test_a_mismatch_fails():
    result = lvs_klayout.verdict(case("mismatch.txt"), NETLIST)
    assert not result.matched
    assert "don't match" in result.reason


def test_an_extraction_only_run_fails():
    result = lvs_klayout.verdict(case("extraction_only.txt"), NETLIST)
    assert not result.matched
    assert "extraction only" in result.reason


def test_a_log_without_the_match_line_fails():
    text = "\n".join(line for line in case("match.txt").splitlines() if lvs_klayout.MATCH_LINE not in line)
    result = lvs_klayout.verdict(text, NETLIST)
    assert not result.matched
    assert "neither" in result.reason


def test_a_garbled_log_fails():
    result = lvs_klayout.verdict(case("garbled.txt"), NETLIST)
    assert not result.matched
    assert "unparsed" in result.reason


def test_an_empty_log_fails():
    assert not lvs_klayout.verdict("", NETLIST).matched
    assert not lvs_klayout.verdict("\n  \n", NETLIST).matched


def test_a_log_cut_before_the_end_fails():
    lines = case("match.txt").splitlines()
    cut = next(i for i, line in enumerate(lines) if "Starting SG13G2 LVS Comparison" in line)
    result = lvs_klayout.verdict("\n".join(lines[:cut]), NETLIST)
    assert not result.matched
    assert "ends before" in result.reason


def test_an_error_line_fails_even_beside_the_match_line():
    text = case("match.txt") + "\n2026-12-20 00:16:29 +0000: Memory Usage (1K) : ERROR : port Q unmatched\n"
    result = lvs_klayout.verdict(text, NETLIST)
    assert not result.matched
    assert "port Q unmatched" in result.reason


def test_a_log_of_another_netlist_fails():
    result = lvs_klayout.verdict(case("match.txt"), "/nowhere/stv_mux2.lvs.spice")
    assert not result.matched
    assert "compared against" in result.reason


def test_a_log_without_the_netlist_line_fails():
    text = "\n".join(line for line in case("match.txt").splitlines() if lvs_klayout.NETLIST_LINE not in line)
    assert not lvs_klayout.verdict(text, NETLIST).matched


# --- rows of signoff/pending and the judgement of a cell ---------------------------------------------------

def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("brief:stv_tie  not built\nlvs-klayout:stv_bias   the deck reads QB as Nx = 8\n")
    assert lvs_klayout.pending_rows(pending) == {"stv_bias": "the deck reads QB as Nx = 8"}


def test_a_row_without_a_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("lvs-klayout:stv_bias\n")
    with pytest.raises(lvs_klayout.LvsError, match="reason"):
        lvs_klayout.pending_rows(pending)


def test_a_missing_pending_file_fails(tmp_path):
    with pytest.raises(lvs_klayout.LvsError, match="missing"):
        lvs_klayout.pending_rows(tmp_path / "pending")


MATCH = lvs_klayout.Verdict(True, "netlists match")
MISMATCH = lvs_klayout.Verdict(False, "Netlists don't match")


def test_a_match_without_a_row_passes():
    assert lvs_klayout.judge("stv_latch", MATCH, {})[0] == "match"


def test_a_failing_cell_with_its_row_is_open():
    status, text = lvs_klayout.judge("stv_bias", MISMATCH, {"stv_bias": "seen: ntap1"})
    assert status == "open"
    assert "seen: ntap1" in text


def test_a_failing_cell_without_a_row_fails():
    assert lvs_klayout.judge("stv_bias", MISMATCH, {"stv_latch": "other"})[0] == "FAIL"


def test_a_row_whose_cell_matches_fails():
    status, text = lvs_klayout.judge("stv_latch", MATCH, {"stv_latch": "stale"})
    assert status == "FAIL"
    assert "remove the row" in text


# --- inputs that must fail before the deck runs ---------------------------------------------------------------

def test_a_missing_netlist_fails(tmp_path):
    result = lvs_klayout.run_cell("stv_latch", tmp_path / "stv_latch.gds", tmp_path / "none.spice", tmp_path / "run")
    assert not result.matched
    assert "no netlist" in result.reason


def test_an_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "stv_latch.lvs.spice"
    netlist.write_text("\n")
    result = lvs_klayout.run_cell("stv_latch", tmp_path / "stv_latch.gds", netlist, tmp_path / "run")
    assert not result.matched
    assert "empty" in result.reason


def test_a_netlist_of_another_cell_fails(tmp_path):
    netlist = tmp_path / "stv_latch.lvs.spice"
    netlist.write_text(".subckt stv_mux2 A Y\n.ends\n")
    result = lvs_klayout.run_cell("stv_latch", tmp_path / "stv_latch.gds", netlist, tmp_path / "run")
    assert not result.matched
    assert ".subckt stv_latch" in result.reason


def test_a_missing_layout_fails(tmp_path, netlist_dir):
    result = lvs_klayout.run_cell("stv_latch", tmp_path / "stv_latch.gds", netlist_dir / "stv_latch.lvs.spice",
                                  tmp_path / "run")
    assert not result.matched
    assert "no layout" in result.reason


def test_a_missing_kit_fails(tmp_path, netlist_dir, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    result = lvs_klayout.run_cell("stv_latch", tmp_path / "stv_latch.gds", netlist_dir / "stv_latch.lvs.spice",
                                  tmp_path / "run")
    assert not result.matched
    assert "PDK_ROOT" in result.reason


# --- the deck on the cells and on the three planted faults ----------------------------------------------------

def patched_gds(folder, patch, cell):
    """GDS of `cell` from a copy of the generators with `patch` applied."""
    copy = folder / "copy"
    for part in ("stelvo", "spec"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    subprocess.run([sys.executable, "-m", "stelvo.generate", "--out", "gds", cell], cwd=copy, check=True,
                   capture_output=True)
    return copy / "gds" / f"{cell}.gds"


def kit_deck(cell, gds, folder, netlist_dir):
    return lvs_klayout.run_cell(cell, gds, netlist_dir / f"{cell}.lvs.spice", folder / "run")


@pytest.mark.parametrize("cell", CELLS)
def test_each_cell_matches_in_the_kit_deck(tmp_path, netlist_dir, cell):
    result = kit_deck(cell, generate.write(cell, tmp_path / "gds"), tmp_path, netlist_dir)
    assert result.matched, result.reason


@pytest.mark.parametrize("patch", sorted(FAULT_CELLS))
def test_each_fault_fails_the_kit_deck(tmp_path, netlist_dir, patch):
    cell = FAULT_CELLS[patch]
    result = kit_deck(cell, patched_gds(tmp_path, FAULTS / patch, cell), tmp_path, netlist_dir)
    assert not result.matched
    assert "don't match" in result.reason


def test_fault_patches_say_they_are_deliberate():
    for patch in FAULT_CELLS:
        assert "DELIBERATE TEST BUG" in (FAULTS / patch).read_text().splitlines()[0]


# --- the command line -----------------------------------------------------------------------------------------

def test_command_fails_on_a_row_for_a_cell_not_run(tmp_path, capsys):
    pending = tmp_path / "pending"
    pending.write_text("lvs-klayout:stv_ring7  not drawn\n")
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    code = lvs_klayout.main(["--gds", str(tmp_path), "--netlist", str(netlists), "--out", str(tmp_path / "out"),
                             "--pending", str(pending), "stv_latch"])
    out = capsys.readouterr().out
    assert code == 1
    assert "stv_latch: FAIL: no netlist" in out
    assert "stv_ring7" in out
