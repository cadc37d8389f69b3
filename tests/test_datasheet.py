import hashlib
import json
import os
import shutil
from pathlib import Path

import gdstk
import pytest

from okemix import datasheet

LIMITS = Path(__file__).parent.parent / "signoff" / "okemix.limits.toml"
BAND = ["2500000000.0", "2600000000.0", "2690000000.0"]
CENTRE = "2600000000.0"
MADE = 1_700_000_000  # mtime of every GDS; the netlists are a minute younger
HEADERS = {
    "foundry": "* {cell}, foundry-true: written by layout/foundry_mim.py from Magic's\n"
               "* extraction, less the met4 over met3 term under each MIM\n* {cell}, extracted by Magic\n",
    "extracted": "* {cell}, extracted by Magic\n",
}


def place(source, target):
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, target)


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def write_netlist(path, cell, view, devices="X0 a b sky130_fd_pr__cap_mim_m3_1 l=20.6 w=20.6"):
    path.parent.mkdir(parents=True, exist_ok=True)
    wiring = "1.1e-13" if view == "extracted" else "1e-14"
    path.write_text(HEADERS[view].format(cell=cell) + f".subckt {cell} a b\n{devices}\nCw0 a b {wiring}\n.ends\n")
    os.utime(path, (MADE + 60, MADE + 60))


def write_report(run, root, view, quad="layout"):
    """report.json as a run on that view lists it: the bias and the tank by GDS and netlist, the tcap by
    netlist, and the quad and the buffer by GDS alone, extracted by the run (quad="netlist": the quad by
    netlist, as before R28)."""
    by_run = ["okemix_buf"] + ["okemix_quad"] * (quad == "layout")
    layout = ["okemix_bias", "okemix_tank", *by_run]
    inputs = {f"build/gds/{cell}.gds": digest(root / "build" / "gds" / f"{cell}.gds") for cell in layout}
    for cell in datasheet.DRAWN:
        if cell not in by_run:
            inputs[f"build/{view}/{cell}.spice"] = digest(root / "build" / view / f"{cell}.spice")
    inputs["spice/okemix_tcap.spice"] = digest(root / "spice" / "okemix_tcap.spice")
    report = {"version": "test", "verdict": "OPEN", "inputs": inputs,
              "checks": {"spec": {"items": [{"name": "tank_gain_q_loaded", "status": "fail"}]}}}
    (run / "report.json").write_text(json.dumps(report))


def small_run(root, cases):
    """A project root with the drawn cells' views and a run folder, from tests/cases/datasheet."""
    given = cases / "datasheet"
    run = root / "run"
    spec = run / "spec"
    place(given / "values.csv", spec / "values.csv")
    for corner in datasheet.CORNERS:
        for frf in BAND:
            place(given / "conv_post.log", spec / "conv" / f"{corner}_frf_{frf}" / "post.log")
            place(given / "cells_extracted.spice", spec / "conv" / f"{corner}_frf_{frf}" / "cells.spice")
        centre = f"{corner}_frf_{CENTRE}"
        place(given / "p1db_command.log", spec / "p1db" / centre / "command.log")
        place(given / "cells_extracted.spice", spec / "p1db" / centre / "cells.spice")
        place(given / "model_command.log", spec / "model" / centre / "command.log")
        place(given / "model_curves.csv", spec / "model" / centre / "model_curves.csv")
        place(given / "model_gain.csv", spec / "model" / centre / "model_gain.csv")
        for sample in range(1, 17):
            folder = spec / "leak" / f"{centre}_sample_{sample}"
            place(given / "leak_post.log", folder / "post.log")
            place(given / "cells_extracted.spice", folder / "cells.spice")
        for ib_on in (0, 1):
            place(given / "pd_run.log", spec / "pd" / f"{corner}_ib_on_{ib_on}" / "run.log")
        place(given / "turnon_bias_post.log", spec / "turnon_bias" / corner / "post.log")
        place(given / "mode_settle_post.log", spec / "mode_settle" / corner / "post.log")
    for mode in (0, 1):
        place(given / "turnon_post.log", spec / "turnon" / f"tt_mode0_{mode}" / "post.log")

    # drawn cells, 10 x 20 um each, and their two extracted views
    gds = root / "build" / "gds"
    gds.mkdir(parents=True)
    for cell in datasheet.DRAWN:
        library = gdstk.Library()
        library.new_cell(cell).add(gdstk.rectangle((0, 0), (10, 20), layer=68))
        library.write_gds(gds / f"{cell}.gds")
        os.utime(gds / f"{cell}.gds", (MADE, MADE))
        for view in HEADERS:
            write_netlist(root / "build" / view / f"{cell}.spice", cell, view)
    (root / "spice").mkdir()
    (root / "spice" / "okemix_tcap.spice").write_text("* okemix_tcap\n.subckt okemix_tcap rfa rfm rfb vss\n.ends\n")
    write_report(run, root, "foundry")
    return run


