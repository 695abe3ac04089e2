import importlib.util
import itertools
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/corners20"

spec = importlib.util.spec_from_file_location("corners_table", ROOT / "tools/corners.py")
corners = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corners)


def cells(corner, name):
    return corners.row(corner, corners.read_log(CASES / name)).split(" | ")


# known answers

def test_the_row_reads_the_model_and_the_run_in_lock():
    assert cells("tt_cold_1v89", "whole.log") == ["| tt_cold_1v89", "2", "0.883 V", "0.694 to 1.061", "50.5 to 54.7",
                                                  "8.41", "held", "−0.083", "127 + 147 s |"]


def test_a_second_run_from_the_corrected_preset_adds_its_time():
    assert cells("ss_hot_1v71", "corrected.log") == ["| ss_hot_1v71", "5", "0.702 V", "0.590 to 1.120", "44.9 to 56.0",
                                                     "12.77", "held", "0.121", "131 + 240 s |"]


# ranges over the lock point and the two trip points

LINES = ["crossover_mhz = 0.9068  $ model: lock point", "crossover_mhz = 0.6936  $ model: vlo",
         "crossover_mhz = 1.0610  $ model: vhi"]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_the_range_is_lowest_to_highest_in_any_order(tmp_path, order):
    lines = [line for line in (CASES / "whole.log").read_text().splitlines() if not line.startswith("crossover_mhz")]
    at = lines.index("# icp_lock_ua = 82.5436  (run pump)") + 1
    lines[at:at] = [LINES[k] for k in order]
    path = tmp_path / "permuted.log"
    path.write_text("\n".join(lines) + "\n")
    log = corners.read_log(path)
    assert sorted(log["crossover_mhz"]) == [0.6936, 0.9068, 1.061]
    assert corners.row("tt_cold_1v89", log).split(" | ")[3] == "0.694 to 1.061"


def test_the_span_is_ordered_whichever_end_comes_first():
    assert corners.span([1.2, 0.5, 0.8], 1) == "0.5 to 1.2"
    assert corners.span([0.5, 1.2, 0.8], 1) == "0.5 to 1.2"
    assert corners.span([-0.3, 0.2, -0.1], 2) == "−0.30 to 0.20"


# failed corners

def test_a_failed_corner_keeps_the_model_and_dashes_the_run_in_lock():
    assert cells("sf_cold_1v71", "failed.log") == ["| sf_cold_1v71", "5", "0.702 V", "0.590 to 1.120", "44.9 to 56.0",
                                                   "12.77", "—", "—", "131 + 175 s |"]


def test_a_count_that_missed_reads_missed():
    assert cells("fs_hot_1v71", "count_missed.log") == ["| fs_hot_1v71", "2", "0.883 V", "0.694 to 1.061", "50.5 to 54.7",
                                                        "8.41", "missed", "—", "127 + 148 s |"]


def test_a_failure_in_the_block_measurements_dashes_the_whole_row():
    assert cells("ss_cold_1v71", "early.log") == ["| ss_cold_1v71", "—", "—", "—", "—", "—", "—", "—", "— + — s |"]


def test_failed_corners_are_listed_below_the_table_with_their_reasons():
    logs = [(corner, corners.read_log(CASES / name)) for corner, name in
            (("tt_cold_1v89", "whole.log"), ("ss_cold_1v71", "early.log"), ("sf_cold_1v71", "failed.log"))]
    text = corners.table(logs)
    assert [line.split(" | ")[0] for line in text.splitlines() if line.startswith("| ")][1:] == [
        "| tt_cold_1v89", "| ss_cold_1v71", "| sf_cold_1v71"]
    assert text.count("the bench failed") == 2
    assert "- ss_cold_1v71: the bench failed: band 1: no /32 edge within 120 ns at 1.2400e-06 s." in text
    assert ("- sf_cold_1v71: the bench failed: inlock_corrected: 640.3040 MHz from the corrected preset, more than "
            "0.02 % from 640 MHz.") in text
    assert "tt_cold_1v89: the bench failed" not in text


