"""Wall, CPU and ngspice runs of each stage of `make check`, recorded in build/stages.tsv and printed as a table."""
import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import resource
import shlex
import shutil
import subprocess
import sys
import textwrap
import time

HEADER = ("stage", "wall_s", "cpu_s", "ngspice")
NOT_COUNTED = "-"
STAGES_FILE = "stages.tsv"
SIGNOFF_STAGE = "signoff"
COUNT_VARIABLE = "STELVO_STAGE_COUNT"

# The shim appends one short line per run to every count file listed, so nested stages each see the run, and
# parallel workers never interleave a line (O_APPEND, one write).
SHIM = """#!/bin/sh
IFS=:
for count in ${STELVO_STAGE_COUNT}; do
    echo "$$" >> "$count"
done
unset IFS
exec %s "$@"
"""


class StageError(Exception):
    pass


def build_folder(value=None):
    return pathlib.Path(value or os.environ.get("STELVO_BUILD") or "build")


def check_name(name):
    if not name or any(character in name for character in "\t\n\r/") or name.startswith("."):
        raise StageError(f"stage name {name!r} can't be recorded (no tab, newline or slash, no leading dot)")


# Shim and PATH

def without_folder(path_value, folder):
    """PATH without the entries that point at folder."""
    folder = os.path.realpath(folder)
    return os.pathsep.join(entry for entry in path_value.split(os.pathsep)
                           if not entry or os.path.realpath(entry) != folder)


def is_shim(path):
    try:
        with open(path, "rb") as handle:
            return COUNT_VARIABLE.encode() in handle.read(len(SHIM) + 100)
    except OSError:
        return False


def real_ngspice(path_value, shim_folder):
    """The absolute path of the real ngspice on path_value, skipping every shim (of this or an outer stage)."""
    path_value = without_folder(path_value, shim_folder)
    found = shutil.which("ngspice", path=path_value)
    while found and is_shim(found):
        path_value = without_folder(path_value, os.path.dirname(found))
        found = shutil.which("ngspice", path=path_value)
    return os.path.abspath(found) if found else None


def install_shim(shim_folder, real):
    """Writes the shim unless an equal one is there; the rename keeps a parallel stage from seeing half a file."""
    shim_folder.mkdir(parents=True, exist_ok=True)
    shim = shim_folder / "ngspice"
    text = SHIM % shlex.quote(real)
    if shim.exists() and shim.read_text() == text and os.access(shim, os.X_OK):
        return
    partial = shim_folder / f".ngspice.{os.getpid()}"
    partial.write_text(text)
    partial.chmod(0o755)
    os.replace(partial, shim)


def wrapped(name, command):
    """False for the stage signoff and for any stage whose program is signoff: nothing signoff runs is wrapped."""
    return name != SIGNOFF_STAGE and os.path.basename(command[0]) != "signoff"


def stage_environment(name, command, build):
    """(environment, count file or None) of one stage run."""
    shim_folder = build / "stages" / "bin"
    environment = dict(os.environ)
    path_value = environment.get("PATH", os.defpath)
    real = real_ngspice(path_value, shim_folder)
    outer_counts = [entry for entry in environment.pop(COUNT_VARIABLE, "").split(":") if entry]
    if not wrapped(name, command) or real is None:
        environment["PATH"] = without_folder(path_value, shim_folder)
        return environment, None
    install_shim(shim_folder, real)
    count = build / "stages" / f"{name}.{os.getpid()}.count"
    count.write_text("")
    environment["PATH"] = os.pathsep.join([str(shim_folder.resolve()), without_folder(path_value, shim_folder)])
    environment[COUNT_VARIABLE] = ":".join(outer_counts + [str(count.resolve())])
    return environment, count


# Record

def append_record(stages_file, name, wall, cpu, ngspice):
    stages_file.parent.mkdir(parents=True, exist_ok=True)
    try:
        descriptor = os.open(stages_file, os.O_WRONLY | os.O_CREAT | os.O_EXCL | os.O_APPEND, 0o644)
        os.write(descriptor, ("\t".join(HEADER) + "\n").encode())
        os.close(descriptor)
    except FileExistsError:
        pass
    line = f"{name}\t{wall:.2f}\t{cpu:.2f}\t{ngspice}\n"
    descriptor = os.open(stages_file, os.O_WRONLY | os.O_APPEND)
    try:
        os.write(descriptor, line.encode())
    finally:
        os.close(descriptor)


