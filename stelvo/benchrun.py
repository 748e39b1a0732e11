"""Run one bench deck of benches/ outside signoff, for the tests and the datasheets.

The deck is written as signoff reads it (`signoff help spec`): a title line, then plain ngspice that uses {vdd}
and instantiates cells by name. This runner does what signoff does around it, in a smaller way: the corner's
models and temperature, `.param vdd`, an `.include` of each given netlist, the deck without its title line, one
ngspice run with one thread in a folder of its own. It then reads every `name = value` line of ngspice's
output. It is not signoff: it judges no limit.

Corners (the names of signoff/stelvo.limits.toml and stelvo_cold.limits.toml):
    tt       mos_tt, hbt_typ, res_typ, 27 C
    ss       mos_ss, hbt_wcs, res_wcs, cap_wcs, 125 C
    ss_cold  mos_ss, hbt_wcs, res_wcs, cap_wcs, -40 C

Any of these raises BenchError, naming the bench: an unknown corner, a missing deck or netlist, ngspice missing,
out of time or exiting non-zero, an `Error` line, a failed measure, a vector that was not there (checkvalid),
no simulation run, a `name = value` line whose value is no finite number, no figure at all, or a wanted figure
missing.

    python3 -m stelvo.benchrun benches/bias_ref.sp --netlist build/netlist/stv_bias.spice --corner tt --vdd 1.5
"""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile

from stelvo import ngspice
from stelvo.ngspice import NgspiceSetupError, environment, model_lines, prepare_folder


NGSPICE_TIMEOUT_S = 120

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
class BenchError(Exception):
    pass


def corner_of(name, bench):
    try:
        return ngspice.get(name)
    except NgspiceSetupError as error:
        raise BenchError(f"{bench}: {error}") from None


def deck_text(deck_path, netlists, corner_name, vdd, params=None, seed=None):
    """The deck as ngspice runs it: header, the deck's lines after its title, nothing else changed. With a
    seed, one mismatch sample: the kit's mismatch sections and `.option seed`."""
    deck_path = pathlib.Path(deck_path)
    bench = deck_path.stem
    corner = corner_of(corner_name, bench)
    if not deck_path.is_file():
        raise BenchError(f"{bench}: no deck {deck_path}")
    body = deck_path.read_text().splitlines()[1:]
    lines = [f"* {bench} at {corner_name}, vdd = {vdd} V, {corner.temp:g} C (stelvo/benchrun.py)"]
    try:
        lines += model_lines(corner, mismatch=seed is not None)
    except NgspiceSetupError as error:
        raise BenchError(f"{bench}: {error}") from None
    lines += [f".temp {corner.temp:g}", f".param vdd={vdd}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    for netlist in netlists:
        netlist = pathlib.Path(netlist)
        if not netlist.is_file():
            raise BenchError(f"{bench}: no netlist {netlist}")
        lines.append(f".include {netlist.resolve()}")
    return "\n".join(lines + body) + "\n"


def check_output(output, bench):
    """Raises on a trouble line of ngspice's output."""
    line = ngspice.trouble_line(output)
    if line is not None:
        raise BenchError(f"{bench}: ngspice says: {line}")


def parse_figures(output, bench, wanted=()):
    """{name: [values in printed order]} from every `name = value` line; the value is one number and nothing
    else (ngspice's `print` of a scalar)."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{bench}: garbled figure line: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"{bench}: figure {name} is {text}")
        figures.setdefault(name, []).append(value)
    if not figures:
        raise BenchError(f"{bench}: ngspice printed no figure")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise BenchError(f"{bench}: no figure {', '.join(missing)}")
    return figures


def run(deck_path, netlists, corner="tt", vdd=1.5, workdir=None, wanted=(), params=None, seed=None):
    """Runs the deck once (with a seed, one mismatch sample); returns {name: [values]}. The run folder is left
    for reading."""
    bench = pathlib.Path(deck_path).stem if seed is None else f"{pathlib.Path(deck_path).stem} seed {seed}"
    text = deck_text(deck_path, netlists, corner, vdd, params, seed)
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{bench}-{corner}-{vdd}-", dir=workdir))
    (folder / "run.sp").write_text(text)
    try:
        prepare_folder(folder)
    except NgspiceSetupError as error:
        raise BenchError(f"{bench}: {error}") from None
    env = environment()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise BenchError(f"{bench}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench}: ngspice ran over {NGSPICE_TIMEOUT_S} s in {folder}") from None
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{bench}: ngspice exited {done.returncode}; see {folder / 'run.log'}")
    check_output(output, bench)
    return parse_figures(output, bench, wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.benchrun", description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--netlist", nargs="+", default=[], help="netlists that hold the deck's cells")
    parser.add_argument("--corner", nargs="+", default=["tt"], choices=sorted(ngspice.load_all()))
    parser.add_argument("--vdd", nargs="+", type=float, default=[1.5])
    parser.add_argument("--workdir", default=None, help="folder for the run folders (default: the system's tmp)")
    args = parser.parse_args(argv)
    for corner in args.corner:
        for vdd in args.vdd:
            try:
                figures = run(args.deck, args.netlist, corner, vdd, args.workdir)
            except BenchError as error:
                print(f"benchrun: {error}", file=sys.stderr)
                return 1
            shown = "  ".join(f"{name}={','.join(f'{v:.4g}' for v in values)}" for name, values in figures.items())
            print(f"{pathlib.Path(args.deck).stem} {corner} vdd={vdd}: {shown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
