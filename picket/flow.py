# ---------------------------------------------------------------------------
# flow.py   figures of the counter's ORFS run, from its reports
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "picket_counter" / "product"
CORNERS = ("slow", "fast")
TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# corners.tcl writes 4 decimals and the metrics 6 significant digits.
SLACK_TOLERANCE_NS = 2e-4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(ValueError):
    """A run or a report that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

def flow_files(work):
    """The files of one run under its WORK_HOME."""
    work = Path(work)
    return {
        "run": work / "run.txt",
        "drc": work / "reports" / DESIGN / "5_route_drc.rpt",
        "route_log": work / "logs" / DESIGN / "5_2_route.log",
        "antenna": work / "reports" / DESIGN / "drt_antennas.log",
        "corners": work / "reports" / DESIGN / "6_corners.rpt",
        "metrics": work / "logs" / DESIGN / "6_report.json",
        "power": work / "reports" / DESIGN / "6_power_tt.rpt",
        "gds": work / "results" / DESIGN / "6_final.gds",
    }


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def run_passed(text):
    """run.txt, written last by run.sh, must say the run passed."""
    fields = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and not line.lstrip().startswith("#"):
            fields[name.strip()] = value.strip()
    if fields.get("status") != "passed":
        raise FlowError(f"the flow run did not pass (status {fields.get('status')!r})")
    return fields


def drc_violations(report, route_log):
    """Violations in the detailed router's last report, agreeing with its log.

    The report holds one 'violation type:' entry for each violation and is
    empty when the routing is clean; the log's last 'Number of violations'
    is the count after the router's last iteration.
    """
    entries = len(re.findall(r"^\s*violation type\s*:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", route_log)
    if not counts:
        raise FlowError("the detailed route log gives no number of violations")
    if not re.search(r"\[INFO DRT-\d+\] Complete detail routing", route_log):
        raise FlowError("the detailed route log does not show the routing completed")
    final = int(counts[-1])
    if final != entries:
        raise FlowError(f"the route log counts {final} violations, the DRC report {entries}")
    return final


def antenna_violations(report, route_log):
    """Nets that still break an antenna rule after the last repair, agreeing with the log.

    The final check_antennas writes a 'Net:' block for each violating net,
    with a 'Required ratio' line marked (VIOLATED) for each broken rule, and
    leaves the file empty when every net passes. Its ANT-0002 and ANT-0001
    lines, the last in the log and after the router's last pass, count the
    nets and the pins.
    """
    broken = {}
    net = pin = layer = None
    pending_ratio = False
    for line in report.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if pending_ratio:
            match = re.fullmatch(rf"Required ratio:\s+({NUMBER}) \((?:Gate|Side|Cumulative|Cumulative side) area\)"
                                 r"( \(VIOLATED\))?", line)
            if match is None:
                raise FlowError(f"the antenna report lacks a required ratio before {line!r}")
            number(match.group(1), f"a required ratio of net {net}")
            if match.group(2):
                broken[net].add(pin)
            pending_ratio = False
            continue
        if match := re.fullmatch(r"Net: (\S+)", line):
            net, pin, layer = match.group(1), None, None
            if net in broken:
                raise FlowError(f"the antenna report lists net {net} twice")
            broken[net] = set()
        elif match := re.fullmatch(r"Pin:\s+(\S+/\S+) \(\S+\)", line):
            if net is None:
                raise FlowError("the antenna report names a pin before any net")
            pin, layer = match.group(1), None
        elif match := re.fullmatch(r"Layer: (\S+)", line):
            if pin is None:
                raise FlowError(f"the antenna report names a layer outside a pin of net {net}")
            layer = match.group(1)
        elif match := re.fullmatch(rf"(?:Partial|Cumulative) area ratio:\s+({NUMBER})", line):
            if layer is None:
                raise FlowError(f"the antenna report gives a ratio outside a layer of net {net}")
            number(match.group(1), f"an area ratio of net {net}")
            pending_ratio = True
        else:
            raise FlowError(f"garbled line in the antenna report: {line!r}")
    if pending_ratio:
        raise FlowError("the antenna report ends before a required ratio")
    for name, pins in broken.items():
        if not pins:
            raise FlowError(f"the antenna report lists net {name} with no broken rule")

    routed = [match.end() for match in re.finditer(r"\[INFO DRT-\d+\] Complete detail routing", route_log)]
    nets = list(re.finditer(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log))
    pins = list(re.finditer(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log))
    if not routed:
        raise FlowError("the detailed route log does not show the routing completed")
    if not nets or not pins:
        raise FlowError("the detailed route log gives no antenna check")
    if not routed[-1] < nets[-1].start() < pins[-1].start():
        raise FlowError("the detailed route log gives no antenna check after the router's last pass")
    net_count, pin_count = int(nets[-1].group(1)), int(pins[-1].group(1))
    reported_pins = sum(len(broken_pins) for broken_pins in broken.values())
    if (net_count, pin_count) != (len(broken), reported_pins):
        raise FlowError(f"the route log counts {net_count} antenna nets and {pin_count} pins, "
                        f"the antenna report {len(broken)} and {reported_pins}")
    return net_count


def corner_slacks(text, corners=CORNERS):
    """{corner: {"max": setup, "min": hold}} from corners.tcl's report, in ns."""
    found = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        match = re.fullmatch(r"Corner:\s*(\S+)", line)
        if match:
            corner = match.group(1)
            if corner in found:
                raise FlowError(f"corner {corner} appears twice")
            found[corner] = {}
            continue
        match = re.fullmatch(r"worst slack (max|min)\s+(\S+)", line)
        if match:
            if corner is None:
                raise FlowError("a slack stands before any corner")
            side, value = match.groups()
            if side in found[corner]:
                raise FlowError(f"corner {corner} gives its {side} slack twice")
            found[corner][side] = number(value, f"the {side} slack of corner {corner}")
    if set(found) != set(corners):
        raise FlowError(f"the corners reported are {sorted(found)}, not {sorted(corners)}")
    for corner, sides in found.items():
        if set(sides) != {"max", "min"}:
            raise FlowError(f"corner {corner} lacks a setup or a hold slack")
    return found


