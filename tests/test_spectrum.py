import numpy as np
import pytest

from okemix.spectrum import (MeasureError, dbm_into, dominance_db, read_wrdata, tone,
                             window_samples, wrap_deg)

START, STOP = 40e-9, 40e-9 + 20 / 374e6


def grid(step=10e-12, stop=100e-9):
    return np.arange(0, stop, step)


def test_tone_reads_amplitude_and_phase_with_non_integer_cycles():
    time = grid()
    frf = 2.6e9  # 139.04 cycles in the window
    wave = 0.037 * np.cos(2 * np.pi * frf * (time - START) + 0.7) + 0.4
    value = tone(time, wave, frf, START, STOP)
    # linear resampling of a 10 ps grid reads 2.6 GHz about 0.2% low
    assert abs(value) == pytest.approx(0.037, rel=4e-3)
    assert np.angle(value) == pytest.approx(0.7, abs=0.01)


def test_tone_catches_factor_of_two_and_sign():
    time = grid()
    wave = 0.1 * np.cos(2 * np.pi * 374e6 * time)
    base = tone(time, wave, 374e6, START, STOP)
    assert abs(tone(time, 2 * wave, 374e6, START, STOP)) / abs(base) == pytest.approx(2, rel=1e-3)
    flipped = tone(time, -wave, 374e6, START, STOP)
    assert abs(wrap_deg(np.degrees(np.angle(flipped / base)))) == pytest.approx(180, abs=0.1)


def test_tone_ignores_a_neighbour_twenty_bins_away():
    time = grid()
    wave = 0.01 * np.cos(2 * np.pi * 374e6 * time) + 1.0 * np.cos(2 * np.pi * 748e6 * time)
    assert abs(tone(time, wave, 374e6, START, STOP)) == pytest.approx(0.01, rel=5e-3)


def test_dominance_against_largest_spur():
    time = grid()
    wave = (0.2 * np.cos(2 * np.pi * 374e6 * time) + 0.02 * np.cos(2 * np.pi * 1122e6 * time)
            + 0.5)
    assert dominance_db(time, wave, 374e6, START, STOP) == pytest.approx(20, abs=0.1)


def test_dbm_into_fifty_ohm():
    assert dbm_into(0.2) == pytest.approx(-3.979, abs=0.001)
    with pytest.raises(MeasureError):
        dbm_into(0.0)


def test_window_outside_the_run_fails():
    time = grid(stop=60e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        window_samples(time, np.zeros_like(time), START, STOP)


@pytest.mark.parametrize("name, message", [
    ("leak_garbled.txt", "unreadable number"),
    ("leak_missing_column.txt", "no column"),
    ("leak_short.txt", "too few rows"),
    ("leak_nan.txt", "non-finite"),
    ("conv_empty.txt", "empty file"),
    ("conv_ragged.txt", "too few rows or ragged"),
    ("no_such_file.txt", "no such file"),
])
def test_read_wrdata_refuses_bad_input(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name, ["time", "v(port)", "v(xboard.xrf.emf)"])


def test_tone_phase_does_not_follow_the_window_start_under_a_large_dc():
    # 5 mV at 2.6 GHz on 0.4 V, as at the source nodes, over 10 IF cycles:
    # the DC is 69.5 bins away and must not reach the tone through the sidelobes
    time = grid()
    frf = 2.6e9
    wave = 0.4 + 0.005 * np.cos(2 * np.pi * frf * time + 0.7)
    phases = []
    for start in np.arange(30e-9, 31e-9, 0.125e-9):
        value = tone(time, wave, frf, start, start + 10 / 374e6)
        phases.append(np.degrees(np.angle(value)) - np.degrees(2 * np.pi * frf * start % (2 * np.pi)))
    spread = np.ptp(np.unwrap(np.radians(phases)))
    assert np.degrees(spread) < 0.01
