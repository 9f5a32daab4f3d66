#!/usr/bin/env python3
"""CPU minutes of every bench run of a sign-off, from the runs' own logs, and of every part of CI."""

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


# The plan's CPU share of each bench, both configurations together
SHARES = [("range", ("range",), 14), ("spur", ("spur",), 12), ("swing", ("swing",), 20), ("pump", ("pump",), 3),
          ("model", ("model",), 21), ("loop", ("loop",), 60), ("logic and flow", ("logic", "flow"), 15)]
FAULT_SHARE = 16
BUILD_SHARE = 4
BENCH_LIMIT = 165
TIMES = re.compile(r"^(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s$")


def part_time(path):
    """(CPU minutes, of which the writing shell's own, wall minutes) of a part: the two lines of
    bash's times, then 'wall SECONDS'."""
    try:
        lines = pathlib.Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if len(lines) != 3:
        raise RecordError(f"{path}: {len(lines)} lines, expected the two of times and the wall time")
    minutes = []
    for line in lines[:2]:
        match = TIMES.match(line.strip())
        if not match:
            raise RecordError(f"{path}: not a line of times: {line.strip()!r}")
        user_minutes, user_seconds, system_minutes, system_seconds = match.groups()
        minutes.append(int(user_minutes) + int(system_minutes) + (float(user_seconds) + float(system_seconds)) / 60)
    wall = re.fullmatch(r"wall (\d+)", lines[2].strip())
    if not wall:
        raise RecordError(f"{path}: no wall time: {lines[2].strip()!r}")
    return sum(minutes), minutes[0], int(wall.group(1)) / 60


def bench_totals(folders):
    """{bench: rows' minutes} over every configuration, {configuration: (rows, faults)}."""
    benches, configurations = {}, {}
    for folder in folders:
        rows, faults = read_configuration(folder)
        for bench, _, minutes in rows:
            benches[bench] = benches.get(bench, 0.0) + minutes
        configurations[pathlib.Path(folder).name] = (sum(minutes for _, _, minutes in rows),
                                                     sum(minutes for runs in faults.values() for _, _, minutes in runs))
    return benches, configurations


def accounts(cpu, folders):
    """Printed lines of CI's parts and the benches' shares. Each part is measured on its own, and they
    must add up to CI's total; a configuration's sign-off outside its bench runs is what its own
    measured time leaves after them, and must not be negative."""
    cpu = pathlib.Path(cpu)
    total, shell, total_wall = part_time(cpu / "total")
    benches, configurations = bench_totals(folders)
    fixed = {name: part_time(cpu / name) for name in ("tools", "build", "test")}
    lines = [f"{'part':40} {'CPU minutes':>11} {'wall minutes':>12}"]
    labels = {"tools": "tools (.ci/tools)", "build": "build (make all, make layout)", "test": "make test"}
    parts = 0.0
    for name, (minutes, _, wall) in fixed.items():
        lines.append(f"{labels[name]:40} {minutes:11.2f} {wall:12.1f}")
        parts += minutes
    for name, (rows, faults) in configurations.items():
        minutes, _, wall = part_time(cpu / f"signoff.{name}")
        outside = minutes - rows - faults
        if outside < -0.05:
            raise RecordError(f"{name}: its bench runs report {rows + faults:.2f} CPU minutes, more than the "
                              f"{minutes:.2f} that its sign-off took")
        lines.append(f"{name + ' sign-off outside its bench runs':40} {outside:11.2f} {wall:12.1f}")
        lines.append(f"{name + ' bench runs of its rows':40} {rows:11.2f}")
        lines.append(f"{name + ' bench runs of its faults':40} {faults:11.2f}")
        parts += minutes
    lines.append(f"{'the CI script itself':40} {shell:11.2f}")
    parts += shell
    if abs(total - parts) > 0.1:
        raise RecordError(f"the parts add to {parts:.2f} CPU minutes, and CI took {total:.2f}: a part is not measured")
    lines.append(f"CI CPU time: {total:.2f} minutes, the parts above add to {parts:.2f}")
    lines.append(f"CI wall time: {total_wall:.1f} minutes")

    lines.append(f"{'share':24} {'CPU minutes':>11} {'plan':>6}")
    left = dict(benches)
    bench_sum = 0.0
    for label, names, share in SHARES:
        minutes = sum(left.pop(name, 0.0) for name in names)
        bench_sum += minutes
        lines.append(f"{label:24} {minutes:11.2f} {share:6d}{'  over' if minutes > share else ''}")
    for name, minutes in sorted(left.items()):
        bench_sum += minutes
        lines.append(f"{name:24} {minutes:11.2f} {'none':>6}  over")
    faults = sum(fault for _, fault in configurations.values())
    bench_sum += faults
    lines.append(f"{'faults':24} {faults:11.2f} {FAULT_SHARE:6d}{'  over' if faults > FAULT_SHARE else ''}")
    build = fixed["build"][0] + fixed["test"][0]
    lines.append(f"{'build and make test':24} {build:11.2f} {BUILD_SHARE:6d}{'  over' if build > BUILD_SHARE else ''}")
    planned = bench_sum + build
    lines.append(f"the shares together: {planned:.2f} CPU minutes against {BENCH_LIMIT}{', over' if planned > BENCH_LIMIT else ''}")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="build/signoff/NAME of each configuration")
    parser.add_argument("--cpu", help="folder of the parts' times files (total, tools, build, test, signoff.NAME)")
    args = parser.parse_args(argv)
    try:
        lines, _ = table(args.folders)
        if args.cpu:
            lines += accounts(args.cpu, args.folders)[0]
    except RecordError as error:
        print(f"bench_cpu: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