def raw_run(root, run):
    """Magic's raw view: the signed-off run with other gains, read from the extracted netlists."""
    raw = root / "raw"
    shutil.copytree(run, raw)
    for log in (raw / "spec" / "conv").glob("*/post.log"):
        log.write_text(log.read_text().replace("cg_lin_db = 5.6936", "cg_lin_db = 6.1234"))
    write_report(raw, root, "extracted")
    return raw


def generate(root, run, *more):
    return datasheet.main(["--run", str(run), "--root", str(root), "--limits", str(LIMITS),
                           "--config", str(Path(__file__).parent / "cases" / "datasheet" / "okemix.toml"),
                           "--out", str(root / "doc" / "datasheet.md"), *more])


def text_of(root):
    return (root / "doc" / "datasheet.md").read_text()


def fails_and_writes_nothing(root, run, capsys, *more):
    assert generate(root, run, *more) != 0
    error = capsys.readouterr().err
    assert "error:" in error
    assert not (root / "doc").exists()
    return error.replace(str(root), "")


def edit_cells(run, old, new):
    """Replace text in every cells.spice of the run, as another extraction of the quad would read."""
    for path in (run / "spec").glob("*/*/cells.spice"):
        path.write_text(path.read_text().replace(old, new))


def set_leak(run, corner, figure, values):
    for sample, value in enumerate(values, 1):
        log = run / "spec" / "leak" / f"{corner}_frf_{CENTRE}_sample_{sample}" / "post.log"
        log.write_text("".join(f"{figure} = {value}\n" if line.startswith(figure + " ") else line + "\n"
                               for line in log.read_text().splitlines()))


@pytest.fixture
def tree(tmp_path, cases):
    return tmp_path, small_run(tmp_path, cases)


# SIGNED-OFF RUN

def test_full_run_writes_the_datasheet_and_plots(tree):
    root, run = tree
    assert generate(root, run) == 0
    text = text_of(root)
    head = "\n".join(text.splitlines()[:3])
    assert "generated by okemix/datasheet.py" in head
    assert str(run) in head
    assert "must not be edited by hand" in head
    assert "| Linear-mode conversion gain (dB) | at least 0 | 5.69 | 5.69 | 5.69 | foundry-true |" in text
    assert "| RF pad impedance, linear mode (ohm) | none | 17.9 - j0.8 |" in text
    assert ("| LO leakage at the RF port, worst of 16 samples (dBm) | at most -45 | -57.6 | -57.6 | -57.6 "
            "| foundry-true |") in text
    assert ("| 2fLO line at the RF port, worst of 16 samples (dBm) | none | -24.1 | -24.1 | -24.1 "
            "| foundry-true |") in text
    assert "tt only" not in text
    assert "| Sum of the five cells |  | 1000 |" in text
    assert "The GDS of okemix_bias, okemix_quad, okemix_tank and okemix_buf is among the run's inputs" in text
    assert "okemix_tcap came into the run as a netlist from build/foundry" in text
    assert ("That view is okemix_tcap, okemix_bias and okemix_tank as Magic extracts them (capacitance only) less "
            "the met4 over met3 term") in text
    assert ("and okemix_quad on Magic's extraction itself, made by the run from the cell's GDS. That is by design: "
            "Magic reads its two LO coupling MIMs about 4.8% high") in text
    assert "okemix_quad keeps Magic's count of its MIMs." in text
    assert ("okemix_buf holds no MIM, so Magic's extraction of it, made by the run from its GDS, is its "
            "foundry-true view.") in text
    assert "RFA has no ESD" not in text and "at tt alone" not in text
    assert "Magic's raw view is not given in this file." in text
    assert "## Magic's raw extraction" not in text
    for name in datasheet.IMAGES.values():
        image = root / "doc" / "img" / name
        assert image.read_bytes()[:4] == b"\x89PNG"
        assert image.stat().st_size < 100_000


