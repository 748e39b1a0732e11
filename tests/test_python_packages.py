"""`make` installs the Python packages of pyproject.toml that are missing (stelvo/python_packages.py)."""
import pytest

from stelvo import python_packages

PYPROJECT = """[project]
name = "stelvo"
dependencies = ["klayout", "numpy>=1.24", "Jinja2[i18n] ; python_version >= '3.11'"]
"""


def write(tmp_path, text):
    path = tmp_path / "pyproject.toml"
    path.write_text(text)
    return path


def test_the_project_file_names_what_the_code_imports():
    names = [name for name, _ in python_packages.requirements()]
    assert {"klayout", "numpy", "scipy", "matplotlib", "pytest", "pytest-xdist", "jinja2"} <= {n.lower() for n in names}


def test_names_and_requirements_are_read(tmp_path):
    found = python_packages.requirements(write(tmp_path, PYPROJECT))
    assert [name for name, _ in found] == ["klayout", "numpy", "Jinja2"]
    assert found[1][1] == "numpy>=1.24"


@pytest.mark.parametrize("text, words", [
    ("[project\nname = 1", "pyproject.toml"),
    ("[project]\nname = \"stelvo\"\n", "no \\[project\\] dependencies"),
    ("[project]\ndependencies = []\n", "no \\[project\\] dependencies"),
    ("[project]\ndependencies = [\"=numpy\"]\n", "not a requirement"),
    ("[project]\ndependencies = [3]\n", "not a requirement"),
])
def test_a_garbled_project_file_fails(tmp_path, text, words):
    with pytest.raises(python_packages.PackagesError, match=words):
        python_packages.requirements(write(tmp_path, text))


def test_a_missing_project_file_fails(tmp_path):
    with pytest.raises(python_packages.PackagesError, match="missing file"):
        python_packages.requirements(tmp_path / "pyproject.toml")


@pytest.mark.parametrize("absent", [{"klayout"}, {"Jinja2"}, {"klayout", "Jinja2"}, set()])
def test_only_the_missing_are_wanted(tmp_path, absent):
    found = python_packages.requirements(write(tmp_path, PYPROJECT))
    wanted = python_packages.missing(found, lambda name: name not in absent)
    assert [requirement.split(">")[0].split("[")[0] for requirement in wanted] == \
        [name for name, _ in found if name in absent]


def test_a_real_installed_package_is_seen():
    assert python_packages.installed("pytest")
    assert not python_packages.installed("nokit-no-such-package")


@pytest.mark.parametrize("name", ["pytest-xdist", "pytest_xdist", "PyTest-XDist"])
def test_a_dashed_name_is_seen_however_it_is_spelled(name):
    """pip installs pytest-xdist as pytest_xdist-*.dist-info; the name in pyproject.toml carries a dash."""
    assert python_packages.installed(name)


class FakePip:
    def __init__(self, present, installs=True, fails=False):
        self.present = set(present)
        self.installs = installs
        self.fails = fails
        self.calls = []

    def install(self, wanted):
        self.calls.append(list(wanted))
        if self.fails:
            raise python_packages.PackagesError("pip exited 1")
        if self.installs:
            self.present |= {w.split(">")[0].split("[")[0].strip() for w in wanted}

    def is_installed(self, name):
        return name in self.present


def run(tmp_path, pip, *extra):
    return python_packages.main(["--pyproject", str(write(tmp_path, PYPROJECT)), *extra],
                                install=pip.install, is_installed=pip.is_installed)


def test_nothing_is_installed_when_all_are_present(tmp_path):
    pip = FakePip({"klayout", "numpy", "Jinja2"})
    assert run(tmp_path, pip) == 0
    assert pip.calls == []


def test_the_missing_ones_are_installed(tmp_path):
    pip = FakePip({"klayout"})
    assert run(tmp_path, pip) == 0
    assert pip.calls == [["numpy>=1.24", "Jinja2[i18n] ; python_version >= '3.11'"]]


def test_a_package_still_missing_after_pip_fails(tmp_path, capsys):
    pip = FakePip({"klayout"}, installs=False)
    assert run(tmp_path, pip) == 1
    assert "still missing" in capsys.readouterr().err


def test_a_pip_failure_fails(tmp_path):
    assert run(tmp_path, FakePip(set(), fails=True)) == 1


def test_a_dry_run_names_the_missing_and_installs_nothing(tmp_path, capsys):
    pip = FakePip({"klayout", "Jinja2"})
    assert run(tmp_path, pip, "--dry-run") == 1
    assert pip.calls == []
    assert "numpy>=1.24" in capsys.readouterr().out
