"""Noise figures from the noise bench's runs: ring impulse sensitivity, bias points and spectra."""

import argparse
import bisect
import math
import pathlib
import sys


class BenchError(Exception):
    pass


def read_columns(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            try:
                columns[name].append(float(field))
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {field}") from None
    return columns


def column(columns, name, path):
    if name not in columns:
        raise BenchError(f"{path}: no column {name}")
    return columns[name]


def crossings(time, values, level, rising):
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def mean(values):
    if not values:
        raise BenchError("mean of nothing")
    return sum(values) / len(values)


# Kicked ring against the unkicked copy

def paired_edges(time, kicked, reference, level):
    """Both copies' edges at node a (rising and falling), the reference's rising edges, the period."""
    rises = crossings(time, reference, level, True)
    if len(rises) < 3:
        raise BenchError("the reference ring does not run")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    edges_r = sorted(rises + crossings(time, reference, level, False))
    edges_k = sorted(crossings(time, kicked, level, True) + crossings(time, kicked, level, False))
    return edges_r, edges_k, rises, period


def delays(edges_r, edges_k, start, stop, period):
    """Kicked edge minus reference edge, for the reference's edges from start to stop."""
    found = []
    for edge in edges_r[bisect.bisect_left(edges_r, start):bisect.bisect_left(edges_r, stop)]:
        j = bisect.bisect_left(edges_k, edge)
        near = min((edges_k[n] for n in (j - 1, j) if 0 <= n < len(edges_k)),
                   key=lambda t: abs(t - edge), default=None)
        if near is None or abs(near - edge) > period / 8:
            raise BenchError(f"no kicked edge near {edge:.4e} s")
        found.append((edge, near - edge))
    return found


def kick_shifts(time, kicked, reference, kicks, level, end=None, settle_periods=1.0):
    """Each kick's delay (s) per coulomb, positive when the kicked ring's edges come later, and its
    phase in the reference's cycle (0 at node a's rising crossing). kicks: ascending (time, charge)."""
    edges_r, edges_k, rises, period = paired_edges(time, kicked, reference, level)
    end = time[-1] if end is None else end

    def offset(start, stop):
        found = delays(edges_r, edges_k, start, stop, period)
        if not found:
            raise BenchError(f"no edge between {start:.4e} and {stop:.4e} s")
        return mean([delay for _, delay in found])

    times = [t for t, _ in kicks]
    if any(b - a < 1.5 * settle_periods * period for a, b in zip(times, times[1:])):
        raise BenchError("kicks closer than the settling time")
    if end - times[-1] < 2 * settle_periods * period:
        raise BenchError("the run ends before the last kick settles")
    bounds = [rises[0]] + times + [end]
    windows = [offset(bounds[n] + (settle_periods * period if n else 0), bounds[n + 1] - period / 20)
               for n in range(len(bounds) - 1)]
    results = []
    for n, (when, charge) in enumerate(kicks):
        last = rises[bisect.bisect_right(rises, when) - 1]
        results.append(((when - last) / period % 1.0, (windows[n + 1] - windows[n]) / charge))
    return period, rises, results


def rail_sensitivity(time, kicked, reference, step_at, current, level, settle_periods=5.0):
    """Fractional ring frequency per ampere, from a current step into the kicked ring's rail."""
    edges_r, edges_k, _, period = paired_edges(time, kicked, reference, level)
    found = delays(edges_r, edges_k, step_at + settle_periods * period, time[-1], period)
    if len(found) < 8:
        raise BenchError("fewer than eight edges after the rail step settles")
    t_mean = mean([t for t, _ in found])
    d_mean = mean([d for _, d in found])
    slope = (sum((t - t_mean) * (d - d_mean) for t, d in found)
             / sum((t - t_mean) ** 2 for t, _ in found))
    # later edges (a rising delay) mean a slower ring
    return -slope / current


def periodic_interpolate(samples, phase):
    """Linear interpolation over a cycle of (phase, value) samples."""
    ordered = sorted(samples)
    phases = [p for p, _ in ordered]
    j = bisect.bisect_right(phases, phase)
    p0, v0 = ordered[j - 1] if j > 0 else (ordered[-1][0] - 1.0, ordered[-1][1])
    p1, v1 = ordered[j] if j < len(ordered) else (ordered[0][0] + 1.0, ordered[0][1])
    return v0 + (v1 - v0) * (phase - p0) / (p1 - p0)


# Spectra from .noise

def fit_spectrum(freq, density, f_low, f_high):
    """White level and flicker coefficient (density = white + flicker / f) from two points."""
    s_low = interpolate_log(freq, density, f_low)
    s_high = interpolate_log(freq, density, f_high)
    flicker = max(0.0, (s_low - s_high) * f_low * f_high / (f_high - f_low))
    white = max(0.0, s_high - flicker / f_high)
    return white, flicker


def interpolate_log(freq, density, f):
    if not freq[0] <= f <= freq[-1]:
        raise BenchError(f"{f:g} Hz is outside the sweep")
    j = max(1, bisect.bisect_left(freq, f))
    x0, x1 = math.log(freq[j - 1]), math.log(freq[j])
    y0, y1 = math.log(density[j - 1]), math.log(density[j])
    return math.exp(y0 + (y1 - y0) * (math.log(f) - x0) / (x1 - x0)) if x1 > x0 else density[j]


def read_spectrum(path):
    columns = read_columns(path)
    names = list(columns)
    if len(names) < 2:
        raise BenchError(f"{path}: expected frequency and density")
    freq, density = columns[names[0]], columns[names[1]]
    if any(d <= 0 or math.isnan(d) for d in density):
        raise BenchError(f"{path}: a density is not positive")
    return freq, density


# Subcommands

def biaspoints(args):
    waves = read_columns(args.waves)
    time = column(waves, "time", args.waves)
    level = float(args.level)
    reference = column(waves, "v(a_r)", args.waves)
    rises = [t for t in crossings(time, reference, level, True) if t < float(args.before)]
    if len(rises) < 3:
        raise BenchError("the reference ring does not run before the first kick")
    start, period = rises[-2], rises[-1] - rises[-2]
    nodes = ["a", "b", "c", "an", "bn", "cn", "vring"]
    with open(args.out, "w") as out:
        for j in range(args.points):
            when = start + period * j / args.points
            k = bisect.bisect_left(time, when)
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            values = []
            for node in nodes:
                trace = column(waves, f"v({node}_r)", args.waves)
                values.append(trace[k - 1] + (trace[k] - trace[k - 1]) * share)
            out.write(f"{j / args.points:.6f} " + " ".join(f"{v:.6f}" for v in values) + "\n")


def ring(args):
    waves = read_columns(args.waves)
    time = column(waves, "time", args.waves)
    level = float(args.level)
    kicks = []
    for line in pathlib.Path(args.kicks).read_text().splitlines():
        kind, when, charge = line.split()
        kicks.append((float(when), float(charge)))
    if not kicks:
        raise BenchError(f"{args.kicks}: no kicks")
    kicked, reference = column(waves, "v(a_k)", args.waves), column(waves, "v(a_r)", args.waves)
    period, _, node = kick_shifts(time, kicked, reference, kicks, level, end=args.rail_step)
    sens = rail_sensitivity(time, kicked, reference, args.rail_step, args.rail_current, level)

    # densities into node a at each bias point, white and flicker
    points = []
    for line in pathlib.Path(args.points).read_text().splitlines():
        phase = float(line.split()[0])
        freq, density = read_spectrum(f"{args.spectra}_{len(points)}.txt")
        points.append((phase,) + fit_spectrum(freq, density, args.f_low, args.f_high))

    # six equal nodes; flicker from |h| is an upper estimate, since the node's NMOS and PMOS
    # flicker are independent sources that we cannot separate at the node
    white = 6 * mean([periodic_interpolate(node, p) ** 2 * w for p, w, _ in points])
    flicker = 6 * mean([abs(periodic_interpolate(node, p)) * math.sqrt(k) for p, _, k in points]) ** 2
    signed = 6 * mean([periodic_interpolate(node, p) * math.sqrt(k) for p, _, k in points]) ** 2
    grid = [n / 64 for n in range(64)]
    isf_rms = math.sqrt(mean([periodic_interpolate(node, p) ** 2 for p in grid]))
    isf_dc = mean([periodic_interpolate(node, p) for p in grid])
    figures = {
        "ring_f_hz": 1 / period,
        "ring_fm_white": white,
        "ring_fm_flicker": flicker,
        "ring_fm_flicker_signed": signed,
        "ring_isf_rms_s_per_c": isf_rms,
        "ring_isf_dc_s_per_c": isf_dc,
        "rail_sens_per_a": sens,
    }
    with open(args.isf_out, "w") as out:
        for phase, h in sorted(node):
            out.write(f"{phase:.5f} {h:.6e}\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")


def current(args):
    """White and flicker of a current density, scaled as white x share and flicker x share^2."""
    freq, density = read_spectrum(args.spectrum)
    white, flicker = fit_spectrum(freq, density, args.f_low, args.f_high)
    print(f"white = {white * args.share:.6e}")
    print(f"flicker = {flicker * args.share ** 2:.6e}")


def resistor(args):
    """Series voltage of R from the short-circuit current of R in series with C1."""
    freq, density = read_spectrum(args.spectrum)
    volts = [s * (args.r ** 2 + (1 / (2 * math.pi * f * args.c1)) ** 2) for f, s in zip(freq, density)]
    white, flicker = fit_spectrum(freq, volts, args.f_low, args.f_high)
    print(f"white = {white:.6e}")
    print(f"flicker = {flicker:.6e}")


def edge(args):
    """Timing density of a clock edge: the input-referred noise at the switching point over the
    input's slope. The white part is averaged over the input's edge time, once an edge."""
    columns = read_columns(args.spectrum)
    freq = column(columns, "frequency", args.spectrum)
    density = column(columns, "inoise_spectrum", args.spectrum)
    if any(d <= 0 or math.isnan(d) for d in density):
        raise BenchError(f"{args.spectrum}: a density is not positive")
    if args.slope <= 0 or args.edge_s <= 0:
        raise BenchError("the edge slope and time must be positive")
    white, flicker = fit_spectrum(freq, density, args.f_low, args.f_high)
    variance = white / (2 * args.edge_s) / args.slope ** 2
    print(f"white = {2 * variance / args.rate:.6e}")
    print(f"flicker = {flicker / args.slope ** 2:.6e}")
    print(f"sigma_s = {math.sqrt(variance):.6e}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("biaspoints")
    step.add_argument("waves")
    step.add_argument("--level", required=True)
    step.add_argument("--before", required=True, help="time of the first kick (s)")
    step.add_argument("--points", type=int, default=24)
    step.add_argument("--out", required=True)
    step.set_defaults(run=biaspoints)

    step = commands.add_parser("ring")
    step.add_argument("waves")
    step.add_argument("--kicks", required=True)
    step.add_argument("--level", required=True)
    step.add_argument("--points", required=True, help="the bias points file")
    step.add_argument("--spectra", required=True, help="prefix of the spectra, PREFIX_J.txt")
    step.add_argument("--isf-out", required=True)
    step.add_argument("--rail-step", type=float, required=True, help="time of the rail current step (s)")
    step.add_argument("--rail-current", type=float, required=True, help="the rail current step (A)")
    step.add_argument("--f-low", type=float, default=1e4)
    step.add_argument("--f-high", type=float, default=1e8)
    step.set_defaults(run=ring)

    step = commands.add_parser("current")
    step.add_argument("spectrum")
    step.add_argument("--share", type=float, default=1.0)
    step.add_argument("--f-low", type=float, default=1e4)
    step.add_argument("--f-high", type=float, default=1e8)
    step.set_defaults(run=current)

    step = commands.add_parser("resistor")
    step.add_argument("spectrum")
    step.add_argument("--r", type=float, required=True)
    step.add_argument("--c1", type=float, required=True)
    step.add_argument("--f-low", type=float, default=1e4)
    step.add_argument("--f-high", type=float, default=1e7)
    step.set_defaults(run=resistor)

    step = commands.add_parser("edge")
    step.add_argument("spectrum")
    step.add_argument("--slope", type=float, required=True, help="the input's slope at its crossing (V/s)")
    step.add_argument("--edge-s", type=float, required=True, help="the input's 20 to 80 %% edge time (s)")
    step.add_argument("--rate", type=float, required=True, help="edges a second")
    step.add_argument("--f-low", type=float, default=1e4)
    step.add_argument("--f-high", type=float, default=1e7)
    step.set_defaults(run=edge)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"ring.py {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
