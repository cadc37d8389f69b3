"""Datasheet of OKEMIX, written from one full run of signoff/okemix.toml."""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import gdstk
from matplotlib.figure import Figure

RUN = Path("build/signoff/okemix")
RAW = Path("build/signoff/okemix_raw")
CONFIG = Path("signoff/okemix.toml")
LIMITS = Path("signoff/okemix.limits.toml")
GDS = Path("build/gds")
OUT = Path("doc/datasheet.md")
RAW_COMMAND = "signoff run signoff/okemix.toml --only spec -D foundry=build/extracted --out {folder}"

CORNERS = ("tt", "ss_cold", "ff_hot")
MODES = ("lin", "gain")
BAND = (2.5e9, 2.6e9, 2.69e9)
CENTRE = 2.6e9
LEAK_SAMPLES = 16
DRAWN = ("okemix_tcap", "okemix_bias", "okemix_quad", "okemix_tank", "okemix_buf")
LO_SIDE_DBM = -10.0
SPURIOUS_DBM = -47.0  # receiver spurious emission above 1 GHz, in 1 MHz
CURVES_HEADER = ["pin_dbm", "cg_db", "fund_dbm", "im3_dbm"]
GAIN_HEADER = ["pin_dbm", "cg_db"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_NAME = re.compile(r"\s*([A-Za-z_]\w*)\s*=")
FIGURE_LINE = re.compile(r"([A-Za-z_]\w*) = (\S+)")
EXTRACTED_CELL = re.compile(r'^(?:\* (\w+), extracted by |\.include ".*/(\w+)\.spice"$)', re.M)
VIEWS = {"foundry-true": "* {cell}, foundry-true", "Magic raw": "* {cell}, extracted by Magic"}
# Drawn cells that the signed-off run takes through their layout on Magic's raw
# extraction by design, with what that view does to the figures
MAGIC_BY_DESIGN = {
    "okemix_quad": "Magic reads its two LO coupling MIMs about 4.8% high, which raises the LO amplitude at the "
                   "quad gates by 0.02 to 0.04 dB and the linear-mode conversion gain by at most 0.012 dB over the "
                   "foundry-true quad (Layout of the core, section Extraction, gives the figures and the run that "
                   "made them)",
}
# Drawn cells with no MIM, whose Magic extraction is already their foundry-true view
NO_MIM = ("okemix_buf",)
NUMBERS = {4: "four", 5: "five", 6: "six"}
IMAGES = {"band": "datasheet_gain_band.png", "model": "datasheet_model_tt.png"}


class DatasheetError(RuntimeError):
    """A file, figure or corner is missing or garbled; nothing may be written."""


# READING THE RUN

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: garbled value {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not a text file") from None


def read_figures(path):
    """The name = value lines of a post.log or command.log, which may hold other lines too."""
    figures = {}
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not FIGURE_NAME.match(line):
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{count}: garbled line {line.strip()!r}")
        name, text = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{count}: {name} is printed twice")
        figures[name] = number(text, f"{path}:{count}")
    return figures


def read_values(path):
    """values.csv as a list of (row, folder, netlist), each line checked."""
    with io.StringIO(read_text(path)) as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no rows")
    values = []
    for count, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER) or not all(line[:3]) or not line[4]:
            raise DatasheetError(f"{path}:{count}: garbled line {','.join(line)!r}")
        number(line[2], f"{path}:{count}")
        values.append((line[0], line[1].replace("=", "_").replace(" ", "_"), line[4]))
    return values


def read_curves(path, header=CURVES_HEADER):
    with io.StringIO(read_text(path)) as stream:
        lines = [line for line in csv.reader(stream) if line]
    if not lines or [name.strip() for name in lines[0]] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    rows = []
    for count, line in enumerate(lines[1:], 2):
        if len(line) != len(header):
            raise DatasheetError(f"{path}:{count}: garbled line {','.join(line)!r}")
        rows.append([number(text, f"{path}:{count}") for text in line])
    if len(rows) < 3:
        raise DatasheetError(f"{path}: fewer than 3 levels")
    levels = [row[0] for row in rows]
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise DatasheetError(f"{path}: pin_dbm is not increasing")
    return {name: [row[column] for row in rows] for column, name in enumerate(header)}


def folder_name(corner, frf):
    return f"{corner}_frf_{frf!r}"


def bench_rows(*configurations):
    """Row names by bench, from the specification and the project's own rows."""
    rows = {}
    for configuration in configurations:
        for row in configuration.get("spec", []):
            bench = str(row.get("figure", "")).split(".")[0]
            rows.setdefault(bench, set()).add(row.get("name"))
    return rows


class Run:
    """One run folder, read on demand, with every miss raised as DatasheetError."""

    def __init__(self, folder, rows):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"{self.folder}: no such run folder")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.report = self.read_report()
        self.rows = rows
        self.logs = {}

    def read_report(self):
        path = self.folder / "report.json"
        try:
            report = json.loads(read_text(path))
        except json.JSONDecodeError as err:
            raise DatasheetError(f"{path}: garbled report ({err})") from None
        for key, kind in (("verdict", str), ("inputs", dict), ("checks", dict)):
            if not isinstance(report.get(key) if isinstance(report, dict) else None, kind):
                raise DatasheetError(f"{path}: no {key} in the report")
        return report

    def bench_folder(self, bench, name):
        path = self.folder / "spec" / bench / name
        if not path.is_dir():
            raise DatasheetError(f"{path}: no such folder (bench {bench} did not run at {name})")
        return path

    def figure(self, bench, name, figure):
        path = self.bench_folder(bench, name)
        log = next((path / name for name in ("post.log", "command.log") if (path / name).exists()), path / "run.log")
        if log not in self.logs:
            self.logs[log] = read_figures(log)
        if figure not in self.logs[log]:
            raise DatasheetError(f"{log}: no figure {figure}")
        return self.logs[log][figure]

    def source(self, bench, name):
        """extraction or schematic, from the netlist column and the cells the run simulated.

        The column reads schematic as soon as one cell of the bench has no layout, so for
        that word the run's cells.spice tells whether the drawn cells came from their layout
        (included as a netlist, or extracted).
        """
        rows = self.rows.get(bench, set())
        words = {netlist for row, folder, netlist in self.values if folder == name and row in rows}
        if not words:
            raise DatasheetError(f"values.csv: no row was evaluated at {bench} {name}")
        if len(words) > 1:
            raise DatasheetError(f"values.csv: rows at {bench} {name} disagree on the netlist "
                                 f"({', '.join(sorted(words))})")
        word = words.pop()
        if word in ("configured", "layout"):
            return "extraction"
        if word != "schematic":
            raise DatasheetError(f"values.csv: unknown netlist {word!r} at {bench} {name}")
        cells = read_text(self.bench_folder(bench, name) / "cells.spice")
        drawn = {"".join(match) for match in EXTRACTED_CELL.findall(cells)} & set(DRAWN)
        return "extraction" if drawn else "schematic"


