# Amelok

Amelok is a 1.6 GHz spread-spectrum clock generator for a system-on-chip, designed at transistor level on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). A fractional-N loop locks a coupled differential three-stage ring to 533.3 MHz from a 100 MHz reference. An edge combiner turns the ring's six phases into a current at three times the ring, which injection-locks an LC tank at 1.6 GHz, and a CML-to-CMOS buffer drives the clock tree. A MASH 1-1 carries a 0.5 % triangular down-spread at 31.5 kHz below N = 16/3. Calibration logic picks the ring band and the tank code and keeps the loop locked while the spread runs.

```
REF ─► PFD ─up/dn─► CP ─► LPF ─vctrl─┬─► VtoI ─iring─► RING (band[4:0]) ─6 phases─► RINGBUF ─ph0..5─► COMBINER (tank[3:0]) ─n1,n2─► OUTBUF (en) ─► CLKOUT, 300 fF
        ▲            ▲ icp = k·iring │                                                  │ ckring             │                 │
        │            └───────────────┼── (mirror from VtoI) ◄───────────────────────────┼────────────────────│── COIL (pi, Q 10)│
        │                            └─► VCMON ─ vc_hi, vc_lo ─┐                        │                    │                 │
        └──── ckdiv ◄── MMD 4..15 ◄── p[3:0] ◄── LOGIC ◄───────┴── amp_ok ◄── PEAKDET ◄──┼────────────────────┘                 │
                                                 (MASH, spread, sequencer, band search, tank trim, lock detect, registers)    │
BIAS (beta multiplier) ─► VtoI, tail, CP replica, PEAKDET, VCMON                                                              │
```

## Results

RESULTS_TABLE

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Running it

The project needs the sign-off command `signoff`, installed on this machine kind, with ngspice 45, Icarus Verilog, Verilator, Yosys, g++ and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the tools and the logic, runs the loop bench at tt and writes `doc/lock_transient.png` | LOOP_TIME |
| `make test` | builds everything from source and runs the measurement tests, the MASH's self-checking test, lint and synthesis | about 1 minute |

Other targets: `make range` (tuning range at tt, writes `doc/tuning_curves.png`), `make loop-full` (the whole transistor loop for 1.5 us at tt), `make behav` (the behavioural loop used to set the loop values), `make tables` (sizing tables from ngspice sweeps), `make signoff` (every bench at every corner, as CI runs it). `CORNER=slow` or `CORNER=fast` runs a bench at another corner. CI (`.ci/run`) builds from source, runs `make test`, prints the pending list and runs `signoff run signoff/amelok.toml`. CI_TIME

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block; `amelok.spice` (top level with wire loads) and `mmd.spice` (divider chain) are the levels above |
| `rtl/` | SystemVerilog: the MASH and its d_cosim wrapper |
| `benches/` | ngspice block benches, the command benches `range` and `loop` (bash around ngspice), the behavioural loop |
| `meas/` | C++17 measurement tool `amelok-meas` and its tests |
| `tools/` | C++17 sizing-table builder `amelok-tables` |
| `signoff/` | the configuration, the locked limits (an equal copy) and the pending list |
| `tests/` | the MASH test, the measurement test inputs, planted faults |
| `doc/` | datasheet, logic, design review, design failures, plots |

The plots in `doc/` are written by `doc/plots.py` from the bench runs named in their titles.
