"""Shared plumbing of the bench post scripts."""

import os
import subprocess
import sys
from pathlib import Path

from bigilt.measure import MeasureError


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def corner_value(name):
    """A corner parameter such as VDD or VPO, as signoff sets it in the environment."""
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return float(text)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"post: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def run_deck(folder, name, lines):
    """Write NAME.sp, run ngspice on it in folder and fail on any sign that the run did not finish."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "Timestep too small" in text:
        raise MeasureError(f"ngspice run {name} failed, see {folder / (name + '.log')}")

