"""The table of the model bench and the run in lock at each corner, from the inlock bench's logs,
written into a document between its two marker lines."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results import bench_figures, corner_table_arguments, write_between  # noqa: E402

BANDS = 8
F_TARGET_MHZ = 640
# inlock_fout_mhz of a run that held 32 output cycles in each /32 period lies within a few ppm of
# 640 MHz, so a figure further off than this is a garbled log
FOUT_TOLERANCE = 0.01
JUDGED = 3
PARAMETER = re.compile(r"^# ([A-Za-z_]\w*) = (\S+)  \(.*\)$")
BLOCKS_TIME = re.compile(r"^# block measurements: (\d+) s$")
RUN_TIME = re.compile(r"^# run inlock(?:_corrected)?: .* in (\d+) s$")
FAILED = re.compile(r"^loop bench failed: (.+)$")
COUNT_MISSED = "output cycles in each /32 period"
WRONG_SIGN = "must pull vctrl down"
JUDGED_FIGURES = ("crossover_mhz", "phase_margin_deg")
ONCE = ("rj_ps", "band", "vctrl_preset_v", "fdeck_mhz", "inlock_fout_mhz", "inlock_correction_mv", "power_mw",
        "inlock_run_s")
NEEDED = ("rj_ps", "band", "inlock_fout_mhz", "inlock_correction_mv", "inlock_run_s", "model_band", "vlock_v",
          "blocks_s", "runs_s")


def number(text, path, line):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{path}: {line!r} is not a number") from None


def read_log(path):
    """The figures of an inlock bench's log: the model's crossover_mhz and phase_margin_deg at the lock
    point and vmon's trip points (lists of three), its band and vlock_v (as model_band and vlock_v),
    the run in lock's figures, and the seconds of the block measurements (blocks_s) and of the runs on
    transistors (runs_s). A log that ends in the bench's own failure gives its reason under "failed"
    with the figures printed before it; a garbled number, or a missing figure in a log with no
    failure, fails."""
    found = {name: [] for name in JUDGED_FIGURES}
    for name, value in bench_figures(path, lambda name: name in JUDGED_FIGURES or name in ONCE):
        if name in JUDGED_FIGURES:
            found[name].append(value)
        elif name in found:
            raise ValueError(f"{path}: {name} twice")
        else:
            found[name] = value
    runs = []
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if PARAMETER.match(line) and PARAMETER.match(line).group(1) in ("band", "vlock_v"):
            name, text = PARAMETER.match(line).groups()
            found["model_band" if name == "band" else name] = number(text, path, line)
        elif BLOCKS_TIME.match(line):
            found["blocks_s"] = int(BLOCKS_TIME.match(line).group(1))
        elif RUN_TIME.match(line):
            runs.append(int(RUN_TIME.match(line).group(1)))
        elif FAILED.match(line):
            found["failed"] = FAILED.match(line).group(1)
    if runs:
        found["runs_s"] = sum(runs)

    for name in JUDGED_FIGURES:
        if len(found[name]) not in (0, JUDGED):
            raise ValueError(f"{path}: {len(found[name])} values of {name}, one at the lock point and one at each trip point")
        if not found[name]:
            del found[name]
    missing = [name for name in (*JUDGED_FIGURES, *NEEDED) if name not in found]
    if missing and "failed" not in found:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    if "failed" in found and not missing:
        raise ValueError(f"{path}: every figure and a failure")

    for name in ("band", "model_band"):
        band = found.get(name)
        if band is not None and (band != int(band) or not 0 <= band < BANDS):
            raise ValueError(f"{path}: band {band:g} is no band")
    if {"band", "model_band"} <= set(found) and found["band"] != found["model_band"]:
        raise ValueError(f"{path}: the run in lock in band {found['band']:g}, the model in band {found['model_band']:g}")
    fout = found.get("inlock_fout_mhz")
    if fout is not None and not abs(fout / F_TARGET_MHZ - 1) <= FOUT_TOLERANCE:
        raise ValueError(f"{path}: inlock_fout_mhz {fout:g} is no run in lock at {F_TARGET_MHZ} MHz")
    return found


def signed(value, digits):
    return f"{value:.{digits}f}".replace("-", "−")


def span(values, digits):
    low, high = min(values), max(values)
    return f"{signed(low, digits)} to {signed(high, digits)}"


def count(log):
    if "inlock_fout_mhz" in log:
        return "held"
    return "missed" if COUNT_MISSED in log.get("failed", "") else "—"


def correction(log):
    if "inlock_correction_mv" in log:
        return signed(log["inlock_correction_mv"], 3)
    return "wrong sign" if WRONG_SIGN in log.get("failed", "") else "—"


def row(corner, log):
    """One corner's row; a figure that a failed bench did not print reads as a dash."""
    def shown(name, text):
        return text(log[name]) if name in log else "—"

    band = log.get("band", log.get("model_band"))
    spent = f"{shown('blocks_s', str)} + {shown('runs_s', str)} s"
    cells = [corner, "—" if band is None else str(int(band)), shown("vlock_v", lambda v: f"{v:.3f} V"),
             shown("crossover_mhz", lambda v: span(v, 3)), shown("phase_margin_deg", lambda v: span(v, 1)),
             shown("rj_ps", lambda v: f"{v:.2f}"), count(log), correction(log), spent]
    return "| " + " | ".join(cells) + " |"


def table(logs):
    """logs: (corner, read log) pairs in the table's order; each corner whose bench failed is listed
    below the table with its reason."""
    head = ["| corner | band | lock point | crossover_mhz at the lock point, vlo and vhi | "
            "phase_margin_deg at the same | rj_ps (model, estimate from device noise) | 32 output cycles a /32 period | "
            "inlock_correction_mv | block measurements + runs in lock |",
            "|---|---|---|---|---|---|---|---|---|"]
    failed = [f"- {corner}: the bench failed: {log['failed']}." for corner, log in logs if "failed" in log]
    text = "\n".join(head + [row(corner, log) for corner, log in logs]) + "\n"
    if failed:
        text += "\nNo figure is given where a bench failed before printing it:\n\n" + "\n".join(failed) + "\n"
    return text


def seconds(values):
    low, high = min(values), max(values)
    return f"{low} s" if low == high else f"{low} to {high} s"


def times(logs, jobs):
    """A sentence on the runs' times over the logs that give both, or that none does."""
    timed = [log for _, log in logs if {"blocks_s", "runs_s"} <= set(log)]
    if not timed:
        return "No log gives its run times."
    blocks = [log["blocks_s"] for log in timed]
    runs = [log["runs_s"] for log in timed]
    text = (f"The block measurements took {seconds(blocks)} and the runs in lock {seconds(runs)} at each corner by "
            f"its own log, with {jobs} runs side by side.")
    if len(timed) < len(logs):
        untimed = [corner for corner, log in logs if not {"blocks_s", "runs_s"} <= set(log)]
        text += f" The logs of {', '.join(untimed)} do not give both."
    return text


def main():
    args = corner_table_arguments(__doc__.split("\n")[0])
    try:
        corners = args.corners.split()
        if not corners:
            raise ValueError("no corners")
        logs = [(corner, read_log(Path(args.folder) / corner / "spec" / "inlock" / corner / "command.log"))
                for corner in corners]
        text = f"Generated by tools/corners.py from {args.run}. {times(logs, args.jobs)}\n\n" + table(logs)
        write_between(args.document, "corners20", text)
    except (OSError, ValueError, KeyError) as error:
        print(f"corners: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
