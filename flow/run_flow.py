#!/usr/bin/env python3
"""Routes the calibration sequencer with the kit's ORFS flow and prints its violations and slack."""
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
RUN = Path("ihp-sg13g2", "namret_ctrl", "base")
CORES = 2
TARGETS = ("finish", "drc")

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max_slew", "max_cap", "max_fanout")

# The flow rounds its own worst slack to 0.1 ps
SLACK_TOLERANCE_NS = 1e-3

# Density is judged over the whole chip once it is filled, so a block's density markers are
# counted apart and left out of the violations
DENSITY_WORDS = ("density", "coverage ratio")

ROUTE_DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:.*"),
    re.compile(r"\tbbox = \(\S+, \S+\) - \(\S+, \S+\) on Layer \S+"),
)


class ReportError(Exception):
    pass


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


# flow run

def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home, "Makefile")
    if not flow_home or not makefile.is_file():
        fail("FLOW_HOME does not hold the ORFS flow")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # Make runs in the work folder, because some steps write into the current one
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}"]
    start = time.monotonic()
    for target in TARGETS:
        log = WORK / f"make_{target}.log"
        with log.open("w") as output:
            result = subprocess.run([*command, target], cwd=WORK, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode:
            fail(f"make {target} exited with {result.returncode}, see {log}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {time.monotonic() - start:.0f} s, {usage.ru_utime + usage.ru_stime:.0f} s of CPU")


# report readers

def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read ({error})") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise ReportError(f"{path}: cannot parse ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: holds no table of metrics")
    return path, metrics


def metric(source, name):
    path, metrics = source
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no number under {name}")
    return value


def count_route_drc(path):
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if not ROUTE_DRC_LINES[count % 3].fullmatch(line):
            raise ReportError(f"{path}:{number}: cannot parse '{line}'")
        count += 1
    if count % 3:
        raise ReportError(f"{path}: ends inside a violation")
    return count // 3


def count_layout_drc(path):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file") from None
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: cannot parse ({error})") from None

    rules = {category.findtext("name"): (category.findtext("description") or "").lower()
             for category in root.iterfind("categories/category")}
    items = root.find("items")
    if root.tag != "report-database" or not rules or items is None:
        raise ReportError(f"{path}: is no KLayout report of rule checks")

    markers = density = 0
    for item in items.iterfind("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise ReportError(f"{path}: marker of an unknown rule '{rule}'")
        if any(word in rules[rule] for word in DENSITY_WORDS):
            density += 1
        else:
            markers += 1
    return markers, density


def read_corner_slack(path):
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            corner, check, value = fields
            value = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: cannot parse '{line}'") from None
        if corner not in CORNERS or check not in CHECKS or not math.isfinite(value):
            raise ReportError(f"{path}:{number}: cannot parse '{line}'")
        if (corner, check) in slack:
            raise ReportError(f"{path}:{number}: second {check} slack at the {corner} corner")
        slack[corner, check] = value

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


# figures

def read_results(reports, logs):
    route = read_metrics(logs / "5_2_route.json")
    final = read_metrics(logs / "6_report.json")

    # routing and antennas
    route_drc = count_route_drc(reports / "5_route_drc.rpt")
    if route_drc != metric(route, "detailedroute__route__drc_errors"):
        raise ReportError(f"{reports / '5_route_drc.rpt'}: {route_drc} violations, the router counted "
                          f"{metric(route, 'detailedroute__route__drc_errors')}")
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets")
    antenna_report = reports / "drt_antennas.log"
    if (antenna_nets == 0) != (read_text(antenna_report).strip() == ""):
        raise ReportError(f"{antenna_report}: disagrees with {antenna_nets} violating nets in {route[0]}")

    # slew, capacitance and fanout after extraction
    electrical = sum(metric(final, f"finish__timing__drv__{name}") for name in ELECTRICAL)

    # kit's rule deck on the final GDS
    layout_drc, density = count_layout_drc(reports / "6_drc.lyrdb")

    # slack, each corner against the flow's worst of both
    slack = read_corner_slack(reports / "6_corner_slack.rpt")
    worst = {check: min(slack[corner, check] for corner in CORNERS) for check in CHECKS}
    for check in CHECKS:
        flow_worst = metric(final, f"finish__timing__{check}__ws")
        if abs(worst[check] - flow_worst) > SLACK_TOLERANCE_NS:
            raise ReportError(f"{reports / '6_corner_slack.rpt'}: worst {check} slack {worst[check]} ns, "
                              f"the flow's {flow_worst} ns")

    figures = {
        "violations": int(route_drc + antenna_nets + electrical + layout_drc),
        "route_drc": int(route_drc),
        "antenna_nets": int(antenna_nets),
        "electrical": int(electrical),
        "layout_drc": layout_drc,
        "density_markers": density,
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
    }
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    figures["cells"] = int(metric(final, "finish__design__instance__count__stdcell"))
    figures["cell_area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path, help="read this folder of reports and run no flow")
    parser.add_argument("--logs", type=Path, help="the logs that go with --reports")
    arguments = parser.parse_args()
    if (arguments.reports is None) != (arguments.logs is None):
        parser.error("--reports and --logs go together")

    if arguments.reports is None:
        run_flow()
        reports, logs = WORK / "reports" / RUN, WORK / "logs" / RUN
    else:
        reports, logs = arguments.reports, arguments.logs

    try:
        figures = read_results(reports, logs)
    except ReportError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
