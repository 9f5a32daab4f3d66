#!/usr/bin/env python3
"""Figures of the routed logic from the router's DRC report and the corner reports."""

import argparse
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def drc_violations(path):
    """Count the router's violations. An empty report means a clean route."""
    text = read(path)
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError(f"{path} holds no violation records but is not empty")
    return count


def only(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one {what}, found {len(found)}")
    return found[0]


def corner_slacks(path, corner):
    """Worst setup and hold slack (ns) of one corner's report."""
    text = read(path)
    only(rf"^corner ({re.escape(corner)})$", text, path, f"'corner {corner}' line")
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise ReportError(f"{path}: the session reported an error")
    # check_setup prints a warning for each kind of unconstrained logic
    problems = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.MULTILINE)
    if problems:
        raise ReportError(f"{path}: {problems[0]}")
    setup = float(only(rf"^worst slack max ({NUMBER})$", text, path, "setup slack"))
    hold = float(only(rf"^worst slack min ({NUMBER})$", text, path, "hold slack"))
    return setup, hold


def typical_figures(path):
    """Cells, areas and power (mW) from the typical report."""
    text = read(path)
    only(r"^corner (typ)$", text, path, "'corner typ' line")
    total = only(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%$",
                 text, path, "power total")
    figures = {"power_mw": float(total) * 1e3}
    figures["cell_count"] = int(only(r"^cell_count (\d+)$", text, path, "cell count"))
    for name in ("cell_area_um2", "core_area_um2", "die_area_um2"):
        figures[name] = float(only(rf"^{name} ({NUMBER})$", text, path, name))
    return figures


def worst(values):
    return min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typical", required=True)
    arguments = parser.parse_args(argv)

    try:
        violations = drc_violations(arguments.drc)
        slow = corner_slacks(arguments.slow, "slow")
        fast = corner_slacks(arguments.fast, "fast")
        typical = typical_figures(arguments.typical)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # area_um2 is the core area, and the cells' own area is printed beside it
    lines = [
        ("drc_violations", "{}", violations),
        ("setup_slack_ns", "{:.4f}", worst([slow[0], fast[0]])),
        ("hold_slack_ns", "{:.4f}", worst([slow[1], fast[1]])),
        ("setup_slack_slow_ns", "{:.4f}", slow[0]),
        ("setup_slack_fast_ns", "{:.4f}", fast[0]),
        ("hold_slack_slow_ns", "{:.4f}", slow[1]),
        ("hold_slack_fast_ns", "{:.4f}", fast[1]),
        ("cell_count", "{}", typical["cell_count"]),
        ("area_um2", "{:.1f}", typical["core_area_um2"]),
        ("cell_area_um2", "{:.1f}", typical["cell_area_um2"]),
        ("die_area_um2", "{:.1f}", typical["die_area_um2"]),
        ("power_mw", "{:.4g}", typical["power_mw"]),
    ]
    for name, form, value in lines:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
