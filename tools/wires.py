"""Every estimated wire load (Cw*) of the named schematics multiplied by one factor, in place: for
the wire-load sensitivity record (make wires3), run on a copy of the project."""

import argparse
import re
import sys
from pathlib import Path

LOAD = re.compile(r"^(C[wW]\w*\s+\S+\s+\S+\s+)(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)f(\s.*)?$")
OTHER_LOAD = re.compile(r"^C[wW]\w*\s", re.M)


def scaled(text, factor):
    """The schematic with every Cw* load in fF times factor, and how many; a Cw* line in another
    form fails, so that no load is left unscaled."""
    count = 0
    lines = []
    for line in text.splitlines():
        match = LOAD.match(line)
        if match:
            value = float(match.group(2)) * factor
            line = f"{match.group(1)}{value:g}f{match.group(3) or ''}"
            count += 1
        elif OTHER_LOAD.match(line):
            raise ValueError(f"a wire load in a form not read here: {line.strip()}")
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("factor", type=float)
    parser.add_argument("schematics", nargs="+")
    args = parser.parse_args()
    try:
        if not args.factor > 0:
            raise ValueError(f"factor {args.factor} is not positive")
        for path in map(Path, args.schematics):
            text, count = scaled(path.read_text(), args.factor)
            if count == 0:
                raise ValueError(f"{path}: no wire load")
            path.write_text(text)
            print(f"{path}: {count} wire loads times {args.factor:g}")
    except (OSError, ValueError) as error:
        print(f"wires: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
