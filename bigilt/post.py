"""Shared plumbing of the bench post scripts."""

import os
import re
import sys
from pathlib import Path

from bigilt.measure import MeasureError

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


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


def cpu_seconds(folder):
    """Sum of ngspice's analysis times, which the decks print once for each circuit they load."""
    log = folder / "run.log"
    try:
        lines = log.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {log}: {error}") from error
    times = [float(match.group(1)) for match in map(ANALYSIS.match, lines) if match]
    if not times:
        raise MeasureError(f"{log} holds no analysis time")
    return sum(times)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def fail(message):
    print(f"post: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
