"""The LEF writer from the command line: a second run into the same folder, and a GDS it can't read."""
import subprocess
import sys

from stelvo import spec, template_check
from tests import slice_fixture


def run_lef(*args):
    return subprocess.run([sys.executable, "-m", "stelvo.lef", *args], capture_output=True, text=True,
                          cwd=spec.ROOT)


def test_second_run_into_one_folder_passes(tmp_path):
    gds = tmp_path / "gds"
    gds.mkdir()
    slice_fixture.build(gds / "stv_latch.gds")
    out = tmp_path / "lef"
    for run in (1, 2):
        result = run_lef("--gds", str(gds), "--out", str(out), "stv_latch")
        assert result.returncode == 0, f"run {run}: {result.stderr}"
        assert result.stderr == ""
        assert template_check.check_lef(out / "stv_latch.lef", gds_path=gds / "stv_latch.gds") == []


def test_garbled_gds_fails_with_a_message(tmp_path):
    (tmp_path / "stv_latch.gds").write_bytes(b"not a gds file at all")
    result = run_lef("--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "stv_latch")
    assert result.returncode == 1
    assert "unreadable GDS" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "lef" / "stv_latch.lef").exists()


def test_missing_gds_fails_with_a_message(tmp_path):
    result = run_lef("--gds", str(tmp_path), "--out", str(tmp_path / "lef"), "stv_latch")
    assert result.returncode == 1
    assert "missing GDS" in result.stderr
    assert "Traceback" not in result.stderr
