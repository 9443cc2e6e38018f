"""Command-line frame shared by the measurements."""

import math
import os
import sys
from pathlib import Path

from echora.wrdata import MeasurementError


def folder():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasurementError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def run(name, measure):
    try:
        figures = measure()
        for key, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{key} came out as {value}")
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def report_errors(program, results, label):
    """Print each result's errors on stderr under its label, and give the exit status."""
    errors = [f"{label(result)}: {error}" for result in results for error in result["errors"]]
    for error in errors:
        print(f"{program}: {error}", file=sys.stderr)
    return 1 if errors else 0
