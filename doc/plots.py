"""Plots for the README and docs: the lock transient, the step runs and the tuning curves, from bench runs."""

import argparse
import math
import pathlib
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_wrdata(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            continue
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    if not columns[names[0]]:
        raise SystemExit(f"{path}: no data")
    return columns


def lock_transient(run, label, out):
    run = pathlib.Path(run)
    waves = read_wrdata(next(p for p in (run / "loop.txt", run / "settle.txt") if p.exists()))
    errors = [line.split() for line in (run / "lock_error.txt").read_text().splitlines() if not line.startswith("#")]
    time_us = [float(e[0]) * 1e6 for e in errors]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot([t * 1e6 for t in waves["time"]], waves["v(vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(textwrap.fill(label, 80), fontsize=8)
    bottom.plot(time_us, [float(e[1]) for e in errors], ".", markersize=2, label="each cycle")
    bottom.plot(time_us, [float(e[2]) for e in errors], linewidth=1.2, label="12-cycle mean")
    bottom.axhline(200, color="grey", linewidth=0.5)
    bottom.axhline(-200, color="grey", linewidth=0.5)
    bottom.set_ylabel("PFD phase error (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def read_table(path, columns):
    rows = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) < columns for row in rows):
        raise SystemExit(f"{path}: expected at least {columns} columns a row")
    return [[float(field) for field in row] for row in rows]


def step_runs(run, label, out):
    run = pathlib.Path(run)
    figure, (error_axes, vctrl_axes, charge_axes) = plt.subplots(3, 1, figsize=(6.4, 5.6), sharex=True)
    for name, title, colour in (("step", "reference 1 ns early", "tab:blue"), ("lag", "reference 1 ns late", "tab:red")):
        waves = read_wrdata(run / f"{name}.txt")
        errors = read_table(run / f"{name}_lock.txt", 3)
        charges = read_table(run / f"{name}_charge.txt", 3)
        error_axes.plot([row[0] * 1e9 for row in errors], [row[1] for row in errors], ".", color=colour, markersize=4, label=title)
        error_axes.plot([row[0] * 1e9 for row in errors], [row[2] for row in errors], color=colour, linewidth=1.0,
                        label="running 12-cycle mean" if name == "lag" else None)
        vctrl_axes.plot([t * 1e9 for t in waves["time"]], [v * 1e3 for v in waves["v(vctrl)"]], color=colour, linewidth=0.6,
                        label="vctrl" if name == "lag" else None)
        vctrl_axes.plot([t * 1e9 for t in waves["time"]], [v * 1e3 for v in waves["v(xdut.xlpf.zero)"]], color=colour,
                        linewidth=1.2, linestyle="--", label="zero node" if name == "lag" else None)
        charge_axes.bar([row[0] * 1e9 + (-1.2 if name == "step" else 1.2) for row in charges], [row[2] for row in charges],
                        width=2.2, color=colour)
    error_axes.axhline(0, color="grey", linewidth=0.5)
    error_axes.set_ylabel("PFD error (ps)")
    error_axes.legend(fontsize=7)
    error_axes.set_title(textwrap.fill(label, 80), fontsize=8)
    vctrl_axes.set_ylabel("voltage (mV)")
    vctrl_axes.legend(fontsize=7)
    charge_axes.axhline(0, color="grey", linewidth=0.5)
    charge_axes.set_ylabel("charge a cycle (fC)")
    charge_axes.set_xlabel("time from the pinned state (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def tuning_curves(run, label, out):
    rows = [line.split() for line in (pathlib.Path(run) / "ring_table.txt").read_text().splitlines() if line.strip()]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for band, low, high in rows:
        axes.plot([0.35, 0.80], [float(low) / 1e9, float(high) / 1e9], linewidth=0.8)
        axes.annotate(band, (0.80, float(high) / 1e9), fontsize=5)
    axes.axhspan(1.56, 1.64, color="grey", alpha=0.3)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("3 x ring frequency (GHz)")
    axes.set_title(textwrap.fill(label, 80), fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def phase_noise(spectra, label, out):
    rows = [line.split() for line in pathlib.Path(spectra).read_text().splitlines() if line.strip()]
    names = rows[0][1:]
    data = [[float(field) for field in row] for row in rows[1:]]
    if not data or rows[0][0] != "f_hz" or any(len(row) != len(names) + 1 for row in data):
        raise SystemExit(f"{spectra}: expected f_hz and one column a source")
    offsets = [row[0] for row in data]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    for index, name in enumerate(names, start=1):
        axes.semilogx(offsets, [row[index] for row in data], linewidth=0.9, label=name)
    total = [10 * math.log10(sum(10 ** (value / 10) for value in row[1:])) for row in data]
    axes.semilogx(offsets, total, color="black", linewidth=1.4, label="total")
    axes.axvspan(10e3, 40e6, color="grey", alpha=0.12)
    axes.set_ylim(max(min(total) - 50, -200), max(total) + 10)
    axes.set_xlabel("offset from 1.6 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(textwrap.fill(label, 80), fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plot", choices=["lock", "steps", "tuning", "noise"])
    parser.add_argument("run", help="the run folder of a loop or range bench")
    parser.add_argument("label", help="the run's name, printed as the title")
    parser.add_argument("--out", help="the PNG to write (default: doc/lock_transient.png, doc/step_runs.png or doc/tuning_curves.png)")
    args = parser.parse_args()
    if args.plot == "noise":
        phase_noise(args.run, args.label, args.out or "doc/phase_noise.png")
    elif args.plot == "lock":
        lock_transient(args.run, args.label, args.out or "doc/lock_transient.png")
    elif args.plot == "steps":
        step_runs(args.run, args.label, args.out or "doc/step_runs.png")
    else:
        tuning_curves(args.run, args.label, args.out or "doc/tuning_curves.png")


if __name__ == "__main__":
    main()
