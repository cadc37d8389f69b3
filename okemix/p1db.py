"""Linear-mode input 1 dB compression point, one short transient a level."""

import argparse
import math
import sys
from pathlib import Path

from okemix.kit import command_environment, run_ngspice, signoff_deck
from okemix.spectrum import MeasureError, db, read_wrdata, tone

FIF = 374e6
WINDOW = (30e-9, 30e-9 + 10 / FIF)  # as timed in bench/p1db.spice
COLUMNS = ["time", "v(xboard.xrf.emf)", "v(outp)", "v(outn)"]

REFERENCE_DBM = -30.0
START_DBM = -18.0
STEP_DB = 6.0
LAST_DBM = 10.0
RESOLUTION_DB = 0.2
DROP_DB = 1.0


def estimate(low, low_drop, high, high_drop):
    """Level inside [low, high] where the drop reaches DROP_DB.

    Small-signal compression grows with the input power, so the drop in dB is
    close to exponential in the level in dBm: interpolate ln(drop) linearly
    when both drops are positive, and the drop itself otherwise (expansion).
    """
    if low_drop > 0 and high_drop > 0:
        a, b, target = math.log(low_drop), math.log(high_drop), math.log(DROP_DB)
    else:
        a, b, target = low_drop, high_drop, DROP_DB
    return low + (target - a) / (b - a) * (high - low)


def search(gain_at, reference=REFERENCE_DBM, start=START_DBM, step=STEP_DB,
           last=LAST_DBM, resolution=RESOLUTION_DB):
    """Level where the gain first falls DROP_DB below its value at the reference.

    gain_at(level) gives the gain in dB at one available power in dBm. The gain
    may rise first, because the balanced input expands before it compresses.
    Steps of `step` dB bracket the first level more than DROP_DB down; then two
    probes `resolution` apart around the estimate close the bracket, so that a
    smooth curve costs the reference, the steps and two more runs.
    Returns (p1db, trace), where trace lists (level, gain) in the order run.
    """
    trace = []

    def drop(level):
        gain = gain_at(level)
        trace.append((level, gain))
        return reference_gain - gain

    reference_gain = gain_at(reference)
    trace.append((reference, reference_gain))

    # step up until the gain is more than 1 dB down
    low, low_drop = reference, 0.0
    level = start
    while True:
        level_drop = drop(level)
        if level_drop > DROP_DB:
            high, high_drop = level, level_drop
            break
        low, low_drop = level, level_drop
        if level >= last:
            raise MeasureError(f"no 1 dB drop up to {last:g} dBm "
                               f"(gain {-level_drop:+.2f} dB from the reference there)")
        level = min(level + step, last)

    # close the bracket with probes half a resolution either side of the estimate
    while high - low > resolution * (1 + 1e-9):
        half = 0.5 * resolution
        centre = min(max(estimate(low, low_drop, high, high_drop), low + half), high - half)
        for probe in (centre - half, centre + half):
            if not low < probe < high:
                continue
            probe_drop = drop(probe)
            if probe_drop > DROP_DB:
                high, high_drop = probe, probe_drop
                break
            low, low_drop = probe, probe_drop

    share = (DROP_DB - low_drop) / (high_drop - low_drop)
    return low + share * (high - low), trace


def level_gain(data, frf):
    """IF amplitude at the load over the RF source EMF, in dB."""
    start, stop = WINDOW
    time = data["time"]
    emf = tone(time, data["v(xboard.xrf.emf)"], frf, start, stop)
    out = tone(time, data["v(outp)"] - data["v(outn)"], FIF, start, stop)
    if abs(emf) == 0:
        raise MeasureError("no RF at the source")
    return db(out / emf)


def run_level(root, workdir, header, netlist, level, frf):
    folder = workdir / f"level_{level:+08.3f}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = signoff_deck(root, folder, "p1db.spice", header, netlist, {"prf": f"{level:.4f}"})
    run_ngspice(deck, folder, "p1db")
    return level_gain(read_wrdata(folder / "p1db.txt", COLUMNS), frf)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    root = Path.cwd()
    try:
        workdir, header, netlist, frf = command_environment()
        p1db, trace = search(lambda level: run_level(root, workdir, header, netlist, level, frf))
    except (MeasureError, RuntimeError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for level, gain in trace:
        print(f"level {level:+.2f} dBm: gain {gain:.3f} dB", file=sys.stderr)
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"p1db_reference_gain_db = {trace[0][1]:.3f}")
    print(f"p1db_levels = {len(trace)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
