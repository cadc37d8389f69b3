import numpy as np
import pytest

from conftest import write_wrdata
from okemix import leak

FRF = 2.6e9
FLO = FRF - 374e6


def amplitude(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def synthetic(path, lo_dbm, lo2_dbm):
    time = np.arange(0, 80e-9, 10e-12)
    port = (0.4 + amplitude(lo_dbm) * np.cos(2 * np.pi * FLO * time + 0.2)
            + amplitude(lo2_dbm) * np.cos(4 * np.pi * FLO * time))
    return write_wrdata(path, {"time": time, "v(port)": port,
                               "v(xboard.xrf.emf)": np.zeros_like(time)})


def test_weak_flo_beside_strong_2flo(tmp_path):
    values = leak.figures(leak.read_wrdata(synthetic(tmp_path / "leak.txt", -60, -28),
                                           leak.COLUMNS), FRF)
    assert values["lo_leak_dbm"] == pytest.approx(-60.0, abs=0.2)
    assert values["lo2_leak_dbm"] == pytest.approx(-28.0, abs=0.1)


def test_leak_main_prints_both_lines(tmp_path, capsys):
    assert leak.main([str(synthetic(tmp_path / "leak.txt", -50, -30)), "--frf", "2.6e9"]) == 0
    out = capsys.readouterr().out
    assert "lo_leak_dbm = -50.0" in out
    assert "lo2_leak_dbm = -30.0" in out


@pytest.mark.parametrize("name", ["leak_garbled.txt", "leak_missing_column.txt",
                                  "leak_short.txt", "leak_nan.txt", "no_such_file.txt"])
def test_bad_input_fails_with_no_figure(cases, capsys, name):
    assert leak.main([str(cases / name), "--frf", "2.6e9"]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "error:" in captured.err
