"""Merge the identical parallel transistor fingers of an extracted netlist.

Magic writes every finger of a drawn transistor as its own instance. Fingers
with the same model, the same terminals in the same order and the same sizes
(w, l, ad, as, pd, ps) are one device drawn in pieces, so each such group
becomes one instance with m=N, which ngspice multiplies exactly, and mult=N,
which the kit's mismatch terms divide by (1/sqrt(l*w*mult)), so the group's
mismatch has the spread of N independent fingers. Fingers that differ in any
size (the end fingers, whose outer diffusion is larger) or whose drain and
source are swapped stay apart. Wiring capacitors and every other device are
copied as they are: the kit's resistor cells do not pass m to their bodies.

    python layout/merge_fingers.py --cells build/foundry --out build/foundry/merged okemix_bias ...

The netlist is written to OUT/CELL.spice, never committed. Its first comment
lines are the source's, which name the view (foundry-true or Magic's raw
extraction), and one line after them says what was merged. A line that is not
a comment, a .subckt or .ends line, an X instance or a capacitor stops it.
"""

import argparse
import re
import sys
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
PARAM = re.compile(r"^(\w+)=(\S+)$")
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def instance(line, path):
    """(name, terminals, model, parameters) of one X line."""
    words = line.split()
    first = next((i for i, word in enumerate(words) if "=" in word), len(words))
    if first < 3:
        raise NetlistError(f"{path}: no terminals or model in: {line}")
    params = []
    for word in words[first:]:
        match = PARAM.match(word)
        if not match:
            raise NetlistError(f"{path}: garbled parameter in: {line}")
        params.append(match.groups())
    return words[0], tuple(words[1:first - 1]), words[first - 1], params


def merge(lines, path):
    """The netlist with each group of identical parallel fingers as one line."""
    groups = {}
    order = []
    for index, line in enumerate(lines):
        text = line.strip()
        if not text or text.startswith("*") or text.startswith(".subckt") or text.startswith(".ends"):
            order.append(("line", line))
            continue
        if text[0] in "Cc":
            order.append(("line", line))
            continue
        if text[0] not in "Xx":
            raise NetlistError(f"{path}: unread line: {line}")
        name, terminals, model, params = instance(text, path)
        keys = [key for key, _ in params]
        if not FET.match(model):
            order.append(("line", line))
            continue
        if len(terminals) != 4 or sorted(keys) != sorted(SIZES) or len(set(keys)) != len(keys):
            raise NetlistError(f"{path}: a transistor without four terminals and exactly {', '.join(SIZES)}: {line}")
        key = (model, terminals, tuple(sorted(params)))
        if key not in groups:
            groups[key] = [name, 0]
            order.append(("group", key))
        groups[key][1] += 1
    out = []
    fingers = merged = 0
    for kind, item in order:
        if kind == "line":
            out.append(item)
            continue
        name, count = groups[item]
        model, terminals, params = item
        sizes = " ".join(f"{k}={v}" for k, v in sorted(params, key=lambda p: SIZES.index(p[0])))
        multiplier = f" m={count} mult={count}" if count > 1 else ""
        out.append(f"{name} {' '.join(terminals)} {model} {sizes}{multiplier}")
        fingers += count
        merged += 1
    return out, fingers, merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cells", required=True, type=Path, help="folder of extracted netlists")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("names", nargs="+")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.names:
            path = args.cells / f"{name}.spice"
            if not path.is_file():
                raise NetlistError(f"{path}: no such extracted netlist")
            lines = path.read_text().splitlines()
            if not any(line.startswith(".subckt") for line in lines):
                raise NetlistError(f"{path}: no .subckt line")
            body, fingers, merged = merge(lines, path)
            if fingers == 0:
                raise NetlistError(f"{path}: no transistor to merge")
            lead = next(i for i, line in enumerate(body) if not line.startswith("*"))
            note = (f"* {fingers} transistor fingers merged into {merged} instances by "
                    f"layout/merge_fingers.py from {path}")
            (args.out / f"{name}.spice").write_text("\n".join(body[:lead] + [note] + body[lead:]) + "\n")
            print(f"{name}: {fingers} fingers in {merged} instances")
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