def test_a_table_without_failures_lists_none():
    text = corners.table([("tt_cold_1v89", corners.read_log(CASES / "whole.log"))])
    assert "failed" not in text


# garbled and missing input

@pytest.mark.parametrize("name", ["garbled.log", "garbled_parameter.log", "missing.log", "two_crossovers.log",
                                  "failed_and_whole.log", "other_band.log", "no_band.log", "fout_doubled.log",
                                  "twice.log", "no_time.log", "absent.log"])
def test_a_garbled_or_missing_log_fails(name):
    with pytest.raises((ValueError, OSError)):
        corners.read_log(CASES / name)


# run times

def test_run_times_span_the_logs_that_give_them():
    whole, corrected, early = (corners.read_log(CASES / name) for name in ("whole.log", "corrected.log", "early.log"))
    assert corners.times([("a", whole), ("b", corrected)], 6) == (
        "The block measurements took 127 to 131 s and the runs in lock 147 to 240 s at each corner by its own log, "
        "with 6 runs side by side.")
    assert corners.times([("b", corrected), ("a", whole)], 6) == corners.times([("a", whole), ("b", corrected)], 6)
    assert corners.times([("a", whole), ("c", early)], 4) == (
        "The block measurements took 127 s and the runs in lock 147 s at each corner by its own log, with 4 runs "
        "side by side. The logs of c do not give both.")
    assert corners.times([("c", early)], 4) == "No log gives its run times."


# the whole tool

def runs(folder, logs):
    for corner, name in logs:
        place = folder / corner / "spec" / "inlock" / corner
        place.mkdir(parents=True)
        shutil.copy(CASES / name, place / "command.log")


def tool(folder, document, names):
    return subprocess.run([sys.executable, str(ROOT / "tools/corners.py"), str(folder), str(document), "--corners", names,
                           "--jobs", "6", "--run", "make corners20 at commit 0000000"], capture_output=True, text=True)


def test_the_table_goes_between_its_markers(tmp_path):
    runs(tmp_path / "runs", [("tt_cold_1v89", "whole.log"), ("sf_cold_1v71", "failed.log")])
    document = tmp_path / "d.md"
    document.write_text("before\n<!-- corners20 -->\nstale table\n<!-- end corners20 -->\nafter\n")
    result = tool(tmp_path / "runs", document, "tt_cold_1v89 sf_cold_1v71")
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    assert "stale" not in text and text.startswith("before\n") and text.endswith("<!-- end corners20 -->\nafter\n")
    assert "Generated by tools/corners.py from make corners20 at commit 0000000." in text
    assert text.index("| tt_cold_1v89 |") < text.index("| sf_cold_1v71 |")
    assert "- sf_cold_1v71: the bench failed" in text


@pytest.mark.parametrize("names", ["tt_cold_1v89 ss_cold_1v71", ""])
def test_a_missing_log_or_no_corner_fails_and_leaves_the_document(tmp_path, names):
    runs(tmp_path / "runs", [("tt_cold_1v89", "whole.log")])
    document = tmp_path / "d.md"
    document.write_text("<!-- corners20 -->\nold\n<!-- end corners20 -->\n")
    result = tool(tmp_path / "runs", document, names)
    assert result.returncode == 1
    assert result.stderr.startswith("corners: ")
    assert document.read_text() == "<!-- corners20 -->\nold\n<!-- end corners20 -->\n"


def test_the_document_holds_one_pair_of_markers(tmp_path):
    document = tmp_path / "crossings.md"
    shutil.copy(ROOT / "doc/crossings.md", document)
    corners.write_between(document, "corners20", "table\n")
    assert "<!-- corners20 -->\ntable\n<!-- end corners20 -->" in document.read_text()