def worst(slacks, side):
    """(slack, corner) of the lowest slack of one side over the corners."""
    corner = min(slacks, key=lambda name: slacks[name][side])
    return slacks[corner][side], corner


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"the final metrics lack {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name} is not a number: {value!r}")
    return number(str(value), name)


def check_against_metrics(setup, hold, metrics_text):
    """The flow's own worst slack over all corners must match the corners' worst."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the final metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("the final metrics are not a JSON object")
    for name, value in (("finish__timing__setup__ws", setup), ("finish__timing__hold__ws", hold)):
        flow_value = metric(metrics, name)
        if abs(flow_value - value) > SLACK_TOLERANCE_NS:
            raise FlowError(f"{name} is {flow_value:g} ns, the corners' worst {value:g} ns")


def logic_power_uw(text):
    """Total power of the typical-corner report, in microwatts."""
    liberties = re.findall(r"^Liberty:\s*(\S+)\s*$", text, re.MULTILINE)
    if liberties != [TYPICAL_LIBERTY]:
        raise FlowError(f"the power report is not at {TYPICAL_LIBERTY} alone: {liberties}")
    if not re.search(r"Power \(Watts\)", text):
        raise FlowError("the power report gives no unit")
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"the power report holds {len(rows)} Total rows, not one")
    internal, switching, leakage, total = (number(value, "the total power") for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power report's Total row does not add up: {rows[0]}")
    return total * 1e6


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def check_fresh(files):
    """run.sh writes run.txt last: a file newer than it is from another run."""
    written = files["run"].stat().st_mtime
    for key, path in files.items():
        if path.is_file() and path.stat().st_mtime > written:
            raise FlowError(f"{path} is newer than {files['run'].name}: not from the passed run")


def figures(work):
    """All four figures of the run under work, or FlowError."""
    files = flow_files(work)
    run_passed(read_text(files["run"]))
    check_fresh(files)
    gds = files["gds"]
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"{gds} is missing or empty")
    route_log = read_text(files["route_log"])
    routing = drc_violations(read_text(files["drc"]), route_log)
    antennas = antenna_violations(read_text(files["antenna"]), route_log)
    slacks = corner_slacks(read_text(files["corners"]))
    setup, setup_corner = worst(slacks, "max")
    hold, hold_corner = worst(slacks, "min")
    check_against_metrics(setup, hold, read_text(files["metrics"]))
    power = logic_power_uw(read_text(files["power"]))
    return {
        "violations": routing + antennas,
        "routing_violations": routing,
        "antenna_violations": antennas,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "logic_power_uw": power,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the counter's flow run.")
    parser.add_argument("--work", default=str(WORK), help="the run's WORK_HOME (default build/flow)")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']:d}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
    print(f"logic_power_uw = {found['logic_power_uw']:.4g}")
    print(f"flow: {found['routing_violations']} routing and {found['antenna_violations']} antenna violations, "
          f"worst setup at {found['setup_corner']}, worst hold at {found['hold_corner']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
