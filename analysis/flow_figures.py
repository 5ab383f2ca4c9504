# ----------------------------------------------------------------------------
# flow_figures.py : sequencer flow figures from its reports
# ----------------------------------------------------------------------------
"""Figures of the sequencer's flow run.

    python3 analysis/flow_figures.py --router-drc 5_route_drc.rpt
        --klayout-drc 6_drc.lyrdb --slow timing_slow.log --fast timing_fast.log

The timing logs are written by flow/report.tcl, one corner each; the slow
one also holds the antenna check. Any missing or unreadable report fails.
"""

import argparse
import math
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

SAMPLING_OUTPUTS = 30
SLACK_LIMIT_NS = 1000.0

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")
ARRIVAL = re.compile(r"^arrival_ns (phase\[\d+\]) = (\S+)$")
ANTENNA = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.")


class ReportError(ValueError):
    pass


def read_text(path):
    path = pathlib.Path(path)
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as err:
        raise ReportError(f"cannot read {path}: {err}") from err


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: not finite: {text!r}")
    return value


# ---- DRC ----------------------------------------------------------------------
def router_drc_count(path):
    """Markers in the detailed router's DRC report; an empty report has none."""
    text = read_text(path)
    count = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    if text.strip() and count == 0:
        raise ReportError(f"{path}: no violation entries in a non-empty report")
    return count


def klayout_drc_count(path):
    """Items in KLayout's report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as err:
        raise ReportError(f"{path}: {err}") from err
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


# ---- timing -------------------------------------------------------------------
def read_timing(path, antenna=False):
    """Corner, slacks (ns), sampling arrivals (ns) and antenna counts of one log."""
    text = read_text(path)
    if "report complete" not in text.splitlines():
        raise ReportError(f"{path}: the report did not complete")

    figures = {}
    arrivals = {}
    antennas = {}
    for line in text.splitlines():
        match = ARRIVAL.match(line)
        if match:
            if match.group(1) in arrivals:
                raise ReportError(f"{path}: {match.group(1)} twice")
            arrivals[match.group(1)] = number(match.group(2), path)
            continue
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
            continue
        match = ANTENNA.search(line)
        if match:
            antennas[match.group(2)] = int(match.group(1))

    for name in ("corner", "setup_slack_ns", "hold_slack_ns"):
        if name not in figures:
            raise ReportError(f"{path}: no {name}")
    slacks = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        slacks[name] = number(figures[name], f"{path}: {name}")
        # An unconstrained design reports an infinite slack as 1e30.
        if abs(slacks[name]) > SLACK_LIMIT_NS:
            raise ReportError(f"{path}: {name} {slacks[name]:g} means no constrained path")
    if len(arrivals) != SAMPLING_OUTPUTS:
        raise ReportError(f"{path}: {len(arrivals)} sampling arrivals, not {SAMPLING_OUTPUTS}")
    if antenna and set(antennas) != {"net", "pin"}:
        raise ReportError(f"{path}: no antenna check")
    return {"corner": figures["corner"], **slacks, "arrivals": arrivals, "antennas": antennas}


def figures(router_drc, klayout_drc, slow_log, fast_log):
    slow = read_timing(slow_log, antenna=True)
    fast = read_timing(fast_log)
    if (slow["corner"], fast["corner"]) != ("slow", "fast"):
        raise ReportError(f"corners {slow['corner']} and {fast['corner']}, not slow and fast")

    router = router_drc_count(router_drc)
    klayout = klayout_drc_count(klayout_drc)
    antenna = slow["antennas"]["pin"]
    arrivals = slow["arrivals"].values()
    return {
        "router_drc": router,
        "klayout_drc": klayout,
        "antenna_violations": antenna,
        "violations": router + klayout + antenna,
        "setup_slack_ns": min(slow["setup_slack_ns"], fast["setup_slack_ns"]),
        "hold_slack_ns": min(slow["hold_slack_ns"], fast["hold_slack_ns"]),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "sampling_spread_ps": 1000.0 * (max(arrivals) - min(arrivals)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--router-drc", required=True)
    parser.add_argument("--klayout-drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(args.router_drc, args.klayout_drc, args.slow, args.fast)
    except ReportError as err:
        print(f"flow_figures.py: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_ps"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
