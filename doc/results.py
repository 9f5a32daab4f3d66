#!/usr/bin/env python3
"""Results table of one CI run, from its sign-off reports, for the README and the datasheet."""

import argparse
import csv
import itertools
import json
import math
import os
import re
import sys
import tomllib

CONFIGURATIONS = [("amelok", "the chip's"), ("combiner", "the combiner core's")]
COLUMNS = ["tt", "slow", "fast"]
VERDICTS = {"PASS", "OPEN", "FAIL"}

# Benches that simulate no netlist
NETLIST_FREE = {"logic": "RTL", "flow": "routed logic"}

# Figures that a command bench takes from a run without its drawn cell
RUN_SOURCES = {"loop.lock_error_ps": "settling run: behavioural oscillator and divider, schematic PFD, pump and filter"}

MARKERS = {
    "md": ("<!-- results: begin -->", "<!-- results: end -->"),
    "rst": (".. results: begin", ".. results: end"),
}


class ReportError(Exception):
    pass


class Row:
    def __init__(self, spec, corners, configuration):
        try:
            self.name = spec["name"]
            self.figure = spec["figure"]
            self.unit = spec["unit"]
        except KeyError as missing:
            raise ReportError(f"a [[spec]] row has no {missing}") from None
        self.configuration = configuration
        self.minimum = spec.get("min")
        self.maximum = spec.get("max")
        self.stretch = spec.get("stretch", False)
        self.corners = spec.get("corners", corners)
        self.samples = spec.get("samples")
        self.about = spec.get("about", "")
        at = spec.get("at", {})
        self.conditions = [tuple(f"{key}={value}" for key, value in zip(at, combination))
                           for combination in itertools.product(*at.values())]
        self.temperatures = at.get("temp", [])
        self.bench = self.figure.split(".")[0]
        self.values = []


class Configuration:
    def __init__(self, name, rows, layout_cells, bench_cells):
        self.name = name
        self.rows = rows
        self.layout_cells = layout_cells
        self.bench_cells = bench_cells


def load_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


def as_list(entry):
    return [entry] if isinstance(entry, str) else list(entry)


def read_configuration(path, root, name):
    """The rows of a configuration and its included limits, and which bench holds a drawn cell."""
    parts = [load_toml(path)]
    for include in as_list(parts[0].get("include", [])):
        parts.append(load_toml(os.path.join(root, include)))
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    rows = [Row(spec, corners, name) for part in parts for spec in part.get("spec", [])]
    if not rows:
        raise ReportError(f"{path} and its includes hold no [[spec]] row")

    layout_cells, bench_cells = set(), {}
    for part in parts:
        library = part.get("library", {})
        if "layout" in library:
            layout_cells.update(library.get("cells", []))
        layout_cells.update(cell["name"] for cell in part.get("cell", []) if "layout" in cell)
        for bench in part.get("bench", []):
            if "cell" in bench:
                bench_cells[bench["name"]] = set(as_list(bench["cell"]))
    return Configuration(name, rows, layout_cells, bench_cells)


def parse_where(text):
    words = text.split()
    if not words:
        raise ReportError("a value has no corner")
    corner, conditions, sample = words[0], [], None
    rest = iter(words[1:])
    for word in rest:
        if word == "sample":
            number = next(rest, "")
            if not number.isdigit():
                raise ReportError(f"unreadable sample in '{text}'")
            sample = int(number)
        elif re.fullmatch(r"\w+=\S+", word):
            conditions.append(word)
        else:
            raise ReportError(f"unreadable place '{text}'")
    return corner, tuple(conditions), sample


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a number")
    return value


