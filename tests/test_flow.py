"""Known-answer, sign, order and garbled-input tests for the flow bench's reader (benches/flow.py), on
trimmed excerpts of a run's own logs and reports in tests/cases/flow."""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "flow"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches/flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

ROUTE = (CASES / "5_2_route.log").read_text()
CORNERS = (CASES / "6_corners.rpt").read_text()
SDC = (CASES / "6_final.sdc").read_text()


def work(tmp_path, route=ROUTE, corners=CORNERS, sdc=SDC):
    """A run's folder with the three files that the bench reads; None leaves a file out."""
    for folder, name, text in (("logs", "5_2_route.log", route), ("reports", "6_corners.rpt", corners),
                               ("results", "6_final.sdc", sdc)):
        path = tmp_path / folder / flow.STAGE_PATH / name
        path.parent.mkdir(parents=True, exist_ok=True)
        if text is not None:
            path.write_text(text)
    return tmp_path


def slack_lines(slow_setup, slow_hold, fast_setup, fast_hold, fast_first=False, extra=()):
    """The run's corner report with these slack lines in place of its own."""
    slow = [f"slow setup_slack {slow_setup}", f"slow hold_slack {slow_hold}"]
    fast = [f"fast setup_slack {fast_setup}", f"fast hold_slack {fast_hold}"]
    lines = (fast + slow if fast_first else slow + fast) + list(extra)
    return "\n".join(lines) + "\n\n" + CORNERS.split("\n\n", 1)[1]


# known answer

KNOWN = {"drc_violations": 0, "antenna_violations": 0,
         "setup_slack_slow_ns": 4.3873, "hold_slack_slow_ns": 0.4666,
         "setup_slack_fast_ns": 4.7413, "hold_slack_fast_ns": 0.0884,
         "derate_pct": 5.0, "ref_period_ns": 50.0, "div_period_ns": 20.0}


def test_known_run(tmp_path):
    values = flow.figures(work(tmp_path))
    assert values == pytest.approx(KNOWN, abs=1e-9)


def test_main_prints_every_figure(tmp_path, capsys):
    assert flow.main(["--read", str(work(tmp_path))]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(KNOWN)
    for name, value in KNOWN.items():
        assert float(printed[name]) == pytest.approx(value, abs=1e-4)


def test_last_router_count_is_read():
    # the excerpt's first iterations leave violations; only the count after the last one is the result
    assert flow.drc_violations(ROUTE.replace("Number of violations = 0.", "Number of violations = 3.")) == 3


def test_antenna_count_after_routing_only():
    routed = ROUTE.replace("Found 0 net violations.", "Found 2 net violations.")
    assert flow.antenna_violations(routed) == 2
    # a count from before the last routing pass is not the result
    earlier = ROUTE.replace("[INFO DRT-0198] Complete detail routing.",
                            "[INFO ANT-0002] Found 3 net violations.\n[INFO DRT-0198] Complete detail routing.")
    assert flow.antenna_violations(earlier) == 0


@pytest.mark.parametrize("early, late, percent", [("0.95", "1.05", 5.0), ("0.90", "1.05", 5.0),
                                                   ("0.95", "1.10", 5.0), ("0.90", "1.10", 10.0),
                                                   ("0.975", "1.05", 2.5)])
def test_derate_is_the_least_side(early, late, percent):
    sdc = SDC.replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert flow.derate_pct(sdc) == pytest.approx(percent)


def test_net_derate_alone_below_cells():
    sdc = SDC + "set_timing_derate -net_delay -late 1.0200\n"
    assert flow.derate_pct(sdc) == pytest.approx(2.0)


# sign and order

def test_negative_slack_read_negative():
    values = flow.corner_slack(slack_lines("-0.1234", "0.5000", "3.0000", "-0.0200"))
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.1234)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("fast_first", [False, True])
@pytest.mark.parametrize("slow, fast", [(("1.0000", "0.3000"), ("2.0000", "0.1000")),
                                        (("2.0000", "0.1000"), ("1.0000", "0.3000"))])
def test_slow_and_fast_not_swapped(slow, fast, fast_first):
    values = flow.corner_slack(slack_lines(*slow, *fast, fast_first=fast_first))
    assert values["setup_slack_slow_ns"] == float(slow[0])
    assert values["hold_slack_slow_ns"] == float(slow[1])
    assert values["setup_slack_fast_ns"] == float(fast[0])
    assert values["hold_slack_fast_ns"] == float(fast[1])


def test_clock_periods_not_swapped():
    swapped = CORNERS.replace("clk_ref", "clk_tmp").replace("clk_div", "clk_ref").replace("clk_tmp", "clk_div")
    values = flow.clock_periods(swapped)
    assert values["ref_period_ns"] == KNOWN["div_period_ns"]
    assert values["div_period_ns"] == KNOWN["ref_period_ns"]


# missing and garbled input

@pytest.mark.parametrize("missing", ["route", "corners", "sdc"])
def test_missing_report_fails(tmp_path, missing, capsys):
    folder = work(tmp_path, **{missing: None})
    with pytest.raises(flow.FlowError, match="missing"):
        flow.figures(folder)
    assert flow.main(["--read", str(folder)]) == 1
    assert "missing" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    assert flow.main(["--read", str(tmp_path / "nothing")]) == 1


@pytest.mark.parametrize("part, old, new", [
    ("corners", "slow setup_slack", "slow setup_slak"),
    ("corners", "fast hold_slack ", "fast hold_slack 0.1.2 "),
    ("corners", "fast hold_slack ", "fast hold_slack nan-"),
    ("corners", "slow hold_slack", "typ hold_slack"),
    ("corners", "clk_div", "clk_x"),
    ("corners", "Clock                   Period", "Clocks Period"),
    ("route", "Number of violations = 0.", "Number of violations = none."),
    ("route", "[INFO DRT-0198] Complete detail routing.", "[INFO DRT-0198] detail routing stopped."),
    ("route", "Found 0 net violations.", "Found some net violations."),
    ("sdc", "set_timing_derate -late 1.0500", "set_timing_derate -late"),
    ("sdc", "set_timing_derate -late 1.0500", "# no late derate"),
])
def test_garbled_line_fails(tmp_path, part, old, new):
    texts = {"route": ROUTE, "corners": CORNERS, "sdc": SDC}
    assert old in texts[part]
    # the last occurrence for the logs, where the last line counts; the first for the corner report
    if part == "corners":
        texts[part] = texts[part].replace(old, new, 1)
    else:
        head, _, tail = texts[part].rpartition(old)
        texts[part] = head + new + tail
    with pytest.raises(flow.FlowError):
        flow.figures(work(tmp_path, **texts))


def test_garbled_clock_line_fails():
    text = CORNERS.replace("50.00", "fifty", 1)
    with pytest.raises(flow.FlowError, match="unparsed clock line"):
        flow.clock_periods(text)


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.corner_slack(slack_lines("1", "1", "1", "1", extra=["slow setup_slack 2"]))
