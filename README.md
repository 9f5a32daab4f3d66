# Amelok

Amelok is a 1.6 GHz spread-spectrum clock generator for a system-on-chip, designed at transistor level on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). A fractional-N loop locks a coupled differential three-stage ring to 533.3 MHz from a 100 MHz reference. An edge combiner turns the ring's six phases into a current at three times the ring, which injection-locks an LC tank at 1.6 GHz, and a CML-to-CMOS buffer drives the clock tree. A MASH 1-1 sets the fractional division ratio and carries a 0.5 % triangular down-spread at 31.5 kHz below N = 16/3. Calibration logic picks the ring band, the pump code and the tank code after reset, and keeps the loop locked while the spread runs.

Every analog block is transistors, and the combiner core is drawn and extracted into every bench that holds it. The logic is SystemVerilog. A C++17 event-driven model around the Verilated logic gives the rows that the specification assigns to the model, such as the loop bandwidth, the cold start and the temperature ramp.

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

The datasheet gives the pins, the registers, the start-up sequence, the spread and the power.

## Results

The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, worst passives) and fast (ff, 1.26 V, -40 C, best passives). The rows and their limits are the specification's, as `signoff/amelok.limits.toml` and `signoff/combiner.limits.toml` hold them. In the Source column, "schematic" and "extracted" name the netlist that the bench simulated (extracted means the drawn combiner core with its wiring capacitance, beside every other block's schematic), "model" a figure of the event-driven model fitted to the blocks at that corner, and "RTL" or "routed logic" a row of the logic.

The table between the two marker lines below is written by `make results COMMIT=<hash>` (`doc/results.py`) from the sign-off reports of one CI run, and it names the commit that the run built. A row that the run does not meet stands in `signoff/pending` with its reason, and CI prints that list.

<!-- results: begin -->

<!-- results: end -->

The IP's power is the analog part's power row plus the logic's, as the datasheet's Power section gives them.

## Running it

The project needs these tools on `PATH`. They are listed once in `.ci/tools`, which `.ci/run` reads: it installs a missing Debian package after `apt-get update` and stops with a message when an EDA tool of the machine image is missing. The IHP SG13G2 kit must be under `PDK_ROOT` (default `/opt/pdk`).

| Tool | Used for |
|---|---|
| `signoff` | the sign-off command: every row, the layout checks, the lock check and the planted faults |
| `ngspice` | every bench, and the measurement tests' known-answer waveforms |
| `iverilog`, `vvp` | the MASH in the loop decks (d_cosim), the logic's testbenches and its reset test |
| `verilator` | the logic inside the model and the logic bench, and lint |
| `yosys` | the logic's synthesis check and the flow |
| `openroad` | the logic through the kit's stock OpenROAD flow (`FLOW_HOME`) |
| `klayout` | the kit's PCells for the combiner core, its DRC deck and LVS deck |
| `magic`, `netgen` | extraction and LVS under `signoff` |
| `python3` | plots, the flow's and the results' readers, and a venv under `build/venv` (gdstk and matplotlib from PyPI) |
| `make`, `g++`, `git`, `rsync`, `patch` | the build, the C++17 tools, the locked copies and the planted faults |

