"""The xschem netlist export (stelvo/netlists.py) and what the schematics must hold.

Design review findings checked here: O3 (every rppd body terminal on VEE) and L4 (no latch with R_SH = 0,
so no latch has a type I output).
"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

from stelvo import netlists, spec

ROOT = spec.ROOT
CASES = pathlib.Path(__file__).resolve().parent / "cases"
DATA = spec.load()
CELLS = sorted(DATA["cells"])           # every cell of the spec file has a schematic
PAIR_CELLS = ["stv_latch", "stv_mux2"]  # the two-tail cells whose device list this file knows


@pytest.fixture(scope="module")
def built(netlist_dir):
    """built(cell) -> {form: text}: both forms of a cell, as the session's export wrote them."""
    def get(cell):
        return {form: (netlist_dir / pattern.format(cell=cell)).read_text()
                for form, (pattern, _) in netlists.FORMS.items()}
    return get


def si(value):
    """A SPICE number: 1.0e-6, 20.0u, 1.0u."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([unpmk]?)", value)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def test_the_spec_holds_the_first_cells():
    assert set(PAIR_CELLS) <= set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("form", ["sim", "lvs"])
def test_subckt_with_the_spec_port_order(built, cell, form):
    text = built(cell)[form]
    assert netlists.subckt_ports(text, cell) == DATA["cells"][cell]["ports"]
    assert any(line.lower().startswith(".ends") for line in netlists.logical_lines(text))
    assert netlists.problems(text, cell, DATA["cells"][cell]["ports"], form) == []


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("form", ["sim", "lvs"])
def test_every_rppd_body_is_vee(built, cell, form):
    """O3: the kit's rppd symbol defaults its body to sub!; every one in a Stelvo schematic is on VEE."""
    bodies = netlists.rppd_bodies(built(cell)[form])
    if cell in PAIR_CELLS:
        assert [name[-3:] for name, _ in bodies] == ["RSH", "RL1", "RL2"], bodies
    assert netlists.bad_rppd_bodies(built(cell)[form]) == []


@pytest.mark.parametrize("case", ["stv_latch_rppd_body_sub.spice", "stv_latch_rppd_body_sub.lvs.spice"])
def test_body_check_catches_a_garbled_netlist(case):
    text = (CASES / case).read_text()
    bad = netlists.bad_rppd_bodies(text)
    assert len(bad) == 1 and bad[0][1] == "sub!", bad
    form = "lvs" if case.endswith(".lvs.spice") else "sim"
    found = netlists.problems(text, "stv_latch", DATA["cells"]["stv_latch"]["ports"], form)
    assert any("sub!" in p for p in found), found


@pytest.mark.parametrize("cell", [c for c in CELLS if "latch" in c])
def test_no_latch_has_a_type1_output(built, cell):
    """L4: every latch has R_SH > 0 from VCC to its load node, so no type I output."""
    assert netlists.latch_problems(DATA["cells"][cell], built(cell)["sim"], built(cell)["lvs"]) == []


def test_latch_check_catches_r_sh_zero(built):
    latch = DATA["cells"]["stv_latch"]
    sim, lvs = built("stv_latch")["sim"], built("stv_latch")["lvs"]
    # R_SH shorted out by wiring: the loads hang from VCC (a _t1 latch).
    shorted = sim.replace("XRSH VCC p VEE", "XRSH VCC VCC VEE").replace("XRL1 p ", "XRL1 VCC ").replace("XRL2 p ", "XRL2 VCC ")
    assert netlists.latch_problems(latch, shorted, lvs) == ["no rppd RSH from VCC to the load node"]
    zero = re.sub(r"^(RRSH VCC p )\S+", r"\g<1>0", lvs, flags=re.M)
    assert netlists.latch_problems(latch, sim, zero) == ["R_SH is 0.0 Ohm"]
    type1 = {**latch, "pin_types": {**latch["pin_types"], "Q": "type1", "Q_N": "type1"}}
    assert netlists.latch_problems(type1, sim, lvs) == ["output Q is type1", "output Q_N is type1"]
    one_load = sim.replace("XRL2 p Q ", "XRL2 VCC Q ")
    assert netlists.latch_problems(latch, one_load, lvs) == ["no load rppd from p to Q"]


