"""Band tables, pump law and loop parameters for the logic's testbench plant (bands.svh)."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

BANDS = 8
FIGURE = re.compile(r"\b([A-Za-z_]\w*)\s*=\s*([^\s,]+)")


class FigureError(ValueError):
    pass


def read_figures(text, source):
    """Every `name = number` (or name=number, ...) in a bench's figures; # lines are left out."""
    figures = {}
    text = "\n".join(line for line in text.splitlines() if not line.startswith("#"))
    for name, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise FigureError(f"{source}: {name} = {value} is not a number") from None
        if not math.isfinite(number):
            raise FigureError(f"{source}: {name} = {value} is not finite")
        if name in figures and figures[name] != number:
            raise FigureError(f"{source}: {name} printed twice with different values")
        figures[name] = number
    return figures


def need(figures, name, source):
    if name not in figures:
        raise FigureError(f"{source}: no {name}")
    return figures[name]


def bench_volts(shares, vdd, source):
    """vctrl at the pfdcp bench's vlo, vmid and vhi."""
    if (not isinstance(shares, list) or len(shares) != 3
            or not all(isinstance(share, (int, float)) for share in shares)
            or not 0.0 < shares[0] < shares[1] < shares[2] < 1.0):
        raise FigureError(f"{source}: bench_shares {shares} are not three rising shares of vdd")
    return [share * vdd for share in shares]


def corner_table(figures, source, kv_curvature):
    low_v = need(figures, "win_low_v", source)
    high_v = need(figures, "win_high_v", source)
    if not 0.0 < low_v < high_v:
        raise FigureError(f"{source}: window {low_v} .. {high_v} V")
    low_hz, high_hz = [], []
    for b in range(BANDS):
        low = need(figures, f"f{b}_lo_mhz", source) * 1e6
        high = need(figures, f"f{b}_hi_mhz", source) * 1e6
        if not 0.0 < low < high:
            raise FigureError(f"{source}: band {b} runs {low / 1e6} .. {high / 1e6} MHz")
        if b and (low <= low_hz[-1] or high <= high_hz[-1]):
            raise FigureError(f"{source}: band {b} is not above band {b - 1}")
        low_hz.append(low)
        high_hz.append(high)

    # the lock band at vmon's thresholds and at vmid (the model bench)
    lock = need(figures, "band_vmid", source)
    if lock != int(lock) or not 0 <= lock < BANDS:
        raise FigureError(f"{source}: band_vmid = {lock} is no band")
    lock = int(lock)
    points = [(need(figures, f"v_{at}", source), need(figures, f"f_{at}_mhz", source) * 1e6)
              for at in ("vlo", "vmid", "vhi")]
    if not 0.0 < points[0][0] < points[1][0] < points[2][0]:
        raise FigureError(f"{source}: v_vlo, v_vmid and v_vhi {[v for v, _ in points]} do not rise")
    lock_slope = (high_hz[lock] - low_hz[lock]) / (high_v - low_v)

    if kv_curvature == "measured":
        # least squares of the quadratic term alone, the ends being fixed at the window's
        bend = [(v - low_v) * (v - high_v) for v, _ in points]
        rest = [f - low_hz[lock] - lock_slope * (v - low_v) for v, f in points]
        curvature = sum(b * r for b, r in zip(bend, rest)) / sum(b * b for b in bend) / lock_slope
    else:
        curvature = float(kv_curvature)

    # relative curvature times each band's mean slope, so that f'' scales with the band's Kv
    curve = [curvature * (h - l) / (high_v - low_v) for l, h in zip(low_hz, high_hz)]
    for b in range(BANDS):
        slope = (high_hz[b] - low_hz[b]) / (high_v - low_v)
        if slope - abs(curve[b]) * (high_v - low_v) <= 0.0:
            raise FigureError(f"{source}: band {b} is not monotonic with curvature {curvature:.3f}/V")
    table = {"low_v": low_v, "high_v": high_v, "low_hz": low_hz, "high_hz": high_hz,
             "curve": curve, "curvature": curvature, "lock_band": lock}

    errors = []
    for (v, f), name in zip(points, ("f_vlo", "f_vmid", "f_vhi")):
        error = 100.0 * (band_hz(table, lock, v) - f) / f
        if abs(error) > 3.0:
            raise FigureError(f"{source}: curve misses {name} by {error:.1f} %")
        errors.append(error)
    table["lock_error_pct"] = errors
    return table


