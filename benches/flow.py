#!/usr/bin/env python3
"""The logic's stock OpenROAD flow run from scratch, its figures read from the flow's own logs and
reports."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE_PATH = Path("sky130hd/pll_ctrl/base")
CORNERS = ("slow", "fast")
CLOCKS = {"ref_period_ns": "clk_ref", "div_period_ns": "clk_div"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def last_count(text, tag, pattern, what):
    """The count on the last line that carries the tag; every such line must parse."""
    counts = []
    for line in text.splitlines():
        if line.startswith(tag):
            match = re.fullmatch(pattern, line)
            if not match:
                raise FlowError(f"unparsed line: {line}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"no line with {what}")
    return counts[-1]


def drc_violations(route_log):
    """Violations left by the detailed router's last run (a rerun after antenna repair counts)."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", route_log, re.MULTILINE):
        raise FlowError("the route log has no completed detailed routing")
    return last_count(route_log, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*",
                      "the detailed router's violation count")


def antenna_violations(route_log):
    """Nets that break the antenna rule in check_antennas on the routed wires, the route stage's last check."""
    routed = route_log.rsplit("[INFO DRT-0198] Complete detail routing.", 1)
    if len(routed) != 2:
        raise FlowError("the route log has no completed detailed routing")
    return last_count(routed[1], "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*",
                      "check_antennas' net violations after detailed routing")


def blocks(report):
    """The report's leading blocks, separated by blank lines: the slack lines, then the clock table."""
    parts = [part for part in re.split(r"\n\s*\n", report.strip("\n"), maxsplit=2)]
    if len(parts) < 2:
        raise FlowError("the corner report has no slack block and clock table")
    return parts[0].splitlines(), parts[1].splitlines()


def corner_slack(report):
    """Worst setup and hold slack at each corner, the final stage's first block."""
    slack = {}
    for line in blocks(report)[0]:
        words = line.split()
        if len(words) != 3 or words[1] not in ("setup_slack", "hold_slack") or not re.fullmatch(NUMBER, words[2]):
            raise FlowError(f"unparsed slack line: {line}")
        corner, kind, value = words
        if corner not in CORNERS:
            raise FlowError(f"unknown corner in: {line}")
        key = f"{kind}_{corner}_ns"
        if key in slack:
            raise FlowError(f"{key} given twice")
        slack[key] = float(value)
    for corner in CORNERS:
        for kind in ("setup_slack", "hold_slack"):
            if f"{kind}_{corner}_ns" not in slack:
                raise FlowError(f"no {kind} line for the {corner} corner")
    return slack


def clock_periods(report):
    """Periods from report_clock_properties in the final stage, its second block."""
    lines = blocks(report)[1]
    if len(lines) < 3 or not re.fullmatch(r"Clock\s+Period\s+Waveform\s*", lines[0]) or set(lines[1]) != {"-"}:
        raise FlowError("no report_clock_properties table after the slack lines")
    periods = {}
    for line in lines[2:]:
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+\(\w+\))?\s*", line)
        if not match:
            raise FlowError(f"unparsed clock line: {line}")
        periods[match.group(1)] = float(match.group(2))
    figures = {}
    for figure, clock in CLOCKS.items():
        if clock not in periods:
            raise FlowError(f"clock {clock} not in report_clock_properties")
        figures[figure] = periods[clock]
    return figures


def derate_pct(sdc):
    """The least early and late derate on cell and net delays, in percent, from the SDC the final stage
    wrote."""
    factors = {}
    for line in sdc.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        if not re.fullmatch(NUMBER, words[-1]):
            raise FlowError(f"unparsed derate line: {line}")
        sides = [side for side in ("-early", "-late") if side in words]
        kinds = [kind for kind in ("-cell_delay", "-net_delay") if kind in words] or ["-cell_delay", "-net_delay"]
        if len(sides) != 1:
            raise FlowError(f"derate line with no single side: {line}")
        for kind in kinds:
            factors.setdefault((sides[0], kind), []).append(float(words[-1]))
    shares = []
    for side in ("-early", "-late"):
        for kind in ("-cell_delay", "-net_delay"):
            if (side, kind) not in factors:
                raise FlowError(f"no {side} {kind} derate in the final SDC")
            for factor in factors[side, kind]:
                shares.append(100 * (1 - factor) if side == "-early" else 100 * (factor - 1))
    return min(shares)


def figures(work):
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    results = work / "results" / STAGE_PATH
    route_log = read(logs / "5_2_route.log")
    corners = read(reports / "6_corners.rpt")
    values = {"drc_violations": drc_violations(route_log),
              "antenna_violations": antenna_violations(route_log)}
    values.update(corner_slack(corners))
    values["derate_pct"] = derate_pct(read(results / "6_final.sdc"))
    values.update(clock_periods(corners))
    return values


def main(argv):
    if argv[:1] == ["--read"] and len(argv) == 2:
        work = Path(argv[1])
    elif len(argv) <= 1 and not argv[:1] == ["--read"]:
        default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
        work = Path(argv[0]) if argv else default
        if subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT).returncode != 0:
            print("flow: the flow failed", file=sys.stderr)
            return 1
    else:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        values = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
