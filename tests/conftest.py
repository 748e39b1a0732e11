"""Fixtures shared by the test files."""
import pytest

from stelvo import netlists, spec


@pytest.fixture(scope="session")
def netlist_dir(tmp_path_factory):
    """Every cell of the spec file exported by xschem once (simulation and LVS forms) into a tmp folder."""
    data = spec.load()
    out = tmp_path_factory.mktemp("netlist")
    env = netlists.xschem_env()
    for cell in sorted(data["cells"]):
        netlists.export(cell, out, data, env)
    return out
