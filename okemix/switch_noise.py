"""Switch channel noise at the load, from seeded random currents across the four quad switches."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from okemix.kit import command_environment, run_ngspice, signoff_deck
from okemix.spectrum import MeasureError, read_wrdata

FIF = 374e6
STEP = 10e-12            # ts in both decks
SETTLE = 30e-9
RECORD = 1e-6            # after the settle, so tstop is 1030n in both decks
SEGMENT = 100e-9         # 10 MHz bins, 19 averages over the record
BAND = (360e6, 390e6)
SEED = 7
LO_CYCLES = 10           # source mean over the cycles before the settle ends, as the model
SOURCE_RUN = 40e-9
NO_NOISE = ".func channel_density(vgs) {0}\n"

CHECK_DENSITY = 20e-12   # as bench/switch_noise_check.spice
CHECK_OHM = 1e3
CHECK_SOURCES = 4
WIDE = (100e6, 10e9)
WIDE_TOLERANCE = 0.05

# Welch's correlation between Hann periodograms that overlap by half
OVERLAP_CORRELATION = 0.167

RECORD_COLUMNS = ["time", "v(outp)", "v(outn)", "v(rfa)", "v(xdut.rfb)", "v(vss_die)"]
CHECK_COLUMNS = ["time", *(f"v(out_{k})" for k in range(1, CHECK_SOURCES + 1)), "v(out_sum)"]


class NoiseError(MeasureError):
    """Missing, short or garbled run data; no figure is printed."""


# PSD ESTIMATE

def welch_psd(time, value, start, stop, step=STEP, segment=SEGMENT):
    """One-sided PSD of one record, Welch average of Hann segments overlapping by half.

    Returns the frequencies, the averaged PSD and each segment's periodogram.
    """
    if stop > time[-1] * (1 + 1e-9) or start < time[0]:
        raise NoiseError(f"record {start:.4g} to {stop:.4g} s is outside the run "
                         f"({time[0]:.4g} to {time[-1]:.4g} s)")
    points = int(round((stop - start) / step))
    length = int(round(segment / step))
    if length < 8 or points < length:
        raise NoiseError(f"record of {stop - start:.4g} s is shorter than one segment")
    grid = start + step * np.arange(points)
    samples = np.interp(grid, time, value)

    hop = length // 2
    count = (points - length) // hop + 1
    window = np.hanning(length + 1)[:-1]
    scale = 1.0 / (np.sum(window ** 2) / step)
    periodograms = np.empty((count, length // 2 + 1))
    for k in range(count):
        chunk = samples[k * hop:k * hop + length]
        spectrum = np.fft.rfft(window * (chunk - chunk.mean()))
        periodograms[k] = scale * np.abs(spectrum) ** 2
    periodograms[:, 1:-1] *= 2
    freqs = np.fft.rfftfreq(length, step)
    return freqs, periodograms.mean(axis=0), periodograms


def band_psd(time, value, start, stop, band=BAND, step=STEP, segment=SEGMENT):
    """Mean PSD over the band, its relative standard error, and the number of averages."""
    freqs, _, periodograms = welch_psd(time, value, start, stop, step, segment)
    inside = (freqs >= band[0]) & (freqs <= band[1])
    if not np.any(inside):
        raise NoiseError(f"no bin between {band[0]:.4g} and {band[1]:.4g} Hz")
    per_segment = periodograms[:, inside].mean(axis=1)
    count = len(per_segment)
    mean = float(per_segment.mean())
    if not mean > 0:
        raise NoiseError("no noise in the band")
    spread = float(per_segment.std(ddof=1)) if count > 1 else math.inf
    error = spread / mean * math.sqrt((1 + 2 * OVERLAP_CORRELATION) / count)
    return mean, error, count


# SWITCH NOISE TABLE

def channel_table(log, source):
    """One switch's channel noise (A/sqrt(Hz)) against VGS, from the switch deck's noise lines.

    The deck echoes `noise VG DENSITY` with both switches of one drain port at
    VG and the source at `source`, so one switch carries DENSITY / sqrt(2).
    """
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "noise":
            continue
        try:
            gate, density = (float(word) for word in words[1:])
        except ValueError:
            raise NoiseError(f"garbled noise line: {line!r}") from None
        rows.append((gate - source, density / math.sqrt(2)))
    if len(rows) < 2:
        raise NoiseError("no noise lines in the switch deck's log")
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1] < 0):
        raise NoiseError("negative or non-finite switch noise")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise NoiseError("switch noise gate voltages are not increasing")
    return table


def density_function(table):
    """channel_density(vgs) for the deck, held flat past both ends of the table as the model clips."""
    points = [(table[0, 0] - 10, table[0, 1]), *map(tuple, table), (table[-1, 0] + 10, table[-1, 1])]
    pairs = ",\n+ ".join(f"{vgs:.6g}, {density:.6e}" for vgs, density in points)
    return f".func channel_density(vgs) {{pwl(vgs,\n+ {pairs})}}\n"


# RUNS

def seeded_header(header, folder, seed):
    """The corner header with the check's own seed in place of signoff's."""
    text = Path(header).read_text()
    text, found = re.subn(r"^\.options?\s+seed\s*=\s*\S+.*$", f".option seed={seed}", text,
                          flags=re.IGNORECASE | re.MULTILINE)
    if not found:
        text += f".option seed={seed}\n"
    path = Path(folder) / "header_seeded.spice"
    path.write_text(text)
    return path


def analysis_seconds(log):
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not match:
        raise NoiseError("no analysis time in the run log")
    return float(match.group(1))


class Runs:
    def __init__(self, root, workdir, header, netlist, seed):
        self.root, self.workdir, self.netlist = root, workdir, netlist
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.header = seeded_header(header, workdir, seed)
        self.seed = seed

    def deck(self, deck_name, tag, params, density=None):
        folder = self.workdir / tag
        folder.mkdir(parents=True, exist_ok=True)
        if density is not None:
            (folder / "switch_density.spice").write_text(density)
        text = signoff_deck(self.root, folder, deck_name, self.header, self.netlist, params)
        log = run_ngspice(text, folder, Path(deck_name).stem)
        return folder, log

    def check(self):
        """The unit sources into resistors, with no cells and no models."""
        folder = self.workdir / "check"
        lines = (self.root / "bench" / "switch_noise_check.spice").read_text().splitlines()
        body = [line for line in lines if not re.match(r"^\.end\s*$", line)]
        text = "\n".join(body + [f".option seed={self.seed}", ".end"]) + "\n"
        log = run_ngspice(text, folder, "switch_noise_check")
        return folder, log


def source_mean(data, frf, end=SETTLE, cycles=LO_CYCLES):
    """Mean of both source nodes against die VSS over the LO cycles before end."""
    period = 1.0 / (frf - FIF)
    grid = np.linspace(end - cycles * period, end, cycles * 64, endpoint=False)
    if grid[0] < data["time"][0] or end > data["time"][-1]:
        raise NoiseError("the source run is too short for its averaging window")
    vss = np.interp(grid, data["time"], data["v(vss_die)"])
    nodes = [np.interp(grid, data["time"], data[name]) - vss for name in ("v(rfa)", "v(xdut.rfb)")]
    return float(np.mean(nodes))


def resistor_check(runs):
    """Each unit source's PSD into its resistor, and the four together, over the expected value."""
    folder, log = runs.check()
    data = read_wrdata(folder / "switch_noise_check.txt", CHECK_COLUMNS)
    start, stop = SETTLE, SETTLE + RECORD
    expected = (CHECK_DENSITY * CHECK_OHM) ** 2
    figures = {}
    for k in range(1, CHECK_SOURCES + 1):
        value = data[f"v(out_{k})"]
        figures[f"check_band_ratio_{k}"] = band_psd(data["time"], value, start, stop)[0] / expected
        figures[f"check_wide_ratio_{k}"] = band_psd(data["time"], value, start, stop, band=WIDE)[0] / expected
    total = data["v(out_sum)"]
    figures["check_sum_band_ratio"] = band_psd(data["time"], total, start, stop)[0] / (CHECK_SOURCES * expected)
    figures["check_sum_wide_ratio"] = (band_psd(data["time"], total, start, stop, band=WIDE)[0]
                                       / (CHECK_SOURCES * expected))
    figures["check_cpu_s"] = analysis_seconds(log)

    # the wide band holds hundreds of bins, so only a wrong sigma misses it
    wide = [value for name, value in figures.items() if "wide" in name]
    if any(abs(value - 1) > WIDE_TOLERANCE for value in wide):
        raise NoiseError("unit noise is off its 1 V^2/Hz: wide-band ratios "
                         + ", ".join(f"{value:.3f}" for value in wide))
    return figures


