"""gm/ID tables of the three MOSFETs that OKEMIX uses, at each sign-off corner.

    python -m okemix.gmid [--out build/gmid]              make every table
    python -m okemix.gmid --lookup nfet_01v8 tt 0.15 12   read one point
"""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

from okemix.kit import CORNERS, model_lines, run_ngspice

WIDTH = 10.0  # um, one finger
VDS = 0.6
DEVICES = {
    "nfet_01v8_lvt": [0.15, 0.25, 0.5, 1.0],
    "nfet_01v8": [0.15, 0.3, 0.5, 1.0, 2.0, 4.0],
    "pfet_01v8": [0.15, 0.35, 1.0],
}
COLUMNS = ["l_um", "vgs", "id_ua_per_um", "gm_id", "gm_gds", "ft_ghz"]


def deck(device, corner):
    sign = -1 if device.startswith("pfet") else 1
    model = f"sky130_fd_pr__{device}"
    diff = 0.29 * WIDTH
    lines = [f"gm/ID sweep {device} {corner}", model_lines(corner),
             f"vg g 0 0", f"vd d 0 {sign * VDS}"]
    saves = []
    for index, length in enumerate(DEVICES[device]):
        lines.append(f"XM{index} d g 0 0 {model} w={WIDTH} l={length} "
                     f"ad={diff} as={diff} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
        for key in ("id", "gm", "gds", "cgg"):
            saves.append(f"@m.xm{index}.m{model}[{key}]")
    lines.append(".save " + " ".join(saves))
    lines.append(".options savecurrents")
    step = "-0.01" if sign < 0 else "0.01"
    stop = "-1.32" if sign < 0 else "1.32"
    lines += [".control", f"dc vg 0 {stop} {step}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def build_table(device, corner, workdir):
    run_ngspice(deck(device, corner), workdir, f"{device}_{corner}")
    data = np.loadtxt(Path(workdir) / "sweep.txt")
    if data.ndim != 2 or data.shape[0] < 10:
        raise RuntimeError(f"no sweep data for {device} at {corner}")
    rows = []
    vgs = np.abs(data[:, 0])
    for index, length in enumerate(DEVICES[device]):
        cols = data[:, 1 + 8 * index: 1 + 8 * (index + 1): 2]
        ids, gm, gds, cgg = (np.abs(cols[:, k]) for k in range(4))
        ok = ids > 1e-9 * WIDTH
        for v, i, g, o, c in zip(vgs[ok], ids[ok], gm[ok], gds[ok], cgg[ok]):
            rows.append([length, round(v, 4), i / WIDTH * 1e6, g / i,
                         g / o if o > 0 else float("inf"), g / (2 * np.pi * c) / 1e9])
    return rows


def write_tables(out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for corner in CORNERS:
            rows = build_table(device, corner, out / "runs" / f"{device}_{corner}")
            path = out / f"{device}_{corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                for row in rows:
                    writer.writerow([f"{x:.6g}" for x in row])
            print(f"wrote {path} ({len(rows)} points)")


def read_table(path):
    with Path(path).open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path}: not a gm/ID table (header {header})")
        rows = [[float(x) for x in row] for row in reader if row]
    if not rows:
        raise ValueError(f"{path}: empty table")
    return np.array(rows)


def lookup(table, length, gm_id):
    """Interpolate a table at one L and one gm/ID in moderate or strong inversion."""
    rows = table[np.isclose(table[:, 0], length)]
    if rows.size == 0:
        raise ValueError(f"no L = {length} um in the table")
    strong = rows[rows[:, 3] < np.max(rows[:, 3])]
    strong = strong[np.argmax(strong[:, 3]):] if strong.size else rows
    order = np.argsort(strong[:, 3])
    g = strong[order, 3]
    if not g[0] <= gm_id <= g[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {g[0]:.2f} to {g[-1]:.2f} at L = {length}")
    return {name: float(np.interp(gm_id, g, strong[order, k]))
            for k, name in enumerate(COLUMNS) if k != 3}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--lookup", nargs=4, metavar=("DEVICE", "CORNER", "L", "GMID"))
    args = parser.parse_args(argv)
    if args.lookup:
        device, corner, length, gm_id = args.lookup
        point = lookup(read_table(Path(args.out) / f"{device}_{corner}.csv"),
                       float(length), float(gm_id))
        print(" ".join(f"{k}={v:.4g}" for k, v in point.items()))
        return 0
    write_tables(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
