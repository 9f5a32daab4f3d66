#!/usr/bin/env python3
"""Writes tt.txt, slow.txt and fast.txt: plausible model parameters for the logic bench.

They are not characterised. Each corner is built from the first loop's figures in the README
(oscillator gain 317 / 221 / 355 MHz/V, lock band 17 / 11 / 25, band step 4.6 / 5.0 / 4.1 %,
best tank code 7 / 3 / 11, swing 829 / 549 / 1016 mV) and from the plan's budgets (pump code 4
at about 8.3 uA at tt, steps of 1.2, the kit's 10 % passive corners, drift of the ring under 3 %
at fixed vctrl, tank lock range about +-5 %, LSB about 1 %). The model bench replaces them with
characterised files once those exist.
"""

import sys

TEMPS = [-40, 27, 125]
GRID = [0.35, 0.40, 0.45, 0.50, 0.55, 0.575, 0.60, 0.65, 0.70, 0.75, 0.80]
TARGET = 16 / 3 * 100e6

CORNERS = {
    #        vdd   temp  kv     band step   copy     ratio4  r        c     tank swing  lock   overlap bias
    "tt":   (1.20, 27,   317e6, 17, 0.046, 10.0e-6, 0.83,  17.70e3, 1.00, 7,  829,  0.050, 150e-12, 0.6e-6),
    "slow": (1.14, 125,  221e6, 11, 0.050,  9.4e-6, 0.77,  19.47e3, 1.10, 3,  549,  0.045, 190e-12, 0.9e-6),
    "fast": (1.26, -40,  355e6, 25, 0.041, 10.6e-6, 0.925, 15.93e3, 0.90, 11, 1016, 0.055, 120e-12, 0.4e-6),
}


def drift(t):
    """Ring frequency at fixed vctrl against 27 C: +1.0 % at -40 C, -1.8 % at 125 C."""
    d = t - 27
    return 1 - 1.6e-4 * d - 2e-7 * d * d


def row(key, values):
    return f"{key} = " + " ".join(f"{v:.9g}" for v in values)


def corner(name):
    vdd, own, kv, lock_band, step, copy, ratio4, r, c, best_tank, swing, lock, overlap, bias = CORNERS[name]
    # The lock band sits a fifth of a step above the target at the corner's own temperature
    lock_hz = TARGET * (1 + step) ** 0.2
    gain = kv / lock_hz
    lines = [
        f"# Written by plausible.py ({name}): plausible figures, not characterised",
        row("vdd_v", [vdd]),
        row("temps_c", TEMPS),
        row("vgrid_v", GRID),
        row("band_ref", [16]),
        row("bias_start_s", [bias]),
    ]
    for t in TEMPS:
        scale = drift(t) / drift(own)
        bands = [lock_hz * scale * (1 + step) ** (lock_band - b) for b in range(32)]
        ring = [bands[16] * (1 + gain * (v - 0.575) - 0.4 * gain * (v - 0.575) ** 2) for v in GRID]
        # Tank: the best code at 1.60 GHz, about 1 % a code, swing falling towards the lock range's edges
        tank_hz = [1.6e9 * (1 + 0.01 * (best_tank - k)) * (1 - 2e-5 * (t - own)) for k in range(16)]
        q_factor = 1 - 0.002 * (t - own)
        swings = []
        for f in tank_hz:
            detune = f / 1.6e9 - 1
            share = 1 - 0.5 * (detune / lock) ** 2 if abs(detune) <= lock else 0.9
            swings.append(swing * q_factor * share)
        lines += [
            "",
            row(f"ring_f_hz@{t}", ring),
            row(f"ring_band_f_hz@{t}", bands),
            row(f"copy_i_a@{t}", [copy * (1 + 1.3 * (v - 0.575)) * (1 - 1e-4 * (t - own)) for v in GRID]),
            row(f"icp_ratio@{t}", [ratio4 * 1.2 ** (k - 4) for k in range(8)]),
            row(f"pump_mismatch@{t}", [0.01 + 0.4 * (v - 0.575) ** 2 for v in GRID]),
            row(f"pfd_overlap_s@{t}", [overlap]),
            row(f"lpf_r_ohm@{t}", [r * (1 + 2e-4 * (t - own))]),
            row(f"lpf_c1_f@{t}", [50e-12 * c]),
            row(f"lpf_c2_f@{t}", [1.27e-12 * c]),
            row(f"vpre_v@{t}", [0.575]),
            row(f"vcmon_hi_v@{t}", [0.75]),
            row(f"vcmon_lo_v@{t}", [0.40]),
            row(f"tank_free_hz@{t}", tank_hz),
            row(f"tank_lock_frac@{t}", [lock]),
            row(f"tank_swing_mv@{t}", swings),
            row(f"peakdet_beat_factor@{t}", [0.55]),
            row(f"peakdet_thr_mv@{t}", [400 * 1.06 ** k for k in range(16)]),
        ]
    return "\n".join(lines) + "\n"


def main(folder):
    for name in CORNERS:
        with open(f"{folder}/{name}.txt", "w") as out:
            out.write(corner(name))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