def band_hz(table, b, v):
    """f(band, vctrl) as the plant computes it (plant.sv, band_hz)."""
    low, high = table["low_v"], table["high_v"]
    slope = (table["high_hz"][b] - table["low_hz"][b]) / (high - low)
    curve = table["curve"][b]
    if v < low:
        return table["low_hz"][b] + (slope - curve * (high - low)) * (v - low)
    if v > high:
        return table["high_hz"][b] + (slope + curve * (high - low)) * (v - high)
    return table["low_hz"][b] + slope * (v - low) + curve * (v - low) * (v - high)


def pump_law(figures, source, volts):
    """Icp = slope (vctrl - threshold): the least-squares line through the pfdcp bench's three currents."""
    amps = [need(figures, name, source) * 1e-6 for name in ("icp_vlo_ua", "icp_ua", "icp_vhi_ua")]
    v_mean = sum(volts) / 3.0
    i_mean = sum(amps) / 3.0
    slope = (sum((v - v_mean) * (i - i_mean) for v, i in zip(volts, amps))
             / sum((v - v_mean) ** 2 for v in volts))
    if not slope > 0.0 or min(amps) <= 0.0:
        raise FigureError(f"{source}: Icp {[round(i * 1e6, 2) for i in amps]} uA does not rise with vctrl")
    threshold = v_mean - i_mean / slope
    miss = max(abs(slope * (v - threshold) - i) / i for v, i in zip(volts, amps))
    if miss > 0.05:
        raise FigureError(f"{source}: the straight Icp law misses a pump current by {100 * miss:.1f} %")
    return {"pump_slope": slope, "pump_threshold_v": threshold, "pump_miss_pct": 100.0 * miss,
            "pump_source": source}


def corner_vdd(limits_path):
    limits = tomllib.loads(Path(limits_path).read_text())
    return {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]}


def build(config_path, root):
    config = tomllib.loads(Path(config_path).read_text())
    vdd = corner_vdd(root / config.get("limits", "signoff/pll.limits.toml"))
    loop, hold, vmon = config["loop"], config["hold"], config["vmon"]
    if set(config["pump_figures"]) != set(config["figures"]):
        raise FigureError(f"{config_path}: the pump's corners {sorted(config['pump_figures'])} are not "
                          f"the bands' {sorted(config['figures'])}")
    corners = []
    for name, figure_files in config["figures"].items():
        if name not in vdd:
            raise FigureError(f"{config_path}: corner {name} is not in the locked limits")
        if not (isinstance(figure_files, list) and figure_files and all(isinstance(f, str) for f in figure_files)):
            raise FigureError(f"{config_path}: figures.{name} is no list of files")
        texts = []
        for figure_file in figure_files:
            path = root / figure_file
            if not path.is_file():
                raise FigureError(f"{path}: missing")
            texts.append(path.read_text())
        source = " and ".join(figure_files)
        volts = bench_volts(loop["bench_shares"], vdd[name], str(config_path))
        table = corner_table(read_figures("\n".join(texts), source), source, loop["kv_curvature"])
        table.update(name=name, vdd=vdd[name], source=source)
        pump_file = config["pump_figures"][name]
        pump_path = root / pump_file
        if not pump_path.is_file():
            raise FigureError(f"{pump_path}: missing")
        table.update(pump_law(read_figures(pump_path.read_text(), pump_file), pump_file, volts))
        corners.append(table)
    if not corners:
        raise FigureError(f"{config_path}: no corners")
    for key in ("r_kohm", "c1_pf", "c2_pf"):
        if not loop[key] > 0.0:
            raise FigureError(f"{config_path}: loop.{key} must be positive")
    return config, corners


def sv_real(value):
    text = f"{value:.9g}"
    return text if "e" in text or "." in text else text + ".0"


