"""Table of the coil sweep: balun_ac's errors at each coil inductance, and the window where every balun row holds."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["ss_cold", "ff_hot"]
CONFIG = Path("signoff/okemix.toml")


def balun_limits(config):
    """{row: max} of every balun_ac amplitude and phase row in the configuration."""
    data = tomllib.loads(Path(config).read_text())
    limits = {spec["name"]: spec["max"] for spec in data.get("spec", [])
              if spec.get("figure", "").startswith(("balun_ac.tnet_amp", "balun_ac.tnet_phase"))}
    if not limits:
        raise ValueError(f"{config}: no balun_ac amplitude or phase rows")
    return limits


def read(path, limits):
    """Per corner: held-strap phase, worst phase and amplitude over the rows, and whether every row holds."""
    if not path.is_file():
        raise ValueError(f"{path}: no values")
    held, phase, amp, holds = {}, defaultdict(float), defaultdict(float), defaultdict(lambda: True)
    seen = set()
    with path.open() as handle:
        for row in csv.DictReader(handle):
            name = row["row"]
            if name not in limits:
                continue
            corner = row["where"].split()[0]
            value = float(row["value"])
            seen.add(name)
            if name.startswith("tnet_phase"):
                phase[corner] = max(phase[corner], value)
                if name == "tnet_phase":
                    held[corner] = value
            else:
                amp[corner] = max(amp[corner], value)
            holds[corner] = holds[corner] and value <= limits[name]
    missing = sorted(set(limits) - seen)
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return held, phase, amp, holds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders named ..._SCALE")
    parser.add_argument("--config", type=Path, default=CONFIG)
    args = parser.parse_args(argv)
    try:
        limits = balun_limits(args.config)
        scales = []
        lines = []
        for run in sorted(args.runs, key=lambda run: float(run.name.rsplit("_", 1)[-1])):
            scale = run.name.rsplit("_", 1)[-1]
            held, phase, amp, holds = read(run / "spec" / "values.csv", limits)
            for corner in CORNERS:
                if corner not in held:
                    raise ValueError(f"{run}: no value at {corner}")
                met = "yes" if holds[corner] else "no"
                lines.append(f"| {scale} | {corner} | {held[corner]:.2f} | {phase[corner]:.2f} | {amp[corner]:.2f} | {met} |")
            scales.append((float(scale), all(holds[corner] for corner in CORNERS)))
    except (ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("| Coil scale | Corner | Phase error, held straps (deg) | Phase error, worst case (deg) "
          "| Amplitude error, worst case (dB) | Every balun row holds |")
    print("|--:|:--|--:|--:|--:|:--|")
    print("\n".join(lines))
    window = holding_window(scales)
    if window:
        print(f"\nWindow: every balun row holds at each scale run from {window[0]} to {window[1]}.")
    else:
        print("\nWindow: no scale run next to the drawn coil holds every balun row.")
    return 0


def holding_window(scales):
    """The run of scales around the drawn coil (1.0) in which every row holds, as (low, high), or None."""
    if not scales:
        return None
    ordered = sorted(scales)
    centre = min(range(len(ordered)), key=lambda k: abs(ordered[k][0] - 1.0))
    if not ordered[centre][1]:
        return None
    low = high = centre
    while low > 0 and ordered[low - 1][1]:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1][1]:
        high += 1
    return ordered[low][0], ordered[high][0]


if __name__ == "__main__":
    sys.exit(main())
