"""Table of the MIM-scale sweep: balun phase error and tank tuning at each scale."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["ss_cold", "tt", "ff_hot"]


def read(path):
    """Worst T-network phase error over balun_ac's cases, its base case and the tank resonance, per corner."""
    if not path.is_file():
        raise ValueError(f"{path}: no values")
    worst, base, tank = defaultdict(lambda: None), {}, {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            value = float(row["value"])
            if row["row"].startswith("tnet_phase"):
                worst[corner] = value if worst[corner] is None else max(worst[corner], value)
                if row["row"] == "tnet_phase":
                    base[corner] = value
            elif row["row"] == "tank_tuning":
                tank[corner] = value
    if not worst:
        raise ValueError(f"{path}: no tnet_phase rows")
    return worst, base, tank


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders named ..._SCALE")
    args = parser.parse_args(argv)
    print("| MIM scale | Corner | Phase error, worst case (deg) | Phase error, held straps (deg) | Gain-mode tank resonance (MHz) |")
    print("|--:|:--|--:|--:|--:|")
    try:
        for run in args.runs:
            scale = run.name.rsplit("_", 1)[-1]
            worst, base, tank = read(run / "spec" / "values.csv")
            for corner in CORNERS:
                if corner not in base or corner not in tank:
                    raise ValueError(f"{run}: no value at {corner}")
                resonance = f"{tank[corner] / 1e6:.1f}"
                print(f"| {scale} | {corner} | {worst[corner]:.2f} | {base[corner]:.2f} | {resonance} |")
    except (ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