def render(config, corners, command):
    loop, hold, vmon = config["loop"], config["hold"], config["vmon"]
    simulation, ring, pfd = config["simulation"], config["ring"], config["pfd"]
    sources = ", ".join(f"{t['source']} ({t['name']})" for t in corners)
    pump_sources = ", ".join(f"{t['pump_source']} ({t['name']})" for t in corners)
    lines = [
        f"// generated by `{command}`; do not edit.",
        f"// band figures: the vco bench's command.log and the model bench's lock band (signoff sim signoff/pll.toml vco, model; schematic) in {sources}",
        f"// pump currents: the pfdcp bench's run.log (signoff sim signoff/pll.toml pfdcp, schematic) in {pump_sources}",
    ]
    for t in corners:
        errors = ", ".join(f"{e:+.2f}" for e in t["lock_error_pct"])
        lines.append(f"// {t['name']}: curvature {t['curvature']:+.4f}/V; band {t['lock_band']} at vlo, vmid and vhi "
                     f"is {errors} % from the model bench's f_vlo_mhz, f_vmid_mhz and f_vhi_mhz")
        sign = "-" if t["pump_threshold_v"] >= 0.0 else "+"
        lines.append(f"// {t['name']}: Icp = {t['pump_slope'] * 1e6:.2f} uA/V (vctrl {sign} {abs(t['pump_threshold_v']):.4f} V), "
                     f"within {t['pump_miss_pct']:.2f} % of the bench's three currents")
    n = len(corners)
    lines += [
        "",
        f"localparam int  CORNERS = {n};",
        f"localparam real PUMP_HEADROOM_V = {sv_real(loop['pump_headroom_v'])};",
        f"localparam real LOOP_R = {sv_real(loop['r_kohm'] * 1e3)};",
        f"localparam real LOOP_C1 = {sv_real(loop['c1_pf'] * 1e-12)};",
        f"localparam real LOOP_C2 = {sv_real(loop['c2_pf'] * 1e-12)};",
        f"localparam real VMID_SHARE = {sv_real(hold['vmid_share'])};",
        f"localparam real HOLD_TAU_S = {sv_real(hold['tau_us'] * 1e-6)};",
        f"localparam real VMON_LOW_SHARE = {sv_real(vmon['low_share'])};",
        f"localparam real VMON_HIGH_SHARE = {sv_real(vmon['high_share'])};",
        f"localparam real VMON_HYSTERESIS_V = {sv_real(vmon['hysteresis_mv'] * 1e-3)};",
        f"localparam real VMON_DELAY_S = {sv_real(vmon['delay_ns'] * 1e-9)};",
        f"localparam real START_DELAY_S = {sv_real(ring['start_delay_us'] * 1e-6)};",
        f"localparam real PFD_RESET_S = {sv_real(pfd['reset_ps'] * 1e-12)};",
        f"localparam real REF_PERIOD_S = {sv_real(simulation['ref_period_ns'] * 1e-9)};",
        f"localparam real PUMP_STEP_S = {sv_real(simulation['pump_step_ns'] * 1e-9)};",
        f"localparam real MOVING_STEP_S = {sv_real(simulation['moving_step_ns'] * 1e-9)};",
        f"localparam real IDLE_STEP_S = {sv_real(simulation['idle_step_ns'] * 1e-9)};",
        "",
        f"string corner_name [0:{n - 1}];",
        f"real   corner_vdd [0:{n - 1}];",
        f"real   window_low_v [0:{n - 1}];",
        f"real   window_high_v [0:{n - 1}];",
        f"real   band_low_hz [0:{n - 1}][0:{BANDS - 1}];",
        f"real   band_high_hz [0:{n - 1}][0:{BANDS - 1}];",
        f"real   band_curve [0:{n - 1}][0:{BANDS - 1}];",
        f"real   pump_slope [0:{n - 1}];",
        f"real   pump_threshold_v [0:{n - 1}];",
        "",
        "task automatic load_bands();",
    ]
    for c, t in enumerate(corners):
        lines += [
            f"  corner_name[{c}] = \"{t['name']}\";",
            f"  corner_vdd[{c}] = {sv_real(t['vdd'])};",
            f"  window_low_v[{c}] = {sv_real(t['low_v'])};",
            f"  window_high_v[{c}] = {sv_real(t['high_v'])};",
            f"  pump_slope[{c}] = {sv_real(t['pump_slope'])};",
            f"  pump_threshold_v[{c}] = {sv_real(t['pump_threshold_v'])};",
        ]
        for b in range(BANDS):
            lines.append(f"  band_low_hz[{c}][{b}] = {sv_real(t['low_hz'][b])}; "
                         f"band_high_hz[{c}][{b}] = {sv_real(t['high_hz'][b])}; "
                         f"band_curve[{c}][{b}] = {sv_real(t['curve'][b])};")
    lines += ["endtask", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the generator's inputs (benches/logic/plant.toml)")
    parser.add_argument("-o", "--output", required=True, help="the include to write")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)
    command = "python3 benches/logic/bands.py " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        config, corners = build(args.config, Path(args.root))
    except (FigureError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"bands.py: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(render(config, corners, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