# VIEW OF THE DRAWN CELLS
# A netlist that the run read is told apart from a schematic by its first line,
# and is trusted only while it still matches the digest in report.json. A cell
# that the run extracted from its layout itself has no such netlist: its view is
# Magic's, read from the cells.spice of each bench, and the GDS digest in
# report.json ties it to the run (cell_areas).

def run_extraction(run, cell):
    """(key, view, text) of the one extraction of a cell that the run made from its GDS, or None."""
    key = (GDS / f"{cell}.gds").as_posix()
    head = VIEWS["Magic raw"].format(cell=cell) + "\n"
    texts = set()
    for path in sorted((run.folder / "spec").glob("*/*/cells.spice")):
        text = read_text(path)
        start = text.find(head)
        if start < 0:
            continue
        end = text.find(f"\n.ends {cell}", start)
        if end < 0:
            raise DatasheetError(f"{path}: the extraction of {cell} has no .ends line")
        texts.add(text[start:end])
    if not texts or key not in run.report["inputs"]:
        return None
    if len(texts) > 1:
        raise DatasheetError(f"{run.folder}: the benches hold {len(texts)} different extractions of {cell}")
    return key, "Magic raw", texts.pop()


def drawn_netlists(root, run):
    """{cell: (key, view, text)} of the extracted netlist that the run simulated for each drawn cell."""
    found = {}
    for key, digest in run.report["inputs"].items():
        cell = Path(key).stem
        path = Path(root) / key
        if cell not in DRAWN or not key.endswith(".spice") or path.resolve().is_relative_to(run.folder.resolve()):
            continue
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file, and the run in {run.folder} read it")
        data = path.read_bytes()
        first = data.decode(errors="replace").partition("\n")[0]
        view = next((view for view, head in VIEWS.items() if first.startswith(head.format(cell=cell))), None)
        if view is None:
            continue
        if hashlib.sha256(data).hexdigest() != digest:
            raise DatasheetError(f"{path}: not the netlist that the run in {run.folder} read (remade since?)")
        if cell in found:
            raise DatasheetError(f"{run.folder}/report.json: two netlists of {cell}, {found[cell][0]} and {key}")
        found[cell] = (key, view, data.decode())
    for cell in DRAWN:
        if cell not in found and (extraction := run_extraction(run, cell)):
            found[cell] = extraction
    return found


def check_view(run, netlists, view):
    """Every drawn cell on the view, except that a signed-off run holds MAGIC_BY_DESIGN on Magic's."""
    for cell in DRAWN:
        if cell not in netlists:
            raise DatasheetError(f"{run.folder}/report.json: the run read no extracted netlist of {cell}")
        key, found, _ = netlists[cell]
        meant = "Magic raw" if cell in MAGIC_BY_DESIGN or cell in NO_MIM else view
        if found != meant:
            raise DatasheetError(f"{run.folder}: {cell} was simulated from {key}, the {found} view, "
                                 f"and this run must hold it on the {meant} view")


def devices(text):
    return sorted(line.split(None, 1)[1] for line in text.splitlines() if line.startswith("X"))


def same_layout(signed, raw):
    """Both runs must hold the same drawn devices; the MIM term moves wiring capacitance alone."""
    for cell in DRAWN:
        if devices(signed[cell][2]) != devices(raw[cell][2]):
            raise DatasheetError(f"{raw[cell][0]}: the devices of {cell} differ from those in {signed[cell][0]}, "
                                 "so the raw run is of another layout")


# FIGURES

@dataclass
class Line:
    label: str
    unit: str
    row: str | None
    bench: str
    figure: str
    digits: int
    band: object = None  # worst over the band: min or max, else band centre alone
    model: bool = False


