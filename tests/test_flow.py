# ---------------------------------------------------------------------------
# test_flow.py   tests of the reader of the counter flow's reports
# ---------------------------------------------------------------------------

import json
import os
import shutil
from pathlib import Path

import pytest

from picket import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# The files of a clean run, by the names flow.flow_files gives them.
CLEAN = {
    "run": "run.txt",
    "drc": "route_drc_clean.rpt",
    "route_log": "route_clean.log",
    "antenna": "antenna_clean.log",
    "corners": "corners.rpt",
    "power": "power_tt.rpt",
}
METRICS = {"finish__timing__setup__ws": 72.0753, "finish__timing__hold__ws": 0.0961}

FIGURES = [
    "violations = 0",
    "setup_slack_ns = 72.0753",
    "hold_slack_ns = 0.0961",
    "logic_power_uw = 50.28",
]


def make_run(work, metrics=METRICS, **cases):
    """A run's files under work, each from a case file, the metrics from a dict.

    run.txt is dated last, as run.sh writes it.
    """
    files = flow.flow_files(work)
    for path in files.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    for key, name in {**CLEAN, **cases}.items():
        shutil.copy(CASES / name, files[key])
    files["metrics"].write_text(metrics if isinstance(metrics, str) else json.dumps(metrics))
    files["gds"].write_bytes(b"\x00\x06\x00\x02\x02\x58")
    written = max(path.stat().st_mtime for path in files.values()) + 1
    os.utime(files["run"], (written, written))
    return files


def run_main(work, capsys):
    status = flow.main(["--work", str(work)])
    return status, capsys.readouterr().out.splitlines()


# ---------------------------------------------------------------------------
# Known reports
# ---------------------------------------------------------------------------

def test_known_run_gives_known_figures(tmp_path, capsys):
    make_run(tmp_path)
    status, lines = run_main(tmp_path, capsys)
    assert status == 0
    assert lines == FIGURES


def test_two_router_violations_are_counted(tmp_path, capsys):
    make_run(tmp_path, drc="route_drc_two.rpt", route_log="route_two.log")
    status, lines = run_main(tmp_path, capsys)
    assert status == 0
    assert lines[0] == "violations = 2"


def test_two_antenna_nets_are_counted(tmp_path, capsys):
    make_run(tmp_path, antenna="antenna_two.log", route_log="route_antenna_two.log")
    status, lines = run_main(tmp_path, capsys)
    assert status == 0
    assert lines[0] == "violations = 2"


def test_router_and_antenna_violations_add_up(tmp_path, capsys):
    route_log = (CASES / "route_two.log").read_text().replace("Found 0 net", "Found 2 net")
    route_log = route_log.replace("Found 0 pin", "Found 2 pin")
    files = make_run(tmp_path, drc="route_drc_two.rpt", antenna="antenna_two.log")
    files["route_log"].write_text(route_log)
    os.utime(files["run"], (files["route_log"].stat().st_mtime + 1,) * 2)
    status, lines = run_main(tmp_path, capsys)
    assert status == 0
    assert lines[0] == "violations = 4"


def test_antenna_reader_counts_nets_not_pins():
    report = (CASES / "antenna_two.log").read_text()
    route_log = (CASES / "route_antenna_two.log").read_text()
    assert flow.antenna_violations(report, route_log) == 2
    assert flow.antenna_violations("", (CASES / "route_clean.log").read_text()) == 0


def test_power_is_the_total_row_in_microwatts():
    text = (CASES / "power_tt.rpt").read_text()
    assert flow.logic_power_uw(text) == pytest.approx(50.28354)


# ---------------------------------------------------------------------------
# Worst of two corners
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["corners.rpt", "corners_reversed.rpt"])
def test_worst_corner_in_either_order(name):
    slacks = flow.corner_slacks((CASES / name).read_text())
    assert flow.worst(slacks, "max") == (72.0753, "slow")
    assert flow.worst(slacks, "min") == (0.0961, "fast")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_picks_the_lower_slack_in_either_order(order):
    values = {"slow": {"max": -0.2, "min": 0.4}, "fast": {"max": 0.3, "min": -0.1}}
    slacks = {corner: values[corner] for corner in order}
    assert flow.worst(slacks, "max") == (-0.2, "slow")
    assert flow.worst(slacks, "min") == (-0.1, "fast")


# ---------------------------------------------------------------------------
# Missing or garbled reports
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["run", "drc", "route_log", "antenna", "corners", "metrics", "power", "gds"])
def test_missing_file_fails_without_figures(tmp_path, capsys, key):
    make_run(tmp_path)[key].unlink()
    status, lines = run_main(tmp_path, capsys)
    assert status == 1
    assert lines == []


def test_report_newer_than_the_run_fails_without_figures(tmp_path, capsys):
    files = make_run(tmp_path)
    later = files["run"].stat().st_mtime + 10
    os.utime(files["corners"], (later, later))
    status, lines = run_main(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("cases", [
    {"run": "run_failed.txt"},
    {"route_log": "route_unfinished.log"},
    {"route_log": "route_two.log"},
    {"drc": "route_drc_two.rpt"},
    {"antenna": "antenna_two.log"},
    {"route_log": "route_antenna_two.log"},
    {"route_log": "route_no_antenna.log"},
    {"route_log": "route_antenna_early.log"},
    {"antenna": "antenna_garbled.log", "route_log": "route_antenna_two.log"},
    {"antenna": "antenna_no_rule.log", "route_log": "route_antenna_two.log"},
    {"antenna": "antenna_not_a_number.log", "route_log": "route_antenna_two.log"},
    {"corners": "corners_garbled.rpt"},
    {"corners": "corners_one.rpt"},
    {"power": "power_garbled.rpt"},
    {"power": "power_slow.rpt"},
])
def test_garbled_report_fails_without_figures(tmp_path, capsys, cases):
    make_run(tmp_path, **cases)
    status, lines = run_main(tmp_path, capsys)
    assert status == 1
    assert lines == []


@pytest.mark.parametrize("name, nets, pins", [
    ("antenna_garbled.log", 1, 1),
    ("antenna_no_rule.log", 1, 0),
    ("antenna_not_a_number.log", 1, 1),
])
def test_garbled_antenna_report_fails_even_with_matching_counts(name, nets, pins):
    route_log = (CASES / "route_clean.log").read_text()
    route_log = route_log.replace("Found 0 net", f"Found {nets} net").replace("Found 0 pin", f"Found {pins} pin")
    with pytest.raises(flow.FlowError, match="antenna report"):
        flow.antenna_violations((CASES / name).read_text(), route_log)


@pytest.mark.parametrize("metrics", [
    "{\"finish__timing__setup__ws\": 72.0753,",
    {"finish__timing__setup__ws": 72.0753},
    {"finish__timing__setup__ws": 72.0753, "finish__timing__hold__ws": 0.5526},
    {"finish__timing__setup__ws": "72.0753", "finish__timing__hold__ws": 0.0961},
])
def test_metrics_that_disagree_fail_without_figures(tmp_path, capsys, metrics):
    make_run(tmp_path, metrics=metrics)
    status, lines = run_main(tmp_path, capsys)
    assert status == 1
    assert lines == []
