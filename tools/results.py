"""Results tables of a configuration's rows from signoff's spec/values.csv, written into a document
between its two marker lines."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# the drawn parts, each by the leaves and parents whose presence means its extracted netlists
DRAWN = {"pump": ("cp_core", "cp"), "ring": ("vco_stage", "vco")}
SOURCES = {"logic": "RTL (Icarus)", "logic_reset": "RTL (Icarus)", "flow": "routed logic (OpenROAD)"}
# figures from a run whose oscillator path is a stand-in, though their bench holds every leaf: the
# acquisitions at every corner, and the settling run's figures where the bench's --whole-at does not
# name the corner
SETTLING_RUN = "settling run: detector, pump and filter on transistors, oscillator path a stand-in fitted at the corner"
ACQUISITIONS = {"loop.acquire_us"}
SETTLING = {f"loop.{name}" for name in ("spe_ps", "lock_err_ps", "fout_mhz", "model_error_pct")}
WHOLE_AT = re.compile(r"--whole-at[ =](\S+)")


def configuration(path):
    """Rows, corners and benches of a configuration with its included files."""
    data = tomllib.loads(Path(path).read_text())
    rows, corners, benches = [], [], {}
    if "include" in data:
        rows, corners, benches = configuration(ROOT / data["include"])
    rows += data.get("spec", [])
    corners += [corner["name"] for corner in data.get("corner", [])]
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return rows, corners, benches


def read_values(path):
    """row -> corner -> [values]; a missing file, header or number fails."""
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records or not {"row", "where", "value"} <= set(records[0]):
        raise ValueError(f"{path}: no row, where and value columns")
    values = {}
    for record in records:
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}: {record['row']} at {record['where']}: {record['value']!r} is not a number") from None
        corner = record["where"].split(",")[0].strip()
        values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return values


def number(value):
    return f"{value:.5g}".replace("-", "−")


def cell(values):
    if not values:
        return "—"
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    return f"≥ {number(row['min'])}{unit}" if "min" in row else f"≤ {number(row['max'])}{unit}"


def source(bench):
    """What a bench simulates: a deck holds a drawn part if it includes its leaf or its parent, a
    command bench if its cells hold the leaf."""
    if bench.get("name") in SOURCES:
        return SOURCES[bench["name"]]
    held = []
    for part, (leaf, parent) in DRAWN.items():
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            found = re.search(rf"^\.include\s+\S*/({parent}|{leaf})\.spice\s*$", text, re.M) is not None
        else:
            found = leaf in bench.get("cell", [])
        if found:
            held.append(part)
    return f"schematic, {' and '.join(held)} extracted" if held else "schematic"


def whole_corners(bench):
    """The corners whose settling run is on the whole transistor deck (the loop bench's --whole-at)."""
    found = WHOLE_AT.search(bench.get("command", ""))
    return found.group(1).split(",") if found else []


def label(row, bench, corners):
    """What a row's figure comes from at these corners: the stand-in's run for the acquisitions and, at
    a corner whose settling run is not whole, for the settling run's figures; else the bench's blocks,
    named as the whole deck where the settling run is whole."""
    blocks = source(bench)
    if row["figure"] in ACQUISITIONS:
        return SETTLING_RUN
    if row["figure"] not in SETTLING:
        return blocks
    whole = [corner for corner in corners if corner in whole_corners(bench)]
    stand_in = [corner for corner in corners if corner not in whole]
    parts = [f"whole transistor deck ({blocks})" if whole else "", SETTLING_RUN if stand_in else ""]
    if whole and stand_in:
        parts = [f"{', '.join(whole)}: {parts[0]}", f"{', '.join(stand_in)}: {parts[1]}"]
    return "; ".join(part for part in parts if part)


def row_corners(row, corners):
    """The corners a row is judged at."""
    return row.get("corners", corners)


def worst(row, found):
    """The figure nearest its limit over every corner, and its corner."""
    margins = []
    for corner, values in found.items():
        for value in values:
            margin = min(value - row["min"] if "min" in row else float("inf"),
                         row["max"] - value if "max" in row else float("inf"))
            margins.append((margin, value, corner))
    if not margins:
        return None
    _, value, corner = min(margins)
    return value, corner


def summary(config, values_path):
    """One line a row: its limit and the figure nearest it over the corners."""
    rows, corners, benches = configuration(config)
    values = read_values(values_path)
    lines = ["| row | limit | nearest the limit | at | source |", "|---|---|---|---|---|"]
    for row in rows:
        bench_name = row["figure"].split(".")[0]
        if bench_name not in benches:
            raise ValueError(f"row {row['name']}: no bench {bench_name}")
        found = worst(row, values.get(row["name"], {}))
        figure, corner = (number(found[0]), found[1]) if found else ("not measured", "")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit(row)} | {figure} | {corner} | "
                     f"{label(row, benches[bench_name], [corner] if found else row_corners(row, corners))} |")
    return "\n".join(lines) + "\n"


