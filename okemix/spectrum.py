"""Tones and spectra of ngspice transient data, with a flat-top window."""

from pathlib import Path

import numpy as np
from scipy.signal.windows import flattop

POINTS = 8192
LOBE_BINS = 6  # flat-top main lobe is 5 bins wide on each side


class MeasureError(RuntimeError):
    """Raised for missing, short or garbled input; no figure may be printed."""


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in the header")
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: too few rows or ragged columns")
    try:
        data = np.array([[float(x) for x in row] for row in rows])
    except ValueError as err:
        raise MeasureError(f"{path}: unreadable number ({err})") from None
    if data.ndim != 2 or data.shape[0] < 100 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: too few rows or ragged columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name: data[:, header.index(name)] for name in columns}


def window_samples(time, value, start, stop, points=POINTS):
    """Resample one window onto a uniform grid."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, value)


def windowed(time, value, start, stop):
    """Uniform samples of one window less their flat-top mean, and the window.

    A node's DC is often a hundred times its RF tone (0.4 V under 5 mV at the
    source nodes). The flat-top's far sidelobes, about 90 dB down, let that
    DC into a tone 69 bins away (2.6 GHz over 10 IF cycles): the balun phase
    at tt swung by 0.15 degree as the window's start moved by a third of a
    nanosecond. Taking the weighted mean out first removes it, and moves no
    tone away from DC.
    """
    grid, samples = window_samples(time, value, start, stop)
    weights = flattop(len(grid), sym=False)
    return grid, samples - np.sum(weights * samples) / np.sum(weights), weights


def tone(time, value, freq, start, stop):
    """Complex amplitude (peak) of one tone over a flat-top window."""
    grid, samples, weights = windowed(time, value, start, stop)
    phasor = np.exp(-2j * np.pi * freq * (grid - start))
    return 2 * np.sum(weights * samples * phasor) / np.sum(weights)


def spectrum(time, value, start, stop):
    """Peak amplitude spectrum over a flat-top window, DC left out: (frequencies, amplitudes)."""
    grid, samples, weights = windowed(time, value, start, stop)
    amps = 2 * np.abs(np.fft.rfft(weights * samples)) / np.sum(weights)
    freqs = np.fft.rfftfreq(len(grid), (stop - start) / len(grid))
    return freqs, amps


def dominance_db(time, value, freq, start, stop):
    """A tone over the largest other component, DC left out."""
    freqs, amps = spectrum(time, value, start, stop)
    step = freqs[1]
    wanted = np.abs(tone(time, value, freq, start, stop))
    others = (np.abs(freqs - freq) > LOBE_BINS * step) & (freqs > LOBE_BINS * step)
    worst = np.max(amps[others])
    if wanted <= 0 or worst <= 0:
        raise MeasureError("no tone found")
    return 20 * np.log10(wanted / worst)


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def dbm_into(amplitude, resistance=50.0):
    """Power in dBm of a peak voltage across a resistance."""
    power = np.abs(amplitude) ** 2 / (2 * resistance)
    if power <= 0:
        raise MeasureError("zero power")
    return 10 * np.log10(power / 1e-3)


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0
