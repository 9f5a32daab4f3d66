#!/usr/bin/env python3
"""Writes nominal.txt: a linear, temperature-independent loop for the model's known-answer tests."""

import sys

GRID = [0.35, 0.40, 0.45, 0.50, 0.55, 0.575, 0.60, 0.65, 0.70, 0.75, 0.80]
TEMPS = [-40, 27, 125]
LOCK_HZ = 16 / 3 * 100e6
KV = 317e6


def row(key, values):
    return f"{key} = " + " ".join(f"{v:.9g}" for v in values)


def main(path):
    lines = [
        "# Written by nominal.py: ring linear at 317 MHz/V through 533.33 MHz at 0.575 V in band 16,",
        "# 9 uA of pump at code 4, no mismatch, the same at every temperature",
        row("vdd_v", [1.2]),
        row("temps_c", TEMPS),
        row("vgrid_v", GRID),
        row("band_ref", [16]),
        row("bias_start_s", [0.5e-6]),
    ]
    for t in TEMPS:
        lines += [
            "",
            row(f"ring_f_hz@{t}", [LOCK_HZ + KV * (v - 0.575) for v in GRID]),
            row(f"ring_band_f_hz@{t}", [LOCK_HZ * 1.046 ** (16 - b) for b in range(32)]),
            row(f"copy_i_a@{t}", [10e-6] * len(GRID)),
            row(f"icp_ratio@{t}", [0.9 * 1.2 ** (c - 4) for c in range(8)]),
            row(f"pump_mismatch@{t}", [0.0] * len(GRID)),
            row(f"pfd_overlap_s@{t}", [150e-12]),
            row(f"lpf_r_ohm@{t}", [17.7e3]),
            row(f"lpf_c1_f@{t}", [50e-12]),
            row(f"lpf_c2_f@{t}", [1.27e-12]),
            row(f"vpre_v@{t}", [0.575]),
            row(f"vcmon_hi_v@{t}", [0.75]),
            row(f"vcmon_lo_v@{t}", [0.40]),
            row(f"tank_free_hz@{t}", [1.6e9 * (1 + 0.01 * (7 - c)) for c in range(16)]),
            row(f"tank_lock_frac@{t}", [0.05]),
            row(f"tank_swing_mv@{t}", [800 - 20 * abs(c - 7) for c in range(16)]),
            row(f"peakdet_beat_factor@{t}", [0.5]),
            row(f"peakdet_thr_mv@{t}", [400 * 1.06 ** c for c in range(16)]),
        ]
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "nominal.txt")
