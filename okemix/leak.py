"""LO leakage into the 50 ohm RF source: the fLO bin, and 2fLO for information."""

import sys

from okemix import post
from okemix.spectrum import dbm_into, read_wrdata, tone

FIF = 374e6
WINDOW = (20e-9, 20e-9 + 10 / FIF)  # as timed in bench/leak.spice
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
    return post.run(argv, __doc__, "leak.txt", COLUMNS, figures, 3)


if __name__ == "__main__":
    sys.exit(main())
