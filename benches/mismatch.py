#!/usr/bin/env python3
"""The pump's figures under mismatch, one row a sample, from a signoff sim folder."""

import argparse
import math
import re
import sys
from pathlib import Path

# bench, figure, heading, digits, how the worst is picked
FIGURES = (
    ("cp", "mismatch_worst_pct", "mismatch (%)", 3, "magnitude"),
    ("pump", "ref_spur_dbc", "ref_spur (dBc)", 2, "highest"),
)


class Miss(Exception):
    pass


def run_folder(root, bench, corner, seed):
    folder = Path(root, "spec", bench, f"{corner}_sample_{seed}")
    if not folder.is_dir():
        raise Miss(f"{bench}: no run folder {folder}")
    return folder


def check_header(folder, bench, seed):
    # A deck bench's header is inside its run.sp, a command bench's in header.spice.
    header = next((folder / name for name in ("header.spice", "run.sp") if (folder / name).is_file()), None)
    if header is None:
        raise Miss(f"{bench}: no header.spice or run.sp in {folder}")
    text = header.read_text(errors="replace")
    seeds = re.findall(r"(?im)^\.option\s+seed=(\d+)\b", text)
    if seeds != [str(seed)]:
        raise Miss(f"{bench}: {header} sets seed {', '.join(seeds) or 'none'}, not {seed}")
    if not re.search(r"(?im)^\.lib\s+\S+\s+mos_\w+_mismatch\s*$", text):
        raise Miss(f"{bench}: {header} loads no mismatch models")


def read_figure(folder, bench, name):
    log = next((folder / file for file in ("command.log", "run.log") if (folder / file).is_file()), None)
    if log is None:
        raise Miss(f"{bench}: no command.log or run.log in {folder}")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log.read_text(errors="replace"))
    if not found:
        raise Miss(f"{bench}: {log} prints no {name}")
    if len(found) > 1:
        raise Miss(f"{bench}: {log} prints {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise Miss(f"{bench}: {log} prints {name} = {found[0]!r}") from None
    if not math.isfinite(value):
        raise Miss(f"{bench}: {log} prints {name} = {found[0]}")
    return value


def worst(values, rule):
    """Index of the worst value, the first of equals."""
    key = abs if rule == "magnitude" else (lambda value: value)
    best = 0
    for index, value in enumerate(values):
        if key(value) > key(values[best]):
            best = index
    return best


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the folder that signoff sim wrote (its --out)")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--seeds", required=True, help="the seeds in sample order, separated by spaces")
    args = parser.parse_args(argv)

    seeds = args.seeds.split()
    if not seeds or not all(seed.isdigit() and int(seed) > 0 for seed in seeds) or len(set(seeds)) != len(seeds):
        print(f"mismatch: '{args.seeds}' is not a list of distinct seeds", file=sys.stderr)
        return 2

    # Every sample's figures
    table, misses = [], []
    for seed in seeds:
        row = []
        for bench, name, *_ in FIGURES:
            try:
                folder = run_folder(args.folder, bench, args.corner, seed)
                check_header(folder, bench, seed)
                row.append(read_figure(folder, bench, name))
            except Miss as miss:
                misses.append(f"sample with seed {seed}, {miss}")
                row.append(None)
        table.append(row)

    # Table and worst
    headings = ["sample", "seed"] + [heading for _, _, heading, *_ in FIGURES]
    print("  ".join(f"{heading:>14}" for heading in headings))
    for sample, (seed, row) in enumerate(zip(seeds, table), 1):
        cells = [str(sample), seed] + ["none" if value is None else f"{value:.{digits}f}"
                                       for value, (_, _, _, digits, _) in zip(row, FIGURES)]
        print("  ".join(f"{cell:>14}" for cell in cells))
    for column, (bench, name, _, digits, rule) in enumerate(FIGURES):
        values = [row[column] for row in table]
        if None in values:
            continue
        index = worst(values, rule)
        print(f"worst_{name} = {values[index]:.{digits}f} (sample {index + 1}, seed {seeds[index]})")

    for miss in misses:
        print(f"mismatch: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
