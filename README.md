# Amelok

Amelok is a 1.6 GHz spread-spectrum clock generator for a system-on-chip, designed at transistor level on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). A fractional-N loop locks a coupled differential three-stage ring to 533.3 MHz from a 100 MHz reference. An edge combiner turns the ring's six phases into a current at three times the ring, which injection-locks an LC tank at 1.6 GHz, and a CML-to-CMOS buffer drives the clock tree. A MASH 1-1 sets the fractional division ratio and carries a 0.5 % triangular down-spread at 31.5 kHz below N = 16/3. Calibration logic picks the ring band, the pump code and the tank code, and keeps the loop locked while the spread runs. Every analog block is transistors; the logic is SystemVerilog, and a C++17 event-driven model around the Verilated logic gives the rows that the specification assigns to the model.

```
REF ─► PFD ─up/dn─► CP ─► LPF ─vctrl─┬─► VtoI ─iring─► RING (band[4:0]) ─6 phases─► RINGBUF ─ph0..5─► COMBINER (tank[3:0]) ─n1,n2─► OUTBUF (en) ─► CLKOUT, 300 fF
        ▲            ▲ icp = k·iring │                                                  │ ckring             │                 │ ckfree
        │            └───────────────┼── (mirror from VtoI) ◄───────────────────────────┼────────────────────│── COIL (pi, Q 10)├─► TANKDIV ÷16 ─cktank─┐
        │                            └─► VCMON ─ vc_hi, vc_lo ─┐                        │                    │                                        │
        └──── ckdiv ◄── MMD 4..15 ◄── p[3:0] ◄── LOGIC ◄───────┴── amp_ok ◄── PEAKDET ◄──┼────────────────────┘                                        │
                                                 ▲ (MASH, spread, sequencer, band search, icp table, tank trim, lock detect, registers)              │
                                                 └────────────────────────────────────────────────────────────────────────────────────────────────────┘
BIAS (beta multiplier) ─► VtoI, tail, CP, PEAKDET, VCMON
```

## Results

Every figure comes from the schematics (no block is drawn yet) or from the model fitted to them, and names its run. The tables of every row at every corner come from the last CI run's `signoff run`; until it is recorded here, the figures below are from single-corner runs at tt (`signoff sim ... --corner tt`).

| Row | Limit | tt | Run |
|---|---|---|---|
| loop_bandwidth (MHz) | 1.2 to 3.2 | 2.01 | model bench (model) |
| loop_peaking (dB) | at most 1.5 | 0.79 | model bench (model) |
| cold_start (us) | at most 30 | 25.3 | model bench (model, Verilated logic) |
| ramp_lock, ramp_band (events) | 0, 0 | 0, 0 | model bench, three 10 ms ramps (model) |
| jitter (ps rms, 10 kHz to 40 MHz) | at most 30 | 11.0 | model bench, random sources only (model from .noise and the ring's impulse sensitivity) |
| spread_depth (%) | 0.47 to 0.53 (stretch) | 0.50 | model bench (model) |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0 of 15, 15, 0 | logic bench (Verilated logic around the model; Icarus reset test) |

The whole transistor loop's 1.5 us run at tt (`make loop-full`, 102 CPU minutes, 195,040 time steps) ended at 385 ps of 12-cycle mean error against the 200 ps limit, at 5.75 mW and a 1.6007 GHz output: it was run before the PFD's start state was mended (doc/failures.rst), and its start pulled vctrl down by 110 mV.

## Running it

The project needs the sign-off command `signoff`, installed on this machine kind, with ngspice 45, Icarus Verilog, Verilator, Yosys, g++, Python 3 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the tools, the logic and the model, runs the loop bench at tt (the closed loop) and writes `doc/lock_transient.png` | about 45 minutes on one core for the bench, its characterisation on a second |
| `make test` | builds everything from source and runs the measurement, model, jitter and characterisation tests, the logic's tests, its reset test, lint and synthesis | about 2 minutes |

Other targets: `make range` (tuning range at tt, writes `doc/tuning_curves.png`), `make loop-full` (the whole transistor loop for 1.5 us at tt, about 100 CPU minutes), `make loop-lag` (the whole transistor step run with the reference 1 ns late), `make model` (the model bench at tt), `make crossings` (every block's bench at the specification's crossing corners, about an hour), `make behav`, `make tables`, `make signoff` (everything, as CI runs it). `CORNER=slow` or `CORNER=fast` runs a bench at another corner. CI (`.ci/run`) builds from source, runs `make test`, prints the pending list, runs `signoff run signoff/amelok.toml` and prints its wall and CPU time.

The CI time of the last run is recorded here once it is run.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block; `amelok.spice` (top level with wire loads) and `mmd.spice` (divider chain) are the levels above |
| `rtl/` | SystemVerilog: the calibration logic (`amelok_logic`), the MASH and its d_cosim wrapper |
| `model/` | C++17 event-driven model (`amelok-model`), its tests, the logic bench around the Verilated logic, the jitter estimate |
| `benches/` | ngspice block benches; the command benches `range`, `loop`, `model` (characterisation), `logic`, the noise part and the crossings |
| `meas/` | C++17 measurement tool `amelok-meas` and its tests |
| `tools/` | C++17 sizing-table builder `amelok-tables` |
| `signoff/` | the configuration, the locked limits (equal copies) and the pending list |
| `tests/` | test inputs of our own (`tests/cases/`), the logic's testbenches, planted faults |
| `doc/` | datasheet, logic, model, characterisation, jitter, pump, crossings, design review, design failures, plots |

The plots in `doc/` are written by `doc/plots.py` from the bench runs named in their titles.
