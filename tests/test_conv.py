import numpy as np
import pytest

from conftest import write_wrdata
from okemix import conv

FRF = 2.6e9
FIF = 374e6
STEP = 10e-12
STOP = 104e-9
TMODE = 57e-9


def by_mode(time, linear, gain):
    return np.where(time < TMODE, linear, gain)


def synthetic(path, gain_lin=2.0, gain_gain=4.0, z_lin=100.0, z_gain=200.0,
              amp_lin_db=0.0, amp_gain_db=0.0, phase_lin=0.0, phase_gain=0.0,
              spur=0.1, swap_rfb=False, current=5e-3, bounce=0.0, offset=0.0,
              pad_lin=complex(20.0, -15.0), pad_gain=complex(22.0, -12.0), current_step=0.0):
    """A conv run with known figures in each mode."""
    time = np.arange(0, STOP, STEP)
    w_rf = 2 * np.pi * FRF * time
    w_if = 2 * np.pi * FIF * time
    emf = 0.01 * np.cos(w_rf)
    z_in = by_mode(time, z_lin, z_gain)
    port = emf * z_in / (50 + z_in)
    rfa_amp = 0.004
    rfa = 0.4 + rfa_amp * np.cos(w_rf + 0.3)
    ratio = 10 ** (by_mode(time, amp_lin_db, amp_gain_db) / 20)
    phase = np.radians(by_mode(time, phase_lin, phase_gain))
    rfb = 0.4 - rfa_amp * ratio * np.cos(w_rf + 0.3 + phase)
    if swap_rfb:
        rfb = rfa.copy()
    pad = np.where(time < TMODE, pad_lin, pad_gain)
    wire = rfa_amp / np.abs(pad) * np.cos(w_rf + 0.3 - np.angle(pad))
    die_vss = bounce * np.cos(w_rf - 1.1)
    rfa += die_vss
    rfb += die_vss
    out = by_mode(time, gain_lin, gain_gain) * rfa_amp * np.cos(w_if + 1.0)
    out += spur * by_mode(time, gain_lin, gain_gain) * rfa_amp * np.cos(3 * w_if)
    columns = {
        "time": time, "v(port)": port, "v(xboard.xrf.emf)": emf, "v(rfa)": rfa,
        "v(xdut.rfb)": rfb, "v(vss_die)": die_vss, "v(outp)": 0.6 + offset + out / 2, "v(outn)": 0.6 - out / 2,
        "v(vdd)": np.full_like(time, 1.2), "i(vdd)": -by_mode(time, current, current + current_step),
        "i(l.xboard.xrf.lrf)": wire,
    }
    return write_wrdata(path, columns)


def run(path):
    return conv.figures(conv.read_wrdata(path, conv.COLUMNS), FRF)


def test_conversion_gain_step_and_power(tmp_path):
    values = run(synthetic(tmp_path / "conv.txt"))
    assert values["cg_lin_db"] == pytest.approx(6.021, abs=0.02)
    assert values["cg_gain_db"] == pytest.approx(12.041, abs=0.02)
    assert values["cg_step_db"] == pytest.approx(6.021, abs=0.02)
    assert values["if_dominance_db"] == pytest.approx(20.0, abs=0.1)
    assert values["p_lin_mw"] == pytest.approx(6.0, rel=1e-6)


def test_supply_current_in_each_mode(tmp_path):
    values = run(synthetic(tmp_path / "conv.txt", current=6.5e-3, current_step=1.2e-3))
    assert values["i_lin_ma"] == pytest.approx(6.5, rel=1e-6)
    assert values["i_gain_ma"] == pytest.approx(7.7, rel=1e-6)
    assert values["p_gain_mw"] == pytest.approx(1.2 * 7.7, rel=1e-6)


def test_pad_impedance_in_each_mode(tmp_path):
    values = run(synthetic(tmp_path / "conv.txt", pad_lin=complex(20.0, -15.0),
                           pad_gain=complex(25.0, 8.0), bounce=0.003))
    assert values["z_pad_lin_re_ohm"] == pytest.approx(20.0, abs=0.05)
    assert values["z_pad_lin_im_ohm"] == pytest.approx(-15.0, abs=0.05)
    assert values["z_pad_gain_re_ohm"] == pytest.approx(25.0, abs=0.05)
    assert values["z_pad_gain_im_ohm"] == pytest.approx(8.0, abs=0.05)


def test_gain_catches_factor_of_two(tmp_path):
    base = run(synthetic(tmp_path / "a.txt"))["cg_lin_db"]
    double = run(synthetic(tmp_path / "b.txt", gain_lin=4.0))["cg_lin_db"]
    assert double - base == pytest.approx(6.021, abs=0.02)


def test_s11_reads_the_worse_mode_in_both_orders(tmp_path):
    first = run(synthetic(tmp_path / "a.txt", z_lin=100.0, z_gain=200.0))
    second = run(synthetic(tmp_path / "b.txt", z_lin=200.0, z_gain=100.0))
    assert first["s11_lin_db"] == pytest.approx(-9.542, abs=0.02)
    assert first["s11_gain_db"] == pytest.approx(-4.437, abs=0.02)
    assert first["s11_db"] == pytest.approx(-4.437, abs=0.02)
    assert second["s11_db"] == pytest.approx(-4.437, abs=0.02)


