"""spec/electrical.toml through stelvo/spec.py: the file loads, and a missing file, a missing key and a
garbled value each fail with a message that names it."""
import re

import pytest

from stelvo import spec


def test_spec_loads_and_gives_levels():
    data = spec.load()
    assert spec.level(data, "type1", "high") == data["supply"]["vcc_nom_v"]
    assert spec.level(data, "type2", "low") == pytest.approx(data["supply"]["vcc_nom_v"] - 0.60)
    assert spec.cell(data, "stv_latch")["pin_types"]["CK"] == "type1"


def write_changed(tmp_path, old, new):
    text = spec.DEFAULT_PATH.read_text()
    assert old in text, old
    path = tmp_path / "electrical.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_missing_file_fails_and_names_it(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(spec.SpecError, match="none.toml: missing file"):
        spec.load(path)


def test_missing_key_fails_and_names_it(tmp_path):
    path = write_changed(tmp_path, "tail_ua = 400\n", "")
    with pytest.raises(spec.SpecError, match="missing key current.tail_ua"):
        spec.load(path)


@pytest.mark.parametrize("old, new, key", [
    ("height_um = 26.46", 'height_um = "26.46"', "template.height_um"),
    ("npn_nx = 1", "npn_nx = 1.5", "devices.npn_nx"),
    ("vcc_min_v = 1.35", "vcc_min_v = true", "supply.vcc_min_v"),
    ('CK = "type1"', 'CK = "type3"', "cells.stv_latch.pin_types.CK"),
])
def test_garbled_value_fails_and_names_it(tmp_path, old, new, key):
    path = write_changed(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=f"key {key} has a garbled value"):
        spec.load(path)


def test_garbled_toml_fails_and_names_the_file(tmp_path):
    path = write_changed(tmp_path, "[supply]", "[supply")
    with pytest.raises(spec.SpecError, match="electrical.toml: garbled TOML"):
        spec.load(path)


def test_port_without_pin_type_fails(tmp_path):
    path = write_changed(tmp_path, 'D_N = "type2"\n', "")
    with pytest.raises(spec.SpecError, match="missing key cells.stv_latch.pin_types.D_N"):
        spec.load(path)


@pytest.mark.parametrize("old, new, key", [
    ('D_N = "type2"\n', 'D_N = "type2"\nE = "type2"\n', "cells.stv_latch.pin_types.E names no port"),
    ('inputs = ["D", "D_N", "CK", "CK_N"]', 'inputs = ["D", "D_N", "CK", "CK_N", "E"]',
     "cells.stv_latch.inputs names 'E', which is no port"),
    ('outputs = ["Q", "Q_N"]', 'outputs = ["Q", "Q_N", "E"]', "cells.stv_latch.outputs names 'E', which is no port"),
], ids=["pin_type", "input", "output"])
def test_pin_that_names_no_port_fails(tmp_path, old, new, key):
    path = write_changed(tmp_path, old, new)
    with pytest.raises(spec.SpecError, match=f"^{re.escape(str(path))}: key {re.escape(key)}$"):
        spec.load(path)


def test_file_that_is_not_text_fails_and_names_it(tmp_path):
    path = tmp_path / "electrical.toml"
    path.write_bytes(b"\xff\xfe[supply]\n")
    with pytest.raises(spec.SpecError, match="electrical.toml: garbled TOML"):
        spec.load(path)


def test_unknown_cell_is_named():
    with pytest.raises(spec.SpecError, match="unknown cell 'stv_nonesuch'"):
        spec.cell(spec.load(), "stv_nonesuch")
