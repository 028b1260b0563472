import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"
ROUTE_LOG = "logs/ihp-sg13g2/gruvane_encoder/base/5_2_route.log"
REPORTS = ["encoder/layout.violations", "encoder/slow.timing", "encoder/fast.timing", ROUTE_LOG]

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "flow_bench.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    return tmp_path / "run"


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_run():
    assert flow_bench.summarize(CASE) == {"violations": 0, "slack_slow_ns": 0.3311, "slack_fast_ns": 0.1071}


def test_worst_of_setup_and_hold(run):
    replace(run / "encoder/fast.timing", "setup_slack_ns = 1.4610", "setup_slack_ns = -0.0200")
    assert flow_bench.summarize(run)["slack_fast_ns"] == -0.02


def test_violations_add_up(run):
    replace(run / "encoder/layout.violations", "antenna_nets = 0", "antenna_nets = 1")
    replace(run / "encoder/layout.violations", "unrouted_nets = 0", "unrouted_nets = 2\nunrouted net1\nunrouted net2")
    assert flow_bench.summarize(run)["violations"] == 3


def test_router_count_counts_when_larger(run):
    with (run / ROUTE_LOG).open("a") as log:
        log.write("[INFO DRT-0199]   Number of violations = 4.\n")
    assert flow_bench.summarize(run)["violations"] == 4


@pytest.mark.parametrize("report", REPORTS)
def test_missing_report_fails(run, report):
    (run / report).unlink()
    with pytest.raises(flow_bench.ReportError, match="missing"):
        flow_bench.summarize(run)


@pytest.mark.parametrize("report", REPORTS)
def test_empty_report_fails(run, report):
    (run / report).write_text("\n")
    with pytest.raises(flow_bench.ReportError, match="empty"):
        flow_bench.summarize(run)


@pytest.mark.parametrize(
    "report, old, new, message",
    [
        ("encoder/slow.timing", "hold_slack_ns = 0.3311\n", "", "lacks hold_slack_ns"),
        ("encoder/layout.violations", "drc = 0\n", "", "lacks drc"),
        ("encoder/slow.timing", "hold_slack_ns = 0.3311", "hold_slack_ns 0.3311", "unparsable"),
        ("encoder/slow.timing", "hold_slack_ns = 0.3311", "hold_slack_ns = n/a", "not a number"),
        ("encoder/slow.timing", "hold_slack_ns = 0.3311", "hold_slack_ns = nan", "no path"),
        ("encoder/fast.timing", "setup_slack_ns = 1.4610", "setup_slack_ns = 1000000000000000019884624838656.0000", "no path"),
        ("encoder/fast.timing", "endpoints = 81", "endpoints = 0", "no endpoint"),
        ("encoder/fast.timing", "corner = fast", "corner = slow", "corner slow"),
        ("encoder/layout.violations", "drc = 0", "drc = -1", "not a count"),
        ("encoder/layout.violations", "antenna_nets = 0", "antenna_nets = 0\nantenna_nets = 0", "twice"),
        (ROUTE_LOG, "Number of violations", "Number of faults", "no violation count"),
    ],
)
def test_garbled_report_fails(run, report, old, new, message):
    replace(run / report, old, new)
    with pytest.raises(flow_bench.ReportError, match=message):
        flow_bench.summarize(run)


def test_main_prints_figures(capsys):
    assert flow_bench.main(["--parse", str(CASE)]) == 0
    assert capsys.readouterr().out.splitlines() == ["violations = 0", "slack_slow_ns = 0.3311", "slack_fast_ns = 0.1071"]


def test_main_prints_no_figure_on_failure(run, capsys):
    (run / "encoder/fast.timing").unlink()
    assert flow_bench.main(["--parse", str(run)]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "fast.timing is missing" in printed.err