def test_schematic_cells_mark_the_figure_schematic(tree, cases):
    root, run = tree
    for folder in (run / "spec" / "conv").iterdir():
        shutil.copy(cases / "datasheet" / "cells_schematic.spice", folder / "cells.spice")
    assert generate(root, run) == 0
    text = text_of(root)
    assert "| Linear-mode conversion gain (dB) | at least 0 | 5.69 | 5.69 | 5.69 | schematic |" in text
    assert ("| Input 1 dB compression, linear mode, p1db bench (dBm) | at least -15 "
            "| -2.61 | -2.61 | -2.61 | foundry-true |") in text


@pytest.mark.parametrize("missing", [
    "run/spec/values.csv",
    "run/report.json",
    "run/spec/conv/ss_cold_frf_2690000000.0",
    "run/spec/p1db/ff_hot_frf_2600000000.0",
    "run/spec/model/ss_cold_frf_2600000000.0",
    "run/spec/model/tt_frf_2600000000.0/model_curves.csv",
    "run/spec/model/tt_frf_2600000000.0/model_gain.csv",
    "run/spec/leak/tt_frf_2600000000.0_sample_16",
    "run/spec/leak/ss_cold_frf_2600000000.0_sample_9",
    "run/spec/leak/ff_hot_frf_2600000000.0_sample_1",
    "run/spec/conv/tt_frf_2600000000.0/cells.spice",
    "build/gds/okemix_quad.gds",
    "build/foundry/okemix_tank.spice",
])
def test_missing_file_or_corner_fails_and_writes_nothing(tree, capsys, missing):
    root, run = tree
    path = root / missing
    shutil.rmtree(path) if path.is_dir() else path.unlink()
    fails_and_writes_nothing(root, run, capsys)


@pytest.mark.parametrize("bench, folder, figure", [
    ("conv", "ff_hot_frf_2500000000.0", "cg_gain_db"),
    ("conv", "ss_cold_frf_2600000000.0", "i_gain_ma"),
    ("conv", "tt_frf_2600000000.0", "z_pad_lin_im_ohm"),
    ("model", "tt_frf_2600000000.0", "iip3_dbm"),
    ("model", "ff_hot_frf_2600000000.0", "cg_err_signed_db"),
    ("p1db", "ss_cold_frf_2600000000.0", "p1db_dbm"),
    ("leak", "ff_hot_frf_2600000000.0_sample_7", "lo2_leak_dbm"),
    ("leak", "ss_cold_frf_2600000000.0_sample_16", "lo_leak_dbm"),
])
def test_missing_figure_fails_and_writes_nothing(tree, capsys, bench, folder, figure):
    root, run = tree
    log = next(path for path in (run / "spec" / bench / folder).glob("*.log"))
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if not line.startswith(figure + " ")))
    assert f"no figure {figure}" in fails_and_writes_nothing(root, run, capsys)


@pytest.mark.parametrize("row", ["cg_lin,ff_hot frf=2690000000.0", "lo_leak_ss_cold,ss_cold frf=2600000000.0 sample 4"])
def test_missing_corner_in_values_fails(tree, capsys, row):
    root, run = tree
    values = run / "spec" / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith(row + ",")))
    error = fails_and_writes_nothing(root, run, capsys)
    assert row.split(",")[1].replace(" ", "_").replace("=", "_") in error


@pytest.mark.parametrize("garbled, target", [
    ("conv_post_garbled.log", "spec/conv/tt_frf_2600000000.0/post.log"),
    ("values_garbled.csv", "spec/values.csv"),
    ("model_curves_garbled.csv", "spec/model/tt_frf_2600000000.0/model_curves.csv"),
])
def test_garbled_line_fails_and_writes_nothing(tree, cases, capsys, garbled, target):
    root, run = tree
    shutil.copy(cases / "datasheet" / garbled, run / target)
    error = fails_and_writes_nothing(root, run, capsys)
    assert f"{target}:" in error and "garbled" in error


# LEAKAGE LINES

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("figure, label", [
    ("lo_leak_dbm", "LO leakage at the RF port"),
    ("lo2_leak_dbm", "2fLO line at the RF port"),
])
def test_leak_line_is_the_worst_sample_at_each_corner(tree, order, figure, label):
    root, run = tree
    worst = {"tt": -50.3, "ss_cold": -48.6, "ff_hot": -52.9}
    for corner, top in worst.items():
        values = [top - 0.7 * step for step in range(16)][::order]
        set_leak(run, corner, figure, values)
    assert generate(root, run) == 0
    line = next(line for line in text_of(root).splitlines() if line.startswith(f"| {label}"))
    assert line.split(" | ")[2:5] == ["-50.3", "-48.6", "-52.9"]


