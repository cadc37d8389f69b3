import pytest

from okemix import coil_sweep


@pytest.fixture
def limits(cases):
    return coil_sweep.balun_limits(cases / "coil_sweep" / "limits.toml")


def test_limits_are_the_balun_rows(limits):
    assert limits == {"tnet_amp": 2, "tnet_phase": 15, "tnet_phase_ct_strap": 15}


def test_worst_case_in_either_order(cases, limits):
    held, phase, amp, holds = coil_sweep.read(cases / "coil_sweep" / "sweep_1.0" / "spec" / "values.csv", limits)
    assert held == {"ss_cold": 9.5, "ff_hot": 11.5}
    assert phase["ss_cold"] == 13.5
    assert phase["ff_hot"] == 13.2
    assert amp["ss_cold"] == 0.9
    assert holds["ss_cold"] and holds["ff_hot"]


def test_window_stops_at_the_first_missed_row(cases, capsys):
    runs = [str(cases / "coil_sweep" / f"sweep_{scale}") for scale in ("1.03", "0.97", "1.0")]
    assert coil_sweep.main(runs + ["--config", str(cases / "coil_sweep" / "limits.toml")]) == 0
    out = capsys.readouterr().out
    assert "| 1.03 | ff_hot | 10.50 | 11.00 | 2.10 | no |" in out
    assert "| 0.97 | ss_cold | 9.00 | 14.50 | 0.80 | yes |" in out
    assert "from 0.97 to 1.0." in out


def test_holding_window_needs_the_drawn_coil():
    assert coil_sweep.holding_window([(0.97, True), (1.0, False), (1.03, True)]) is None
    assert coil_sweep.holding_window([(0.94, False), (0.97, True), (1.0, True), (1.03, True), (1.06, False)]) == (0.97, 1.03)


def test_missing_row_or_garbled_value_fails(cases):
    config = ["--config", str(cases / "coil_sweep" / "limits.toml")]
    assert coil_sweep.main([str(cases / "coil_sweep" / "sweep_1.06")] + config) != 0
    assert coil_sweep.main([str(cases / "coil_sweep" / "sweep_0.94")] + config) != 0
    assert coil_sweep.main([str(cases / "coil_sweep" / "sweep_0.5")] + config) != 0
