#!/usr/bin/env python3
"""Figures of the routed logic from the router's DRC report, the corner reports and its gate-level run."""

import argparse
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# LOCKED must be dumped for at least this long
MINIMUM_WINDOW_US = 20.0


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
    """Cells, flip-flops, areas and the vectorless power (mW) from the typical report."""
    text = read(path)
    only(r"^corner (typ)$", text, path, "'corner typ' line")
    figures = {"power_vectorless_mw": power_total(text, path)}
    for name in ("cells", "flip_flops"):
        figures[name] = int(only(rf"^{name} (\d+)$", text, path, name))
    for name in ("cell_area_um2", "core_area_um2", "die_area_um2"):
        figures[name] = float(only(rf"^{name} ({NUMBER})$", text, path, name))
    return figures


def power_total(text, path):
    total = only(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+100\.0%$",
                 text, path, "power total")
    return float(total) * 1e3


def activity_power(path):
    """Power (mW) from the gate-level activity. Every pin must take its activity from the dump."""
    text = read(path)
    only(r"^corner (typ)$", text, path, "'corner typ' line")
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise ReportError(f"{path}: the session reported an error")
    pins = int(only(r"^activity_pins (\d+)$", text, path, "pin count"))
    missed = int(only(r"^activity_pins_missed (\d+)$", text, path, "count of pins missed"))
    if pins == 0 or missed != 0:
        raise ReportError(f"{path}: {missed} of {pins} pins have no activity from the dump")
    return power_total(text, path)


def locked_run(path):
    """The gate-level run's own record: when it locked and how long it dumped."""
    text = read(path)
    failure = re.search(r"^(FATAL|ERROR|Error).*$", text, re.MULTILINE)
    if failure:
        raise ReportError(f"{path}: {failure.group(0)}")
    run = {}
    for name in ("locked_us", "window_us", "window_spread_pct"):
        run[name] = float(only(rf"^{name} = ({NUMBER})$", text, path, name))
    drops = int(only(r"^window_lock_drops = (\d+)$", text, path, "window_lock_drops"))
    if drops != 0:
        raise ReportError(f"{path}: locked fell {drops} times inside the window")
    return run


TIME_UNITS = {"s": 1e6, "ms": 1e3, "us": 1.0, "ns": 1e-3, "ps": 1e-6, "fs": 1e-9}


def vcd_window(path):
    """Length (us) of the dumped window and its value changes, read from the VCD itself.

    The window runs from $dumpvars to the last time in the file, as OpenSTA reads it. The
    initial values under $dumpvars are no changes of the design. OpenSTA cannot read
    $dumpon or $dumpoff, so a dump that holds them is refused."""
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error
    header = []
    start = None
    now = None
    changes = 0
    in_block = False
    with handle:
        for line in handle:
            header.append(line)
            if line.startswith(b"$enddefinitions"):
                break
        else:
            raise ReportError(f"{path}: no $enddefinitions, so no VCD header")
        found = re.search(rb"\$timescale\s+(1|10|100)\s*([munpf]?s)\s+\$end", b"".join(header))
        if not found:
            raise ReportError(f"{path}: no timescale in the VCD header")
        unit = int(found.group(1)) * TIME_UNITS[found.group(2).decode()]

        for line in handle:
            head = line[:1]
            if head == b"#":
                try:
                    now = int(line[1:])
                except ValueError:
                    raise ReportError(f"{path}: garbled time {line.strip().decode(errors='replace')}")
            elif line.startswith((b"$dumpon", b"$dumpoff")):
                raise ReportError(f"{path}: the dump was switched on or off inside the file")
            elif line.startswith(b"$dumpvars"):
                in_block = True
                if start is None:
                    start = now if now is not None else 0
            elif line.startswith(b"$dumpall"):
                in_block = True
            elif line.startswith(b"$end"):
                in_block = False
            elif head and head in b"01xzXZbBrR" and not in_block and start is not None:
                changes += 1
    if start is None:
        raise ReportError(f"{path}: the dump has no $dumpvars")
    if changes == 0:
        raise ReportError(f"{path}: no value changes inside the window")
    return (now - start) * unit, changes


def worst(values):
    return min(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typical", required=True)
    parser.add_argument("--locked", required=True)
    parser.add_argument("--vcd", required=True)
    parser.add_argument("--power", required=True)
    arguments = parser.parse_args(argv)

    try:
        violations = drc_violations(arguments.drc)
        slow = corner_slacks(arguments.slow, "slow")
        fast = corner_slacks(arguments.fast, "fast")
        typical = typical_figures(arguments.typical)
        run = locked_run(arguments.locked)
        window_us, changes = vcd_window(arguments.vcd)
        if window_us < MINIMUM_WINDOW_US:
            raise ReportError(f"{arguments.vcd}: the dump covers {window_us:.3f} us of LOCKED, "
                              f"less than {MINIMUM_WINDOW_US} us")
        power = activity_power(arguments.power)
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
        ("cells", "{}", typical["cells"]),
        ("flip_flops", "{}", typical["flip_flops"]),
        ("area_um2", "{:.1f}", typical["core_area_um2"]),
        ("cell_area_um2", "{:.1f}", typical["cell_area_um2"]),
        ("die_area_um2", "{:.1f}", typical["die_area_um2"]),
        ("power_vectorless_mw", "{:.4g}", typical["power_vectorless_mw"]),
        ("power_mw", "{:.4g}", power),
        ("locked_us", "{:.3f}", run["locked_us"]),
        ("power_window_us", "{:.3f}", window_us),
        ("power_window_changes", "{}", changes),
        ("power_window_spread_pct", "{:.4f}", run["window_spread_pct"]),
    ]
    for name, form, value in lines:
        print(f"{name} = {form.format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
