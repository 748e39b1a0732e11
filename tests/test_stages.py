"""The stage records and their table (stelvo/stages.py)."""
import json
import os
import subprocess
import sys

import pytest

from stelvo import stages
from stelvo.spec import ROOT

HEADER = "stage\twall_s\tcpu_s\tngspice\n"


def own_environment(**values):
    """os.environ without the count files of an outer stage (make check's pytest), which must not count the fake
    runs below."""
    environment = {name: value for name, value in os.environ.items() if name != stages.COUNT_VARIABLE}
    return dict(environment, **values)


def run_stages(*args, env=None):
    env = env or own_environment()
    return subprocess.run([sys.executable, "-m", "stelvo.stages", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def table_fails(build, problem):
    done = run_stages("table", "--build", str(build), "--signoff-dir", str(build / "none"))
    assert done.returncode == 1
    assert problem in done.stderr
    assert done.stdout == ""


def write_stages(build, *lines):
    build.mkdir(parents=True, exist_ok=True)
    (build / "stages.tsv").write_text(HEADER + "".join(line + "\n" for line in lines))


def records(build):
    lines = (build / "stages.tsv").read_text().splitlines()
    assert lines[0] + "\n" == HEADER
    return [line.split("\t") for line in lines[1:]]


@pytest.fixture
def fake_ngspice(tmp_path):
    """PATH with a fake ngspice first: it prints its arguments and exits with $FAKE_EXIT (default 0)."""
    folder = tmp_path / "fakebin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\necho "fake ngspice $*"\nexit "${FAKE_EXIT:-0}"\n')
    script.chmod(0o755)
    return own_environment(PATH=f"{folder}{os.pathsep}{os.environ['PATH']}"), script


# Table

@pytest.mark.parametrize("line", ["lef\t\t\t0", "lef\t-\t1.0\t0", "lef\t1.0\t\t0"])
def test_stage_with_no_time_fails(tmp_path, line):
    write_stages(tmp_path, "netlists\t2.0\t1.5\t0", line)
    table_fails(tmp_path, "stages.tsv:3: stage lef has no")


@pytest.mark.parametrize("line, problem", [("lef\t1.0\t0.5", "found 3"), ("lef 1.0 0.5 0", "found 1"),
                                           ("lef\tfast\t0.5\t0", "is no number"), ("lef\t-2\t0.5\t0", "not a time"),
                                           ("lef\t1.0\t0.5\tsome", "no whole number"), ("", "found 1")])
def test_garbled_line_fails(tmp_path, line, problem):
    write_stages(tmp_path, "netlists\t2.0\t1.5\t0", line)
    table_fails(tmp_path, problem)


def test_missing_stages_file_fails(tmp_path):
    table_fails(tmp_path / "build", "no stages file")
    write_stages(tmp_path / "build")
    table_fails(tmp_path / "build", "no stage recorded")


def test_missing_stage_fails(tmp_path):
    build = tmp_path / "build"
    write_stages(build, "netlists\t2.0\t1.5\t0", "layout\t3.0\t2.5\t0")
    done = run_stages("table", "--build", str(build), "--signoff-dir", str(tmp_path / "none"),
                      "--expect", "netlists", "char", "layout")
    assert done.returncode == 1
    assert "expected stage never ran: char" in done.stderr


@pytest.mark.parametrize("order", [("char", "pytest"), ("pytest", "char")])
def test_sums_in_either_order(tmp_path, order):
    lines = {"char": "char\t100.0\t190.0\t76", "pytest": "pytest\t50.0\t45.0\t12"}
    write_stages(tmp_path, lines[order[0]], lines[order[1]], "char\t10.5\t20.25\t4")
    found = {stage.name: stage for stage in stages.read_stages(tmp_path / "stages.tsv")}
    assert [stage.name for stage in stages.read_stages(tmp_path / "stages.tsv")] == list(order)
    assert (found["char"].times, found["char"].wall, found["char"].cpu, found["char"].ngspice) == (2, 110.5, 210.25, 80)
    assert (found["pytest"].times, found["pytest"].wall, found["pytest"].ngspice) == (1, 50.0, 12)
    text = stages.render(list(found.values()), None, tmp_path / "none")
    total = next(line for line in text.splitlines() if line.startswith("total")).split()
    assert total == ["total", "3", "160.5", "255.2", "1.59", "92"]


def test_uncounted_stage_is_never_a_zero(tmp_path):
    write_stages(tmp_path, "extract\t8.0\t7.0\t-", "char\t100.0\t190.0\t76")
    text = stages.render(stages.read_stages(tmp_path / "stages.tsv"), None, tmp_path / "none")
    assert next(line for line in text.splitlines() if line.startswith("extract")).split()[-1] == "-"
    assert next(line for line in text.splitlines() if line.startswith("total")).split()[-2:] == ["76", "p"]


def test_signoff_split(tmp_path):
    folder = tmp_path / "signoff" / "stelvo"
    corner = folder / "models" / "stv_latch" / "tt"
    corner.mkdir(parents=True)
    (folder / ".signoff").write_text("")
    for name in ("arcs1-0", "arcs1-0-again", "leakage", "logic-0"):
        (corner / f"{name}.sp").write_text("* deck\n")
        (corner / f"{name}.log.cmd").write_text(f"cd {corner} && stdbuf -oL ngspice -b {corner / name}.sp\n")
    bench = folder / "spec" / "latch_agreement" / "tt"
    bench.mkdir(parents=True)
    (bench / "run.log.cmd").write_text("cd /project && bash -e -c 'python3 -m stelvo.agreement stv_latch'\n")
    (bench / "agreement.sp").write_text("* deck\n")
    (folder / "cells" / "stv_latch").mkdir(parents=True)
    (folder / "cells" / "stv_latch" / "netgen.log.cmd").write_text("netgen -batch lvs\n")
    report = {"checks": {"lvs": {"seconds": 12.5}, "arcs": {"seconds": 300.0}, "logic": {"status": "pass"},
                         "spec": {"seconds": 40.0}, "goals": {"seconds": 0.1}}, "not_run": ["faults"]}
    (folder / "report.json").write_text(json.dumps(report))
    checks, notes = stages.signoff_split(folder)
    found = {check.name: check for check in checks}
    assert [check.name for check in checks] == ["lvs", "arcs", "logic", "spec", "goals"]
    assert (found["arcs"].wall, found["arcs"].wall_estimated, found["arcs"].ngspice) == (300.0, False, 3)
    assert (found["logic"].wall_estimated, found["logic"].ngspice) == (True, 1)
    assert (found["spec"].ngspice, found["spec"].decks) == (1, 1)
    assert found["goals"].ngspice is None
    assert notes == ["not run by signoff: faults"]


# Run

def test_failing_command_is_recorded(tmp_path):
    build = tmp_path / "build"
    done = run_stages("run", "lef", "--build", str(build), "--", sys.executable, "-c", "import sys; sys.exit(3)")
    assert done.returncode == 3
    assert run_stages("run", "layout", "--build", str(build), "--", "true").returncode == 0
    assert [fields[0] for fields in records(build)] == ["lef", "layout"]
    assert all(float(fields[1]) >= 0 and float(fields[2]) >= 0 for fields in records(build))


def test_shim_counts_parallel_runs(tmp_path, fake_ngspice):
    env, fake = fake_ngspice
    build = tmp_path / "build"
    child = ("import concurrent.futures, subprocess\n"
             "def one(index):\n"
             "    done = subprocess.run(['ngspice', '-b', f'deck {index}.sp'], capture_output=True, text=True)\n"
             "    assert done.returncode == 0 and done.stdout == f'fake ngspice -b deck {index}.sp\\n', done\n"
             "with concurrent.futures.ThreadPoolExecutor(4) as pool:\n"
             "    list(pool.map(one, range(12)))\n"
             "assert subprocess.run(['ngspice'], env={**__import__('os').environ, 'FAKE_EXIT': '5'}).returncode == 5\n")
    done = run_stages("run", "char", "--build", str(build), "--", sys.executable, "-c", child, env=env)
    assert done.returncode == 0, done.stderr
    assert records(build)[0][0] == "char" and records(build)[0][3] == "13"
    shim = (build / "stages" / "bin" / "ngspice").read_text()
    assert str(fake) in shim
    assert not list((build / "stages").glob("*.count"))


def test_signoff_stage_gets_no_shim(tmp_path, fake_ngspice):
    env, fake = fake_ngspice
    build = tmp_path / "build"
    show = [sys.executable, "-c", "import os, shutil; print(shutil.which('ngspice')); "
            "print(os.environ.get('STELVO_STAGE_COUNT', 'none'))"]
    done = run_stages("run", "char", "--build", str(build), "--", *show, env=env)
    assert done.stdout.split()[0] == str((build / "stages" / "bin" / "ngspice").resolve())
    outer = tmp_path / "outer.count"
    nested = dict(env, PATH=f"{build / 'stages' / 'bin'}{os.pathsep}{env['PATH']}", STELVO_STAGE_COUNT=str(outer))
    done = run_stages("run", "signoff", "--build", str(build), "--", *show, env=nested)
    assert done.stdout.split() == [str(fake), "none"]
    assert not outer.exists()
    assert records(build)[1][0] == "signoff" and records(build)[1][3] == "-"


def test_cpu_agrees_with_the_child(tmp_path):
    build = tmp_path / "build"
    burn = ("import os, time\n"
            "start = time.process_time()\n"
            "while time.process_time() - start < 0.5:\n"
            "    pass\n"
            "times = os.times()\n"
            "print(times.user + times.system)\n")
    done = run_stages("run", "burn", "--build", str(build), "--", sys.executable, "-c", burn)
    assert done.returncode == 0
    reported = float(done.stdout)
    recorded = float(records(build)[0][2])
    assert reported >= 0.5
    assert abs(recorded - reported) <= 0.3 * reported
