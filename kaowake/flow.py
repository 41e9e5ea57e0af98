"""Figures of kw_selftest's flow from its reports: python3 -m kaowake.flow."""

import argparse
import math
import re
import sys


class ReportError(Exception):
    pass


# the clock tree builder's dummy loads drive no net, so they have no parasitics to annotate
DRIVERS_WITHOUT_LOAD = re.compile(r"clkload\d+/\S+")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e29:
        raise ReportError(f"{what}: {text} (no path was timed)")
    return value


def _one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: found {len(found)} times, not once")
    return found[0]


def corner_slacks(text):
    """The corner's name and its worst setup and hold slack in ns, from flow/timing.tcl's report."""
    corner = _one(r"^corner = (\S+)$", text, "corner")
    setup = _number(_one(r"^worst slack max (\S+)$", text, f"{corner}: worst slack max"), f"{corner}: setup")
    hold = _number(_one(r"^worst slack min (\S+)$", text, f"{corner}: worst slack min"), f"{corner}: hold")

    unannotated = int(_one(r"^Found (\d+) unannotated drivers\.$", text, f"{corner}: unannotated drivers"))
    listed = re.search(r"^Found \d+ unannotated drivers\.\n((?: \S+\n)*)", text, re.MULTILINE).group(1).split()
    if len(listed) != unannotated:
        raise ReportError(f"{corner}: {unannotated} unannotated drivers, {len(listed)} listed")
    missing = [pin for pin in listed if not DRIVERS_WITHOUT_LOAD.fullmatch(pin)]
    if missing:
        raise ReportError(f"{corner}: no parasitics on {', '.join(missing[:5])}")
    partial = int(_one(r"^Found (\d+) partially unannotated drivers\.$", text, f"{corner}: partially unannotated"))
    if partial:
        raise ReportError(f"{corner}: {partial} drivers partially without parasitics")
    return corner, setup, hold


def route_violations(log, drc):
    """The detailed router's last count of violations, checked against its DRC report."""
    runs = log.split("[INFO DRT-0198] Complete detail routing.")
    if len(runs) < 2 or "Number of violations" in runs[-1]:
        raise ReportError("the detailed router did not complete")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", runs[-2], re.MULTILINE)
    if not counts:
        raise ReportError("the detailed router gave no count of violations")
    count = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc, re.MULTILINE))
    if listed != count:
        raise ReportError(f"the router counted {count} violations and its DRC report lists {listed}")
    return count


def _read(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{what}: {error}") from None


def figures(timing_paths, route_log_path, drc_path, expected=("slow", "fast")):
    corners = [corner_slacks(_read(path, "timing report")) for path in timing_paths]
    names = [name for name, _, _ in corners]
    if sorted(names) != sorted(expected):
        raise ReportError(f"corners timed: {' '.join(names) or 'none'}; wanted: {' '.join(expected)}")
    return {
        "setup_slack_ns": min(setup for _, setup, _ in corners),
        "hold_slack_ns": min(hold for _, _, hold in corners),
        "route_violations": route_violations(_read(route_log_path, "router log"), _read(drc_path, "DRC report")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--route-log", required=True, help="the detailed router's log (5_2_route.log)")
    parser.add_argument("--drc-report", required=True, help="its DRC report (5_route_drc.rpt)")
    parser.add_argument("--corners", default="slow,fast", help="the corners that must be timed, each once")
    parser.add_argument("timing", nargs="+", help="flow/timing.tcl's report, one for each corner")
    args = parser.parse_args(argv)
    try:
        found = figures(args.timing, args.route_log, args.drc_report, args.corners.split(","))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"route_violations = {found['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