def table(config, values_path):
    rows, corners, benches = configuration(config)
    drawn = bool(tomllib.loads(Path(config).read_text()).get("library", {}).get("extracted"))
    values = read_values(values_path)
    lines = [f"| row | what | limit | {' | '.join(corners)} | source | bench |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        bench_name = row["figure"].split(".")[0]
        if bench_name not in benches:
            raise ValueError(f"row {row['name']}: no bench {bench_name}")
        found = values.get(row["name"], {})
        statistic = f" ({row['statistic']} of {row['samples']})" if "statistic" in row else ""
        stretch = " (stretch)" if row.get("stretch") and "stretch" not in row.get("about", "") else ""
        cells = [cell(found.get(corner, [])) for corner in corners]
        lines.append(f"| {row['name']} | {row.get('about', '')}{statistic}{stretch} | {limit(row)} | "
                     f"{' | '.join(cells)} | {'extracted layout' if drawn else label(row, benches[bench_name], row_corners(row, corners))} "
                     f"| {bench_name} |")
    return "\n".join(lines) + "\n"


BENCH_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*(?:\$.*)?$")


def bench_figures(path, wanted=lambda name: True):
    """(name, value) pairs, in order, from a bench log's `name = value` lines, a `$ note` allowed
    after the value; a wanted name whose value is not a number fails."""
    pairs = []
    for line in Path(path).read_text().splitlines():
        match = BENCH_FIGURE.match(line.strip())
        if match and wanted(match.group(1)):
            try:
                pairs.append((match.group(1), float(match.group(2))))
            except ValueError:
                raise ValueError(f"{path}: {line.strip()!r} is not a number") from None
    return pairs


def corner_table_arguments(description):
    """The arguments of a table written from one bench's runs at listed corners (make hold20, corners20)."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", help="the runs' folder: FOLDER/CORNER, each a signoff sim --out")
    parser.add_argument("document")
    parser.add_argument("--corners", required=True, help="the corners in the table's order, separated by spaces")
    parser.add_argument("--jobs", required=True, help="runs side by side")
    parser.add_argument("--run", required=True, help="the run, as the table's first line names it")
    return parser.parse_args()


def write_between(document, name, text):
    """Replace what lies between `<!-- NAME -->` and `<!-- end NAME -->` in the document."""
    pattern = re.compile(rf"(<!-- {re.escape(name)} -->\n).*?(<!-- end {re.escape(name)} -->)", re.S)
    old = Path(document).read_text()
    if len(pattern.findall(old)) != 1:
        raise ValueError(f"{document}: needs one pair of markers for {name}")
    Path(document).write_text(pattern.sub(lambda match: match.group(1) + text + match.group(2), old))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("config")
    parser.add_argument("values", help="build/signoff/NAME/spec/values.csv")
    parser.add_argument("document")
    parser.add_argument("--name", required=True, help="the marker's name in the document")
    parser.add_argument("--run", required=True, help="the run, as the table's first line names it")
    parser.add_argument("--summary", action="store_true", help="one line a row: the figure nearest its limit")
    args = parser.parse_args()
    try:
        make = summary if args.summary else table
        text = f"Generated by tools/results.py from {args.run}.\n\n" + make(args.config, args.values)
        write_between(args.document, args.name, text)
    except (OSError, ValueError, KeyError) as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
