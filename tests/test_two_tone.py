import numpy as np
import pytest

from conftest import write_wrdata
from okemix import two_tone
from okemix.spectrum import MeasureError, read_wrdata

FRF = 2.6e9
STEP = 10e-12
STOP = 540e-9


def amplitude(dbm):
    return np.sqrt(2 * 2000 * 1e-3 * 10 ** (dbm / 10))


def synthetic(path, tones, stop=STOP):
    """Differential output holding the given {frequency: dBm into 2 kohm} lines."""
    time = np.arange(0, stop, STEP)
    out = sum(amplitude(dbm) * np.cos(2 * np.pi * freq * time + 0.1 * index)
              for index, (freq, dbm) in enumerate(tones.items()))
    return write_wrdata(path, {"time": time, "v(outp)": 0.6 + out / 2, "v(outn)": 0.6 - out / 2})


def mixer(fund=-10.0, im3_low=-62.0, im3_high=-58.0, spurs=None):
    return {364e6: fund, 384e6: fund, 344e6: im3_low, 404e6: im3_high} | (spurs or {})


def run(path):
    return two_tone.figures(read_wrdata(path, two_tone.COLUMNS), FRF)


def test_lines_at_the_centre():
    lines = two_tone.lines(FRF)
    assert lines["fund_low"] == pytest.approx(364e6)
    assert lines["fund_high"] == pytest.approx(384e6)
    assert lines["im3_low"] == pytest.approx(344e6)
    assert lines["im3_high"] == pytest.approx(404e6)


def test_known_tones_give_known_im3_and_iip3(tmp_path):
    values = run(synthetic(tmp_path / "two_tone.txt", mixer()))
    assert values["fund_low_dbm"] == pytest.approx(-10.0, abs=0.02)
    assert values["im3_low_dbm"] == pytest.approx(-62.0, abs=0.02)
    assert values["im3_low_dbc"] == pytest.approx(-52.0, abs=0.02)
    assert values["im3_high_dbc"] == pytest.approx(-48.0, abs=0.02)
    assert values["im3_dbc"] == pytest.approx(-48.0, abs=0.02)
    assert values["iip3_low_dbm"] == pytest.approx(6.0, abs=0.02)
    assert values["iip3_high_dbm"] == pytest.approx(4.0, abs=0.02)
    assert values["iip3_dbm"] == pytest.approx(4.0, abs=0.02)
    assert values["floor_margin_db"] > 100


def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PTONE", raising=False)
    path = synthetic(tmp_path / "two_tone.txt", mixer(fund=-20.0, im3_low=-80.0, im3_high=-80.0))
    assert two_tone.main([str(path), "--frf", "2.6e9"]) == 0
    out = capsys.readouterr().out
    assert "im3_dbc = -60.000" in out
    assert "iip3_dbm = 10.000" in out
    assert "note:" not in out


def test_iip3_follows_the_tone_level_set_by_signoff(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PTONE", "-26")
    path = synthetic(tmp_path / "two_tone.txt", mixer(fund=-20.0, im3_low=-80.0, im3_high=-80.0))
    assert two_tone.main([str(path), "--frf", "2.6e9"]) == 0
    assert "iip3_dbm = 4.000" in capsys.readouterr().out


def test_garbled_tone_level_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PTONE", "-20dBm")
    path = synthetic(tmp_path / "two_tone.txt", mixer())
    assert two_tone.main([str(path), "--frf", "2.6e9"]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "SIGNOFF_PTONE is not a number" in captured.err


def test_floor_near_the_products_is_noted(tmp_path, capsys):
    values = run(synthetic(tmp_path / "two_tone.txt", mixer(spurs={354e6: -65.0})))
    assert values["floor_margin_db"] == pytest.approx(3.0, abs=0.05)
    assert "note: IM3 stands only 3.0 dB" in capsys.readouterr().out


def test_no_if_tones_fails(tmp_path):
    with pytest.raises(MeasureError, match="no IF tones"):
        run(synthetic(tmp_path / "two_tone.txt", {2.59e9: -30.0, 354e6: -70.0}))


def test_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="outside the run"):
        run(synthetic(tmp_path / "two_tone.txt", mixer(), stop=300e-9))


@pytest.mark.parametrize("name, says", [("two_tone_garbled.txt", "unreadable number"),
                                        ("two_tone_missing_column.txt", "no column v(outn)"),
                                        ("conv_empty.txt", "empty file"),
                                        ("no_such_file.txt", "no such file")])
def test_bad_input_fails_with_no_figure(cases, capsys, name, says):
    assert two_tone.main([str(cases / name), "--frf", "2.6e9"]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert says in captured.err
