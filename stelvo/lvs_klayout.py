"""The kit's KLayout LVS deck on each cell, with the verdict read from its log.

    python3 -m stelvo.lvs_klayout [--gds build/gds] [--netlist build/netlist] [--out build/lvs-klayout] CELL ...

The kit's run_lvs.py exits 0 on a mismatch, and with an empty netlist path it quietly extracts the layout and
compares nothing. So its exit code only tells that it crashed, and the verdict comes from the layout log that
the deck writes beside its results (CELL.log): the run must name the netlist we gave it, have NET_ONLY off,
reach the end of the run, hold no "ERROR :" line and say "Congratulations! Netlists match.".

A cell that the deck can't serve stands in signoff/pending as a row `lvs-klayout:CELL  what was seen`. Such a
cell is printed as open; a cell that neither matches nor has a row fails, and so does a row whose cell matches.
"""
import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import shutil
import subprocess
import sys

from stelvo.spec import ROOT

PENDING = ROOT / "signoff" / "pending"
ROW_PREFIX = "lvs-klayout:"
RUN_TIMEOUT_S = 900

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
COMPARE_LINE = "Selected NET_ONLY option: false"
EXTRACT_ONLY_LINE = "Selected NET_ONLY option: true"
NETLIST_LINE = "Netlist file: "
END_LINE = "LVS Total Run time"
ERROR_MARK = "ERROR :"


class LvsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Verdict:
    matched: bool
    reason: str


def run_lvs_script():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LvsError("PDK_ROOT is not set: the deck is $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
    script = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise LvsError(f"no kit LVS script at {script}")
    return script


def check_netlist(cell, netlist):
    """The schematic side must be a file that holds the cell's subcircuit; run_lvs.py would silently
    extract only if it were missing or empty."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise LvsError(f"no netlist {netlist}")
    text = netlist.read_text()
    if not text.strip():
        raise LvsError(f"netlist {netlist} is empty")
    heads = [line.split()[:2] for line in text.splitlines() if line.strip()]
    if not any(len(head) == 2 and head[0].lower() == ".subckt" and head[1] == cell for head in heads):
        raise LvsError(f"netlist {netlist} holds no '.subckt {cell}'")


def verdict(log_text, netlist):
    """Read the deck's layout log. Anything the log does not state plainly is a failure."""
    lines = log_text.splitlines()
    if not log_text.strip():
        return Verdict(False, "the log is empty")
    errors = [line.strip() for line in lines if ERROR_MARK in line]
    if any(EXTRACT_ONLY_LINE in line for line in lines):
        return Verdict(False, "the run was an extraction only (NET_ONLY), no comparison")
    if not any(COMPARE_LINE in line for line in lines):
        return Verdict(False, f"unparsed log: no line '{COMPARE_LINE}'")
    named = [line.split(NETLIST_LINE, 1)[1].strip() for line in lines if NETLIST_LINE in line]
    if not named:
        return Verdict(False, f"unparsed log: no line '{NETLIST_LINE.strip()}'")
    wanted = os.path.abspath(netlist)
    if any(os.path.abspath(path) != wanted for path in named):
        return Verdict(False, f"the log compared against {', '.join(named)}, not {wanted}")
    if not any(END_LINE in line for line in lines):
        return Verdict(False, f"the log ends before the run did (no '{END_LINE}')")
    if errors:
        return Verdict(False, errors[0].split(ERROR_MARK, 1)[1].strip() or errors[0])
    if any(MISMATCH_LINE in line for line in lines):
        return Verdict(False, MISMATCH_LINE)
    if not any(MATCH_LINE in line for line in lines):
        return Verdict(False, f"unparsed log: neither '{MATCH_LINE}' nor '{MISMATCH_LINE}'")
    return Verdict(True, "netlists match")


def run_cell(cell, gds, netlist, run_dir, python=None):
    """Run the deck on one cell in a clean run_dir and return its Verdict."""
    run_dir = pathlib.Path(run_dir)
    gds = pathlib.Path(gds)
    try:
        script = run_lvs_script()
        check_netlist(cell, netlist)
        if not gds.is_file():
            raise LvsError(f"no layout {gds}")
    except LvsError as error:
        return Verdict(False, str(error))
    if run_dir.exists():
        shutil.rmtree(run_dir)  # a stale log must not pass for a new one
    run_dir.mkdir(parents=True)
    command = [python or sys.executable, str(script), f"--layout={gds.resolve()}",
               f"--netlist={pathlib.Path(netlist).resolve()}", f"--run_dir={run_dir.resolve()}",
               f"--topcell={cell}", "--run_mode=flat"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S,
                             stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        return Verdict(False, f"run_lvs.py ran over {RUN_TIMEOUT_S} s")
    (run_dir / "run_lvs.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return Verdict(False, f"run_lvs.py exited {run.returncode} (run_lvs.out in {run_dir})")
    log = run_dir / f"{gds.stem}.log"
    if not log.is_file():
        return Verdict(False, f"no layout log {log}")
    return verdict(log.read_text(errors="replace"), pathlib.Path(netlist).resolve())


def pending_rows(path=PENDING):
    """{cell: reason} of the project's lvs-klayout rows."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LvsError(f"missing file {path}")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(ROW_PREFIX):
            cell = words[0][len(ROW_PREFIX):]
            if not cell or len(words) < 2:
                raise LvsError(f"{path}: row '{line.strip()}' needs a cell and a reason")
            rows[cell] = words[1].strip()
    return rows


def judge(cell, result, rows):
    """(status, text) of one cell: status is 'match', 'open' or 'FAIL'."""
    if result.matched and cell in rows:
        return "FAIL", f"netlists match, but signoff/pending still holds {ROW_PREFIX}{cell}: remove the row"
    if result.matched:
        return "match", result.reason
    if cell in rows:
        return "open", f"{result.reason} (pending: {rows[cell]})"
    return "FAIL", result.reason


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.lvs_klayout", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--netlist", default="build/netlist", help="folder of CELL.lvs.spice")
    parser.add_argument("--out", default="build/lvs-klayout", help="run folders, one a cell")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        rows = pending_rows(args.pending)
    except LvsError as error:
        print(f"lvs-klayout: {error}", file=sys.stderr)
        return 1

    def one(cell):
        return run_cell(cell, pathlib.Path(args.gds) / f"{cell}.gds",
                        pathlib.Path(args.netlist) / f"{cell}.lvs.spice", pathlib.Path(args.out) / cell)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        results = dict(zip(args.cells, pool.map(one, args.cells)))
    failed = False
    for cell in args.cells:
        status, text = judge(cell, results[cell], rows)
        failed |= status == "FAIL"
        print(f"{cell}: {status}: {text}")
    stale = sorted(set(rows) - set(args.cells))
    for cell in stale:
        print(f"{cell}: FAIL: signoff/pending holds {ROW_PREFIX}{cell}, but no such cell was run")
    return 1 if failed or stale else 0


if __name__ == "__main__":
    sys.exit(main())
