import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import results  # noqa: E402

CASES = ROOT / "tests/cases/results"
SETTLING_RUN = "settling run: detector, pump and filter on transistors, oscillator path a stand-in fitted at the corner"


def rows_of(text):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in text.splitlines()[2:]}


def test_each_corner_in_its_own_column_with_its_sign():
    rows = rows_of(results.table(CASES / "config.toml", CASES / "values.csv"))
    assert rows["gain"][3:6] == ["12.5", "−3.25", "40"]
    assert rows["gain"][2] == "≥ 0 dB"


def test_a_mismatch_row_gives_its_least_and_greatest_whichever_comes_first():
    rows = rows_of(results.table(CASES / "config.toml", CASES / "values.csv"))
    assert rows["spread"][3] == "47 to 52"
    assert rows["spread"][4] == "—"
    assert results.cell([52.0, 47.0]) == results.cell([47.0, 52.0]) == "47 to 52"


def test_a_bench_holding_the_pump_names_it():
    rows = rows_of(results.table(CASES / "config.toml", CASES / "values.csv"))
    assert rows["gain"][6] == "schematic, pump extracted"


def test_a_figure_from_the_settling_run_names_its_stand_in():
    label = SETTLING_RUN
    rows = rows_of(results.table(CASES / "config.toml", CASES / "values.csv"))
    assert rows["acquire"][3] == "6.1"
    assert rows["acquire"][6] == label
    assert rows["gain"][6] == "schematic, pump extracted"
    summary = rows_of(results.summary(CASES / "config.toml", CASES / "values.csv"))
    assert summary["acquire"][2:5] == ["6.1", "tt", label + " |"]


def test_the_table_goes_between_its_markers(tmp_path):
    document = tmp_path / "d.md"
    document.write_text("head\n<!-- rows -->\nold\n<!-- end rows -->\ntail\n")
    results.write_between(document, "rows", "new\n")
    assert document.read_text() == "head\n<!-- rows -->\nnew\n<!-- end rows -->\ntail\n"


@pytest.mark.parametrize("values", ["values_garbled.csv", "missing.csv"])
def test_a_garbled_or_missing_values_file_fails(values):
    with pytest.raises((ValueError, OSError)):
        results.table(CASES / "config.toml", CASES / values)


def test_a_document_without_markers_fails(tmp_path):
    document = tmp_path / "d.md"
    document.write_text("no markers\n")
    with pytest.raises(ValueError):
        results.write_between(document, "rows", "new\n")


def test_the_summary_takes_the_figure_nearest_the_limit_in_either_order():
    row = {"name": "gain", "min": 0, "max": 50}
    assert results.worst(row, {"tt": [12.5], "ss": [-3.25], "ff": [40.0]}) == (-3.25, "ss")
    assert results.worst(row, {"ff": [40.0], "ss": [49.0]}) == (49.0, "ss")
    assert results.worst(row, {"ss": [49.0], "ff": [40.0]}) == (49.0, "ss")
    assert results.worst({"max": 10}, {"tt": [1.0], "ff": [2.0]}) == (2.0, "ff")


def test_the_summary_marks_a_row_not_measured():
    text = results.summary(CASES / "config.toml", CASES / "values_one_row.csv")
    assert "| spread | 45 to 55 | not measured |" in text


@pytest.mark.parametrize("figure", ["loop.spe_ps", "loop.lock_err_ps", "loop.fout_mhz", "loop.model_error_pct",
                                    "loop.acquire_us"])
def test_every_figure_of_the_settling_run_names_its_stand_in(figure):
    bench = {"name": "loop", "command": "python3 benches/loop.py", "cell": ["pfd", "cp_core", "vco_stage"]}
    assert results.label({"figure": figure}, bench, ["tt", "ss", "ff"]) == SETTLING_RUN


WHOLE_AT_TT_SS = {"name": "loop", "command": "python3 benches/loop.py --whole-at tt,ss", "cell": ["pfd", "cp_core", "vco_stage"]}
WHOLE = "whole transistor deck (schematic, pump and ring extracted)"


@pytest.mark.parametrize("corners, expected", [(["tt"], WHOLE), (["ss"], WHOLE), (["ff"], SETTLING_RUN),
                                               (["tt", "ss", "ff"], f"tt, ss: {WHOLE}; ff: {SETTLING_RUN}"),
                                               (["ff", "ss"], f"ss: {WHOLE}; ff: {SETTLING_RUN}")])
def test_a_settling_figure_names_the_whole_deck_at_the_corners_that_run_it(corners, expected):
    assert results.label({"figure": "loop.spe_ps"}, WHOLE_AT_TT_SS, corners) == expected


def test_the_acquisitions_name_the_stand_in_at_a_whole_corner_too():
    assert results.label({"figure": "loop.acquire_us"}, WHOLE_AT_TT_SS, ["tt"]) == SETTLING_RUN


def test_the_summary_names_the_run_of_the_corner_nearest_the_limit():
    summary = rows_of(results.summary(CASES / "config.toml", CASES / "values.csv"))
    assert summary["locked"][2:5] == ["9.5", "ss", "whole transistor deck (schematic, pump extracted) |"]
    rows = rows_of(results.table(CASES / "config.toml", CASES / "values.csv"))
    assert rows["locked"][3:6] == ["6", "9.5", "1.8"]
    assert rows["locked"][6] == f"tt, ss: whole transistor deck (schematic, pump extracted); ff: {SETTLING_RUN}"


def test_the_run_in_lock_on_transistors_keeps_its_blocks():
    assert results.label({"figure": "loop.power_mw"}, WHOLE_AT_TT_SS, ["tt"]) == "schematic, pump and ring extracted"


@pytest.mark.parametrize("cells, expected", [(["cp_core", "vco_stage"], "schematic, pump and ring extracted"),
                                             (["vco_stage", "cp_core"], "schematic, pump and ring extracted"),
                                             (["vco_vi", "vco_stage"], "schematic, ring extracted"),
                                             (["cp_core", "vco_vi"], "schematic, pump extracted"),
                                             (["pfd", "shaper"], "schematic")])
def test_a_command_bench_names_each_drawn_part_it_holds(cells, expected):
    assert results.source({"name": "any", "command": "true", "cell": cells}) == expected


def test_a_deck_names_the_drawn_parts_it_includes(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "ROOT", tmp_path)
    (tmp_path / "both.sp").write_text("* both\n.include ../spice/cp.spice\n.include ../spice/vco.spice\n")
    (tmp_path / "ring.sp").write_text("* ring\n.include ../spice/vco_stage.spice\n.include ../spice/vco_stage_x.spice\n")
    (tmp_path / "none.sp").write_text("* none\n.include ../spice/vcop.spice\n* .include ../spice/cp.spice\n")
    assert results.source({"name": "a", "deck": "both.sp"}) == "schematic, pump and ring extracted"
    assert results.source({"name": "b", "deck": "ring.sp"}) == "schematic, ring extracted"
    assert results.source({"name": "c", "deck": "none.sp"}) == "schematic"
