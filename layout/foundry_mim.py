"""Write the foundry-true netlist of each drawn cell from Magic's extraction.

Magic counts the met4 over met3 overlap under every MIM as wiring, although
capm lies between the plates. The term is measured on lone MIM units of three
sizes (layout/devices), fitted as an area and a perimeter coefficient, and
taken off the wiring capacitor between each MIM's two nets.

    python layout/foundry_mim.py --units build/extracted --cells build/extracted \
        --out build/foundry okemix_tcap okemix_tank ...
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

UNITS = {"dev_mim_20": 20.0, "dev_mim_30": 30.0, "dev_mim_50p8": 50.8}
MIM = "sky130_fd_pr__cap_mim_m3_1"
FIT_TOLERANCE = 0.01         # worst unit off the two-term fit, relative

DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+" + MIM + r"\s+(.*)$")
WIRING = re.compile(r"^(Cw\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)")


class NetlistError(Exception):
    pass


def read_lines(path):
    if not path.is_file():
        raise NetlistError(f"{path}: no such extracted netlist")
    lines = path.read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise NetlistError(f"{path}: no .subckt line")
    return lines


def value(text, path, line):
    try:
        number = float(text)
    except ValueError:
        raise NetlistError(f"{path}: garbled number in: {line}") from None
    if not number >= 0:
        raise NetlistError(f"{path}: negative or undefined number in: {line}")
    return number


def mims(lines, path):
    """(top net, bottom net, w, l) of each MIM in a Magic netlist."""
    found = []
    for line in lines:
        match = DEVICE.match(line)
        if not match:
            continue
        sizes = dict(SIZE.findall(match.group(4)))
        if set(sizes) != {"w", "l"}:
            raise NetlistError(f"{path}: MIM without w and l: {line}")
        found.append((match.group(2), match.group(3), value(sizes["w"], path, line), value(sizes["l"], path, line)))
    return found


def wiring(lines, path):
    """Wiring capacitance in farads between each unordered pair of nets."""
    caps = {}
    for line in lines:
        if not line.startswith("Cw"):
            continue
        match = WIRING.match(line)
        if not match:
            raise NetlistError(f"{path}: unread wiring line: {line}")
        caps[frozenset(match.group(2, 3))] = value(match.group(4), path, line)
    return caps


# MEASUREMENT ON LONE UNITS
# C_unit = area * w * l + perimeter * 2 (w + l), in fF with w and l in um
def measure(folder):
    rows, values = [], []
    for name, side in UNITS.items():
        path = folder / f"{name}.spice"
        lines = read_lines(path)
        units = mims(lines, path)
        if len(units) != 1:
            raise NetlistError(f"{path}: {len(units)} MIM devices, expected one")
        top, bottom, w, l = units[0]
        if abs(w - side) > 1e-6 or abs(l - side) > 1e-6:
            raise NetlistError(f"{path}: MIM of {w} x {l} um, drawn {side} um")
        caps = wiring(lines, path)
        pair = frozenset((top, bottom))
        if pair not in caps:
            raise NetlistError(f"{path}: no wiring capacitor between {top} and {bottom}")
        rows.append([w * l, 2 * (w + l)])
        values.append(caps[pair] * 1e15)
    rows, values = np.array(rows), np.array(values)
    coefficients, *_ = np.linalg.lstsq(rows, values, rcond=None)
    error = np.max(np.abs(rows @ coefficients - values) / values)
    if error > FIT_TOLERANCE or np.any(coefficients <= 0):
        raise NetlistError(f"lone units do not fit area and perimeter terms (worst {error:.1%})")
    return {"area_ff_um2": coefficients[0], "perimeter_ff_um": coefficients[1],
            "units": dict(zip(UNITS, values)), "fit_error": error}


def term(fit, w, l):
    return (fit["area_ff_um2"] * w * l + fit["perimeter_ff_um"] * 2 * (w + l)) * 1e-15


# FOUNDRY-TRUE NETLIST
def correct(lines, fit, path, scale=1.0):
    """Magic's lines less the term on each MIM net pair, and a record per pair.

    A scale other than 1 multiplies every MIM's capacitance (its w and l by the
    square root), for the centring sweep only.
    """
    caps = wiring(lines, path)
    overcount = defaultdict(float)
    units = defaultdict(int)
    for top, bottom, w, l in mims(lines, path):
        overcount[frozenset((top, bottom))] += term(fit, w, l)
        units[frozenset((top, bottom))] += 1
    if not overcount:
        raise NetlistError(f"{path}: no MIM to correct")
    records = []
    for pair, extra in overcount.items():
        if pair not in caps:
            raise NetlistError(f"{path}: no wiring capacitor on MIM nets {sorted(pair)}")
        left = caps[pair] - extra
        if left < 0:
            raise NetlistError(f"{path}: MIM term {extra * 1e15:.1f} fF exceeds "
                               f"Magic's {caps[pair] * 1e15:.1f} fF on {sorted(pair)}")
        records.append({"nets": sorted(pair), "units": units[pair], "magic": caps[pair],
                        "term": extra, "left": left})
    out = []
    for line in lines:
        device = DEVICE.match(line)
        if device and scale != 1.0:
            side = scale ** 0.5
            line = SIZE.sub(lambda size: f"{size.group(1)}={float(size.group(2)) * side:.6g}", line)
        match = WIRING.match(line) if line.startswith("Cw") else None
        pair = frozenset(match.group(2, 3)) if match else None
        if pair in overcount:
            left = caps[pair] - overcount[pair]
            out.append(f"{match.group(1)} {match.group(2)} {match.group(3)} {left:.6g}")
        else:
            out.append(line)
    return out, records


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--units", type=Path, required=True)
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--mim-scale", type=float, default=1.0)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    try:
        fit = measure(args.units)
        args.out.mkdir(parents=True, exist_ok=True)
        table = ["| Cell | Nets | Units | Magic (fF) | MIM term (fF) | Wiring left (fF) |",
                 "|:--|:--|--:|--:|--:|--:|"]
        for name in args.names:
            path = args.cells / f"{name}.spice"
            lines, records = correct(read_lines(path), fit, path, args.mim_scale)
            header = [f"* {name}, foundry-true: written by layout/foundry_mim.py from Magic's",
                      "* extraction, less the met4 over met3 term under each MIM"]
            if args.mim_scale != 1.0:
                header.append(f"* every MIM scaled by {args.mim_scale} for the centring sweep")
            (args.out / f"{name}.spice").write_text("\n".join(header + lines) + "\n")
            for record in records:
                table.append(f"| {name} | {', '.join(record['nets'])} | {record['units']} | "
                             f"{record['magic'] * 1e15:.1f} | {record['term'] * 1e15:.1f} | "
                             f"{record['left'] * 1e15:.1f} |")
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    units = ", ".join(f"{name} {value:.2f} fF" for name, value in fit["units"].items())
    summary = [f"Lone units (top to bottom plate, Magic): {units}.",
               f"Fit: {fit['area_ff_um2'] * 1e3:.2f} aF/um2 and {fit['perimeter_ff_um'] * 1e3:.2f} aF/um, "
               f"worst unit {fit['fit_error']:.2%} off.", ""]
    (args.out / "overcount.md").write_text("\n".join(summary + table) + "\n")
    print("\n".join(summary + table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