@pytest.mark.parametrize("cell", PAIR_CELLS)
def test_npn_lines_as_signoff_reads_them(built, cell):
    lines = [line for line in netlists.logical_lines(built(cell)["sim"]) if "npn13G2" in line.split()]
    assert len(lines) == 6
    assert all(netlists.NPN_SIM_LINE.match(line) for line in lines), lines
    if cell == "stv_latch":
        assert "XQ1 Q_N D tail_d VEE npn13G2 Nx=1" in lines


@pytest.mark.parametrize("cell", PAIR_CELLS)
def test_device_sizes_follow_the_spec(built, cell):
    devices = netlists.instances(built(cell)["sim"])
    dev = DATA["devices"]
    for name, (nodes, model, params) in devices.items():
        if model == "npn13G2":
            assert int(params["Nx"]) == dev["npn_nx"], name
        elif model == "sg13_lv_nmos":
            tail = dev["tail_nmos"]
            assert (si(params["w"]), si(params["l"]), int(params["ng"])) == pytest.approx(
                (tail["w_um"] * 1e-6, tail["l_um"] * 1e-6, tail["ng"])), name
            assert nodes[1:] == ["VBIAS", "VEE", "VEE"], name
        elif model == "rppd":
            size = dev["r_shift"] if name == "RSH" else dev["r_load"]
            assert (si(params["w"]), si(params["l"])) == pytest.approx((size["w_um"] * 1e-6, size["l_um"] * 1e-6)), name
    lvs = {w[0]: float(w[3]) for w in map(str.split, netlists.logical_lines(built(cell)["lvs"])) if "$[rppd]" in w}
    current = DATA["current"]
    assert lvs["RRSH"] == pytest.approx(current["r_shift_ohm"], rel=0.03)
    assert lvs["RRL1"] == pytest.approx(current["r_load_ohm"], rel=0.03)
    assert lvs["RRL2"] == pytest.approx(current["r_load_ohm"], rel=0.03)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("form", ["sim", "lvs"])
def test_every_substrate_and_bulk_is_vee(built, cell, form):
    lines = [line.split() for line in netlists.logical_lines(built(cell)[form])]
    fourth = [words[4] for words in lines if len(words) >= 6 and words[5] in netlists.SUBSTRATE_ON_FOURTH]
    assert set(fourth) <= {"VEE"}, fourth
    if cell in PAIR_CELLS:
        assert len(fourth) == 8, fourth  # six npn13G2, two tails


@pytest.mark.parametrize("cell", PAIR_CELLS)
def test_lvs_form_as_the_kit_deck_reads_it(built, cell):
    lines = netlists.logical_lines(built(cell)["lvs"])
    assert any(line.startswith("QQ1 ") and "le=" in line and "we=" in line for line in lines)
    # VEE is the substrate and the layout ties it to VEE: the kit's deck extracts no ptap1 then (netlists.py).
    assert not [line for line in lines if "ptap1" in line.split()]


def test_a_shorted_ptap1_is_a_problem():
    text = ".subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS\nRTAP VEE VEE ptap1 A=6.084e-13 P=3.12e-06\n.ends\n"
    found = netlists.problems(text, "stv_latch", DATA["cells"]["stv_latch"]["ports"], "lvs")
    assert any("ptap1 RTAP" in p for p in found), found


def test_an_npn_substrate_off_vee_is_a_problem():
    text = ".subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS\nXQ1 Q_N D tail_d sub! npn13G2 Nx=1\n.ends\n"
    found = netlists.problems(text, "stv_latch", DATA["cells"]["stv_latch"]["ports"], "sim")
    assert any("XQ1 has its substrate or bulk on sub!" in p for p in found), found


def test_missing_symbol_is_a_problem():
    text = ".subckt stv_latch D D_N CK CK_N Q Q_N VCC VEE VBIAS\n*  Q1 -  npnXX  IS MISSING !!!!\n.ends\n"
    found = netlists.problems(text, "stv_latch", DATA["cells"]["stv_latch"]["ports"], "sim")
    assert any("IS MISSING" in p for p in found)


