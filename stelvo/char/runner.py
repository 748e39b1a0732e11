"""ngspice runs: one thread a run, a pool of workers, each worker with its own folder.

A worker slot is a folder build/char/work/wN; a run writes NAME.sp, NAME.log and NAME.txt (wrdata) there, with
the kit's .spiceinit beside them. Runs are counted per (cell, corner).
"""
import collections
import os
import pathlib
import queue
import re
import shutil
import subprocess
import threading

from .. import ngspice
from . import CharError

# ngspice goes on after these and exits 0, so its output is searched for them.
# A run that hangs is stopped; no characterisation result hangs on this figure.
HANG_S = 900


def default_workers():
    return len(os.sched_getaffinity(0))


class Pool:
    def __init__(self, folder, workers=None):
        self.folder = pathlib.Path(folder)
        self.workers = workers or default_workers()
        self.slots = queue.Queue()
        for slot in range(self.workers):
            self.slots.put(slot)
        self.counts = collections.Counter()
        self.lock = threading.Lock()

    def run(self, name, deck_text, count_as):
        """Runs one deck in a free worker's folder. deck_text is a function of the wrdata file name. Returns
        (path of the wrdata file, ngspice's output)."""
        slot = self.slots.get()
        try:
            folder = self.folder / f"w{slot}"
            folder.mkdir(parents=True, exist_ok=True)
            try:
                ngspice.prepare_folder(folder)
            except ngspice.NgspiceSetupError as error:
                raise CharError(str(error)) from None
            wrdata = folder / f"{name}.txt"
            wrdata.unlink(missing_ok=True)
            (folder / f"{name}.sp").write_text(deck_text(wrdata.name))
            with self.lock:
                self.counts[count_as] += 1
            output = run_ngspice(folder, f"{name}.sp")
            (folder / f"{name}.log").write_text(output)
            check_output(output, folder / f"{name}.log")
            return wrdata, output
        finally:
            self.slots.put(slot)


def run_ngspice(folder, deck):
    if not shutil.which("ngspice"):
        raise CharError("ngspice is not on PATH")
    env = ngspice.environment()
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=HANG_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CharError(f"ngspice hung on {folder / deck} for {HANG_S} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0:
        (folder / (deck + ".log")).write_text(output)
        raise CharError(f"ngspice exited {done.returncode} on {folder / deck}; see {folder / (deck + '.log')}")
    return output


def check_output(output, log):
    line = ngspice.trouble_line(output)
    if line is not None:
        raise CharError(f"ngspice says {line!r}; see {log}")
    if not re.search(r"^\s*points\s*=\s*\d", output, re.M):
        raise CharError(f"ngspice printed no 'points = N': the run did not finish; see {log}")