LINES = [
    Line("Linear-mode conversion gain", "dB", "cg_lin", "conv", "cg_lin_db", 2, min),
    Line("Gain-mode conversion gain", "dB", None, "conv", "cg_gain_db", 2, min),
    Line("Gain step, gain mode over linear mode", "dB", "gain_step", "conv", "cg_step_db", 2, min),
    Line("Input 1 dB compression, linear mode, p1db bench", "dBm", "p1db_lin", "p1db", "p1db_dbm", 2),
    Line("Input 1 dB compression, linear mode, model", "dBm", None, "model", "p1db_model_dbm", 2, model=True),
    Line("IIP3, linear mode, 20 MHz spacing, model", "dBm", "iip3_lin", "model", "iip3_dbm", 2, model=True),
    Line("SSB noise figure, worse mode, estimate", "dB", "nf_ssb", "model", "nf_ssb_db", 2, model=True),
    Line("SSB noise figure, linear mode, estimate", "dB", None, "model", "nf_ssb_lin_db", 2, model=True),
    Line("SSB noise figure, gain mode, estimate", "dB", None, "model", "nf_ssb_gain_db", 2, model=True),
    Line("Balun amplitude error", "dB", "balun_amp", "conv", "balun_amp_err_db", 2, max),
    Line("Balun phase error", "deg", "balun_phase", "conv", "balun_phase_err_deg", 1, max),
    Line("Input S11, linear mode", "dB", "s11", "conv", "s11_lin_db", 1, max),
    Line("Input S11, gain mode", "dB", "s11", "conv", "s11_gain_db", 1, max),
    Line(f"LO leakage at the RF port, worst of {LEAK_SAMPLES} samples", "dBm", "lo_leak", "leak", "lo_leak_dbm", 1),
    Line(f"2fLO line at the RF port, worst of {LEAK_SAMPLES} samples", "dBm", None, "leak", "lo2_leak_dbm", 1),
    Line("Supply power, linear mode", "mW", "power_lin", "conv", "p_lin_mw", 2),
    Line("Supply power, gain mode", "mW", None, "conv", "p_gain_mw", 2),
    Line("Supply current, linear mode", "mA", None, "conv", "i_lin_ma", 2),
    Line("Supply current, gain mode", "mA", None, "conv", "i_gain_ma", 2),
    Line("RF pad impedance, linear mode", "ohm", None, "conv", "z_pad_lin", 1),
    Line("RF pad impedance, gain mode", "ohm", None, "conv", "z_pad_gain", 1),
    Line("Model linear-mode gain against the transistors", "dB", "model_agree", "model", "cg_err_db", 2, model=True),
]


def limit_text(limits, name):
    if name is None:
        return "none"
    rows = [row for row in limits.get("spec", []) if row.get("name") == name]
    if len(rows) != 1:
        raise DatasheetError(f"limits: no single row {name}")
    row = rows[0]
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        raise DatasheetError(f"limits: row {name} has no min or max")
    if row.get("corners"):
        text += f" ({', '.join(row['corners'])})"
    return text + " (stretch)" * bool(row.get("stretch"))