def test_wrong_port_order_is_a_problem():
    text = ".subckt stv_latch D D_N CK CK_N VCC VEE VBIAS Q Q_N\n.ends\n"
    found = netlists.problems(text, "stv_latch", DATA["cells"]["stv_latch"]["ports"], "sim")
    assert any("port" in p for p in found)


def garbled_xschem_dir(tmp_path, monkeypatch, edit_sch, edit_sym=lambda t: t):
    """Copies of xschem/stv_latch.sch and .sym (edited) and of xschemrc in tmp_path, which export() then reads
    instead. xschem takes the symbol from the library path that xschemrc sets (its own folder), not from beside
    the schematic, so the rc file moves too."""
    folder = tmp_path / "xschem"
    folder.mkdir()
    for name, edit in (("stv_latch.sch", edit_sch), ("stv_latch.sym", edit_sym), ("xschemrc", lambda t: t)):
        (folder / name).write_text(edit((netlists.XSCHEM_DIR / name).read_text()))
    monkeypatch.setattr(netlists, "XSCHEM_DIR", folder)
    monkeypatch.setattr(netlists, "RCFILE", folder / "xschemrc")


def test_export_fails_on_a_device_xschem_left_out(tmp_path, monkeypatch):
    """xschem exits 0 when a symbol is missing and writes 'IS MISSING' in place of the device."""
    garbled_xschem_dir(tmp_path, monkeypatch, lambda t: t.replace("sg13g2_pr/npn13G2.sym", "sg13g2_pr/npn99.sym"))
    with pytest.raises(netlists.NetlistError, match="stv_latch.*\\n.*IS MISSING"):
        netlists.export("stv_latch", tmp_path / "out", DATA)


def test_export_fails_on_the_wrong_port_order(tmp_path, monkeypatch):
    """The symbol's pin numbers give the .subckt order: Q and Q_N exchanged there must fail."""
    def swap(text):
        return text.replace("name=Q dir=out sim_pinnumber=5", "name=Q dir=out sim_pinnumber=6").replace(
            "name=Q_N dir=out sim_pinnumber=6", "name=Q_N dir=out sim_pinnumber=5")
    garbled_xschem_dir(tmp_path, monkeypatch, lambda t: t, swap)
    with pytest.raises(netlists.NetlistError, match="stv_latch.*\\n.*the spec file's order"):
        netlists.export("stv_latch", tmp_path / "out", DATA)


def test_export_fails_on_a_rppd_body_on_sub(tmp_path, monkeypatch):
    garbled_xschem_dir(tmp_path, monkeypatch, lambda t: t.replace("body=VEE", "body=sub!", 1))
    with pytest.raises(netlists.NetlistError, match="has its body on sub!"):
        netlists.export("stv_latch", tmp_path / "out", DATA)


def test_export_fails_on_a_spec_cell_without_schematic(tmp_path):
    data = {**DATA, "cells": {**DATA["cells"], "stv_no_schematic": DATA["cells"]["stv_latch"]}}
    with pytest.raises(netlists.NetlistError, match="stv_no_schematic: no schematic"):
        netlists.export("stv_no_schematic", tmp_path, data)


