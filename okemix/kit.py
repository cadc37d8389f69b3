"""Model set-up for our own hand runs of ngspice on sky130A."""

import os
import re
import subprocess
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "rescap": "res_typical__cap_typical",
           "res": "nom", "cap": "nom"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": 0, "rescap": "res_high__cap_high",
                "res": "high", "cap": "high"},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 70, "rescap": "res_low__cap_low",
               "res": "low", "cap": "low"},
}


def combined_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("error: PDK_ROOT is not set")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not path.is_dir():
        raise SystemExit(f"error: no sky130A models under {path}")
    return path


def model_lines(corner):
    """The .include lines for one corner, from the kit's faster combined set."""
    if corner not in CORNERS:
        raise SystemExit(f"error: unknown corner {corner!r}")
    spec = CORNERS[corner]
    base = combined_dir()
    cont = base / "continuous"
    proc = spec["process"]
    files = [
        cont / f"parameters_fet_{proc}.spice",
        cont / f"parameters_res_{spec['res']}.spice",
        cont / f"parameters_cap_{spec['cap']}.spice",
        cont / "models_global.spice",
        cont / "models_fet.spice",
        cont / "models_bjt.spice",
        cont / "models_diodes.spice",
        cont / "models_resistors.spice",
        cont / "models_capacitors.spice",
        base / "corners" / f"{proc}.spice",
        base / "corners" / proc / "specialized_cells.spice",
        base / "rescap" / f"{spec['rescap']}.spice",
        base / "rescap" / f"{spec['rescap']}__lin.spice",
    ]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
             ".param process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {f}" for f in files]
    lines.append(f".temp {spec['temp']}")
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, workdir, name="run"):
    """Run one batch deck in workdir, fail loudly on any ngspice error."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln]
    if proc.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {workdir / name}.sp: " + "; ".join(bad[:3]))
    return log


def environment(name):
    """A variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def command_environment():
    """Run folder, header, netlist and RF frequency that signoff gives a command bench."""
    workdir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    frf = float(environment("SIGNOFF_FRF"))
    for path in (header, netlist):
        if not path.is_file():
            raise RuntimeError(f"{path}: no such file")
    return workdir, header, netlist, frf


def netlist_top(root, netlist):
    """spice/okemix.spice with its leaf includes replaced by signoff's cells."""
    text = (Path(root) / "spice" / "okemix.spice").read_text()
    leaf = re.compile(r"^\.include\s+okemix_\w+\.spice\s*$", re.IGNORECASE | re.MULTILINE)
    if not leaf.search(text):
        raise RuntimeError("spice/okemix.spice includes no leaf cell")
    text = leaf.sub("", text)
    return f".include {netlist}\n" + text


def signoff_deck(root, workdir, deck_name, header, netlist, params=None):
    """A bench deck rewritten onto signoff's cells, models and corner.

    The deck's own .param lines for frf and for every name in params are
    dropped, and the header and params come last, so they stand over the
    deck's defaults.
    """
    root, workdir = Path(root), Path(workdir)
    params = params or {}
    lines = (root / "bench" / deck_name).read_text().splitlines()
    title, body = lines[0], lines[1:]
    top = workdir / "okemix_top.spice"
    top.write_text(netlist_top(root, netlist))
    overridden = {"frf", *params}
    out = []
    for line in body:
        param = re.match(r"^\.param\s+(\w+)\s*=", line)
        if re.match(r"^\.include\s+spice/okemix\.spice", line):
            out.append(f".include {top}")
        elif re.match(r"^\.include\s+bench/board\.spice", line):
            out.append(f".include {root / 'bench' / 'board.spice'}")
        elif re.match(r"^\.end\s*$", line):
            continue
        elif param and param.group(1) in overridden:
            continue
        else:
            out.append(line)
    out.append(f".include {header}")
    out += [f".param {name} = {value}" for name, value in params.items()]
    out.append(".end")
    return title + "\n" + "\n".join(out) + "\n"
