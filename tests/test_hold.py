import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import blocks

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/hold"


# benches/ and tools/ both hold a drift.py and a hold.py, so each is loaded under a name of its own,
# and the bench's `import drift` is pointed at the bench's drift while it loads
def load(name, path, **modules):
    saved = {key: sys.modules.get(key) for key in modules}
    sys.modules.update(modules)
    try:
        spec = importlib.util.spec_from_file_location(name, path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        for key, value in saved.items():
            if value is None:
                sys.modules.pop(key, None)
            else:
                sys.modules[key] = value
    return module


drift_bench = load("drift_bench", ROOT / "benches/drift.py")
hold = load("hold_bench", ROOT / "benches/hold.py", drift=drift_bench)
table = load("hold_table", ROOT / "tools/hold.py")

MHZ = 1e6


# the other end and its header

def test_each_end_runs_the_search_at_the_other():
    assert hold.other_end(-40) == 125
    assert hold.other_end(125.0) == -40


@pytest.mark.parametrize("temp", [27, -45, 120])
def test_a_corner_between_or_beyond_the_ends_fails(temp):
    with pytest.raises(ValueError):
        hold.other_end(temp)


def test_the_header_copy_changes_its_temperature_line_alone():
    text = ".lib models ss\n.option seed=1\n.temp -40\n.param vdd=1.71\n.param temp_note=1\n"
    assert hold.header_at(text, 125) == ".lib models ss\n.option seed=1\n.temp 125\n.param vdd=1.71\n.param temp_note=1\n"


@pytest.mark.parametrize("text", [".lib models ss\n.param vdd=1.71\n", ".temp -40\n.temp 27\n.param vdd=1.71\n"])
def test_a_header_without_exactly_one_temperature_line_fails(text):
    with pytest.raises(ValueError):
        hold.header_at(text, 125)


# the largest step and the landings

def test_the_largest_step_is_the_largest_ratio_of_adjacent_bands():
    freqs = [400, 440, 528, 560, 600, 640, 680, 720]
    assert hold.largest_step([f * MHZ for f in freqs]) == pytest.approx(1.2)


@pytest.mark.parametrize("freqs, step", [([500, 600, 610, 620, 630, 640, 650, 660], 1.2),
                                         ([500, 510, 520, 530, 540, 550, 560, 672], 1.2)])
def test_the_largest_step_is_found_at_either_end(freqs, step):
    assert hold.largest_step([f * MHZ for f in freqs]) == pytest.approx(step)


@pytest.mark.parametrize("freqs", [[500, 540, 580, 620, 660, 700, 740],
                                   [500, 540, 580, None, 660, 700, 740, 780],
                                   [500, 540, 580, math.nan, 660, 700, 740, 780],
                                   [500, 540, 580, 620, 610, 700, 740, 780],
                                   [500, 540, 580, 620, 620, 700, 740, 780],
                                   [0, 540, 580, 620, 660, 700, 740, 780]])
def test_a_missing_or_disordered_band_fails_the_step(freqs):
    with pytest.raises(blocks.MeasurementFailed):
        hold.largest_step([None if f is None else f * MHZ for f in freqs])


def test_the_landings_lie_where_the_counts_tie_and_one_count_beyond():
    # bands at 600 and 660 MHz (step 1.1) tie at 630 MHz for a 630 MHz target; one count is 2.5 MHz
    # at 640 MHz: 640 * 0.1 / 2.1 = 30.476 MHz, plus 2.5
    found = hold.landings(1.1)
    assert found["slow"] == pytest.approx((640 - 30.47619 - 2.5) * MHZ, abs=1e3)
    assert found["fast"] == pytest.approx((640 + 30.47619 + 2.5) * MHZ, abs=1e3)
    assert found["fast"] - 640 * MHZ == pytest.approx(640 * MHZ - found["slow"])


@pytest.mark.parametrize("step", [1.0, 0.9, math.nan])
def test_no_step_fails_the_landings(step):
    with pytest.raises(blocks.MeasurementFailed):
        hold.landings(step)


def test_a_slow_landing_needs_the_band_faster_here():
    # band b ran at 650 MHz at Vmid there; a die at 704 MHz has its curve 704/650 times the nominal
    assert hold.drifted_target(650 * MHZ, 704 * MHZ) == pytest.approx(650 * 640 / 704 * MHZ)
    assert hold.drifted_target(650 * MHZ, 640 / 1.1 * MHZ) == pytest.approx(650 * 1.1 * MHZ)
    assert hold.drifted_target(640 * MHZ, 640 * MHZ) == pytest.approx(640 * MHZ)


@pytest.mark.parametrize("f_other, landing", [(math.nan, 640 * MHZ), (640 * MHZ, 0), (-1, 640 * MHZ)])
def test_a_garbled_target_fails(f_other, landing):
    with pytest.raises(blocks.MeasurementFailed):
        hold.drifted_target(f_other, landing)


# the band's curve and the lock points

def line(volts):
    """500 MHz at 0.5 V, 400 MHz/V."""
    return [(500 + 400 * (v - 0.5)) * MHZ for v in volts]


VOLTS = [0.4 + 0.05 * k for k in range(17)]


def test_the_grid_reaches_past_both_trip_points():
    points = hold.grid(0.55, 1.1)
    assert points[0] == pytest.approx(0.30)
    assert points[-1] == pytest.approx(1.40)
    assert len(points) == 12
    assert hold.grid(0.55, 1.16)[-1] == pytest.approx(1.50)
    assert np.allclose(np.diff(points), 0.1)


def test_trip_points_out_of_order_fail_the_grid():
    with pytest.raises(blocks.MeasurementFailed):
        hold.grid(1.1, 0.55)


def test_the_lock_point_on_a_straight_curve():
    assert hold.lock_point(VOLTS, line(VOLTS), 640 * MHZ) == pytest.approx(0.85)
    assert hold.lock_point(VOLTS, line(VOLTS), 502 * MHZ) == pytest.approx(0.505)


def test_the_lock_point_on_a_bent_curve_is_monotone_and_close():
    # f = 900 MHz (1 - exp(-2 v)): Kv falls from about 800 to 160 MHz/V over the curve
    curve = lambda v: 900 * MHZ * (1 - np.exp(-2 * np.asarray(v)))
    targets = np.linspace(curve(0.45), curve(1.15), 40)
    found = [hold.lock_point(VOLTS, curve(VOLTS), target) for target in targets]
    assert np.all(np.diff(found) > 0)
    assert np.allclose(found, -np.log(1 - targets / (900 * MHZ)) / 2, atol=1e-3)


def test_a_target_beyond_the_curve_goes_one_interval_at_the_most():
    top, bottom = line([1.2])[0], line([0.4])[0]
    assert hold.lock_point(VOLTS, line(VOLTS), top + 10 * MHZ) == pytest.approx(1.225)
    assert hold.lock_point(VOLTS, line(VOLTS), top + 20 * MHZ) == pytest.approx(1.25)
    assert hold.lock_point(VOLTS, line(VOLTS), bottom - 10 * MHZ) == pytest.approx(0.375)
    for target in (top + 21 * MHZ, bottom - 21 * MHZ):
        with pytest.raises(blocks.MeasurementFailed):
            hold.lock_point(VOLTS, line(VOLTS), target)


def test_a_garbled_curve_fails_the_lock_point():
    freqs = line(VOLTS)
    swapped = freqs.copy()
    swapped[5], swapped[6] = swapped[6], swapped[5]
    flat = freqs.copy()
    flat[6] = flat[5]
    holed = freqs.copy()
    holed[3] = math.nan
    cases = [(VOLTS, swapped), (VOLTS, flat), (VOLTS, holed), (VOLTS[:2], freqs[:2]), (VOLTS, freqs[:-1]),
             (VOLTS[::-1], freqs[::-1])]
    for volts, curve in cases:
        with pytest.raises(blocks.MeasurementFailed):
            hold.lock_point(volts, curve, 640 * MHZ)
    with pytest.raises(blocks.MeasurementFailed):
        hold.lock_point(VOLTS, freqs, math.nan)


# the walk over the grid

GRID = hold.grid(0.5225, 1.0925)
BENT = lambda v: 900 * MHZ * (1 - np.exp(-1.5 * np.asarray(v, dtype=float)))


def walked(targets, f_vmid, curve=BENT, dead=()):
    order = []

    def read(k):
        order.append(k)
        return None if k in dead else float(curve(GRID[k]))

    found = hold.walk(len(GRID), targets, f_vmid, read)
    assert sorted(found) == sorted(order) and len(set(order)) == len(order)
    return order, found


def locks_from(found, targets):
    keys = sorted(found)
    volts, freqs = hold.readable([GRID[k] for k in keys], [found[k] for k in keys], 0.5225)
    return [hold.lock_point(volts, freqs, target) for target in targets]


@pytest.mark.parametrize("targets", [(580 * MHZ, 700 * MHZ), (700 * MHZ, 580 * MHZ), (650 * MHZ, 660 * MHZ),
                                     (780 * MHZ, 790 * MHZ), (300 * MHZ, 340 * MHZ), (340 * MHZ, 300 * MHZ),
                                     (400 * MHZ, 600 * MHZ), (300 * MHZ, 310 * MHZ)])
def test_the_walk_gives_the_lock_points_of_the_whole_grid(targets):
    whole = locks_from({k: float(BENT(v)) for k, v in enumerate(GRID)}, targets)
    _, found = walked(targets, float(BENT(0.8075)))
    assert locks_from(found, targets) == whole


def test_the_walk_goes_down_from_the_top_to_one_point_past_the_lower_target():
    # 620 MHz lies between 0.7725 and 0.8725 V on this curve (617.5 and 656.9 MHz): the walk stops
    # at 0.6725 V
    order, _ = walked((700 * MHZ, 620 * MHZ), float(BENT(0.8075)))
    assert [round(GRID[k], 4) for k in order] == [1.3725, 1.2725, 1.1725, 1.0725, 0.9725, 0.8725, 0.7725, 0.6725]


def test_the_walk_goes_up_from_the_bottom_when_both_targets_lie_below_vmid():
    # 340 MHz lies between 0.2725 and 0.3725 V (302.0 and 385.3 MHz): the walk stops at 0.4725 V
    order, _ = walked((300 * MHZ, 340 * MHZ), float(BENT(0.8075)))
    assert [round(GRID[k], 4) for k in order] == [0.2725, 0.3725, 0.4725]
    order, _ = walked((390 * MHZ, 380 * MHZ), float(BENT(0.8075)))
    assert [round(GRID[k], 4) for k in order] == [0.2725, 0.3725, 0.4725, 0.5725]


def test_the_walk_starts_at_the_end_nearer_the_targets_mean():
    # f at Vmid 632.0 MHz: 545 and 650 MHz (mean 597.5) below it, 610 and 700 MHz (mean 655) above
    vmid = float(BENT(0.8075))
    for targets, first, last in (((545 * MHZ, 650 * MHZ), 0.2725, 0.9725), ((650 * MHZ, 545 * MHZ), 0.2725, 0.9725),
                                 ((610 * MHZ, 700 * MHZ), 1.3725, 0.5725), ((700 * MHZ, 610 * MHZ), 1.3725, 0.5725)):
        order, found = walked(targets, vmid)
        assert (round(GRID[order[0]], 4), round(GRID[order[-1]], 4)) == (first, last)
        assert locks_from(found, targets) == locks_from({k: float(BENT(v)) for k, v in enumerate(GRID)}, targets)


def test_the_walk_reads_fewest_points_or_more_beyond_the_curve():
    order, found = walked((900 * MHZ, 950 * MHZ), float(BENT(0.8075)))
    assert len(order) == hold.FEWEST_POINTS
    with pytest.raises(blocks.MeasurementFailed):
        locks_from(found, (950 * MHZ,))


def test_after_a_point_without_a_reading_the_walk_reads_the_rest():
    order, found = walked((700 * MHZ, 680 * MHZ), float(BENT(0.8075)), dead={10})
    assert len(order) == len(GRID)
    with pytest.raises(blocks.MeasurementFailed):
        locks_from(found, (700 * MHZ,))
    order, found = walked((300 * MHZ, 340 * MHZ), float(BENT(0.8075)), dead={0, 3})
    assert len(order) == len(GRID)
    with pytest.raises(blocks.MeasurementFailed):
        locks_from(found, (340 * MHZ,))


def test_missing_readings_below_the_window_lead_the_upward_walk():
    order, found = walked((370 * MHZ, 380 * MHZ), float(BENT(0.8075)), dead={0})
    assert [round(GRID[k], 4) for k in order] == [0.2725, 0.3725, 0.4725, 0.5725]
    assert locks_from(found, (370 * MHZ,))[0] < GRID[1]


def test_readings_may_be_missing_at_the_slow_end_below_the_window_alone():
    freqs = line(VOLTS)
    volts, kept = hold.readable(VOLTS, [None, None, *freqs[2:]], 0.52)
    assert volts == VOLTS[2:] and kept == freqs[2:]
    assert hold.readable(VOLTS, freqs, 0.52) == (VOLTS, freqs)
    for broken, low in (([None, None, None, None, *freqs[4:]], 0.52), ([*freqs[:8], None, *freqs[9:]], 0.52),
                        ([*freqs[:-1], None], 0.52), ([None] * len(VOLTS), 0.52)):
        with pytest.raises(blocks.MeasurementFailed):
            hold.readable(VOLTS, broken, low)


def test_the_margin_is_the_nearest_trip_point_of_either_lock_point():
    assert hold.hold_margin([0.60, 1.00], 0.55, 1.10) == pytest.approx(0.05)
    assert hold.hold_margin([1.00, 0.60], 0.55, 1.10) == pytest.approx(0.05)
    assert hold.hold_margin([0.70, 1.08], 0.55, 1.10) == pytest.approx(0.02)
    assert hold.hold_margin([1.08, 0.70], 0.55, 1.10) == pytest.approx(0.02)
    assert hold.hold_margin([1.15, 0.80], 0.55, 1.10) == pytest.approx(-0.05)
    assert hold.hold_margin([0.80, 0.50], 0.55, 1.10) == pytest.approx(-0.05)


@pytest.mark.parametrize("locks, low, high", [([], 0.55, 1.1), ([0.8, math.nan], 0.55, 1.1), ([0.8], 1.1, 0.55)])
def test_a_garbled_margin_input_fails(locks, low, high):
    with pytest.raises(blocks.MeasurementFailed):
        hold.hold_margin(locks, low, high)


def test_a_die_cooled_after_its_search_hot_locks_high_in_the_window():
    # at the hot end band 4 is picked at 640 MHz, the bands step by 10 % at the most; here the band
    # runs 10 % slower on the same slope shape
    there = [640 * MHZ * 1.1 ** (k - 4) for k in range(8)]
    step = hold.largest_step(there)
    here = [0.9 * f for f in line(VOLTS)]
    locks = {name: hold.lock_point(VOLTS, here, hold.drifted_target(there[4], landing))
             for name, landing in hold.landings(step).items()}
    # slow landing 607.024 MHz: 0.9 f_line(v) = 640 * 640 / 607.024, so f_line = 749.76 MHz
    slow = 640 - 640 * 0.1 / 2.1 - 2.5
    fast = 640 + 640 * 0.1 / 2.1 + 2.5
    assert locks["slow"] == pytest.approx(0.5 + (640 * 640 / slow / 0.9 - 500) / 400)
    assert locks["fast"] == pytest.approx(0.5 + (640 * 640 / fast / 0.9 - 500) / 400)
    assert locks["fast"] < locks["slow"]
    assert locks["slow"] == pytest.approx(1.12435, abs=1e-5)
    assert hold.hold_margin(locks.values(), 0.55, 1.15) == pytest.approx(1.15 - locks["slow"])


# the shared reading of the oscillator

class Oscillator:
    def __init__(self, dead):
        self.dead = dead

    def frequency(self, band, vctrl):
        if (band, vctrl) in self.dead:
            raise blocks.MeasurementFailed("no /32 edge")
        return (band + 1) * 1e8 + vctrl * 1e6


def test_a_point_with_no_period_reads_none_and_the_rest_go_on():
    found = drift_bench.read(Oscillator({(2, 0.4)}), [("a", 1, 0.5), ("b", 2, 0.4), ("c", 3, 0.9)])
    assert found == {"a": 200.5e6, "b": None, "c": 400.9e6}


class Session(Oscillator):
    vmid = 0.85

    def __init__(self, dead):
        super().__init__(dead)
        self.order = []
        self.closed = False

    def frequency(self, band, vctrl):
        self.order.append((band, vctrl))
        return super().frequency(band, vctrl)

    def close(self):
        self.closed = True


def test_the_usable_coverage_comes_first_and_further_requests_follow_in_the_same_run(monkeypatch):
    session = Session({(3, 0.85)})
    monkeypatch.setattr(drift_bench.blocks, "window_thresholds", lambda setup: (0.55, 1.15))
    monkeypatch.setattr(drift_bench, "start", lambda setup: session)
    taken = []

    def more(vmid, low, high, take):
        taken.append(take([("mid", 2, vmid)]))
        taken.append(take([("k", 3, vmid), ("j", 2, low)]))

    low, high, vmid, found = drift_bench.usable(None, more)
    assert (low, high, vmid) == (0.55, 1.15, 0.85)
    assert [(band, round(v, 6)) for band, v in session.order] == [(7, 1.1), (0, 0.6), (2, 0.85), (3, 0.85), (2, 0.55)]
    assert session.closed
    assert taken == [{"mid": 300.85e6}, {"k": None, "j": 300.55e6}]
    assert list(found) == ["top", "bottom", "mid", "k", "j"] and found["k"] is None
    assert [round(found[key] / 1e6, 6) for key in ("top", "bottom", "mid", "j")] == [801.1, 100.6, 300.85, 300.55]


# the table

def test_the_table_row_reads_the_bench_figures():
    log, seconds = table.read_log(CASES / "ss_cold.log")
    assert seconds == 612
    row = table.row("ss_cold_1v71", log).split(" | ")
    assert row == ["| ss_cold_1v71", "4", "21.0 %", "−18.8 %", "0.522 to 1.093 V", "1.120 V", "0.950 V", "−27.0", "702.5", "401.2 |"]
    assert table.signed(3.14, "+") == "+3.1" and table.signed(-3.14, "+") == "−3.1"


@pytest.mark.parametrize("name", ["garbled.log", "missing.log", "no_band.log", "absent.log"])
def test_a_garbled_or_missing_log_fails(name):
    with pytest.raises((ValueError, OSError)):
        table.read_log(CASES / name)


def test_run_times_are_given_or_said_to_be_missing():
    _, seconds = table.read_log(CASES / "no_time.log")
    assert seconds is None
    assert table.times([612, None], 6) == "Run times were not recorded in every log."
    assert table.times([612, 540, 700], 6) == "Each corner's bench took 540 to 700 s by its own log, 6 side by side."


def test_the_table_goes_between_its_markers(tmp_path):
    document = tmp_path / "d.md"
    document.write_text("before\n<!-- hold -->\nstale table\n<!-- end hold -->\nafter\n")
    log, _ = table.read_log(CASES / "ss_cold.log")
    table.write_between(document, "hold", table.table([("ss_cold_1v71", log), ("ss_hot_1v71", log)]))
    text = document.read_text()
    assert "stale" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert text.count("| ss_") == 2


def test_a_failed_corner_keeps_its_figures_and_reason():
    log, seconds = table.read_log(CASES / "failed.log")
    assert seconds is None
    row = table.row("sf_cold_1v71", log).split(" | ")
    assert row == ["| sf_cold_1v71", "2", "19.3 %", "−15.2 %", "0.522 to 1.093 V", "—", "—", "—", "887.7", "358.0 |"]
    whole, _ = table.read_log(CASES / "ss_cold.log")
    text = table.table([("ss_cold_1v71", whole), ("sf_cold_1v71", log)])
    assert text.count("the bench failed") == 1
    assert "- sf_cold_1v71: the bench failed: 711.94 MHz lies beyond the curve" in text


def test_a_failure_after_every_figure_fails():
    with pytest.raises(ValueError):
        table.read_log(CASES / "failed_and_whole.log")
