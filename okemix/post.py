"""Command line shared by the post scripts of the deck benches."""

import argparse
import os
import sys
from pathlib import Path

from okemix.spectrum import MeasureError, read_wrdata


def frequency_from(args_value, name):
    value = args_value if args_value is not None else os.environ.get(name)
    if value is None:
        raise MeasureError(f"no frequency: give it or set {name}")
    try:
        value = float(value)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not 1e9 < value < 5e9:
        raise MeasureError(f"RF frequency {value} Hz is out of range")
    return value


def run(argv, description, filename, columns, figures, digits):
    """Read one wrdata file of a run, print its figures, or fail with no figure."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: $SIGNOFF_DIR/{filename})")
    parser.add_argument("--frf", type=float)
    args = parser.parse_args(argv)
    try:
        path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / filename
        frf = frequency_from(args.frf, "SIGNOFF_FRF")
        values = figures(read_wrdata(path, columns), frf)
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.{digits}f}")
    return 0