def read_limits(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: {err}") from None


def line_folders(line, corner):
    if line.bench == "leak":
        return [f"{folder_name(corner, CENTRE)}_sample_{sample}" for sample in range(1, LEAK_SAMPLES + 1)]
    if line.band:
        return [folder_name(corner, frf) for frf in BAND]
    return [folder_name(corner, CENTRE)]


def line_value(run, line, corner):
    folders = line_folders(line, corner)
    if line.figure.startswith("z_pad"):
        (name,) = folders
        return complex(run.figure(line.bench, name, line.figure + "_re_ohm"),
                       run.figure(line.bench, name, line.figure + "_im_ohm"))
    numbers = [run.figure(line.bench, name, line.figure) for name in folders]
    if line.bench == "leak":
        return max(numbers)
    return line.band(numbers) if line.band else numbers[0]


def line_source(run, line, corner):
    if line.model:
        return ["model"]
    return [run.source(line.bench, name) for name in line_folders(line, corner)]


def formatted(value, digits):
    if isinstance(value, complex):
        sign = "-" if value.imag < 0 else "+"
        return f"{value.real:.{digits}f} {sign} j{abs(value.imag):.{digits}f}"
    return f"{value:.{digits}f}"


def performance(run, limits):
    rows = []
    for line in LINES:
        cells, sources = [], []
        for corner in CORNERS:
            cells.append(formatted(line_value(run, line, corner), line.digits))
            sources += line_source(run, line, corner)
        source = " and ".join(dict.fromkeys("foundry-true" if word == "extraction" else word for word in sources))
        rows.append([f"{line.label} ({line.unit})", limit_text(limits, line.row), *cells, source])
    return rows


def raw_lines(raw):
    """Every line that the raw run can be set beside: the model's only where it ran the model bench."""
    with_model = (raw.folder / "spec" / "model").is_dir()
    return [line for line in LINES if with_model or not line.model], with_model


def raw_comparison(run, raw):
    lines, with_model = raw_lines(raw)
    rows = []
    for line in lines:
        cells = []
        for corner in CORNERS:
            if not line.model and set(line_source(raw, line, corner)) != {"extraction"}:
                raise DatasheetError(f"{raw.folder}: {line.bench} at {corner} was not simulated on the extracted cells")
            cells += [formatted(line_value(run, line, corner), line.digits),
                      formatted(line_value(raw, line, corner), line.digits)]
        rows.append([f"{line.label} ({line.unit})", *cells])
    return rows, with_model


# LO LINES AT THE ANTENNA

def isolation_needed(line_dbm):
    return max(0.0, line_dbm - SPURIOUS_DBM)


def lo_isolation(run):
    """Isolation in dB by corner for the 2fLO and fLO lines, from the worst values as printed."""
    lines = {line.figure: line for line in LINES if line.bench == "leak"}
    return {figure: {corner: isolation_needed(round(line_value(run, lines[figure], corner), lines[figure].digits))
                     for corner in CORNERS} for figure in ("lo2_leak_dbm", "lo_leak_dbm")}


def model_agreement(run):
    names = ["cg_model_db", "cg_transistor_db", "cg_err_signed_db"]
    return {corner: {name: run.figure("model", folder_name(corner, CENTRE), name) for name in names}
            for corner in CORNERS}


def gain_over_band(run):
    return {corner: {mode: [run.figure("conv", folder_name(corner, frf), f"cg_{mode}_db") for frf in BAND]
                     for mode in ("lin", "gain")} for corner in CORNERS}


# FIGURE OF MERIT

def dbm_to_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def figure_of_merit(cg_db, nf_db, iip3_dbm, pdc_w, plo_dbm):
    """10 log10(CG IIP3 / (NF PDC PLO)) in 1/W, CG and NF as power ratios."""
    if pdc_w <= 0:
        raise DatasheetError("supply power is not positive")
    cg, nf = 10 ** (cg_db / 10), 10 ** (nf_db / 10)
    return 10 * math.log10(cg * dbm_to_w(iip3_dbm) / (nf * pdc_w * dbm_to_w(plo_dbm)))


# "A 0.8 V T Network-Based 2.6 GHz Downconverter RFIC", section 4 and Tab. 1
PAPER = {"cg_db": 5.0, "nf_db": 16.16, "iip3_dbm": 1.0, "pdc_w": 5.87e-3, "plo_dbm": -13.0}


def okemix_merit(run, mode="lin"):
    tt = folder_name("tt", CENTRE)
    return {
        "cg_db": run.figure("conv", tt, f"cg_{mode}_db"),
        "nf_db": run.figure("model", tt, f"nf_ssb_{mode}_db"),
        "iip3_dbm": run.figure("model", tt, "iip3_dbm"),
        "pdc_w": run.figure("conv", tt, f"p_{mode}_mw") * 1e-3,
        "plo_dbm": LO_SIDE_DBM + 10 * math.log10(2),
    }


# NOISE BUDGET
# Each group's share of the output noise at the load, from the model at tt
BUDGET = [
    ("Source, signal band", "source_rf"),
    ("Source, image band", "source_image"),
    ("Quad switches", "switches"),
    ("Tail sinks", "tails"),
    ("Balun coils", "coils"),
    ("Match", "match"),
    ("Bond wires and package", "bond"),
    ("Straps to CT and CB", "straps"),
    ("RF pad ESD", "esd"),
    ("Other RF-side elements", "other"),
    ("IF side (tank, buffer, IF coils, load)", "if_side"),
]


def noise_budget(run):
    tt = folder_name("tt", CENTRE)
    rows = []
    for label, key in BUDGET:
        shares = [run.figure("model", tt, f"noise_{mode}_{key}_share") for mode in MODES]
        rows.append([label, *(f"{100 * share:.1f}" for share in shares)])
    totals = [sum(run.figure("model", tt, f"noise_{mode}_{key}_share") for _, key in BUDGET) for mode in MODES]
    if any(abs(total - 1) > 0.01 for total in totals):
        raise DatasheetError("the model's noise shares at tt do not add up to the whole: "
                             + ", ".join(f"{total:.4f}" for total in totals))
    return rows


# AREA
# A cell with a layout key has its GDS among the run's inputs, by digest. A cell
# given as a netlist carries no digest of its layout, so its GDS must be no newer
# than that netlist, which make foundry extracts from the GDS after writing it.

def cell_areas(root, report, netlists):
    """{cell: (width, height, how the GDS is tied to the run)}."""
    inputs = report["inputs"]
    areas = {}
    for cell in DRAWN:
        key = (GDS / f"{cell}.gds").as_posix()
        path = Path(root) / key
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        data = path.read_bytes()
        if key in inputs:
            if hashlib.sha256(data).hexdigest() != inputs[key]:
                raise DatasheetError(f"{path}: not the GDS that the run used (remade since?)")
            tie = "digest"
        elif cell in netlists:
            netlist = Path(root) / netlists[cell][0]
            if path.stat().st_mtime_ns > netlist.stat().st_mtime_ns:
                raise DatasheetError(f"{path}: newer than {netlist}, which the run read (remade since?)")
            tie = "netlist"
        else:
            raise DatasheetError(f"report.json: the run lists neither {key} nor a netlist of {cell}")
        try:
            tops = gdstk.read_gds(str(path)).top_level()
        except Exception as err:
            raise DatasheetError(f"{path}: unreadable GDS ({err})") from None
        if len(tops) != 1 or tops[0].name != cell:
            raise DatasheetError(f"{path}: the top cell is not {cell} alone")
        box = tops[0].bounding_box()
        if box is None:
            raise DatasheetError(f"{path}: {cell} is empty")
        (x0, y0), (x1, y1) = box
        areas[cell] = (x1 - x0, y1 - y0, tie)
    return areas


def names(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


FOUNDRY_TRUE = [cell for cell in DRAWN if cell not in MAGIC_BY_DESIGN and cell not in NO_MIM]
ON_MAGIC = [cell for cell in DRAWN if cell in MAGIC_BY_DESIGN or cell in NO_MIM]


def origin(netlists, cell, whose="the cell's"):
    """Where the run took a cell on Magic's view: its own extraction of the GDS, or a netlist file."""
    key = netlists[cell][0] if cell in netlists else ""
    if key.endswith(".gds"):
        return f"made by the run from {whose} GDS"
    merged = " with the identical fingers of each transistor merged by layout/merge_fingers.py" * ("merged" in key)
    return f"read from {key}{merged}"


def view_text(netlists):
    """What the foundry-true view of the signed-off run is, cell by cell."""
    text = (f"That view is {names(FOUNDRY_TRUE)} as Magic extracts them (capacitance only) less the met4 over met3 "
            "term that Magic counts as wiring under every MIM, written by layout/foundry_mim.py")
    merged = [cell for cell in FOUNDRY_TRUE if "merged" in netlists.get(cell, ("",))[0]]
    if merged:
        text += f", with the identical fingers of each transistor of {names(merged)} merged by layout/merge_fingers.py"
    for cell, effect in MAGIC_BY_DESIGN.items():
        text += (f", and {cell} on Magic's extraction itself, {origin(netlists, cell)}. That is by "
                 f"design: {effect}")
    text += "."
    for cell in NO_MIM:
        text += f" {cell} holds no MIM, so Magic's extraction of it, {origin(netlists, cell, 'its')}, is its foundry-true view."
    return text


def area_text(areas, netlists):
    by_digest = [cell for cell, (*_, tie) in areas.items() if tie == "digest"]
    by_netlist = [cell for cell, (*_, tie) in areas.items() if tie == "netlist"]
    text = "Each drawn cell is measured as the bounding box of the top cell of its GDS in build/gds."
    if by_digest:
        text += (f" The GDS of {names(by_digest)} is among the run's inputs, and its digest matches the one in "
                 "report.json.")
    if by_netlist:
        sources = names(dict.fromkeys(Path(netlists[cell][0]).parent.as_posix() for cell in by_netlist))
        text += (f" {names(by_netlist)} came into the run as "
                 + ("a netlist" if len(by_netlist) == 1 else "netlists") + f" from {sources}. "
                 "A netlist carries no digest of its layout, so the GDS of each is checked to be no newer than the "
                 "netlist that the run read, which make foundry extracts from it.")
    return text


# PLOTS

def png(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    return buffer.getvalue()


def plot_band(gains):
    figure = Figure(figsize=(6.4, 3.2), layout="constrained")
    axes = figure.subplots()
    ghz = [frf / 1e9 for frf in BAND]
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        axes.plot(ghz, gains[corner]["gain"], "o-", color=colour, label=f"{corner}, gain mode")
        axes.plot(ghz, gains[corner]["lin"], "s--", color=colour, label=f"{corner}, linear mode")
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_xticks(ghz)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    return png(figure)


def plot_model(curves, single, p1db_bench):
    figure = Figure(figsize=(7.0, 3.0), layout="constrained")
    gain, tones = figure.subplots(1, 2)
    gain.plot(single["pin_dbm"], single["cg_db"], color="tab:blue")
    gain.set_ylabel("IF at the load over source EMF (dB)")
    gain.set_xlabel("Available input power (dBm)")
    tones.set_xlabel("Available input power per tone (dBm)")
    tones.plot(curves["pin_dbm"], curves["fund_dbm"], color="tab:blue", label="fundamental")
    tones.plot(curves["pin_dbm"], curves["im3_dbm"], color="tab:red", label="IM3")
    tones.set_ylabel("Output power per tone (dBm)")
    for axes in (gain, tones):
        axes.axvline(p1db_bench, color="grey", linestyle=":", label=f"P1dB, p1db bench ({p1db_bench:.1f} dBm)")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    return png(figure)


# DOCUMENT

def table(header, rows, align):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join(align) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


PINS = [
    ["VDD, VSS", "supply", "1.08 to 1.32 V", "one supply, one ground"],
    ["IB", "input", "about 0.6 V", "50 uA bias current, sunk by the mirror"],
    ["MODE", "input", "CMOS", "low selects the linear mode, high the gain mode"],
    ["PD", "input", "CMOS", "high powers the mixer down; MODE keeps its meaning while PD is low"],
    ["LOP, LON", "input", "AC", "differential LO, coupled on chip"],
    ["RFA", "inout", "VDD less one VGS", "RF pad and quad source node A, needs a series capacitor on the board"],
    ["IFP, IFN", "inout", "VDD", "tank nodes, to the off-chip IF coils"],
    ["OUTP, OUTN", "output", "VDD less one VGS", "buffered IF, DC-coupled into the next stage"],
]

PD_STATES = [
    ["VDD, VSS", "supplied"],
    ["PD", "high"],
    ["IB", "clamped to VDD by a pfet, so the board's IB source may stay on"],
    ["MODE", "either level, static"],
    ["LOP, LON", "either, AC-coupled, with the quad gates held at VDD"],
    ["RFA", "held at VDD by the source-node pull-ups, behind the board's series capacitor"],
    ["IFP, IFN", "at VDD through the IF coils"],
    ["OUTP, OUTN", "undriven, pulled to VSS by the load"],
]

CONDITIONS = [
    ["Supply", "1.08 to 1.32 V"],
    ["Temperature", "0 to 70 C"],
    ["RF input", "2.5 to 2.69 GHz, single-ended, 50 ohm through the board match"],
    ["IF output", "374 MHz, differential"],
    ["LO", "2.126 to 2.316 GHz, -10 dBm available per side through 50 ohm"],
    ["Bias current", "50 uA into IB"],
    ["Load", "1 kohm in parallel with 2 pF on each side"],
]

PROCESS = {"tt": "typical", "ss": "slow", "ff": "fast"}


def corner_text(limits):
    """One sentence on the corners, from the specification's own corner table."""
    given = {corner.get("name"): corner for corner in limits.get("corner", [])}
    words = []
    for name in CORNERS:
        corner = given.get(name)
        if corner is None or not {"process", "vdd", "temp"} <= corner.keys():
            raise DatasheetError(f"limits: no corner {name} with process, vdd and temp")
        process = PROCESS.get(corner["process"], corner["process"])
        text = f"{name} is {process} at {corner['vdd']:g} V and {corner['temp']:g} C"
        if "res" in corner:
            text += f" with {corner['res']} resistors and {corner.get('cap', 'typical')} capacitors"
        words.append(text)
    return ", ".join(words[:-1]) + ", and " + words[-1] + "."


def not_covered(raw):
    mim = (f"The foundry-true view takes the met4 over met3 term under every MIM out of Magic's extraction of "
           f"{names(FOUNDRY_TRUE)}. The term is measured on lone MIM units of three sizes and fitted by area and "
           "perimeter (layout/foundry_mim.py), so it is the project's own measurement. "
           f"{names(MAGIC_BY_DESIGN)} keeps Magic's count of its MIMs.")
    mim += (" Magic's raw view, with the term left in, is given beside the signed-off figures." if raw else
            " Magic's raw view is not given in this file.")
    return [
        f"There is no top-level layout. The {NUMBERS[len(DRAWN)]} core cells are drawn one by one, and the space between them "
        "is not placed.",
        "The two balun coils stay lumped at Q 10 and are not drawn, because the kit has no inductor device. "
        "The IF coils are off-chip at Q 20.",
        "Magic extracts capacitance only. The straps that carry RF current into a low impedance are estimated from "
        "their drawn geometry and held in the netlist (50 pH to CT, 20 pH to CB).",
        mim,
        "The package (1 nH and 0.1 ohm a bond wire, their mutuals and the pads) is an estimate, and IB, MODE and PD "
        "are DC only.",
        "ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figure is "
        "an estimate from .noise and AC runs through the model. Its coupling is held against the transistors "
        "with deterministic tones at a tail drain and at the RF port (noise_inj bench, tt), and its switch term "
        "once against seeded random currents outside CI (make switch-noise, doc/model.md).",
        "IIP3 comes from the model. A two-tone transient on the transistors at tt (make two-tone, "
        "doc/two_tone.md) runs outside CI.",
        "No on-die decoupling is included.",
    ]


def isolation_text(isolation):
    def each(figure):
        values = [f"{isolation[figure][corner]:.1f} dB at {corner}" for corner in CORNERS]
        return ", ".join(values[:-1]) + " and " + values[-1]

    return ("Both LO lines leave the RF port toward the antenna, so the parts of the receiver in front of the mixer "
            "(its LNA and filters) must isolate them. The limit is the receiver spurious emission of "
            f"{SPURIOUS_DBM:g} dBm in 1 MHz above 1 GHz (3GPP TS 36.101, E-UTRA user equipment radio transmission "
            "and reception, section 7.9.1), and each line is a single tone within one such bandwidth. The isolation "
            f"needed is the worst line of the {LEAK_SAMPLES} samples less {SPURIOUS_DBM:g} dBm, or 0 dB where the "
            f"line is already below the limit. It is {each('lo2_leak_dbm')} for the 2fLO line, and "
            f"{each('lo_leak_dbm')} for the fLO line.")


def raw_section(raw, rows, with_model):
    name = raw.folder.as_posix()
    command = f"`{RAW_COMMAND.format(folder=name)}`" + (", make raw-view" if raw.folder == RAW else "")
    text = (f"The raw figures come from the run in {name} ({command}), which simulates the same drawn cells as "
            "Magic extracts them, with the met4 over met3 term under every MIM left in as wiring. Silicon has the "
            "foundry value, so the foundry-true figures are the ones signed off, and the raw figures show how far "
            "Magic's view of the same layout lies from them.")
    text += (f" {names(ON_MAGIC)} {'is' if len(ON_MAGIC) == 1 else 'are'} on Magic's extraction in both runs, "
             f"so the two views differ by the MIMs of {names(FOUNDRY_TRUE)} alone.")
    if not with_model:
        text += " The raw run holds no model bench, so the model lines are not given."
    header = ["Figure"] + [f"{corner} {view}" for corner in CORNERS for view in ("foundry-true", "Magic raw")]
    return ["## Magic's raw extraction", text, table(header, rows, [":--"] + ["--:"] * 2 * len(CORNERS))]


# MODES

def corner_folders(run, bench, corner):
    """The run folders of a bench at one corner, one for each setting of its rows."""
    path = run.folder / "spec" / bench
    if not path.is_dir():
        raise DatasheetError(f"{path}: no such folder (bench {bench} did not run)")
    names = sorted(item.name for item in path.iterdir()
                   if item.is_dir() and (item.name == corner or item.name.startswith(corner + "_")))
    if not names:
        raise DatasheetError(f"{path}: no folder at {corner}")
    return names


def worst(run, bench, corner, figure):
    return max(run.figure(bench, name, figure) for name in corner_folders(run, bench, corner))


def modes(run):
    """Supply current and gain in each mode, and the times of the mode changes."""
    centre = {corner: folder_name(corner, CENTRE) for corner in CORNERS}
    table_modes = [
        ["Linear", "low", "low", *(f"{run.figure('conv', centre[c], 'i_lin_ma'):.2f} mA" for c in CORNERS),
         f"{run.figure('conv', centre['tt'], 'cg_lin_db'):.2f}"],
        ["Gain", "low", "high", *(f"{run.figure('conv', centre[c], 'i_gain_ma'):.2f} mA" for c in CORNERS),
         f"{run.figure('conv', centre['tt'], 'cg_gain_db'):.2f}"],
        ["Power-down", "high", "either", *(f"{worst(run, 'pd', c, 'pd_ua') * 1e3:.2f} nA" for c in CORNERS), "none"],
    ]
    turnon = {run.figure("turnon", name, "turnon_ns") for name in corner_folders(run, "turnon", "tt")}
    times = [
        ["PD falling, tail and buffer currents within 1%",
         *(f"{run.figure('turnon_bias', name, 'turnon_bias_ns'):.0f}" for c in CORNERS
           for name in corner_folders(run, "turnon_bias", c))],
        ["PD falling, IF line within 0.5 dB, worse mode", f"{max(turnon):.0f}", "", ""],
        ["MODE edge while running, IF line within 0.5 dB, worse edge",
         *(f"{worst(run, 'mode_settle', c, 'mode_settle_ns'):.0f}" for c in CORNERS)],
    ]
    if any(len(row) != 1 + len(CORNERS) for row in times):
        raise DatasheetError(f"{run.folder}: turnon_bias did not run once a corner")
    return table_modes, times


def document(run, limits, sheet):
    name = run.folder.as_posix()
    report = run.report
    open_items = [f"{check}:{item['name']}" for check, body in report["checks"].items()
                  for item in body.get("items", []) if item.get("status") == "fail"]
    status = f"The run ended SIGNOFF {report['verdict']}"
    status += f", with these items open: {', '.join(open_items)}." if open_items else "."
    areas, agreement, merit = sheet["areas"], sheet["agreement"], sheet["merit"]
    raw = sheet.get("raw")
    commit_text = f", commit {sheet['commit']}" if sheet.get("commit") else ""
    total = sum(width * height for width, height, _ in areas.values())
    parts = [
        "# OKEMIX datasheet",
        f"This file is generated by okemix/datasheet.py from the sign-off run in {name} "
        f"(`signoff run signoff/okemix.toml`, signoff {report.get('version', 'unknown')}{commit_text}) and must not be edited "
        "by hand. `make datasheet` writes it again after a full run. "
        f"{status} Every simulated figure below is from that run"
        + (", except Magic's raw figures in their own section." if raw else "."),
        "OKEMIX is a downconversion mixer for a SKY130 receiver, a hard IP macro that converts 2.5 to 2.69 GHz at a "
        "single-ended RF pad to a differential IF at 374 MHz from a 1.08 to 1.32 V supply. "
        "A passive L-C-L T-network drives the sources of an NMOS switching quad in antiphase, with no "
        "transconductance pair, and a static MODE pin selects a linear mode or a gain mode.",
        "## Pins",
        table(["Pin", "Direction", "Level", "Description"], PINS, [":--"] * 4),
        "## Operating conditions",
        table(["Condition", "Range"], CONDITIONS, [":--", ":--"]),
        "## Performance",
        f"{corner_text(limits)} Rows that cover the band give the worst of 2.5, 2.6 and 2.69 GHz at each corner "
        "(the least for gains, the greatest for errors and S11). The other rows are at 2.6 GHz. "
        "The RF input is at -30 dBm in the conversion runs. The two LO lines are taken with the RF source at rest, "
        f"as the worst of {LEAK_SAMPLES} fixed-seed mismatch samples at each corner.",
        table(["Figure", "Limit", *CORNERS, "Source"], sheet["performance"],
              [":--", ":--", "--:", "--:", "--:", ":--"]),
        f"The source is foundry-true where the run simulated the drawn cells on the foundry-true view. {view_text(sheet['netlists'])} "
        "The source is schematic where the run simulated every cell from its schematic. "
        "Model figures come from the behavioural model at the same corner. "
        "Conversion gain is the differential IF amplitude at the load over the RF pad amplitude. "
        "The RF pad impedance is the die pad voltage against die VSS over the current in the RF bond wire, "
        "with the pad capacitance and the RF pad's ESD diodes included. Supply power and current are means over "
        "10 IF cycles from VDD, with the 50 uA bias current included.",
        isolation_text(sheet["isolation"]),
        table(["Model against transistors at 2.6 GHz (dB)", *CORNERS],
              [[label, *(f"{agreement[corner][key]:.2f}" for corner in CORNERS)] for label, key in (
                  ("Linear-mode gain, model", "cg_model_db"),
                  ("Linear-mode gain, transistors", "cg_transistor_db"),
                  ("Model less transistors", "cg_err_signed_db"))],
              [":--", "--:", "--:", "--:"]),
        f"![Conversion gain over the band](img/{IMAGES['band']})",
        f"Conversion gain over the band in both modes at the three corners (conv bench, {name}).",
        f"![Model gain and two-tone products at tt](img/{IMAGES['model']})",
        "The model's single-tone gain, taken from the source EMF to the IF at the load as the p1db bench takes "
        "it, and the output power of one fundamental and one IM3 product for two tones at each level, at tt "
        f"(model bench, {name}). The dotted line is the P1dB of the p1db bench at tt.",
        *(raw_section(raw, *sheet["raw_rows"]) if raw else []),
        "## Modes",
        "Supply current is the mean from the board supply over 10 IF cycles at 2.6 GHz and -30 dBm (conv bench), "
        "with the 50 uA bias current included. In power-down it is the largest reading at 0.2, 0.5, 1 and 2 us "
        "after the PD rising edge, with the board's IB source on and off, from a transient with the LO and RF at "
        "rest (pd bench). The gain is the conversion gain at tt.",
        table(["Mode", "PD", "MODE", *CORNERS, "Gain at tt (dB)"], sheet["modes"][0],
              [":--", ":--", ":--", "--:", "--:", "--:", "--:"]),
        "The times below run from the edge. The bias path is read with the LO and RF at rest (turnon_bias bench), "
        "the IF line at the load in windows of 4 IF cycles with the LO and RF running (turnon bench at tt in each "
        "mode, mode_settle bench with both MODE edges in one run).",
        table(["Change (ns)", *CORNERS], sheet["modes"][1], [":--", "--:", "--:", "--:"]),
        "In power-down every current path is cut and every node is held at a rail:",
        table(["Pin", "State in power-down"], PD_STATES, [":--", ":--"]),
        "## Noise",
        "The noise figure is an SSB estimate from .noise and AC runs of the blocks, through the model at each "
        "corner (model bench). Every RF-side source reaches the IF through both pairs, as the signal does, and "
        "the IF side is taken at rest, its sources at the IF nodes scaled to the IF node's impedance with the quad "
        "switching. The shares of the "
        f"output noise at the load at tt and 2.6 GHz (model bench, {name}):",
        table(["Source", "Linear mode (%)", "Gain mode (%)"], sheet["budget"], [":--", "--:", "--:"]),
        "## Figure of merit",
        "We use the figure of merit of eq. (5) in section 4 and Tab. 1 of \"A 0.8 V T Network-Based 2.6 GHz "
        "Downconverter RFIC\" (Radioengineering), FOM = 10 log10(CG IIP3 / (NF PDC PLO)) in 1/W, with CG and NF "
        "as power ratios and IIP3, PDC and PLO in watts. For OKEMIX we take the linear-mode conversion gain of the "
        "conv bench, the IIP3 and the noise figure estimate of the model, the linear-mode supply power, and the "
        "LO power of both sides together (two times -10 dBm, so -7 dBm), all at tt and 2.6 GHz. The gain mode "
        "takes its own gain, noise figure and supply power. The model's compression holds the IF side linear, "
        "so its input IIP3 is the same in both modes, and the gain mode's FOM rests on that.",
        table(["", "CG (dB)", "NF (dB)", "IIP3 (dBm)", "PDC (mW)", "PLO (dBm)", "FOM (1/W)"], [
            ["Paper, from its published figures", *(f"{PAPER[key]:g}" for key in ("cg_db", "nf_db", "iip3_dbm")),
             f"{PAPER['pdc_w'] * 1e3:g}", f"{PAPER['plo_dbm']:g}", f"{sheet['paper_fom']:.2f}"],
            *([f"OKEMIX, {label}, tt", f"{merit[mode]['cg_db']:.2f}", f"{merit[mode]['nf_db']:.2f}",
               f"{merit[mode]['iip3_dbm']:.2f}", f"{merit[mode]['pdc_w'] * 1e3:.2f}",
               f"{merit[mode]['plo_dbm']:.1f}", f"{sheet['okemix_fom'][mode]:.2f}"]
              for mode, label in (("lin", "linear mode"), ("gain", "gain mode"))),
        ], [":--", "--:", "--:", "--:", "--:", "--:", "--:"]),
        "Note that the two conversion gains are not over the same reference. The paper measured a power gain "
        "between 50 ohm RF and IF ports, with the IF taken through a balun, while OKEMIX's figure is a voltage "
        "ratio from the RF pad to the differential IF at a 1 kohm and 2 pF load, entered as if it were a power "
        "ratio. The noise figure of OKEMIX is an estimate, so the two FOM values compare only roughly.",
        "## Area",
        area_text(areas, sheet["netlists"]),
        table(["Cell", "Size (um)", "Area (um2)"],
              [[cell, f"{width:.1f} x {height:.1f}", f"{width * height:.0f}"]
               for cell, (width, height, _) in areas.items()]
              + [[f"Sum of the {NUMBERS[len(DRAWN)]} cells", "", f"{total:.0f}"]], [":--", "--:", "--:"]),
        "The balun coils and the top-level wiring are not drawn, so the area of the macro is "
        "not given.",
        "## Not covered",
        "\n".join(f"- {item}" for item in not_covered(raw)),
    ]
    return "\n\n".join(parts) + "\n"


def read_configuration(path):
    configuration = read_limits(path)
    if not isinstance(configuration.get("spec", []), list):
        raise DatasheetError(f"{path}: spec is not a list of rows")
    return configuration


def build(run_folder, raw_folder, config_path, limits_path, root, out, commit=None):
    """Everything the datasheet needs, read and checked before a file is written."""
    limits = read_limits(limits_path)
    rows = bench_rows(limits, read_configuration(config_path))
    run = Run(run_folder, rows)
    netlists = drawn_netlists(root, run)
    check_view(run, netlists, "foundry-true")
    sheet = {"netlists": netlists, "areas": cell_areas(root, run.report, netlists),
             "performance": performance(run, limits), "isolation": lo_isolation(run),
             "agreement": model_agreement(run), "modes": modes(run), "commit": commit}
    if raw_folder is not None:
        raw = Run(raw_folder, rows)
        raw_netlists = drawn_netlists(root, raw)
        check_view(raw, raw_netlists, "Magic raw")
        same_layout(netlists, raw_netlists)
        sheet |= {"raw": raw, "raw_rows": raw_comparison(run, raw)}
    gains = gain_over_band(run)
    model_folder = run.bench_folder("model", folder_name("tt", CENTRE))
    curves = read_curves(model_folder / "model_curves.csv")
    single = read_curves(model_folder / "model_gain.csv", GAIN_HEADER)
    p1db_bench = run.figure("p1db", folder_name("tt", CENTRE), "p1db_dbm")
    merit = {mode: okemix_merit(run, mode) for mode in MODES}
    sheet |= {"merit": merit, "paper_fom": figure_of_merit(**PAPER), "budget": noise_budget(run),
              "okemix_fom": {mode: figure_of_merit(**merit[mode]) for mode in MODES}}
    text = document(run, limits, sheet)
    images = {out.parent / "img" / IMAGES["band"]: plot_band(gains),
              out.parent / "img" / IMAGES["model"]: plot_model(curves, single, p1db_bench)}
    return {out: text.encode(), **images}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=RUN, help=f"run folder (default {RUN})")
    parser.add_argument("--raw", type=Path, help="run folder of Magic's raw view, set beside the signed-off figures")
    parser.add_argument("--config", type=Path, default=CONFIG, help="configuration that holds the project's own rows")
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--root", type=Path, default=Path("."), help="project root that the run's input paths are from")
    parser.add_argument("--out", type=Path, default=OUT, help="the datasheet; plots go to img/ beside it")
    parser.add_argument("--commit", help="the commit that the run was made on, named in the datasheet")
    args = parser.parse_args(argv)
    try:
        files = build(args.run, args.raw, args.config, args.limits, args.root, args.out, args.commit)
    except DatasheetError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    for path, data in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
