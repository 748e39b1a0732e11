"""The ngspice set-up shared by the benches, the function check and the characteriser (stelvo/ngspice.py)."""
import os
import re

import pytest

from stelvo import benchrun, ngspice

TT = 'name = "tt"\nprocess = "tt"\nvdd = 1.5\ntemp = 27\n'


def write_limits(folder, name, text):
    path = folder / name
    path.write_bytes(text if isinstance(text, bytes) else text.encode())
    return path


def fake_ngspice(monkeypatch, folder, output="", exit_code=0):
    """Puts an ngspice on PATH that prints output, exits with exit_code and writes no file, and points PDK_ROOT
    at a kit folder that holds only a .spiceinit."""
    bin_dir = folder / "fake_bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\nexit {exit_code}\n")
    script.chmod(0o755)
    kit = folder / "fake_pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    (kit / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ.get('PATH', '')}")
    monkeypatch.setenv("PDK_ROOT", str(folder / "fake_pdk"))


# --- the locked limits files ---

def test_locked_corners_load_and_agree():
    typical = ngspice.load(ngspice.LIMITS)
    cold = ngspice.load(ngspice.COLD_LIMITS)
    assert typical["tt"] == cold["tt"]
    assert ngspice.load_all() == {**typical, **cold}
    assert ngspice.get("ss_cold").temp == -40.0


# --- limits files that cannot be read ---

@pytest.mark.parametrize("text, message", [
    ("[[corner]\n" + TT, "garbled TOML"),
    (b"\xff\xfe[[corner]]\n", "garbled TOML"),
    ("[corner]\n" + TT, "corner is not an array of tables"),
    ("corner = 3\n", "corner is not an array of tables"),
    ("[[corner]]\n" + TT.replace("vdd = 1.5", 'vdd = "high"'), "tt: key vdd has a garbled value 'high'"),
    ("[[corner]]\n" + TT.replace("temp = 27", "temp = true"), "tt: key temp has a garbled value True"),
    ("[[corner]]\n" + TT + 'lib = "lib/stelvo_tt_1p50V_27C.lib"\n', "tt: key lib has a garbled value"),
    ("[[corner]]\n" + TT + 'hbt = 3\n', "tt: key hbt has a garbled value 3"),
    ('include = "signoff/stelvo.spec.toml"\n', "no \\[\\[corner\\]\\]"),
], ids=["toml", "bytes", "table", "number", "vdd", "temp", "lib", "hbt", "empty"])
def test_garbled_limits_file_fails_and_names_it(tmp_path, text, message):
    path = write_limits(tmp_path, "garbled.limits.toml", text)
    with pytest.raises(ngspice.NgspiceSetupError, match=f"^{re.escape(str(path))}: .*{message}"):
        ngspice.load(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceSetupError, match="none.limits.toml: missing file"):
        ngspice.load(tmp_path / "none.limits.toml")


@pytest.mark.parametrize("key", ["name", "process", "vdd", "temp"])
def test_corner_lacking_a_key_fails(tmp_path, key):
    text = "[[corner]]\n" + re.sub(rf"^{key} = .*\n", "", TT, flags=re.MULTILINE)
    assert text.count("\n") == TT.count("\n")
    path = write_limits(tmp_path, "short.limits.toml", text)
    with pytest.raises(ngspice.NgspiceSetupError, match=f"short.limits.toml: .*lacks '{key}'"):
        ngspice.load(path)


def test_corner_named_twice_in_one_file_fails(tmp_path):
    path = write_limits(tmp_path, "twice.limits.toml", "[[corner]]\n" + TT + "[[corner]]\n" + TT)
    with pytest.raises(ngspice.NgspiceSetupError, match="twice.limits.toml: corner tt is named twice"):
        ngspice.load(path)


# --- a corner named in both limits files ---

@pytest.mark.parametrize("change", ["temp = 28\n", "vdd = 1.65\n", 'process = "ss"\n', 'hbt = "wcs"\n',
                                    'lib = ["lib/stelvo_tt_1p50V_28C.lib"]\n'])
def test_corner_that_differs_between_files_fails(tmp_path, change):
    key = change.split(" ")[0]
    changed = re.sub(rf"^{key} = .*\n", "", TT, flags=re.MULTILINE) + change
    first = write_limits(tmp_path, "first.limits.toml", "[[corner]]\n" + TT)
    second = write_limits(tmp_path, "second.limits.toml", "[[corner]]\n" + changed)
    with pytest.raises(ngspice.NgspiceSetupError, match="corner tt differs between the limits files"):
        ngspice.load_all((first, second))


def test_corner_named_in_both_files_loads_when_the_same(tmp_path):
    # An absent res, cap or hbt means typ, so both spellings are one corner.
    first = write_limits(tmp_path, "first.limits.toml", "[[corner]]\n" + TT)
    second = write_limits(tmp_path, "second.limits.toml", "[[corner]]\n" + TT + 'hbt = "typ"\n')
    assert list(ngspice.load_all((first, second))) == ["tt"]