def run_stage(name, command, build):
    """Runs command, records its stage line and returns its exit code (128 + N for a signal N)."""
    check_name(name)
    environment, count = stage_environment(name, command, build)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, env=environment)
    except OSError as error:
        print(f"stages: {name}: can't run {command[0]}: {error.strerror}", file=sys.stderr)
        code = 127 if isinstance(error, FileNotFoundError) else 126
    else:
        # Ctrl-C reaches the command too; we wait for it to end so that its record is still written.
        while True:
            try:
                code = process.wait()
                break
            except KeyboardInterrupt:
                continue
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    runs = NOT_COUNTED
    if count is not None:
        runs = len(count.read_text().splitlines())
        count.unlink()
    append_record(build / STAGES_FILE, name, wall, cpu, runs)
    return 128 - code if code < 0 else code


# Table

@dataclasses.dataclass
class Stage:
    name: str
    times: int = 0
    wall: float = 0.0
    cpu: float = 0.0
    ngspice: int | None = 0


def read_time(text, what, name, where):
    if text in ("", NOT_COUNTED):
        raise StageError(f"{where}: stage {name} has no {what} time")
    try:
        value = float(text)
    except ValueError:
        raise StageError(f"{where}: garbled line, {what} time {text!r} is no number") from None
    if not math.isfinite(value) or value < 0:
        raise StageError(f"{where}: garbled line, {what} time {text} is not a time")
    return value


def read_count(text, where):
    if text == NOT_COUNTED:
        return None
    if not text.isdigit():
        raise StageError(f"{where}: garbled line, ngspice count {text!r} is no whole number")
    return int(text)


def read_stages(stages_file):
    """[Stage] in first-seen order, a stage that ran more than once summed."""
    if not stages_file.is_file():
        raise StageError(f"{stages_file}: no stages file (no stage was recorded)")
    lines = stages_file.read_text().splitlines()
    if not lines or lines[0].split("\t") != list(HEADER):
        raise StageError(f"{stages_file}:1: garbled header, {' '.join(HEADER)} wanted")
    stages = {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{stages_file}:{number}"
        fields = line.split("\t")
        if len(fields) != len(HEADER):
            raise StageError(f"{where}: garbled line, {len(HEADER)} tab-separated fields wanted, found {len(fields)}")
        name, wall_text, cpu_text, count_text = (field.strip() for field in fields)
        if not name:
            raise StageError(f"{where}: garbled line, no stage name")
        wall = read_time(wall_text, "wall", name, where)
        cpu = read_time(cpu_text, "CPU", name, where)
        runs = read_count(count_text, where)
        stage = stages.setdefault(name, Stage(name))
        stage.times += 1
        stage.wall += wall
        stage.cpu += cpu
        stage.ngspice = None if runs is None or stage.ngspice is None else stage.ngspice + runs
    if not stages:
        raise StageError(f"{stages_file}: no stage recorded")
    return list(stages.values())


# Signoff split

# Checks of kind cells (`signoff help checks`), for a run folder that has no report.json.
CELLS_CHECKS = ("lock", "drc", "abutment", "lvs", "pex", "lef", "original", "routed", "logic", "liberty", "arcs",
                "spec", "rebuilt", "goals", "faults")
# Folders whose files are named after the check that wrote them (models/CELL/CORNER/arcs1-0.sp).
NAMED_BY_FILE = ("cells", "models")
# Inputs that signoff writes once for every check.
SHARED = ("netlists", "spice")
# signoff's arcs check also writes the leakage decks (seen in a run of --only arcs).
ALIASES = {"leakage": "arcs"}
DECK_SUFFIXES = (".sp", ".cir")
COMMAND_SUFFIX = ".log.cmd"
NGSPICE_WORD = re.compile(r"(?:^|[\s/;&|(])ngspice(?=\s|$)")
FILE_WORD = re.compile(r"[A-Za-z]+")


@dataclasses.dataclass
class Check:
    name: str
    wall: float | None = None
    wall_estimated: bool = False
    files: int = 0
    first: float | None = None
    last: float | None = None
    logged: int = 0
    decks: int = 0

    @property
    def ngspice(self):
        return self.logged + self.decks if self.files else None

    def add_time(self, mtime):
        self.files += 1
        self.first = mtime if self.first is None else min(self.first, mtime)
        self.last = mtime if self.last is None else max(self.last, mtime)


def read_report(folder):
    """(check names in report order, {check: seconds}, checks not run); None without report.json."""
    path = folder / "report.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        checks = report["checks"]
        not_run = list(report.get("not_run", []))
        if not isinstance(checks, dict) or not all(isinstance(entry, dict) for entry in checks.values()):
            raise TypeError
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError):
        raise StageError(f"{path}: not a signoff report (no checks)") from None
    seconds = {}
    for name, entry in checks.items():
        value = entry.get("seconds")
        if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0:
            seconds[name] = float(value)
    return list(checks), seconds, not_run