def read_run(folder, name, rows):
    report_path = os.path.join(folder, "report.json")
    try:
        with open(report_path) as file:
            report = json.load(file)
    except (OSError, ValueError) as error:
        raise ReportError(f"cannot read {report_path}: {error}") from None
    if not isinstance(report, dict) or report.get("name") != name:
        raise ReportError(f"{report_path} is not the report of configuration {name}")
    verdict = report.get("verdict")
    if verdict not in VERDICTS:
        raise ReportError(f"{report_path}: verdict {verdict!r} is not that of a whole run")
    if "spec" in report.get("not_run", []):
        raise ReportError(f"{report_path}: the spec check did not run")
    worst = report.get("figures")
    if not isinstance(worst, dict):
        raise ReportError(f"{report_path} has no figures")

    by_name = {row.name: row for row in rows}
    values_path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(values_path, newline="") as file:
            records = list(csv.reader(file))
    except OSError as error:
        raise ReportError(f"cannot read {values_path}: {error}") from None
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ReportError(f"{values_path} lacks its header line")
    for line, record in enumerate(records[1:], start=2):
        place = f"{values_path} line {line}"
        if len(record) != 5:
            raise ReportError(f"{place}: {len(record)} fields where 5 were expected")
        row_name, where, text, unit, netlist = record
        row = by_name.get(row_name)
        if row is None:
            raise ReportError(f"{place}: row {row_name} is not in the limits")
        if unit != row.unit:
            raise ReportError(f"{place}: unit {unit} where the limits give {row.unit}")
        corner, conditions, sample = parse_where(where)
        if corner not in row.corners:
            raise ReportError(f"{place}: {row_name} is not held at {corner}")
        if not netlist:
            raise ReportError(f"{place}: no netlist named")
        row.values.append((corner, conditions, sample, parse_number(text, place), netlist))

    for row in rows:
        figure = worst.get(f"spec.{row.name}")
        if figure is None and row.values:
            raise ReportError(f"{report_path} has no worst figure for {row.name}, which has values")
        if figure is not None:
            if not row.values:
                raise ReportError(f"{values_path} has no value for {row.name}, which the report judged")
            worst_value = parse_number(str(figure), f"{report_path} spec.{row.name}")
            if not any(math.isclose(value[3], worst_value, rel_tol=1e-9, abs_tol=1e-12)
                       for value in row.values):
                raise ReportError(f"{report_path}: the worst figure of {row.name} is none of its values")
    return verdict


def number(value):
    text = f"{value:.4g}"
    if "e+" in text:
        text = f"{value:.0f}"
    return text


def worst_of(row, values):
    if row.maximum is not None and row.minimum is None:
        return number(max(values))
    if row.minimum is not None and row.maximum is None:
        return number(min(values))
    return f"{number(min(values))} to {number(max(values))}"


def condition_words(conditions):
    words = []
    for condition in conditions:
        key, value = condition.split("=", 1)
        words.append(f"{value} C" if key == "temp" else condition)
    return " ".join(words)


def cell(row, corner, missing):
    if corner not in row.corners:
        return "n/a"
    parts = []
    for conditions in row.conditions or [()]:
        found = [value for value in row.values if value[0] == corner and value[1] == conditions]
        label = f" at {condition_words(conditions)}" if conditions else ""
        if not found:
            missing.append(f"{row.name} at {corner}{label}")
            parts.append(f"no figure{label}")
            continue
        samples = [value[3] for value in found]
        if row.samples:
            text = f"{worst_of(row, samples)} (worst of {len(samples)} samples)"
            if len(samples) != row.samples:
                missing.append(f"{row.name} at {corner}{label}: {len(samples)} of {row.samples} samples")
                text = f"{worst_of(row, samples)} ({len(samples)} of {row.samples} samples)"
        elif len(samples) == 1:
            text = number(samples[0])
        else:
            raise ReportError(f"{row.name} has {len(samples)} values at {corner}{label}")
        parts.append(text + label)
    return ", ".join(parts)


