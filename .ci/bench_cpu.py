#!/usr/bin/env python3
"""CPU minutes of every bench run of a sign-off, read from the runs' own logs."""

import argparse
import math
import pathlib
import re
import sys

FIGURE = "bench_cpu_minutes"
LINE = re.compile(rf"^{FIGURE}\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def run_minutes(log):
    """The one bench_cpu_minutes line that a command bench prints last."""
    try:
        text = log.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {log}: {error.strerror}") from error
    found = [match.group(1) for match in map(LINE.match, text.splitlines()) if match]
    if len(found) != 1:
        raise RecordError(f"{log}: {len(found)} lines of {FIGURE}, expected one")
    try:
        minutes = float(found[0])
    except ValueError:
        raise RecordError(f"{log}: {FIGURE} is not a number: {found[0]}") from None
    if not math.isfinite(minutes) or minutes < 0:
        raise RecordError(f"{log}: {FIGURE} is {found[0]}")
    return minutes


def bench_runs(spec):
    """(bench, run, minutes) for each command run under a spec folder; a run is a corner or a sample."""
    return [(log.parent.parent.name, log.parent.name, run_minutes(log))
            for log in sorted(spec.glob("*/*/command.log"))]


def read_configuration(folder):
    """Rows' runs and each fault's runs of one configuration's sign-off folder."""
    folder = pathlib.Path(folder)
    if not (folder / "report.json").is_file():
        raise RecordError(f"{folder}: no report.json, so the sign-off did not finish")
    rows = bench_runs(folder / "spec")
    if not rows:
        raise RecordError(f"{folder}: no command bench recorded a run")
    faults = {}
    if (folder / "faults").is_dir():
        for fault in sorted(path for path in (folder / "faults").iterdir() if path.is_dir()):
            faults[fault.name] = bench_runs(fault / "run" / "spec")
    return rows, faults


def table(folders):
    """Printed lines and the total of every configuration."""
    lines = []
    total = 0.0
    for folder in folders:
        name = pathlib.Path(folder).name
        rows, faults = read_configuration(folder)
        benches = {}
        for bench, run, minutes in rows:
            lines.append(f"{name:10} {bench:10} {run:16} {minutes:8.2f}")
            benches[bench] = benches.get(bench, 0.0) + minutes
        for bench, minutes in benches.items():
            lines.append(f"{name:10} {bench:10} {'all runs':16} {minutes:8.2f}")
        fault_total = 0.0
        for fault, runs in faults.items():
            if not runs:
                lines.append(f"{name:10} fault {fault} reran no bench")
            for bench, run, minutes in runs:
                lines.append(f"{name:10} fault {fault}: {bench} {run} {minutes:.2f}")
                fault_total += minutes
        row_total = sum(benches.values())
        lines.append(f"{name:10} rows {row_total:.2f}, faults {fault_total:.2f}")
        total += row_total + fault_total
    lines.append(f"bench CPU minutes in all: {total:.2f}")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    args = parser.parse_args(argv)
    try:
        lines, _ = table(args.folders)
    except RecordError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