def owner(parts, known):
    """The check that wrote a file (its path parts in the run folder), or a label of the group that names no check
    of the run."""
    top = parts[0]
    if len(parts) == 1 or top in SHARED:
        return None
    if top in NAMED_BY_FILE:
        match = FILE_WORD.match(parts[-1])
        word = match.group(0) if match else parts[-1]
        check = ALIASES.get(word, word)
        return check if check in known else f"{top}/{word}*"
    check = ALIASES.get(top, top)
    return check if check in known else f"{top}/"


def ngspice_decks(command_file):
    """The decks that one .log.cmd runs through ngspice, as absolute paths; None when it runs no ngspice."""
    text = command_file.read_text(errors="replace")
    if not NGSPICE_WORD.search(text):
        return None
    decks = set()
    for token in text.split():
        token = token.strip("'\"")
        if token.endswith(DECK_SUFFIXES):
            decks.add(os.path.normpath(command_file.parent / token))
            decks.add(os.path.normpath(command_file.parent / os.path.basename(token)))
    return decks


def signoff_split(folder):
    """([Check] in report order, then unknown groups with ngspice runs; notes for the footnote)."""
    report = read_report(folder)
    notes = []
    if report is None:
        order, seconds, not_run = [], {}, []
        known = set(CELLS_CHECKS)
        notes.append(f"{folder} has no report.json, so every wall time of the split is estimated")
    else:
        order, seconds, not_run = report
        known = set(order)
    checks = {name: Check(name) for name in order}

    # Files written since the run began; the marker is written when signoff empties the folder.
    marker = folder / ".signoff"
    start = marker.stat().st_mtime if marker.is_file() else None
    decks = {}
    commands = {}
    for directory, subfolders, names in os.walk(folder):
        subfolders[:] = [name for name in subfolders if not os.path.islink(os.path.join(directory, name))]
        for name in names:
            path = pathlib.Path(directory) / name
            if path.is_symlink():
                continue
            mtime = path.stat().st_mtime
            if start is not None and mtime < start:
                continue
            label = owner(path.relative_to(folder).parts, known)
            if label is None:
                continue
            check = checks.setdefault(label, Check(label))
            check.add_time(mtime)
            if name.endswith(COMMAND_SUFFIX):
                commands[path] = check
            elif name.endswith(DECK_SUFFIXES):
                decks[os.path.normpath(path)] = check

    # A deck that no ngspice command line names, beside a command that signoff ran, was run by a command bench of
    # the project. Decks in folders without a command line are copies (a fault's project copy) and are skipped.
    named = set()
    for path, check in commands.items():
        ran = ngspice_decks(path)
        if ran is not None:
            check.logged += 1
            named |= ran
    command_folders = {os.path.normpath(path.parent) for path in commands}
    for deck, check in decks.items():
        if deck not in named and os.path.dirname(deck) in command_folders:
            check.decks += 1

    for check in checks.values():
        if check.name in seconds:
            check.wall = seconds[check.name]
        elif check.files > 1:
            check.wall = check.last - check.first
            check.wall_estimated = True
    rows = [checks[name] for name in order]
    rows += [check for name, check in checks.items() if name not in order and check.ngspice]
    if not_run:
        notes.append(f"not run by signoff: {', '.join(not_run)}")
    return rows, notes


# Table

def number(value, mark=""):
    return NOT_COUNTED if value is None else f"{value:.1f}{mark}"


def count(value, mark=""):
    return NOT_COUNTED if value is None else f"{value}{mark}"


def ratio(cpu, wall):
    return f"{cpu / wall:.2f}" if cpu is not None and wall else NOT_COUNTED