def limit(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{number(row.minimum)} to {number(row.maximum)}"
    elif row.maximum is not None:
        text = f"at most {number(row.maximum)}"
    else:
        text = f"at least {number(row.minimum)}"
    if row.temperatures:
        text += " at " + " and ".join(str(temperature) for temperature in row.temperatures) + " C"
    if row.samples:
        text += f", {row.samples} mismatch samples"
    return text


def source(row, configuration):
    if row.bench in NETLIST_FREE:
        return NETLIST_FREE[row.bench]
    if row.figure in RUN_SOURCES:
        return RUN_SOURCES[row.figure]
    netlists = sorted({value[4] for value in row.values})
    if not netlists:
        return "not run"

    # signoff's netlist label does not say whether a command bench held the drawn cell (it has
    # read "configured", and "schematic" for runs that held the extracted combiner), so a bench
    # that lists its cells is judged from the configuration
    cells = configuration.bench_cells.get(row.bench)
    if cells is not None:
        netlist = "extracted" if cells & configuration.layout_cells else "schematic"
    else:
        netlist = " and ".join(netlists)
    if row.about.startswith("model against"):
        return f"model against {netlist}"
    if row.about.startswith("model"):
        return "model"
    return netlist


def table_rows(configurations, missing):
    table = []
    for configuration, row in [(each, row) for each in configurations for row in each.rows]:
        label = f"{row.name} ({row.unit}{', stretch' if row.stretch else ''})"
        if row.configuration != CONFIGURATIONS[0][0]:
            label += f", {row.configuration} configuration"
        table.append([label, limit(row)] + [cell(row, corner, missing) for corner in COLUMNS]
                     + [row.bench, source(row, configuration)])
    return table


def preamble(commit, verdicts):
    (chip, chip_owner), (core, core_owner) = CONFIGURATIONS
    return (f"Generated by doc/results.py from the sign-off reports of the CI run of commit {commit}, "
            f"in which {chip_owner} configuration ended SIGNOFF {verdicts[chip]} and {core_owner} "
            f"SIGNOFF {verdicts[core]}. A corner marked n/a is one at which the specification does not hold the row.")


HEADER = ["Row", "Limit", "tt", "slow", "fast", "Bench", "Source"]


def markdown(text, table):
    lines = [text, "", "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(entry.replace("|", "/") for entry in row) + " |" for row in table]
    return "\n".join(lines) + "\n"


def restructured(text, table):
    lines = [text, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [HEADER] + table:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def carry(path, fragment, style):
    begin, end = MARKERS[style]
    try:
        with open(path) as file:
            lines = file.read().split("\n")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise ReportError(f"{path} needs one line '{begin}' and, after it, one line '{end}'")
    first, last = lines.index(begin), lines.index(end)
    text = "\n".join(lines[:first + 1] + [""] + fragment.rstrip("\n").split("\n") + [""] + lines[last:])
    with open(path, "w") as file:
        file.write(text)


def style_of(path):
    extension = os.path.splitext(path)[1]
    if extension == ".md":
        return "md"
    if extension == ".rst":
        return "rst"
    raise ReportError(f"{path} is neither Markdown (.md) nor reStructuredText (.rst)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--commit", required=True, help="the commit that the CI run built")
    parser.add_argument("--reports", default="build/signoff", help="folder holding amelok/ and combiner/")
    parser.add_argument("--configs", default="signoff", help="folder holding the configurations NAME.toml")
    parser.add_argument("--root", default=".", help="the project's root, which their includes are relative to")
    parser.add_argument("--into", action="append", default=[], help="file to carry the table between its markers")
    parser.add_argument("--format", choices=sorted(MARKERS), default="md", help="format printed without --into")
    options = parser.parse_args(argv)

    if not re.fullmatch(r"[0-9a-f]{7,40}", options.commit):
        print(f"results: '{options.commit}' is not a commit hash", file=sys.stderr)
        return 2

    try:
        configurations, verdicts = [], {}
        for name, _ in CONFIGURATIONS:
            configuration = read_configuration(os.path.join(options.configs, f"{name}.toml"), options.root, name)
            verdicts[name] = read_run(os.path.join(options.reports, name), name, configuration.rows)
            configurations.append(configuration)
        missing = []
        table = table_rows(configurations, missing)
        text = preamble(options.commit, verdicts)
        fragments = {"md": markdown(text, table), "rst": restructured(text, table)}
        styles = [style_of(path) for path in options.into]
        for path, style in zip(options.into, styles):
            carry(path, fragments[style], style)
        if not options.into:
            sys.stdout.write(fragments[options.format])
    except ReportError as error:
        print(f"results: {error}", file=sys.stderr)
        return 2

    for item in missing:
        print(f"results: no figure for {item}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
