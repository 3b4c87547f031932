#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "boota_sequencer"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)
STA_FIGURE = re.compile(r"^timing (setup_slack_ns|hold_slack_ns) (\S+)$")


class ReportError(Exception):
    pass


def last_count(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ReportError(f"no {what} in the route log")
    return int(found[-1])


def parse_route(log_text, drc_report_text):
    """Violations after detailed routing and the antenna check that follows it."""
    logged = last_count(ROUTE_DRC, log_text, "DRC count")
    listed = len(DRC_ENTRY.findall(drc_report_text))
    if drc_report_text.strip() and listed == 0:
        raise ReportError("the DRC report lists no violation type")
    return {
        "drc": max(logged, listed),
        "antenna_nets": last_count(ANTENNA_NETS, log_text, "antenna net count"),
        "antenna_pins": last_count(ANTENNA_PINS, log_text, "antenna pin count"),
    }


def parse_sta(text):
    """Worst setup and hold slack of one corner; check_setup and the slew, capacitance and fanout checks must print nothing."""
    figures = {}
    holes = []
    inside = None
    for line in text.splitlines():
        line = line.strip()
        if line == "timing checks begin":
            inside = True
        elif line == "timing checks end":
            inside = False
        elif inside and line:
            holes.append(line)
        elif match := STA_FIGURE.match(line):
            try:
                value = float(match[2])
            except ValueError:
                raise ReportError(f"unparsed slack: {line}") from None
            # an unconstrained design reports an infinite slack
            if not math.isfinite(value) or abs(value) > 1e6:
                raise ReportError(f"no timed path: {line}")
            figures[match[1]] = value
    if inside is not False:
        raise ReportError("the constraint checks did not finish")
    if holes:
        raise ReportError("constraint checks: " + "; ".join(holes))
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise ReportError(f"no {name}")
    return figures


def worst(per_corner, name):
    corner = min(per_corner, key=lambda key: per_corner[key][name])
    return per_corner[corner][name], corner


def liberty_files():
    """The slow and fast Liberty that the flow repairs against, read from flow/config.mk."""
    text = (ROOT / "flow/config.mk").read_text()
    lib_dir = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    files = {}
    for corner in CORNERS:
        match = re.search(rf"^export {corner.upper()}_LIB_FILES = \$\(BOOTA_LIB\)/(\S+)$", text, re.MULTILINE)
        if not match:
            raise ReportError(f"flow/config.mk sets no {corner.upper()}_LIB_FILES")
        files[corner] = lib_dir / match[1]
        if not files[corner].is_file():
            raise ReportError(f"missing {files[corner]}")
    return files


def run_logged(command, log_path, env=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        sys.exit(f"exit {result.returncode} from {' '.join(map(str, command))}, log {log_path}")
    return log_path.read_text()


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def cell_summary(metrics_text):
    """Standard cells (taps, tree and repair buffers, no fillers) and their area."""
    try:
        metrics = json.loads(metrics_text)
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"unread cell metrics: {error}") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--period", default="25", help="clock period in ns (25 for 40 MHz)")
    parser.add_argument("--work", help="work folder (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()
    if not re.fullmatch(r"\d+(\.\d+)?", args.period):
        sys.exit(f"bad period {args.period}")
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        libraries = liberty_files()
    except ReportError as error:
        sys.exit(str(error))

    # flow
    started = time.monotonic()
    run_logged(["bash", "flow/run.sh", str(work), args.period], work / "flow.log")
    print(f"flow: {time.monotonic() - started:.0f} s")
    variant = f"period_{args.period}ns"
    results = work / "results" / PLATFORM / DESIGN / variant
    reports = work / "reports" / PLATFORM / DESIGN / variant
    logs = work / "logs" / PLATFORM / DESIGN / variant

    try:
        route = parse_route(read_report(logs / "5_2_route.log"), read_report(reports / "5_route_drc.rpt"))
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise ReportError(f"missing {results / name}")
        cells, area = cell_summary(read_report(logs / "6_report.json"))

        # timing of the routed block at each corner alone
        per_corner = {}
        for corner in CORNERS:
            env = dict(os.environ, BOOTA_RESULTS=str(results), BOOTA_LIBERTY=str(libraries[corner]),
                       BOOTA_SDC_FILE=str(ROOT / "flow/constraint.sdc"), BOOTA_CLOCK_PERIOD=args.period)
            text = run_logged(["openroad", "-no_init", "-no_splash", "-exit", "flow/sta.tcl"],
                              work / f"sta_{corner}.log", env)
            per_corner[corner] = parse_sta(text)
    except ReportError as error:
        sys.exit(str(error))

    for corner in CORNERS:
        figures = per_corner[corner]
        print(f"corner {corner} ({libraries[corner].stem}, derate 0.95/1.05): setup slack "
              f"{figures['setup_slack_ns']:.3f} ns, hold slack {figures['hold_slack_ns']:.3f} ns")
    print(f"route: {route['drc']} DRC violations, {route['antenna_nets']} antenna nets, "
          f"{route['antenna_pins']} antenna pins")
    print(f"cells: {cells} standard cells, {area:.1f} um2")
    setup, setup_corner = worst(per_corner, "setup_slack_ns")
    hold, hold_corner = worst(per_corner, "hold_slack_ns")
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}, period {args.period} ns")
    print(f"violations = {route['drc'] + route['antenna_nets']}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
