"""stv_bias's output impedance at VBIAS (stelvo/char/bias_port.py) and the characterisation decks that share one
stv_bias: the fit against hand values, the AC deck against a known R and C in ngspice, and the shared-bias grid
point of `make char` against a deck with one stv_bias per instance."""
import cmath
import json
import math

import pytest

from stelvo import spec
from stelvo.char import CharError, bias_port, cli, corners, decks, measure, plan, runner, waves as wv

ROOT = spec.ROOT
CASES = ROOT / "tests" / "cases" / "char"
PORT = {"frequency_hz": bias_port.PORT_HZ, "resistance_ohm": 1600.0, "capacitance_f": 0.2e-12}


def printed(resistance, capacitance, frequency=bias_port.PORT_HZ):
    impedance = 1 / complex(1 / resistance, 2 * math.pi * frequency * capacitance)
    return f"z_real = {impedance.real:.9e}\nz_imag = {impedance.imag:.9e}\npoints = 1.000000e+00\n"


# The fit

@pytest.mark.parametrize("resistance, capacitance", [(1.5e3, 0.2e-12), (2.1e3, 0.197e-12), (50.0, 5e-12)])
def test_fit_returns_the_hand_pair(resistance, capacitance):
    found = bias_port.fit(printed(resistance, capacitance))
    assert found == pytest.approx((resistance, capacitance), rel=1e-6)


@pytest.mark.parametrize("output, message", [
    ("z_real = 1e3\n", "printed no z_imag"),
    ("points = 1\n", "printed no z_imag, z_real"),
    ("z_real = 1e3\nz_imag = nope\n", "garbled z_imag"),
    ("z_real = 1e3\nz_real = 1e3\nz_imag = -1e3\n", "z_real twice"),
    ("z_real = 0\nz_imag = 0\n", "impedance is 0j"),
    ("z_real = nan\nz_imag = -1e3\n", "impedance is"),
    ("z_real = -1e2\nz_imag = -1e3\n", "no resistance in parallel"),
    ("z_real = 1e2\nz_imag = 1e3\n", "no resistance in parallel"),
], ids=["no imaginary part", "nothing", "garbled", "twice", "zero", "nan", "negative resistance", "inductive"])
def test_fit_refuses(output, message):
    with pytest.raises(CharError, match=message):
        bias_port.fit(output)


def test_ac_deck_finds_a_known_pair_in_ngspice(tmp_path):
    pool = runner.Pool(tmp_path, workers=1)
    found = bias_port.measure(pool, corners.get("tt"), CASES / "bias_port_rc.spice")
    # 1 MOhm from VCC lies in parallel with the 1.5 kOhm.
    assert found["resistance_ohm"] == pytest.approx(1 / (1 / 1.5e3 + 1 / 1e6), rel=0.01)
    assert found["capacitance_f"] == pytest.approx(0.2e-12, rel=0.01)
    assert pool.counts[("stv_bias", "tt")] == 1


# The decks

def fake_netlists(tmp_path, data, cell="stv_latch"):
    paths = {"cell": tmp_path / f"{cell}.spice", "bias": tmp_path / "stv_bias.spice"}
    paths["cell"].write_text(f".subckt {cell} {' '.join(data['cells'][cell]['ports'])}\n.ends\n")
    paths["bias"].write_text(".subckt stv_bias VCC VEE VBIAS\n.ends\n")
    return paths


def test_shared_deck_has_one_stv_bias_and_a_port_per_instance(tmp_path):
    data = spec.load()
    instances = plan.cell_plan("stv_latch")["instances"]
    lines = decks.tran("stv_latch", corners.get("tt"), instances, 50e-12, 10e-15, fake_netlists(tmp_path, data), data,
                       "out.txt", bias_port=PORT).splitlines()
    assert [line for line in lines if line.split()[-1:] == ["stv_bias"]] == ["XB vccb vee vbias stv_bias"]
    for inst in instances:
        assert f"EB_{inst.name} vbias_copy_{inst.name} vee vbias vee 1" in lines
        assert f"RB_{inst.name} vbias_copy_{inst.name} vbias_{inst.name} 1600" in lines
        assert f"CB_{inst.name} vbias_{inst.name} vee 2e-13" in lines
        cell_line = next(line for line in lines if line.startswith(f"X_{inst.name} "))
        assert cell_line.split()[-2] == f"vbias_{inst.name}"