def test_unknown_cell_exits_nonzero_and_names_it(tmp_path):
    done = subprocess.run([sys.executable, "-m", "stelvo.netlists", "--out", str(tmp_path), "stv_no_such_cell"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "stv_no_such_cell" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_command_line_writes_both_forms(tmp_path):
    home = tmp_path / "home"
    home.mkdir()  # CI's HOME is empty: no .xschem until the exporter makes one
    out = tmp_path / "netlist"
    done = subprocess.run([sys.executable, "-m", "stelvo.netlists", "--out", str(out), "stv_latch", "stv_mux2"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "HOME": str(home)})
    assert done.returncode == 0, done.stderr
    assert sorted(p.name for p in out.iterdir()) == [
        "stv_latch.lvs.spice", "stv_latch.spice", "stv_mux2.lvs.spice", "stv_mux2.spice"]
    assert (home / ".xschem").is_dir()


# stv_bias: each instance and the spec key of its size ([devices.bias]).
BIAS_SIZES = {
    "MP1": "pmos_src", "MP2": "pmos_src", "MP3": "pmos_diode_feed", "MP4": "pmos_replica_feed",
    "MOA": "ota_in", "MOB": "ota_in", "MOL1": "ota_load", "MOL2": "ota_load", "MOT": "ota_tail",
    "MD": "diode", "MREF": "replica", "MLS": "level_sink",
    "MRA": "loop_in", "MRB": "loop_in", "MRT": "loop_tail", "MRL": "loop_load", "MRO": "loop_out",
    "MRC": "loop_cap", "MSU1": "startup_pull_up", "MSU2": "startup_sense", "MSU3": "startup_kick",
    "RA": "r_a", "RB": "r_b", "R2": "r_2", "RL1": "r_level_high", "RL2": "r_level_low", "TAPN": "ntap",
}


def bias_npn_names(sizes):
    """The npn13G2 instances of stv_bias with the Nx each must have: QA1.., QB1.. and the replica's QR."""
    names = {f"QA{i}": sizes["npn_a_nx"] for i in range(1, sizes["npn_a_count"] + 1)}
    names |= {f"QB{i}": sizes["npn_b_nx"] for i in range(1, sizes["npn_b_count"] + 1)}
    return names | {"QR": sizes["npn_replica_nx"]}


def test_bias_sizes_follow_the_spec(built):
    devices = netlists.instances(built("stv_bias")["sim"])
    sizes = DATA["devices"]["bias"]
    npns = bias_npn_names(sizes)
    assert set(devices) == set(BIAS_SIZES) | set(npns)
    for name, nx in npns.items():
        assert int(devices[name][2]["Nx"]) == nx, name
    for name, key in BIAS_SIZES.items():
        params, size = devices[name][2], sizes[key]
        assert (si(params["w"]), si(params["l"])) == pytest.approx((size["w_um"] * 1e-6, size["l_um"] * 1e-6)), name
        if "ng" in size:
            assert int(params["ng"]) == size["ng"], name


def test_bias_lvs_form_as_the_kit_deck_reads_it(built):
    """The kit's deck extracts each QB as one npn13G2 with its Nx and m = 1 (the kit symbol's LVS line would
    write m = Nx), and the ntap1 as a device between VCC and the NWell that holds every PMOS bulk."""
    lines = [line.split() for line in netlists.logical_lines(built("stv_bias")["lvs"])]
    sizes = DATA["devices"]["bias"]
    qbs = [words for words in lines if words[0].startswith("QQB")]
    assert len(qbs) == sizes["npn_b_count"]
    for qb in qbs:
        assert f"Nx={sizes['npn_b_nx']}" in qb and "m=1" in qb
    taps = [words for words in lines if "ntap1" in words]
    assert [words[1:3] for words in taps] == [["VCC", "well"]]
    bulks = {words[4] for words in lines if len(words) > 5 and words[5] == "sg13_lv_pmos"}
    assert bulks == {"well"}


def test_buf_t1_is_one_pair_on_one_tail_without_level_shift(built):
    """stv_buf_t1: Q1 and Q2 on one tail, each collector on an R_L straight from VCC (type I out: no R_SH), Y on
    the A_N side so that Y = A."""
    devices = netlists.instances(built("stv_buf_t1")["sim"])
    dev = DATA["devices"]
    assert {name: nodes for name, (nodes, _model, _params) in devices.items()} == {
        "RL1": ["VCC", "Y_N", "VEE"], "RL2": ["VCC", "Y", "VEE"],
        "Q1": ["Y_N", "A", "tail", "VEE"], "Q2": ["Y", "A_N", "tail", "VEE"],
        "M1": ["tail", "VBIAS", "VEE", "VEE"]}
    assert all(int(devices[q][2]["Nx"]) == dev["npn_nx"] for q in ("Q1", "Q2"))
    tail = dev["tail_nmos"]
    params = devices["M1"][2]
    assert (si(params["w"]), si(params["l"]), int(params["ng"])) == pytest.approx(
        (tail["w_um"] * 1e-6, tail["l_um"] * 1e-6, tail["ng"]))
    for name in ("RL1", "RL2"):
        params = devices[name][2]
        assert (si(params["w"]), si(params["l"])) == pytest.approx(
            (dev["r_load"]["w_um"] * 1e-6, dev["r_load"]["l_um"] * 1e-6)), name