def test_dominance_reads_the_worse_mode_in_both_orders(tmp_path):
    first = run(synthetic(tmp_path / "a.txt", gain_lin=2.0, gain_gain=4.0, spur=0.1))
    assert first["if_dominance_db"] == pytest.approx(20.0, abs=0.1)
    values = conv.worst_low([25.0, 12.0]), conv.worst_low([12.0, 25.0])
    assert values == (12.0, 12.0)


def test_balun_error_is_a_magnitude_in_both_orders(tmp_path):
    first = run(synthetic(tmp_path / "a.txt", amp_lin_db=3.0, amp_gain_db=-1.0))
    second = run(synthetic(tmp_path / "b.txt", amp_lin_db=-3.0, amp_gain_db=1.0))
    assert first["balun_amp_err_db"] == pytest.approx(3.0, abs=0.02)
    assert second["balun_amp_err_db"] == pytest.approx(3.0, abs=0.02)
    assert first["balun_amp_signed_db"] == pytest.approx(3.0, abs=0.02)
    assert second["balun_amp_signed_db"] == pytest.approx(-3.0, abs=0.02)


def test_balun_phase_is_a_magnitude_in_both_orders(tmp_path):
    first = run(synthetic(tmp_path / "a.txt", phase_lin=8.0, phase_gain=-2.0))
    second = run(synthetic(tmp_path / "b.txt", phase_lin=-8.0, phase_gain=2.0))
    assert first["balun_phase_err_deg"] == pytest.approx(8.0, abs=0.1)
    assert second["balun_phase_err_deg"] == pytest.approx(8.0, abs=0.1)
    assert second["balun_phase_signed_deg"] == pytest.approx(-8.0, abs=0.1)


def test_balun_phase_reads_180_off_with_source_b_in_phase(tmp_path):
    good = run(synthetic(tmp_path / "a.txt"))
    swapped = run(synthetic(tmp_path / "b.txt", swap_rfb=True))
    assert good["balun_phase_err_deg"] == pytest.approx(0.0, abs=0.1)
    assert swapped["balun_phase_err_deg"] == pytest.approx(180.0, abs=0.1)


def test_output_offset_in_both_signs(tmp_path):
    up = run(synthetic(tmp_path / "a.txt", offset=0.004))
    down = run(synthetic(tmp_path / "b.txt", offset=-0.002))
    assert up["if_offset_lin_mv"] == pytest.approx(4.0, abs=0.05)
    assert up["if_offset_gain_mv"] == pytest.approx(4.0, abs=0.05)
    assert down["if_offset_lin_mv"] == pytest.approx(-2.0, abs=0.05)


def test_source_nodes_read_against_die_vss(tmp_path):
    still = run(synthetic(tmp_path / "a.txt"))
    moving = run(synthetic(tmp_path / "b.txt", bounce=0.003))
    for name in ["cg_lin_db", "balun_amp_err_db", "balun_phase_err_deg"]:
        assert moving[name] == pytest.approx(still[name], abs=0.02)


def test_balun_error_of_swapped_nodes():
    amp, phase = conv.balun_error(1.0, -1.0 * 10 ** (1 / 20) * np.exp(1j * np.radians(5)))
    back_amp, back_phase = conv.balun_error(-1.0 * 10 ** (1 / 20) * np.exp(1j * np.radians(5)), 1.0)
    assert (amp, phase) == pytest.approx((1.0, 5.0), abs=1e-9)
    assert (back_amp, back_phase) == pytest.approx((-1.0, -5.0), abs=1e-9)
    _, in_phase = conv.balun_error(1.0, 1.0)
    assert abs(in_phase) == pytest.approx(180.0)


@pytest.mark.parametrize("values, high, low, magnitude", [
    ([-3.0, 2.0], 2.0, -3.0, -3.0),
    ([2.0, -3.0], 2.0, -3.0, -3.0),
    ([3.0, -2.0], 3.0, -2.0, 3.0),
    ([-2.0, 3.0], 3.0, -2.0, 3.0),
])
def test_worst_picks_in_both_orders(values, high, low, magnitude):
    assert conv.worst_high(values) == high
    assert conv.worst_low(values) == low
    assert conv.worst_magnitude(values) == magnitude


@pytest.mark.parametrize("name", ["conv_empty.txt", "conv_ragged.txt", "leak_garbled.txt",
                                  "no_such_file.txt"])
def test_bad_input_fails_with_no_figure(cases, capsys, name):
    assert conv.main([str(cases / name), "--frf", "2.6e9"]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error:" in captured.err


def test_missing_frequency_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_FRF", raising=False)
    assert conv.main([str(synthetic(tmp_path / "conv.txt"))]) != 0
    assert " = " not in capsys.readouterr().out