def test_isolation_needed_against_the_spurious_limit():
    assert datasheet.isolation_needed(-22.7) == pytest.approx(24.3)
    assert datasheet.isolation_needed(-47.0) == 0.0
    assert datasheet.isolation_needed(-57.6) == 0.0


def test_isolation_paragraph_gives_each_corner_and_line(tree):
    root, run = tree
    set_leak(run, "ff_hot", "lo2_leak_dbm", [-30.0] * 8 + [-22.7] + [-31.0] * 7)
    set_leak(run, "ss_cold", "lo2_leak_dbm", [-25.5] * 16)
    set_leak(run, "ss_cold", "lo_leak_dbm", [-60.0] * 15 + [-44.6])
    assert generate(root, run) == 0
    text = text_of(root)
    assert "3GPP TS 36.101, E-UTRA user equipment radio transmission and reception, section 7.9.1" in text
    assert ("It is 22.9 dB at tt, 21.5 dB at ss_cold and 24.3 dB at ff_hot for the 2fLO line, "
            "and 0.0 dB at tt, 2.4 dB at ss_cold and 0.0 dB at ff_hot for the fLO line.") in text


# GDS AGAINST THE RUN

@pytest.mark.parametrize("cell", ["okemix_bias", "okemix_quad", "okemix_tcap"],
                         ids=["by_digest", "extracted_by_the_run", "by_netlist"])
def test_gds_remade_after_the_run_fails(tree, capsys, cell):
    root, run = tree
    library = gdstk.Library()
    library.new_cell(cell).add(gdstk.rectangle((0, 0), (12, 20), layer=68))
    library.write_gds(root / "build" / "gds" / f"{cell}.gds")
    assert f"{cell}.gds" in fails_and_writes_nothing(root, run, capsys)


def test_netlist_remade_after_the_run_fails(tree, capsys):
    root, run = tree
    write_netlist(root / "build" / "foundry" / "okemix_tank.spice", "okemix_tank", "foundry",
                  devices="X0 a b sky130_fd_pr__nfet_01v8 w=2 l=0.15")
    error = fails_and_writes_nothing(root, run, capsys)
    assert "okemix_tank.spice: not the netlist that the run" in error


def test_cell_with_neither_gds_nor_netlist_in_the_report_fails(tree, capsys):
    root, run = tree
    report = json.loads((run / "report.json").read_text())
    del report["inputs"]["build/foundry/okemix_tcap.spice"]
    (run / "report.json").write_text(json.dumps(report))
    assert "no extracted netlist of okemix_tcap" in fails_and_writes_nothing(root, run, capsys)


def test_signed_off_run_on_the_raw_view_fails(tree, capsys):
    root, run = tree
    write_report(run, root, "extracted")
    assert "must hold it on the foundry-true view" in fails_and_writes_nothing(root, run, capsys)


def test_run_with_the_quad_on_its_foundry_true_netlist_fails(tree, capsys):
    """A run made before the quad came in through its layout is stale."""
    root, run = tree
    write_report(run, root, "foundry", quad="netlist")
    error = fails_and_writes_nothing(root, run, capsys)
    assert ("okemix_quad was simulated from build/foundry/okemix_quad.spice, the foundry-true view, "
            "and this run must hold it on the Magic raw view") in error


def test_run_with_no_extraction_of_the_quad_fails(tree, capsys):
    root, run = tree
    edit_cells(run, "* okemix_quad, extracted by Magic\n", "* okemix_quad\n")
    assert "no extracted netlist of okemix_quad" in fails_and_writes_nothing(root, run, capsys)


def test_two_extractions_of_the_quad_in_one_run_fail(tree, capsys):
    root, run = tree
    path = run / "spec" / "conv" / f"tt_frf_{CENTRE}" / "cells.spice"
    path.write_text(path.read_text().replace("w=2 l=0.15", "w=4 l=0.15"))
    assert "2 different extractions of okemix_quad" in fails_and_writes_nothing(root, run, capsys)


# MAGIC'S RAW VIEW

