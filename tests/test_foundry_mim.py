import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import foundry_mim  # noqa: E402

CASES = Path(__file__).parent / "cases" / "foundry"
UNITS = CASES / "units"
CELLS = CASES / "cells"

# The lone units in tests/cases/foundry were written with 0.1 fF/um2 and 0.02 fF/um.
AREA, PERIMETER = 0.1, 0.02


def cell_lines(name):
    path = CELLS / f"{name}.spice"
    return foundry_mim.read_lines(path), path


def test_fit_returns_the_known_terms():
    fit = foundry_mim.measure(UNITS)
    assert fit["area_ff_um2"] == pytest.approx(AREA, rel=1e-6)
    assert fit["perimeter_ff_um"] == pytest.approx(PERIMETER, rel=1e-6)


def test_term_comes_off_each_mim_net_alone():
    fit = foundry_mim.measure(UNITS)
    lines, path = cell_lines("okemix_tcap")
    out, records = foundry_mim.correct(lines, fit, path)
    unit = (AREA * 400 + PERIMETER * 80) * 1e-15
    by_nets = {tuple(record["nets"]): record for record in records}
    assert by_nets[("rfa", "vss")]["left"] == pytest.approx(5.16e-14 - unit)
    assert by_nets[("rfm", "vss")]["left"] == pytest.approx(9.32e-14 - 2 * unit)
    assert by_nets[("rfm", "vss")]["units"] == 2
    assert "Cw0 rfa rfm 1.9e-15" in out
    assert [line for line in out if line.startswith("X")] == [line for line in lines if line.startswith("X")]


def test_scale_multiplies_the_mim_area_only():
    fit = foundry_mim.measure(UNITS)
    lines, path = cell_lines("okemix_tcap")
    out, _ = foundry_mim.correct(lines, fit, path, scale=1.21)
    assert "X0 rfa vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in out
    plain, _ = foundry_mim.correct(lines, fit, path)
    assert [line for line in out if line.startswith("Cw")] == [line for line in plain if line.startswith("Cw")]


@pytest.mark.parametrize("name", ["term_over_magic", "garbled", "no_wiring", "no_length", "no_such_cell"])
def test_bad_cell_fails(name):
    fit = foundry_mim.measure(UNITS)
    with pytest.raises(foundry_mim.NetlistError):
        lines, path = cell_lines(name)
        foundry_mim.correct(lines, fit, path)


def test_main_writes_nothing_on_a_missing_unit(tmp_path):
    out = tmp_path / "out"
    assert foundry_mim.main(["--units", str(tmp_path), "--cells", str(CELLS), "--out", str(out),
                             "okemix_tcap"]) != 0
    assert not (out / "okemix_tcap.spice").exists()


def test_main_writes_the_netlist_and_its_record(tmp_path):
    assert foundry_mim.main(["--units", str(UNITS), "--cells", str(CELLS), "--out", str(tmp_path),
                             "okemix_tcap"]) == 0
    text = (tmp_path / "okemix_tcap.spice").read_text()
    assert text.startswith("* okemix_tcap, foundry-true")
    assert "| okemix_tcap | rfm, vss | 2 |" in (tmp_path / "overcount.md").read_text()
