"""The run log of a signoff bench, for the posts that read it (`post = "python3 -m ..."`)."""
import math
import os
import pathlib
import re

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RunLogError(Exception):
    pass


def path_of(log):
    """The log given by hand, else run.log in $SIGNOFF_DIR, where signoff runs a post."""
    if log is not None:
        return pathlib.Path(log)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunLogError("SIGNOFF_DIR is not set; give the run log with --log")
    return pathlib.Path(folder) / "run.log"


def read(path):
    try:
        return pathlib.Path(path).read_bytes().decode(errors="replace")
    except FileNotFoundError:
        raise RunLogError(f"no run log {path}") from None
    except OSError as error:
        raise RunLogError(f"cannot read the run log {path}: {error.strerror}") from None


def values(text, name, count):
    """The `count` values printed as `name = value`, in printed order; one a state of the bench."""
    line_pattern = re.compile(rf"^\s*{name}\s*=(.*)$")
    found = []
    for line in text.splitlines():
        match = line_pattern.match(line)
        if not match:
            continue
        value = match.group(1).strip()
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise RunLogError(f"{name} of state {len(found) + 1} is not a number: {value!r}")
        found.append(float(value))
    if len(found) < count:
        raise RunLogError(f"{len(found)} values of {name} for {count} states: a state printed none")
    if len(found) > count:
        raise RunLogError(f"{len(found)} values of {name} for {count} states")
    return found


def print_figures(found):
    """Each figure as signoff reads a post's output: `name = value`."""
    for name, value in found.items():
        print(f"{name} = {value:.10e}")