`signoff` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`.

Two commands do the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | builds the tools, the logic, the model and the combiner core's layout, runs the loop bench at tt (the closed loop) and writes `doc/lock_transient.png` |
| `make test` | builds everything from source and runs the tests that CI calls: the measurement, model, jitter and characterisation tests, the logic's testbenches, its reset test, lint and synthesis, the layout's LVS wrapper, the flow's and the results' readers |

`CORNER=slow` or `CORNER=fast` runs a bench target at another corner.

| Target | What it does |
|---|---|
| `make model` | the model bench: block characterisation, then the model's rows (at tt also the phase noise by source) |
| `make range` | the tuning range over every band, and `doc/tuning_curves.png` |
| `make loop-full` | the whole transistor loop for 1.5 us, over an hour of CPU at tt, never in CI |
| `make crossings` | every block's own bench at the crossings of the specification's ranges, never in CI |
| `make flow` | the logic through the kit's stock OpenROAD flow under `build/flow` |
| `make layout` | the combiner core's GDS under `build/gds` and `doc/combiner_layout.png` |
| `make layout-lvs` | the kit's KLayout LVS deck on the drawn core |
| `make behav`, `make tables` | a behavioural loop around the transistor pump and filter, and the sizing tables; neither is a sign-off bench |
| `make signoff` | the chip's configuration, as CI runs it |
| `make results COMMIT=<hash>` | the results table above and in the datasheet, from the sign-off reports under `build/signoff` |

CI (`.ci/run`) builds from source, draws the combiner, prints the pending list, runs `make test` beside `signoff run signoff/combiner.toml` and `signoff run signoff/amelok.toml`, and prints its wall time and CPU minutes. It chooses how many bench runs go at once from `nproc`, so that the simulations in flight stay near the number of cores (a bench run holds about two, since the loop, model and range benches run decks side by side), and on four cores or more the combiner's configuration runs beside the chip's. Every command bench ends by printing its own CPU minutes (`bench_cpu_minutes`), and `.ci/bench_cpu.py` lists them for every bench run and every fault's rerun.

## Layout

The combiner core is the one drawn block (`layout/combiner.py`). A short script draws each device with the kit's own PCells in one `klayout -zz` step, then places and wires them with gdstk, common-centroid about the tank's axis. The twelve arms of n1 and n2 alternate in one row, each phase enters on its own Metal2 trunk and drives four gates, the PMOS pair is interleaved ABBA, the tail sits on the axis, and the bank's caps and switches sit in a row above. n1 and n2 leave on TopMetal2 toward the coil, which stays a pi model outside the cell. The cell is 173.6 by 70.4 um, and its extraction gives 79 fF on each tank node and 18.6 fF on each phase (the layout document's Area and wiring capacitance section).

`signoff run signoff/combiner.toml` checks the core with the kit's KLayout DRC deck and signoff's LVS, extracts its capacitance, and runs the core's own swing row at every corner. Its fault draws bank bit 2's caps at bit 1's size, which LVS catches. `signoff/amelok.toml` takes the extracted core in every bench that holds the combiner, and the top level keeps only the wire loads outside the cell (5 fF on each phase, 8 fF on each tank node).

![combiner layout](doc/combiner_layout.png)

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one SPICE subcircuit a block; `amelok.spice` (top level with wire loads) and `mmd.spice` (divider chain) are the levels above |
| `layout/` | the combiner core's layout script (kit PCells by klayout, placement and wiring by gdstk) and the kit LVS deck's wrapper |
| `rtl/` | SystemVerilog: the calibration logic (`amelok_logic`), the MASH and its d_cosim wrapper |
| `model/` | C++17 event-driven model (`amelok-model`), its tests, the logic bench around the Verilated logic, the jitter estimate |
| `benches/` | ngspice block benches; the command benches `range`, `spur`, `swing`, `pump`, `loop`, `model` (characterisation), `logic`, the noise part and the crossings |
| `flow/` | the logic's OpenROAD flow script, its configuration and constraints, and the reading of its reports with their tests |
| `meas/` | C++17 measurement tool `amelok-meas` and its tests |
| `tools/` | C++17 sizing-table builder `amelok-tables` |
| `signoff/` | the configurations, the locked limits (equal copies) and the pending list |
| `tests/` | test inputs of our own (`tests/cases/`), the logic's testbenches, planted faults |
| `doc/` | datasheet, logic, model, characterisation, jitter, pump, spur, swing, crossings, layout, design review, design failures, history of earlier runs, plots, the results generator |

The plots in `doc/` are written by `doc/plots.py` from the bench runs named in their captions.