def test_a_garbled_second_file_fails_the_pair(tmp_path):
    first = write_limits(tmp_path, "first.limits.toml", "[[corner]]\n" + TT)
    second = write_limits(tmp_path, "second.limits.toml", "[[corner]\n")
    with pytest.raises(ngspice.NgspiceSetupError, match="second.limits.toml: garbled TOML"):
        ngspice.load_all((first, second))


# --- trouble lines of ngspice's output ---

# One line of ngspice 45 for each pattern of ngspice.TROUBLE.
TROUBLE_LINES = {
    r"^\s*error\b": "Error: measure  t_cross  when(WHEN) : out of interval",
    r"^\s*\.?meas\w*\b.*\bfailed": " .meas tran t_cross when v(a)=2 rise=1 failed!",
    r"checkvalid": "Warning from checkvalid: vector y is not available or has zero length.",
    r"no simulations run": "no simulations run!",
    r"timestep too small": "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
    r"simulation\(s\) aborted": "tran simulation(s) aborted",
    r"simulation interrupted": "Simulation interrupted due to error!",
    r"could not find a valid modelname": "could not find a valid modelname",
    r"unknown subckt": "Error: unknown subckt: xdut a a_n b b_n s s_n y y_n vcc vee vbias stv_mux2",
    r"^\s*fatal": "Fatal: Tox = 0 is not positive.",
}

HARMLESS_LINES = [
    "Note: No compatibility mode selected!",
    "Circuit: * bias_ref at tt, vdd = 1.5 V, 27 C (stelvo/benchrun.py)",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "No. of Data Rows : 1",
    "vcc_v = 1.500000e+00",
    "error_pct = 4.0e-01",
    "r0_y                =  1.304648e+00",
    "Note: Simulation executed from .control section",
]
CLEAN = "\n".join(HARMLESS_LINES) + "\n"


def test_every_trouble_pattern_has_a_line():
    assert sorted(TROUBLE_LINES) == sorted(pattern.pattern for pattern in ngspice.TROUBLE)


@pytest.mark.parametrize("pattern", sorted(TROUBLE_LINES))
def test_trouble_line_is_recognised(pattern):
    line = TROUBLE_LINES[pattern]
    compiled = next(p for p in ngspice.TROUBLE if p.pattern == pattern)
    assert compiled.search(line), line
    assert ngspice.trouble_line(CLEAN + line + "\n" + CLEAN) == line.strip()


@pytest.mark.parametrize("line", HARMLESS_LINES)
def test_harmless_line_is_not_trouble(line):
    assert ngspice.trouble_line(line + "\n") is None


# --- the kit and the run folder ---

def test_run_folder_gets_the_kit_spiceinit_and_one_thread(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    ngspice.prepare_folder(folder)
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set ngbehavior=hsa"
    assert lines[-1] == "set num_threads=1"
    assert ngspice.environment()["OMP_NUM_THREADS"] == "1"


def test_kit_without_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.NgspiceSetupError, match="^no .*nokit.*\\.spiceinit$"):
        ngspice.prepare_folder(tmp_path)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.NgspiceSetupError, match="PDK_ROOT is not set"):
        ngspice.model_lines(ngspice.get("tt"))


@pytest.mark.parametrize("name, sections", [
    ("tt", ["mos_tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]),
    ("ss", ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss"]),
    ("ff_cold", ["mos_ff", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff"]),
])
def test_model_sections_of_each_corner(tmp_path, monkeypatch, name, sections):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = ngspice.model_lines(ngspice.get(name))
    assert [line.split()[-1] for line in lines] == sections
    assert [line.split("/")[-1].split()[0] for line in lines] == [
        "cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib", "cornerDIO.lib"]


def test_mismatch_sections_of_a_sample(tmp_path, monkeypatch):
    """A mismatch sample takes the kit's *_mismatch twin of every section that has one, as signoff's samples do
    (the diodes have none)."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = ngspice.model_lines(ngspice.get("ss"), mismatch=True)
    assert [line.split()[-1] for line in lines] == [
        "mos_ss_mismatch", "mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch", "hbt_wcs_mismatch", "dio_ss"]


def test_a_seeded_deck_is_one_mismatch_sample(tmp_path):
    deck = tmp_path / "echo.sp"
    deck.write_text("echo\n.control\necho vdd = 1\n.endc\n.end\n")
    plain = benchrun.deck_text(deck, [], "tt", 1.5)
    seeded = benchrun.deck_text(deck, [], "tt", 1.5, seed=7).splitlines()
    assert "_mismatch" not in plain and ".option seed" not in plain
    assert seeded.count(".option seed=7") == 1
    assert sum(line.endswith("_mismatch") for line in seeded) == len(ngspice.MISMATCH_PARTS)
