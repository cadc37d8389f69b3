"""Table of the row figures of a `make crossings` run, one column a crossing."""

import csv
import sys
from pathlib import Path


def collect(folder):
    figures = {}
    corners = []
    for path in sorted(Path(folder).glob("*.csv")):
        with path.open(newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split()[0]
                if corner not in corners:
                    corners.append(corner)
                key = (record["row"], record["unit"])
                figures.setdefault(key, {}).setdefault(corner, []).append(float(record["value"]))
    if not figures:
        raise SystemExit(f"error: no figures in {folder}")
    return figures, corners


def table(figures, corners):
    lines = ["| Row | Unit | " + " | ".join(corners) + " |",
             "|:--|:--|" + "--:|" * len(corners)]
    for (row, unit), by_corner in sorted(figures.items()):
        cells = []
        for corner in corners:
            values = by_corner.get(corner)
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g}")
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python -m okemix.crossings FOLDER")
    figures, corners = collect(argv[0])
    sys.stdout.write(table(figures, corners))


if __name__ == "__main__":
    main(sys.argv[1:])
