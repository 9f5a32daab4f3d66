# Amelok

Amelok is a 1.6 GHz spread-spectrum clock generator for a system-on-chip, designed at transistor level on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). A fractional-N loop locks a coupled differential three-stage ring to 533.3 MHz from a 100 MHz reference. An edge combiner turns the ring's six phases into a current at three times the ring, which injection-locks an LC tank at 1.6 GHz, and a CML-to-CMOS buffer drives the clock tree. A MASH 1-1 sets the fractional division ratio and will carry a 0.5 % triangular down-spread at 31.5 kHz below N = 16/3. Calibration logic will pick the ring band and the tank code and keep the loop locked while the spread runs. In this first closed loop every analog block is transistors and the MASH acts through ngspice's d_cosim, while the band and tank codes come from preset runs. The calibration logic and the spread are designed (`doc/logic.rst`) but not built yet.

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

The figures come from the schematics (no block is drawn yet) and from the runs named beside them. The loop bench runs the specification's two runs at every corner, because the whole transistor loop takes about 6 CPU seconds a nanosecond: a settling run of 1.5 us with the oscillator and divider behavioural (fitted at that corner from the ring's own short runs) around the transistor PFD, pump and filter, and ten reference cycles of the whole transistor loop started in lock. Corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, worst passives), fast (ff, 1.26 V, -40 C, best passives).

| Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lock error: largest 12-cycle mean PFD error over the last 48 cycles, after a step of at least 1 ns (ps) | at most 200 | 90 | 158 | 76 | loop bench, settling run (behavioural oscillator and divider, transistor PFD, pump and filter) |
| Start error of that step (ns) | at least 1 | 1.05 | 1.43 | 1.04 | loop bench, settling run |
| Divider periods that differ from the MASH's word, of 11 | 0 | 0 | 0 | 0 | loop bench, ten-cycle run of the whole transistor loop (schematic) |
| vctrl correction after a 0.2 ns reference lead (mV) | positive | +18 | +20 | +17 | loop bench, ten-cycle run (schematic) |
| Supply power in lock, 300 fF load included (mW) | at most 18 at tt | 5.8 | 5.0 | 6.7 | loop bench, ten-cycle run (schematic) |
| Lowest output frequency of the band run holding 1.6 GHz, counted at the tank (GHz) | at most 1.56 | 1.400 | 1.373 | 1.480 | range bench (schematic) |
| Highest output frequency of that run (GHz) | at least 1.64 | 1.883 | 1.776 | 1.858 | range bench (schematic) |
| Smallest overlap of adjacent bands in that run (% of a step) | at least 20 | 837 | 442 | 793 | range bench (schematic) |
| Largest band step on the ring (%) | at most 5 (plan) | 4.7 | 5.2 | 4.1 | range bench, ring runs (schematic) |
| Fine range of the lock band, 0.35 to 0.80 V (%) | at least 14 (plan) | 26.7 | 18.5 | 29.9 | range bench, ring runs (schematic) |
| Oscillator gain at the ring near lock (MHz/V) | | 317 | 221 | 355 | loop bench, preset runs (schematic) |
| Lock band and tank code found by the preset runs | | band 17, tank 7 | band 11, tank 7 | band 25, tank 7 | loop bench, preset runs (schematic) |
| Tank swing at 1.6 GHz (mV differential peak) | at least 300 at slow, both temperature ends, with the trim's code | 829 (code 7) | 549 (code 3, 125 C only) | 1016 (code 11) | combiner block bench at tt and scratch runs of it at the corners (schematic), not the swing bench |

The whole transistor loop, with every block as transistors and the MASH through d_cosim, runs at 6 to 7 CPU seconds a nanosecond at tt, so its 1.5 us run (`make loop-full`) takes about 2.5 hours and was not completed in this work. A 600 ns run of it at tt (`AMELOK_STOP_NS=600 make loop-full`, 50 CPU minutes) started with an error of 1.05 ns and ended with a 12-cycle mean error of 655 ps, still falling (`doc/lock_transient_transistors.png`), at 5.83 mW and a 1.602 GHz output. It has not settled to 200 ps. In the whole deck the ring runs about 1.2 % slower at the preset vctrl than in the short ring runs that find the preset, because those load the ring with capacitors in place of the combiner, divider and pump. The loop has to pull vctrl up by about 20 mV, and that frequency error settles with the filter zero's time constant (0.9 us). The settling run does not see this, since its oscillator is fitted to the same short runs, and the ten-cycle run's correction has the right sign for both reasons. The preset is to be taken from the whole deck's own count, and this is on the pending list.

The lock transients of both runs are plotted in `doc/lock_transient.png` (settling run) and `doc/lock_transient_transistors.png` (whole transistor loop), and the tuning curves in `doc/tuning_curves.png`.

The rows of the model (bandwidth, peaking, cold start, ramp, jitter, spread depth, agreement), the spur and swing benches, the calibration logic and its flow, and the drawn combiner are not built yet. Two stretch rows (ref_spur, spread_depth) gate nothing and are not measured yet.

Every row of the specification that is not met yet, and every part not built yet, is listed with its reason in `signoff/pending`, which CI prints.

## Running it

The project needs the sign-off command `signoff`, installed on this machine kind, with ngspice 45, Icarus Verilog, Verilator, Yosys, g++ and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the tools and the logic, runs the loop bench at tt and writes `doc/lock_transient.png` | about 30 minutes (presets 4, settling run 7, ten-cycle run 15 CPU minutes) |
| `make test` | builds everything from source and runs the measurement tests, the MASH's self-checking test, lint and synthesis | about 1 minute |

Other targets: `make range` (tuning range at tt, writes `doc/tuning_curves.png`), `make loop-full` (the whole transistor loop for 1.5 us at tt), `make behav` (the behavioural loop used to set the loop values), `make tables` (sizing tables from ngspice sweeps), `make signoff` (every bench at every corner, as CI runs it). `CORNER=slow` or `CORNER=fast` runs a bench at another corner. CI (`.ci/run`) builds from source, runs `make test`, prints the pending list and runs `signoff run signoff/amelok.toml`. The last CI run on a clean clone took 50 minutes of wall time on 8 cores (165 CPU minutes), sharing the machine with one other simulation.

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
