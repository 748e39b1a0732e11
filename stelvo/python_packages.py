"""Install the Python packages of pyproject.toml that this interpreter lacks.

    python3 -m stelvo.python_packages [--pyproject pyproject.toml] [--dry-run]

A package counts as present when its distribution is installed, whatever its version; pip gets only the
missing ones, as written in pyproject.toml, and every one is looked up again afterwards. Only the standard
library is used here, because this runs before anything else is installed.
"""
import argparse
import importlib.metadata
import pathlib
import re
import subprocess
import sys
import tomllib

from stelvo.spec import ROOT

PYPROJECT = ROOT / "pyproject.toml"
NAME = re.compile(r"^\s*([A-Za-z0-9][A-Za-z0-9._-]*)\s*(\[[^\]]*\])?\s*([<>=!~;].*)?$")


class PackagesError(Exception):
    pass


def requirements(path=PYPROJECT):
    """[(distribution name, requirement as written)] of [project] dependencies."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise PackagesError(f"missing file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise PackagesError(f"{path}: {error}") from None
    dependencies = data.get("project", {}).get("dependencies")
    if not isinstance(dependencies, list) or not dependencies:
        raise PackagesError(f"{path}: no [project] dependencies list")
    found = []
    for requirement in dependencies:
        match = NAME.match(requirement) if isinstance(requirement, str) else None
        if not match:
            raise PackagesError(f"{path}: dependency {requirement!r} is not a requirement this reader knows")
        found.append((match.group(1), requirement.strip()))
    return found


def installed(name):
    try:
        importlib.metadata.distribution(name)
    except importlib.metadata.PackageNotFoundError:
        return False
    return True


def missing(found, is_installed=installed):
    return [requirement for name, requirement in found if not is_installed(name)]


def pip_install(wanted, python=sys.executable):
    command = [python, "-m", "pip", "install", "--disable-pip-version-check", "-q", *wanted]
    print("python-packages: pip install " + " ".join(wanted), flush=True)
    run = subprocess.run(command, stdin=subprocess.DEVNULL)
    if run.returncode != 0:
        raise PackagesError(f"pip exited {run.returncode} on {' '.join(wanted)}")


def main(argv=None, install=pip_install, is_installed=installed):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.python_packages", description=__doc__.splitlines()[0])
    parser.add_argument("--pyproject", default=str(PYPROJECT))
    parser.add_argument("--dry-run", action="store_true", help="print what is missing and install nothing")
    args = parser.parse_args(argv)
    try:
        found = requirements(args.pyproject)
        wanted = missing(found, is_installed)
        if not wanted:
            print(f"python-packages: all {len(found)} present")
            return 0
        if args.dry_run:
            print("python-packages: missing " + " ".join(wanted))
            return 1
        install(wanted)
        importlib.invalidate_caches()
        still = missing(found, is_installed)
        if still:
            raise PackagesError(f"still missing after pip: {' '.join(still)}")
        print(f"python-packages: installed {' '.join(wanted)}")
    except PackagesError as error:
        print(f"python-packages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