def switch_noise(runs, frf, record=RECORD):
    check = resistor_check(runs)

    # source mean and the switch table
    folder, _ = runs.deck("switch_noise.spice", "source",
                          {"noise_on": "0", "tstop": f"{SOURCE_RUN:.4g}"}, NO_NOISE)
    source = source_mean(read_wrdata(folder / "switch_noise.txt", RECORD_COLUMNS), frf)
    _, log = runs.deck("model_switch.spice", "switch", {"vsource": f"{source:.5f}"})
    density = density_function(channel_table(log, source))

    # floor and noise side by side
    tstop = f"{SETTLE + record:.6g}"
    jobs = {"floor": {"noise_on": "0", "tstop": tstop}, "noise": {"noise_on": "1", "tstop": tstop}}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {tag: pool.submit(runs.deck, "switch_noise.spice", tag, params, density)
                   for tag, params in jobs.items()}
        results = {tag: future.result() for tag, future in futures.items()}

    # The floor comes off as a power, not sample by sample: its numerical part
    # follows each run's own time steps, which the draws shift slightly.
    start, stop = SETTLE, SETTLE + record
    psd, error, cpu = {}, {}, {}
    for tag, (folder, log) in results.items():
        data = read_wrdata(folder / "switch_noise.txt", RECORD_COLUMNS)
        psd[tag], error[tag], averages = band_psd(data["time"], data["v(outp)"] - data["v(outn)"],
                                                  start, stop)
        cpu[tag] = analysis_seconds(log)

    return {
        "switch_noise_v2hz": psd["noise"] - psd["floor"],
        "switch_noise_total_v2hz": psd["noise"],
        "switch_noise_floor_v2hz": psd["floor"],
        "switch_noise_error": error["noise"],
        "switch_noise_averages": averages,
        "switch_noise_record_ns": record * 1e9,
        "switch_noise_ts_ps": STEP * 1e12,
        "switch_noise_seed": runs.seed,
        "switch_noise_source_v": source,
        "switch_noise_cpu_s": cpu["noise"],
        "switch_noise_floor_cpu_s": cpu["floor"],
        **check,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=SEED, help="ngspice seed of the random sources")
    parser.add_argument("--record-ns", type=float, default=RECORD * 1e9, help="record after the settle")
    args = parser.parse_args(argv)
    root = Path.cwd()
    try:
        workdir, header, netlist, frf = command_environment()
        figures = switch_noise(Runs(root, workdir, header, netlist, args.seed), frf,
                               args.record_ns * 1e-9)
    except (MeasureError, RuntimeError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