def test_deck_with_a_bias_per_instance_has_no_port(tmp_path):
    data = spec.load()
    instances = plan.cell_plan("stv_latch")["instances"]
    lines = decks.tran("stv_latch", corners.get("tt"), instances, 50e-12, 10e-15, fake_netlists(tmp_path, data), data,
                       "out.txt", bias_per_instance=True).splitlines()
    biases = [line for line in lines if line.split()[-1:] == ["stv_bias"]]
    assert biases == [f"XB_{inst.name} vccb_{inst.name} vee vbias_{inst.name} stv_bias" for inst in instances]
    assert not [line for line in lines if line.startswith(("EB_", "RB_", "CB_"))]


def test_shared_deck_without_a_port_fails(tmp_path):
    data = spec.load()
    with pytest.raises(CharError, match="needs its output impedance"):
        decks.tran("stv_latch", corners.get("tt"), plan.cell_plan("stv_latch")["instances"], 50e-12, 10e-15,
                   fake_netlists(tmp_path, data), data, "out.txt")


# The shared stv_bias against one stv_bias per instance, at the heaviest grid point, where a plain shared VBIAS
# moved the select delays of stv_mux2 by up to 3.3 ps (7 %)

HEAVY = (len(plan.SLEWS_S) - 1, len(plan.LOADS_F) - 1)


def charted(cell, corner="tt"):
    path = ROOT / "build" / "char" / cell / f"{corner}.json"
    if not path.is_file():
        pytest.fail(f"missing {path}: run `make char`")
    return json.loads(path.read_text())


@pytest.mark.parametrize("cell", sorted(plan.CELLS))
def test_shared_bias_against_a_bias_per_instance(cell, tmp_path):
    result = charted(cell)
    i, j = HEAVY
    slew, load = result["slews_s"][i], result["loads_f"][j]
    data, corner = spec.load(), corners.get("tt")
    instances = plan.cell_plan(cell)["instances"]
    paths = {key: result["netlists"][key] for key in ("cell", "bias")}
    pool = runner.Pool(tmp_path, workers=1)
    stated = result["thresholds_pct"]
    shares = {"rise": stated["input_rise"] / 100, "fall": stated["input_fall"] / 100,
              "out_rise": stated["output_rise"] / 100, "out_fall": stated["output_fall"] / 100}
    deck = lambda wrdata: decks.tran(cell, corner, instances, slew, load, paths, data, wrdata, bias_per_instance=True,
                                     shares=shares)
    path, _ = pool.run(f"{cell}.own_bias", deck, cell)
    own = measure.point(wv.read(path, until=plan.stop_time(instances)), instances, data["cells"][cell],
                        plan.pin_levels(data, cell, corner.vdd), corner.vdd, slew, load, shares)
    compared = 0
    for arc in result["arcs"]:
        for rises, edge in ((True, "rise"), (False, "fall")):
            shared = arc["side_states_s"][f"{edge} {i} {j}"]
            for name, delay, _ in own["arcs"][(arc["pin"], arc["related"], rises)]:
                if name not in shared and arc.get("when"):
                    continue  # a side state of the other condition
                assert shared[name] == pytest.approx(delay, rel=0.01, abs=0.3e-12), (arc["pin"], arc["related"], edge, name)
                compared += 1
    assert compared >= 2 * len(result["arcs"])


@pytest.mark.parametrize("line, message", [(None, "printed 0 lines"), ("v(vbias) = 0.5x9", "garbled"),
                                           ("v(vbias) = nan", "operating point is nan")],
                         ids=["missing", "garbled", "not a number"])
def test_a_vbias_that_cannot_be_read_fails(line, message):
    output = printed(1600.0, 0.2e-12) + (f"\n{line}\n" if line else "")
    with pytest.raises(CharError, match=message):
        bias_port.operating_point(output)


def test_vbias_is_read_from_its_line():
    assert bias_port.operating_point(printed(1600.0, 0.2e-12) + "\nv(vbias) = 5.912345e-01\n") == 0.5912345
