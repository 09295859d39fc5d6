"""Shared plumbing of the bench post scripts."""

import os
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
