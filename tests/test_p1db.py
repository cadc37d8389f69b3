import numpy as np
import pytest
from scipy.optimize import brentq

from okemix import p1db
from okemix.spectrum import MeasureError


def tanh_gain(level, knee=-2.0):
    x = 10 ** ((level - knee) / 20)
    return 20 * np.log10(np.tanh(x) / x) + 3.0


def expanding_gain(level):
    x = 10 ** (level / 20)
    return 20 * np.log10((1 + 4 * x ** 2) / (1 + 6 * x ** 4))


def truth(gain, low, high):
    reference = gain(-30.0)
    return brentq(lambda level: reference - gain(level) - 1.0, low, high)


def test_tanh_curve_within_a_tenth_of_a_db():
    found, trace = p1db.search(tanh_gain)
    assert found == pytest.approx(truth(tanh_gain, -18, 10), abs=0.1)
    assert len(trace) < 20


def test_expansion_before_compression():
    gains = [expanding_gain(level) for level in np.arange(-18, 10, 1.0)]
    assert max(gains) > expanding_gain(-30.0) + 0.5
    found, _ = p1db.search(expanding_gain)
    assert found == pytest.approx(truth(expanding_gain, -6, 10), abs=0.1)


def test_drop_before_the_first_step():
    def early(level):
        return tanh_gain(level, knee=-24.0)
    found, _ = p1db.search(early)
    assert found == pytest.approx(truth(early, -29, -18), abs=0.1)


def test_no_drop_fails():
    with pytest.raises(MeasureError, match="no 1 dB drop"):
        p1db.search(lambda level: 5.0)


def test_drop_just_past_the_last_level_fails():
    with pytest.raises(MeasureError):
        p1db.search(lambda level: tanh_gain(level, knee=16.0))


def test_garbled_level_data_fails(cases):
    with pytest.raises(MeasureError):
        p1db.level_gain(p1db.read_wrdata(cases / "p1db_garbled.txt", p1db.COLUMNS), 2.6e9)


def test_missing_environment_fails_with_no_figure(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FRF"):
        monkeypatch.delenv(name, raising=False)
    assert p1db.main([]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error:" in captured.err


def test_smooth_curve_costs_the_steps_and_two_probes():
    # reference, -18, -12, -6 and 0 dBm, then one probe either side of the estimate
    found, trace = p1db.search(tanh_gain)
    assert len(trace) <= 7
    assert found == pytest.approx(truth(tanh_gain, -18, 10), abs=0.05)


def test_bracket_a_rounding_error_wider_than_the_resolution_ends():
    # The gains that the p1db bench printed at tt in the clean-clone run of
    # 2243f32, joined by straight lines. The two probes land 0.2 dB apart plus
    # one rounding error, which once left the search with no probe to run.
    levels = [-30, -18, -15, -12, -9, -6, -3, 0, -1.5, -2.25, -2.625, -2.4375]
    gains = [-5.756, -5.772, -5.795, -5.844, -5.942, -6.149, -6.589, -7.541,
             -6.976, -6.764, -6.672, -6.717]
    order = np.argsort(levels)

    def measured(level):
        return float(np.interp(level, np.array(levels)[order], np.array(gains)[order]))

    found, trace = p1db.search(measured)
    assert len(trace) == 7
    assert found == pytest.approx(-2.28, abs=0.02)