def render(stages, split, signoff_folder):
    """The table's text: a row per stage, signoff's checks under it, the total and the footnotes."""
    rows = [("stage", "ran", "wall s", "CPU s", "CPU/wall", "ngspice")]
    footnotes = []
    marks = set()
    uncounted = []
    total_runs = 0
    for stage in stages:
        runs = stage.ngspice
        mark = ""
        if stage.name == SIGNOFF_STAGE and runs is None and split is not None:
            runs = sum(check.ngspice or 0 for check in split[0])
            mark = " fd" if any(check.decks for check in split[0]) else " f"
            marks.update(mark.strip())
        if runs is None:
            uncounted.append(stage.name)
        else:
            total_runs += runs
        rows.append((stage.name, str(stage.times), number(stage.wall), number(stage.cpu), ratio(stage.cpu, stage.wall),
                     count(runs, mark)))
        if stage.name == SIGNOFF_STAGE and split is not None:
            for check in split[0]:
                wall_mark = " e" if check.wall_estimated else ""
                runs_mark = " d" if check.decks else ""
                marks.update(flag.strip() for flag in (wall_mark, runs_mark) if flag)
                rows.append((f"  {check.name}", "", number(check.wall, mark=wall_mark), NOT_COUNTED, NOT_COUNTED,
                             count(check.ngspice, runs_mark)))
    wall = sum(stage.wall for stage in stages)
    cpu = sum(stage.cpu for stage in stages)
    rows.append(("total", str(sum(stage.times for stage in stages)), number(wall), number(cpu), ratio(cpu, wall),
                 count(total_runs, " p" if uncounted else "")))

    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [text.rjust(width) for text, width in zip(row[1:], widths[1:])]
        lines.append("  ".join(cells).rstrip())
    lines.insert(1, "-" * len(lines[0]))
    lines.insert(len(lines) - 1, "-" * len(lines[0]))

    footnotes.append("ran: records of the stage, summed; CPU: user and system of the stage's reaped processes; "
                     "-: not measured or not read")
    if split is not None:
        footnotes.append(f"signoff's checks from {signoff_folder}: wall is signoff's own figure (report.json seconds) "
                         "unless marked e; signoff runs checks side by side, so their walls overlap. ngspice counts "
                         "the tool runs whose command line (.log.cmd) starts ngspice, each given to the check that its "
                         "file name (models/) or top folder (spec/) names")
        groups = [check.name for check in split[0] if check.name.endswith(("/", "*"))]
        if groups:
            footnotes.append(f"{', '.join(groups)}: named after no check that this run made; counted, not assigned")
    elif any(stage.name == SIGNOFF_STAGE for stage in stages):
        footnotes.append(f"no signoff run folder {signoff_folder}, so signoff is not split and its ngspice runs are "
                         "not counted")
    if "f" in marks:
        footnotes.append("f: counted in signoff's run folder, not through the shim")
    if "e" in marks:
        footnotes.append("e: estimated from the first and last modification time of the check's files")
    if "d" in marks:
        footnotes.append("d: includes decks of command benches that leave no ngspice command line, one run each "
                         "(estimated)")
    if uncounted:
        footnotes.append(f"p: partial, ngspice runs of {', '.join(uncounted)} not counted")
    if split is not None:
        footnotes.extend(split[1])
    footnotes = [textwrap.fill(note, width=110, subsequent_indent="  ") for note in footnotes]
    return "\n".join(lines + [""] + footnotes) + "\n"


def table(stages_file, expect, signoff_folder):
    stages = read_stages(stages_file)
    split = signoff_split(signoff_folder) if signoff_folder.is_dir() else None
    sys.stdout.write(render(stages, split, signoff_folder))
    missing = [name for name in expect if name not in {stage.name for stage in stages}]
    if missing:
        raise StageError(f"{stages_file}: expected stage never ran: {', '.join(missing)}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    command = []
    if "--" in argv:
        split_at = argv.index("--")
        argv, command = argv[:split_at], argv[split_at + 1:]
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--build", help="build folder (default: $STELVO_BUILD, else build)")
    parser = argparse.ArgumentParser(prog="python3 -m stelvo.stages", description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    run_parser = actions.add_parser("run", parents=[common], help="run one stage: run NAME -- COMMAND [ARGS...]")
    run_parser.add_argument("name", metavar="NAME")
    table_parser = actions.add_parser("table", parents=[common], help="print the table of build/stages.tsv")
    table_parser.add_argument("--expect", nargs="+", default=[], metavar="NAME", help="stages that must have run")
    table_parser.add_argument("--signoff-dir", default="build/signoff/stelvo", help="signoff's run folder")
    args = parser.parse_args(argv)
    build = build_folder(args.build)
    try:
        if args.action == "run":
            if not command:
                parser.error("run needs a command after --")
            return run_stage(args.name, command, build)
        if command:
            parser.error("table takes no command")
        table(build / STAGES_FILE, args.expect, pathlib.Path(args.signoff_dir))
    except StageError as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
