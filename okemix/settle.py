"""Turn-on and mode settling times of the bias currents and of the IF line."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from okemix.spectrum import MeasureError, read_wrdata, tone

# The IF amplitude is read over flat-top windows of 4 IF cycles. A line 4 bins
# from the IF (a drifting DC, 2fIF) comes through 36 dB down, and the LO and RF
# lines, 20 bins and more away, fall in the far sidelobes.
FIF = 374e6
CYCLE = 1 / FIF
WINDOW = 4 * CYCLE
STEP = CYCLE
TOLERANCE_DB = 0.5
SETTLED = 10 * CYCLE      # shortest settled stretch of the IF amplitude
FLAT_DB = 0.1             # largest spread of the windows in that stretch

BAND = 0.01               # band around a settled current
SETTLED_DC = 200e-9       # shortest settled stretch of a current
FLAT_DC = 0.002           # largest spread of a current in that stretch, relative

# The settled stretch is the last fifth of the time after the edge, or the
# shortest stretch if that is longer. A slow tail can look flat over a few
# windows (the turn-on at tt rose 0.08 dB over the last 10 IF cycles while
# still 3.7 dB low), so the stretch grows with the run.
SETTLED_FRACTION = 0.2

# TIMING OF THE DECKS
BIAS_EDGE = 50e-9         # bench/turnon_bias.spice
BIAS_END = 40.05e-6
TURNON_EDGE = 20e-9       # bench/turnon.spice
TURNON_END = 1.22e-6
MODE_EDGES = (60e-9, 160e-9)  # bench/mode_settle.spice, linear to gain, then back
MODE_END = 260e-9

BIAS_COLUMNS = ["time", "i(vtail_a)", "i(vtail_b)", "i(vbuf)"]
IF_COLUMNS = ["time", "v(outp)", "v(outn)"]


def amplitudes(time, value, start, stop, freq=FIF):
    """Ends and peak amplitudes of the windows stepped from start to stop."""
    count = int(np.floor((stop - start - WINDOW) / STEP + 1e-6)) + 1
    if count < 1:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s holds no window")
    ends = start + WINDOW + STEP * np.arange(count)
    amps = np.array([abs(tone(time, value, freq, end - WINDOW, end)) for end in ends])
    return ends, amps


def settled_stretch(edge, stop, shortest):
    return max(shortest, SETTLED_FRACTION * (stop - edge))


def levels_db(amps, reference):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(amps / reference)


def tone_settling(time, value, edge, stop, freq=FIF):
    """Settling time of a tone's amplitude after an edge, and the settled amplitude.

    The windows start one window before the edge, so the first lies wholly
    before it and must differ from the settled amplitude by more than the
    tolerance. The time is the end of the last window outside the tolerance,
    from the edge.
    """
    if stop - edge < SETTLED + WINDOW:
        raise MeasureError(f"{stop - edge:.4g} s after the edge holds no settled stretch")
    ends, amps = amplitudes(time, value, edge - WINDOW, stop, freq)

    # settled stretch
    stretch = settled_stretch(edge, stop, SETTLED)
    tail = amps[ends - WINDOW >= stop - stretch - 1e-15]
    if np.any(tail <= 0):
        raise MeasureError("no tone in the settled stretch")
    spread = np.ptp(levels_db(tail, tail[0]))
    if spread > FLAT_DB:
        raise MeasureError(f"settled stretch is not flat ({spread:.3f} dB over "
                           f"{stretch * 1e9:.1f} ns)")
    settled = 10 ** (np.mean(20 * np.log10(tail)) / 20)

    # last window outside
    outside = np.abs(levels_db(amps, settled)) > TOLERANCE_DB
    if not outside[0]:
        raise MeasureError("the amplitude before the edge is within the tolerance, so there "
                           "is no step to settle")
    last = np.nonzero(outside)[0][-1]
    return ends[last] - edge, settled


def band_settling(time, value, edge, stop):
    """Time after an edge at which a signal last leaves the band around its settled value."""
    if time[0] > edge:
        raise MeasureError(f"run starts at {time[0]:.4g} s, after the edge")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"run ends at {time[-1]:.4g} s, before {stop:.4g} s")
    if stop - SETTLED_DC <= edge:
        raise MeasureError(f"{stop - edge:.4g} s after the edge holds no settled stretch")

    # settled stretch
    stretch = settled_stretch(edge, stop, SETTLED_DC)
    tail = (time >= stop - stretch) & (time <= stop)
    if np.count_nonzero(tail) < 10:
        raise MeasureError("too few points in the settled stretch")
    settled = np.mean(value[tail])
    if settled == 0:
        raise MeasureError("settled value is zero")
    spread = np.ptp(value[tail]) / abs(settled)
    if spread > FLAT_DC:
        raise MeasureError(f"settled stretch is not flat ({100 * spread:.2f}% over "
                           f"{stretch * 1e9:.0f} ns)")

    # last crossing out of the band
    after = np.nonzero(time >= edge)[0]
    deviation = value[after] - settled
    outside = np.abs(deviation) > BAND * abs(settled)
    if not outside[0]:
        raise MeasureError("the value at the edge is within the band, so there is no step "
                           "to settle")
    last = np.nonzero(outside)[0][-1]
    first, second = after[last], after[last + 1]
    level = settled + np.sign(deviation[last]) * BAND * abs(settled)
    crossing = time[first] + ((time[second] - time[first]) * (level - value[first])
                              / (value[second] - value[first]))
    return crossing - edge, settled


# FIGURES OF EACH BENCH
def bias_figures(data):
    time = data["time"]
    values = {}
    worst = 0.0
    for name, column in [("tail_a", "i(vtail_a)"), ("tail_b", "i(vtail_b)"), ("buf", "i(vbuf)")]:
        settling, settled = band_settling(time, data[column], BIAS_EDGE, BIAS_END)
        values[f"turnon_{name}_ns"] = settling * 1e9
        values[f"{name}_ma"] = settled * 1e3
        worst = max(worst, settling)
    values["turnon_bias_ns"] = worst * 1e9
    return values


def if_line(data):
    return data["time"], data["v(outp)"] - data["v(outn)"]


def turnon_figures(data):
    time, out = if_line(data)
    settling, settled = tone_settling(time, out, TURNON_EDGE, TURNON_END)
    return {"turnon_ns": settling * 1e9, "if_settled_mv": settled * 1e3}


def mode_figures(data):
    time, out = if_line(data)
    up, down = MODE_EDGES
    gain_ns, gain = tone_settling(time, out, up, down)
    linear_ns, linear = tone_settling(time, out, down, MODE_END)
    return {
        "mode_settle_gain_ns": gain_ns * 1e9,
        "mode_settle_lin_ns": linear_ns * 1e9,
        "mode_settle_ns": max(gain_ns, linear_ns) * 1e9,
        "mode_step_db": 20 * np.log10(gain / linear),
    }


BENCHES = {
    "bias": ("turnon_bias.txt", BIAS_COLUMNS, bias_figures),
    "turnon": ("turnon.txt", IF_COLUMNS, turnon_figures),
    "mode": ("mode_settle.txt", IF_COLUMNS, mode_figures),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("data", nargs="?", help="wrdata file (default: the bench's file in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    filename, columns, figures = BENCHES[args.bench]
    try:
        path = args.data or Path(os.environ.get("SIGNOFF_DIR", ".")) / filename
        values = figures(read_wrdata(path, columns))
        if not all(np.isfinite(value) for value in values.values()):
            raise MeasureError("a figure is not finite")
    except MeasureError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
