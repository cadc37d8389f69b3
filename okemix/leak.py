"""LO leakage into the 50 ohm RF source: the fLO bin, and 2fLO for information."""

import argparse
import os
import sys
from pathlib import Path

from okemix.conv import frequency_from
from okemix.spectrum import MeasureError, dbm_into, read_wrdata, tone

FIF = 374e6
WINDOW = (20e-9, 20e-9 + 20 / FIF)  # as timed in bench/leak.spice
COLUMNS = ["time", "v(port)", "v(xboard.xrf.emf)"]
SOURCE_OHM = 50.0


def figures(data, frf):
    """Power of the fLO and 2fLO lines delivered to the source resistor."""
    flo = frf - FIF
    start, stop = WINDOW
    time = data["time"]
    across = data["v(port)"] - data["v(xboard.xrf.emf)"]
    return {
        "lo_leak_dbm": dbm_into(tone(time, across, flo, start, stop), SOURCE_OHM),
        "lo2_leak_dbm": dbm_into(tone(time, across, 2 * flo, start, stop), SOURCE_OHM),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/leak.txt)")
    parser.add_argument("--frf", type=float)
    args = parser.parse_args(argv)
    try:
        path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / "leak.txt"
        frf = frequency_from(args.frf, "SIGNOFF_FRF")
        values = figures(read_wrdata(path, COLUMNS), frf)
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