def test_raw_run_is_set_beside_the_signed_off_figures(tree):
    root, run = tree
    raw = raw_run(root, run)
    assert generate(root, run, "--raw", str(raw)) == 0
    text = text_of(root)
    section = text.split("## Magic's raw extraction")[1].split("\n## ")[0]
    assert ("| Figure | tt foundry-true | tt Magic raw | ss_cold foundry-true | ss_cold Magic raw "
            "| ff_hot foundry-true | ff_hot Magic raw |") in section
    assert "| Linear-mode conversion gain (dB) | 5.69 | 6.12 | 5.69 | 6.12 | 5.69 | 6.12 |" in section
    assert "| 2fLO line at the RF port, worst of 16 samples (dBm) | -24.1 | -24.1 |" in section
    assert "| Model linear-mode gain against the transistors (dB) | 0.30 | 0.30 |" in section
    assert f"the run in {raw}" in section
    assert f"`signoff run signoff/okemix.toml --only spec -D foundry=build/extracted --out {raw}`" in section
    assert "Silicon has the foundry value" in section
    assert "Magic's raw view, with the term left in, is given beside the signed-off figures." in text
    assert ("okemix_quad and okemix_buf are on Magic's extraction in both runs, so the two views differ by the MIMs "
            "of okemix_tcap, okemix_bias and okemix_tank alone.") in section


def test_raw_run_without_the_model_bench_leaves_the_model_lines_out(tree):
    root, run = tree
    raw = raw_run(root, run)
    shutil.rmtree(raw / "spec" / "model")
    assert generate(root, run, "--raw", str(raw)) == 0
    section = text_of(root).split("## Magic's raw extraction")[1].split("\n## ")[0]
    assert "model" not in "".join(line for line in section.splitlines() if line.startswith("| "))
    assert "holds no model bench, so the model lines are not given" in section


@pytest.mark.parametrize("fault, expected", [
    ("no folder", "/raw: no such run folder"),
    ("no values", "/raw/spec/values.csv: no such file"),
    ("garbled values", "/raw/spec/values.csv:6: garbled line"),
    ("no report", "/raw/report.json: no such file"),
    ("garbled report", "/raw/report.json: garbled report"),
    ("no corner", f"/raw/spec/conv/ss_cold_frf_{CENTRE}: no such folder"),
    ("no leak sample", f"/raw/spec/leak/ff_hot_frf_{CENTRE}_sample_12: no such folder"),
    ("no figure", "no figure s11_gain_db"),
    ("garbled figure", "garbled value '11.64x9'"),
    ("foundry view", "must hold it on the Magic raw view"),
    ("other layout", "the raw run is of another layout"),
    ("other quad", "the devices of okemix_quad differ"),
    ("schematic", "conv at tt was not simulated on the extracted cells"),
])
def test_missing_or_garbled_raw_run_fails_and_writes_nothing(tree, cases, capsys, fault, expected):
    root, run = tree
    raw = raw_run(root, run)
    conv = raw / "spec" / "conv" / f"ss_cold_frf_{CENTRE}"
    if fault == "no folder":
        shutil.rmtree(raw)
    elif fault == "no values":
        (raw / "spec" / "values.csv").unlink()
    elif fault == "garbled values":
        shutil.copy(cases / "datasheet" / "values_garbled.csv", raw / "spec" / "values.csv")
    elif fault == "no report":
        (raw / "report.json").unlink()
    elif fault == "garbled report":
        (raw / "report.json").write_text('{"verdict": "PARTIAL", "inputs": ')
    elif fault == "no corner":
        shutil.rmtree(conv)
    elif fault == "no leak sample":
        shutil.rmtree(raw / "spec" / "leak" / f"ff_hot_frf_{CENTRE}_sample_12")
    elif fault == "no figure":
        (conv / "post.log").write_text((conv / "post.log").read_text().replace("s11_gain_db", "s11_other_db"))
    elif fault == "garbled figure":
        shutil.copy(cases / "datasheet" / "conv_post_garbled.log", conv / "post.log")
    elif fault == "foundry view":
        write_report(raw, root, "foundry")
    elif fault == "other layout":
        write_netlist(root / "build" / "extracted" / "okemix_tank.spice", "okemix_tank", "extracted",
                      devices="X0 a b sky130_fd_pr__nfet_01v8 w=2 l=0.15")
        write_report(raw, root, "extracted")
    elif fault == "other quad":
        edit_cells(raw, "w=2 l=0.15", "w=4 l=0.15")
    elif fault == "schematic":
        for folder in (raw / "spec" / "conv").iterdir():
            shutil.copy(cases / "datasheet" / "cells_schematic.spice", folder / "cells.spice")
    assert expected in fails_and_writes_nothing(root, run, capsys, "--raw", str(raw))


