import math
import re

import numpy as np
import pytest

from okemix import switch_noise
from okemix.spectrum import MeasureError, read_wrdata
from okemix.switch_noise import (NoiseError, STEP, band_psd, channel_table, density_function,
                                 source_mean)

DENSITY = 1e-16  # V^2/Hz, about the switch term at the load
START = 30e-9


def white(duration, density=DENSITY, seed=3):
    """Gaussian samples every STEP with a one-sided density of `density`."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, START + duration + STEP / 2, STEP)
    return time, rng.normal(0, math.sqrt(density / (2 * STEP)), time.size)


def test_one_microsecond_within_three_standard_errors():
    time, value = white(1e-6)
    psd, error, averages = band_psd(time, value, START, START + 1e-6)
    assert averages == 19
    # 19 averages of four 10 MHz bins read about 15% apart from seed to seed
    assert 0.1 < error < 0.25
    assert psd == pytest.approx(DENSITY, rel=3 * error)


def test_long_record_within_eight_percent():
    time, value = white(20e-6, seed=4)
    psd, error, averages = band_psd(time, value, START, START + 20e-6)
    assert averages == 399
    assert error < 0.05
    assert psd == pytest.approx(DENSITY, rel=0.08)


def test_staircase_with_cut_steps_reads_as_its_draws():
    # ngspice cuts the step after each draw's breakpoint; the value is held in between
    time, value = white(1e-6)
    cuts = np.array([0.0, 0.05, 0.15, 0.35, 0.75])
    fine_time = np.append((time[:-1, None] + cuts[None, :] * STEP).ravel(), time[-1])
    fine_value = np.append(np.repeat(value[1:], cuts.size), value[-1])
    fine_value[:-1:cuts.size] = value[:-1]
    plain = band_psd(time, value, START, START + 1e-6)[0]
    cut = band_psd(fine_time, fine_value, START, START + 1e-6)[0]
    assert cut == pytest.approx(plain, rel=1e-9)


def test_lo_feedthrough_stays_out_of_the_band():
    time, value = white(1e-6)
    lo = 0.05 * np.cos(2 * np.pi * 2.226e9 * time) + 0.02 * np.cos(2 * np.pi * 4.452e9 * time)
    quiet = band_psd(time, value, START, START + 1e-6)[0]
    loud = band_psd(time, value + lo + 0.9, START, START + 1e-6)[0]
    assert loud == pytest.approx(quiet, rel=1e-3)


def test_record_outside_the_run_fails():
    time, value = white(0.5e-6)
    with pytest.raises(NoiseError, match="outside the run"):
        band_psd(time, value, START, START + 1e-6)


def test_silent_record_fails():
    time = np.arange(0, 1.1e-6, STEP)
    with pytest.raises(NoiseError, match="no noise"):
        band_psd(time, np.zeros(time.size), START, START + 1e-6)


@pytest.mark.parametrize("name, error, message", [
    ("switch_noise_garbled.txt", MeasureError, "unreadable number"),
    ("switch_noise_missing_column.txt", MeasureError, "no column v\\(outn\\)"),
    ("switch_noise_short.txt", NoiseError, "outside the run"),
    ("no_such_file.txt", MeasureError, "no such file"),
])
def test_bad_record_fails(cases, name, error, message):
    with pytest.raises(error, match=message):
        data = read_wrdata(cases / name, switch_noise.RECORD_COLUMNS)
        band_psd(data["time"], data["v(outp)"] - data["v(outn)"], START, START + 1e-6)


def test_channel_table_takes_one_switch_against_vgs():
    log = "noise 0.8 2e-13\nNo. of Data Rows : 1\nnoise 1.2 2e-11\n"
    table = channel_table(log, 0.4)
    assert table[:, 0] == pytest.approx([0.4, 0.8])
    assert table[:, 1] == pytest.approx([2e-13 / math.sqrt(2), 2e-11 / math.sqrt(2)])


def test_garbled_switch_log_fails(cases):
    with pytest.raises(NoiseError, match="garbled noise line"):
        channel_table((cases / "switch_noise_log_garbled.txt").read_text(), 0.4)


def test_switch_log_without_noise_lines_fails():
    with pytest.raises(NoiseError, match="no noise lines"):
        channel_table("Circuit: okemix\nNo. of Data Rows : 1\n", 0.4)


def test_density_function_is_flat_past_the_table():
    text = density_function(np.array([[0.4, 1e-13], [0.8, 2e-11]]))
    number = r"(-?[\d.]+(?:e[-+]\d+)?)"
    pairs = np.array(re.findall(number + ", " + number, text), dtype=float)
    assert len(pairs) == 4
    assert text.startswith(".func channel_density(vgs) {pwl(vgs,")
    assert pairs[0, 1] == pairs[1, 1] and pairs[0, 0] < 0
    assert pairs[-1, 1] == pairs[-2, 1] and pairs[-1, 0] > 10


def test_source_mean_against_die_vss():
    time = np.arange(0, 40e-9, STEP)
    flo = 2.6e9 - 374e6
    data = {"time": time, "v(vss_die)": 0.01 + 0.002 * np.sin(2 * np.pi * flo * time),
            "v(rfa)": 0.41 + 0.05 * np.sin(2 * np.pi * flo * time),
            "v(xdut.rfb)": 0.43 - 0.05 * np.sin(2 * np.pi * flo * time)}
    assert source_mean(data, 2.6e9) == pytest.approx(0.41, abs=1e-4)
    with pytest.raises(NoiseError, match="too short"):
        source_mean({name: values[:1000] for name, values in data.items()}, 2.6e9)


def test_missing_environment_fails_with_no_figure(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FRF"):
        monkeypatch.delenv(name, raising=False)
    assert switch_noise.main([]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error:" in captured.err
