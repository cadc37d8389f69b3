import numpy as np
import pytest

from conftest import write_wrdata
from okemix import settle
from okemix.spectrum import MeasureError

FLO = 2.6e9 - settle.FIF


def exponential(time, edge, before, after, tau):
    elapsed = np.clip(time - edge, 0, None)
    return np.where(time < edge, before, after + (before - after) * np.exp(-elapsed / tau))


def entry_time(before, after, tau):
    """Time after the edge at which an exponential enters 0.5 dB of its end value."""
    side = 1 if before > after else -1
    boundary = 10 ** (side * settle.TOLERANCE_DB / 20)
    return tau * np.log(abs(before / after - 1) / abs(boundary - 1))


def if_run(path, time, amplitude):
    out = amplitude * np.cos(2 * np.pi * settle.FIF * time + 0.4)
    # LO feedthrough and an offset, both kept out by the flat-top window
    out += 2e-3 * np.cos(2 * np.pi * FLO * time + 1.0) + 1e-3
    return write_wrdata(path, {"time": time, "v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2})


def figures(capsys, argv):
    assert settle.main(argv) == 0
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


# IF LINE
def test_turnon_from_power_down(tmp_path, capsys):
    time = np.arange(0, settle.TURNON_END + 1e-9, 20e-12)
    tau = 60e-9
    amplitude = exponential(time, settle.TURNON_EDGE, 0.0, 10e-3, tau)
    values = figures(capsys, ["turnon", str(if_run(tmp_path / "turnon.txt", time, amplitude))])
    expected = entry_time(1e-9, 10e-3, tau)
    assert values["turnon_ns"] * 1e-9 == pytest.approx(expected, abs=settle.WINDOW)
    assert values["if_settled_mv"] == pytest.approx(10.0, rel=1e-3)


def test_mode_edges_up_and_down(tmp_path, capsys):
    time = np.arange(0, settle.MODE_END + 1e-9, 10e-12)
    up, down = settle.MODE_EDGES
    linear, gain = 10e-3, 20e-3
    tau_up, tau_down = 5e-9, 8e-9
    amplitude = np.where(time < down, exponential(time, up, linear, gain, tau_up),
                         exponential(time, down, gain, linear, tau_down))
    values = figures(capsys, ["mode", str(if_run(tmp_path / "mode_settle.txt", time, amplitude))])
    gain_ns = values["mode_settle_gain_ns"] * 1e-9
    linear_ns = values["mode_settle_lin_ns"] * 1e-9
    assert gain_ns == pytest.approx(entry_time(linear, gain, tau_up), abs=settle.WINDOW)
    assert linear_ns == pytest.approx(entry_time(gain, linear, tau_down), abs=settle.WINDOW)
    assert values["mode_settle_ns"] == max(values["mode_settle_gain_ns"], values["mode_settle_lin_ns"])
    assert values["mode_step_db"] == pytest.approx(20 * np.log10(gain / linear), abs=0.01)


def test_slow_tail_is_not_settled(tmp_path, capsys):
    time = np.arange(0, settle.TURNON_END + 1e-9, 20e-12)
    amplitude = exponential(time, settle.TURNON_EDGE, 0.0, 10e-3, 1e-6)
    assert settle.main(["turnon", str(if_run(tmp_path / "turnon.txt", time, amplitude))]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "not flat" in captured.err


def test_no_step_at_the_edge_fails(tmp_path, capsys):
    time = np.arange(0, settle.MODE_END + 1e-9, 10e-12)
    path = if_run(tmp_path / "mode_settle.txt", time, np.full_like(time, 10e-3))
    assert settle.main(["mode", str(path)]) != 0
    assert "no step" in capsys.readouterr().err


def test_window_too_close_to_the_end_fails():
    time = np.arange(0, 100e-9, 10e-12)
    value = 10e-3 * np.cos(2 * np.pi * settle.FIF * time)
    with pytest.raises(MeasureError, match="no settled stretch"):
        settle.tone_settling(time, value, 80e-9, 100e-9)


# BIAS CURRENTS
def bias_run(path, tau_tail=100e-9, tau_buf=80e-9):
    time = np.concatenate([np.arange(0, 2e-6, 0.2e-9),
                           np.arange(2e-6, settle.BIAS_END, 20e-9), [settle.BIAS_END]])
    edge = settle.BIAS_EDGE
    return write_wrdata(path, {
        "time": time,
        "i(vtail_a)": exponential(time, edge, 0.0, 2.2e-3, tau_tail),
        "i(vtail_b)": exponential(time, edge, 0.0, 2.2e-3, 1.2 * tau_tail),
        "i(vbuf)": exponential(time, edge, 1.2e-3, 3.3e-3, tau_buf),
    })


def test_bias_currents_enter_their_band(tmp_path, capsys):
    values = figures(capsys, ["bias", str(bias_run(tmp_path / "turnon_bias.txt"))])
    tail_a = 100e-9 * np.log(100)
    tail_b = 120e-9 * np.log(100)
    buf = 80e-9 * np.log((3.3 - 1.2) / (0.01 * 3.3))
    assert values["turnon_tail_a_ns"] == pytest.approx(tail_a * 1e9, abs=0.5)
    assert values["turnon_tail_b_ns"] == pytest.approx(tail_b * 1e9, abs=0.5)
    assert values["turnon_buf_ns"] == pytest.approx(buf * 1e9, abs=0.5)
    assert values["turnon_bias_ns"] == values["turnon_tail_b_ns"]
    assert values["tail_a_ma"] == pytest.approx(2.2, rel=1e-4)
    assert values["buf_ma"] == pytest.approx(3.3, rel=1e-4)


def test_bias_slow_tail_is_not_settled(tmp_path, capsys):
    assert settle.main(["bias", str(bias_run(tmp_path / "turnon_bias.txt", tau_tail=10e-6))]) != 0
    assert "not flat" in capsys.readouterr().err


# BAD INPUT
@pytest.mark.parametrize("bench, name", [
    ("turnon", "settle_garbled.txt"),
    ("mode", "settle_garbled.txt"),
    ("turnon", "settle_short.txt"),
    ("mode", "settle_short.txt"),
    ("bias", "settle_bias_missing_column.txt"),
    ("bias", "no_such_file.txt"),
])
def test_bad_input_fails_with_no_figure(cases, capsys, bench, name):
    assert settle.main([bench, str(cases / name)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error:" in captured.err