# FIGURE OF MERIT

def test_figure_of_merit_gives_the_paper_value():
    assert datasheet.figure_of_merit(**datasheet.PAPER) == pytest.approx(25.15, abs=0.02)


def test_figure_of_merit_in_each_term():
    base = datasheet.figure_of_merit(**datasheet.PAPER)
    double_power = datasheet.figure_of_merit(**{**datasheet.PAPER, "pdc_w": 2 * datasheet.PAPER["pdc_w"]})
    more_gain = datasheet.figure_of_merit(**{**datasheet.PAPER, "cg_db": datasheet.PAPER["cg_db"] + 3})
    more_noise = datasheet.figure_of_merit(**{**datasheet.PAPER, "nf_db": datasheet.PAPER["nf_db"] + 3})
    assert base - double_power == pytest.approx(3.010, abs=0.001)
    assert more_gain - base == pytest.approx(3.0, abs=1e-9)
    assert base - more_noise == pytest.approx(3.0, abs=1e-9)


def test_lo_power_is_both_sides(tree):
    root, run = tree
    merit = datasheet.okemix_merit(datasheet.Run(run, datasheet.bench_rows(datasheet.read_limits(LIMITS))))
    assert merit["plo_dbm"] == pytest.approx(-6.99, abs=0.01)
    assert merit["pdc_w"] == pytest.approx(9.2911e-3)


def test_gain_mode_merit_takes_its_own_gain_noise_and_power(tree):
    root, run = tree
    rows = datasheet.bench_rows(datasheet.read_limits(LIMITS))
    merit = datasheet.okemix_merit(datasheet.Run(run, rows), "gain")
    assert merit["cg_db"] == pytest.approx(11.6489)
    assert merit["nf_db"] == pytest.approx(14.9)
    assert merit["pdc_w"] == pytest.approx(9.2569e-3)


def test_noise_budget_lists_both_modes_at_tt(tree):
    root, run = tree
    rows = datasheet.noise_budget(datasheet.Run(run, datasheet.bench_rows(datasheet.read_limits(LIMITS))))
    assert rows[0] == ["Source, signal band", "2.6", "3.2"]
    assert ["Quad switches", "49.0", "62.0"] in rows


def test_noise_budget_that_does_not_add_up_fails(tree):
    root, run = tree
    log = run / "spec" / "model" / f"tt_frf_{CENTRE}" / "command.log"
    log.write_text(log.read_text().replace("noise_gain_switches_share = 0.6200",
                                           "noise_gain_switches_share = 0.5200"))
    with pytest.raises(datasheet.DatasheetError, match="do not add up"):
        datasheet.noise_budget(datasheet.Run(run, datasheet.bench_rows(datasheet.read_limits(LIMITS))))


def test_modes_section(tree):
    root, run = tree
    assert generate(root, run) == 0
    section = text_of(root).split("## Modes", 1)[1].split("## Noise", 1)[0]
    assert "| Power-down | high | either | 0.58 nA | 0.58 nA | 0.58 nA | none |" in section
    assert "| PD falling, tail and buffer currents within 1% | 213 | 213 | 213 |" in section
    assert "| PD falling, IF line within 0.5 dB, worse mode | 345 |  |  |" in section
    assert "| MODE edge while running, IF line within 0.5 dB, worse edge | 21 | 21 | 21 |" in section
    assert "| IB | clamped to VDD by a pfet, so the board's IB source may stay on |" in section


def test_modes_need_every_bench(tree, capsys):
    root, run = tree
    shutil.rmtree(run / "spec" / "turnon_bias" / "ss_cold")
    fails_and_writes_nothing(root, run, capsys)


def test_origin_names_the_merged_netlist():
    netlists = {"okemix_buf": ("build/extracted/merged/okemix_buf.spice", "Magic raw", ""),
                "okemix_quad": ("build/gds/okemix_quad.gds", "Magic raw", "")}
    assert datasheet.origin(netlists, "okemix_buf", "its") == (
        "read from build/extracted/merged/okemix_buf.spice with the identical fingers of each transistor merged by "
        "layout/merge_fingers.py")
    assert datasheet.origin(netlists, "okemix_quad") == "made by the run from the cell's GDS"
