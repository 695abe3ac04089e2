"""Parallel fingers of an extracted netlist merged into one device each, for simulation.

Magic writes every finger as its own device, which more than doubles the pll deck's device count.
"""

import re
import sys
from pathlib import Path

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
JUNCTION = ("ad", "pd", "as", "ps")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def parameters(text, line):
    values = {}
    for name, value in PARAMETER.findall(text):
        try:
            values[name] = spice_number(value)
        except ValueError:
            raise NetlistError(f"{line!r}: {name}={value} is not a number") from None
    if "w" not in values or "l" not in values:
        raise NetlistError(f"{line!r}: a transistor needs w and l")
    leftover = PARAMETER.sub("", text).strip()
    if leftover:
        raise NetlistError(f"{line!r}: unread {leftover!r}")
    return values


def merge(lines):
    """The netlist's lines with parallel fingers merged, in the order of each group's first finger.

    Fingers of one model, length and width on the same nets (drain and source either way round)
    become one device of m fingers with their mean junction areas and perimeters. The kit's models
    are binned by width, so widths are never summed, and they draw a device's mismatch for the area
    of one finger unless mult gives the count, so mult goes with m.
    """
    out, groups = [], {}
    for line in lines:
        match = FET.match(line.strip())
        if not match:
            if re.match(r"^X\S+.*sky130_fd_pr__[np]fet", line.strip()):
                raise NetlistError(f"{line!r}: a transistor line that is not drain gate source bulk model")
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest, line)
        if drain == gate == source == bulk:
            continue
        if values.get("m", 1.0) != 1.0 or values.get("mult", 1.0) != 1.0:
            raise NetlistError(f"{line!r}: a finger with m or mult")
        key = (model, values["l"], values["w"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "count": 0,
                           **{k: 0.0 for k in JUNCTION}}
            out.append(key)
        group = groups[key]
        if drain != group["drain"]:
            values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
            values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
        group["count"] += 1
        for k in JUNCTION:
            group[k] += values.get(k, 0.0)
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, length, width, gate, bulk, _ = item
            group = groups[item]
            n = group["count"]
            sizes = " ".join(f"{k}={group[k] / n:.6g}" for k in JUNCTION)
            multiple = f" m={n} mult={n}" if n > 1 else ""
            text.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} {sizes} "
                        f"w={width:.6g} l={length:.6g}{multiple}")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 2:
        print("usage: fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    try:
        lines = source.read_text().splitlines()
        if not any(FET.match(line.strip()) for line in lines):
            raise NetlistError(f"{source}: no transistor")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
