# Amelok

Amelok is a 1.6 GHz spread-spectrum clock generator for a system-on-chip, designed at transistor level on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). A fractional-N loop locks a coupled differential three-stage ring to 533.3 MHz from a 100 MHz reference. An edge combiner turns the ring's six phases into a current at three times the ring, which injection-locks an LC tank at 1.6 GHz, and a CML-to-CMOS buffer drives the clock tree. A MASH 1-1 sets the fractional division ratio and carries a 0.5 % triangular down-spread at 31.5 kHz below N = 16/3. Calibration logic picks the ring band, the pump code and the tank code, and keeps the loop locked while the spread runs. Every analog block is transistors, and the combiner core is drawn and extracted into every bench that holds it; the logic is SystemVerilog, and a C++17 event-driven model around the Verilated logic gives the rows that the specification assigns to the model.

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

The combiner core is drawn, and every figure below that holds it comes from its extracted netlist (capacitance only); the other blocks are schematics, and the model is fitted to them at each corner. Corners: tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, worst passives), fast (ff, 1.26 V, -40 C, best passives). "CI rehearsal" is `.ci/run` on a clean clone of commit 5c6a122 with an empty HOME; its rows that do not hold the divider or the logic's spread are those of the design as it stands. The divider and the spread changed after it (commit ab57c0c), so the loop bench's rows come from `signoff sim` of the loop bench at each corner on commit ab57c0c, and the flow's from `make flow` on the same commit. "signoff sim" is a single bench at one corner.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| loop_bandwidth (MHz) | 1.2 to 3.2 | 2.01 | 1.73 | 2.33 | model bench (model), CI rehearsal |
| loop_peaking (dB) | at most 1.5 | 0.80 | 0.76 | 0.84 | as above |
| cold_start (us) | at most 30 | 25.7 | 25.7 | 25.7 | as above (Verilated logic in the model) |
| ramp_lock, ramp_band (events) | 0 | 0, 0 | 0, 0 | 0, 0 | as above, worst of three 10 ms ramps (band at its centre, half a step fast, half a step slow) |
| jitter (ps rms, 10 kHz to 40 MHz) | at most 30 at tt | 11.0 | | | model bench, CI rehearsal (random sources only: ring impulse sensitivity and .noise of every block) |
| spread_depth (%) | 0.47 to 0.53 (stretch) | 0.501 | 0.501 | 0.500 | model bench, CI rehearsal |
| power (mW) | at most 18 at tt | 5.94 | 5.22 | 6.80 | loop bench, whole transistor step run, 100 to 240 ns, the 300 fF load included, signoff sim on ab57c0c |
| lock_typical, lock_corners (ps) | at most 200 | 28 | 10 | 36 | loop bench, settling run (behavioural oscillator and divider fitted at the corner, transistor PFD, pump and filter), as above |
| model_agreement (%) | at most 20 | 1.9 | 1.2 | 2.6 | loop bench, whole transistor step run against the model from the same start, as above |
| range_low, range_high (GHz) | at most 1.56, at least 1.64 | 1.353, 1.869 | 1.410, 1.826 | 1.481, 1.887 | range bench, CI rehearsal |
| band_overlap (% of a step) | at least 20 | 845 | 412 | 1069 | range bench, CI rehearsal |
| ring_spur (dBc) | at most -35 at slow, ten mismatch samples | | -47.2 (worst of ten) | | spur bench, CI rehearsal (doc/spur.rst) |
| tank_swing (mV) | at least 300 at slow, -40 and 125 C | | 438 (-40 C), 391 (125 C) | | swing bench, CI rehearsal (doc/swing.rst) |
| core_swing (mV), combiner configuration | at least 300, -40 and 125 C | 860, 738 | 438, 391 | 964, 855 | swing bench on the core's own configuration, CI rehearsal |
| ref_spur (dBc) | at most -45 (stretch) | -83.9 | -79.4 | -89.7 | pump bench (transistor PFD, pump and filter at the locked phase, the ring's measured gain), CI rehearsal (doc/pump.rst) |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 15, 0 | | | logic bench (Verilated logic around the model; Icarus reset test), signoff sim on ab57c0c |
| flow_drc (violations) | 0 | 0 | | | flow bench, both corners from one run, `make flow` on ab57c0c |
| flow_setup, flow_hold (ns) | at least 0 | -0.22, +0.095 | | | as above, worst of slow and fast with a 5 % derate; setup is not met (signoff/pending) |

The logic through the kit's stock OpenROAD flow (`make flow` on ab57c0c) is 8,844 cells on a 297,591 um2 core (135,717 um2 of cells) and draws 21.1 mW at typical with every clock at 100 MHz and inputs at 10 % of REF, beside the analog part's 5.94 mW at tt (loop bench). About a quarter of the logic's power is the clock of its 977 flip-flops, which run whether or not calibration is active; no clock gating has been done. The flow's own `make lvs` fails as installed and is left out.

At tt the loop bench's step run takes its third start, a conductance that holds vctrl only at the operating point (slow and fast take the first, .ic), as in the CI runs before. Every step run counts 0 of its divider periods off the MASH's word. Its correction on the filter's zero node came out negative in this round (-0.67, -0.84 and -0.71 mV at tt, slow and fast, signoff sim on ab57c0c), where the CI run of commit 7234187 gave +1.31, +1.45 and +1.51 mV for the same 1 ns reference lead. The pipelined MASH starts with one more cycle at the integer modulus, so its quantisation phase over the run's first cycles sits about a third of a ring period behind, and the mean phase error over the run falls from 748 to 106 ps at slow: the step that the bench places against the first divider edge is no longer a 1 ns lead on average. The correction's sign is therefore not shown for this design, and the item is open in signoff/pending until the bench places its step against the divider's mean phase.

Other figures, from the CI run of commit 7234187 (before this round's changes to the MASH, the spread and the tank trim; the model bench's figures of the CI rehearsal differ from these by at most 0.01 in the loop-gain factors and 0.1 ps in the MASH jitter):

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Band, pump code and tank code found | 16, 4, 7 | 10, 5, 3 | 25, 4, 9 | model bench's cold start (model), CI run |
| Loop gain Icp R Kv / N against typical, at the corner / at -40 C / at 125 C after a cold start at -40 C | 1.00 / 1.08 / 0.86 | 0.86 / 1.12 / 0.86 | 1.16 / 1.16 / 0.92 | model bench |
| Oscillator gain at lock (MHz/V), pump current (uA) | 326, 8.8 | 248, 8.9 | 362, 10.7 | model bench |
| MASH quantisation jitter, spread off (ps rms) | 9.1 | 7.4 | 11.7 | model bench (never counted as random) |
| Spur near fout +- 33.3 MHz, dither off / on (dBc) | -26.7 / -26.6 | -29.8 / -29.7 | -23.5 / -23.4 | model bench |
| EMI reduction of the spread, peak power in 100 kHz (dB) | 15.9 | 15.7 | 16.0 | model bench |
| Background trim moves in the 10 ms ramp | 31 | 34 | 30 | model bench |
| Preset residual of the whole deck's pinned count (%) | 0.011 | -0.004 | 0.009 | loop bench |
| Whole transistor step run: divider periods off the MASH's word, of 22; zero-node correction for a 1 ns reference lead (mV) | 0, +1.31 | 0, +1.45 | 0, +1.51 | loop bench |
| Tank code, swing (mV), codes of lock range left below / above, at the preset | 7, 820, 7 / 8 | 7, 394, 7 / 8 | 10, 964, 4 / 5 | range bench, CI run |
| Pump up/down mismatch over 0.35 to 0.80 V, worst code (%) | 0.43 | 0.43 | 0.43 | pump block bench, signoff sim at each corner |

The drawn core moved these figures against the schematic CI run: the tank codes found by the model's cold start fell by one to two codes (8, 5, 11 to 7, 3, 9) and the preset's by one (8 to 7 at tt, 11 to 10 at fast), since the layout's 79 fF on each tank node lowers the free-running tank by 1.3 to 2.4 %. The swing at the preset fell from 474 to 394 mV at slow and rose from 778 to 820 mV at tt. The ring's range, the band overlap and the model's loop rows did not move beyond the fourth digit, and the loop's lock error, power and model agreement at slow moved by under 1 % (71 ps, 5.23 to 5.25 mW, 5.3 %). The oscillator gain at lock moved by 1 to 5 % (322 to 326 MHz/V at tt, 245 to 248 at slow, 346 to 362 at fast), while the loop-gain factors stayed at 1.00, 0.86 and 1.16 of typical, so the loop filter and the pump table stay as designed.

The whole transistor step run at tt (22 reference cycles after the step, every block as transistors, the MASH through d_cosim) counted 0 of 22 divider periods off the MASH's word. The model, started from the same divider edge with the same moduli, the zero-node voltage there and the ring at the whole deck's pinned count, followed its 12-cycle mean error to 36 ps at worst (3.6 % of the 1 ns step, CI run with the drawn core; 3.5 % on the schematic in the schematic CI run). With the reference 1 ns late instead (`make loop-lag`, tt, on the schematic) the start error was -1085 ps and the zero node fell by 1.80 mV, so the correction has the right sign for both signs of phase error; that run's figures were taken by hand with the bench's commands, because its divider-count step stopped on a record that ended between a clock edge and the divider edge it makes, which the measurement tool now allows for.

The whole transistor loop's 1.5 us run at tt (`make loop-full` on commit eb53b77, with the drawn combiner core extracted, before this round's changes to the divider bench, the MASH, the spread and the tank trim) locked. It started 1067 ps from lock after the preset, and its 12-cycle mean error ended at 54.6 ps against the 200 ps limit, with 5.95 mW and 1.5998 GHz out, in 81.6 CPU minutes and 155,548 time steps (doc/lock_transient_transistors.png). Each cycle's error sits up to 1.25 ns (two thirds of a ring period) either side of that mean, as the MASH's moduli 6, 4, 6 about 16/3 make it. The same run on the schematic core (commit e8babc5) had ended at 54.7 ps, and the run before that, without the PFD's clearing pulse, at 385 ps (doc/failures.rst).

The whole deck runs at about 4 CPU seconds a nanosecond at tt. By device count the output buffer (18 %), the divider (18 %), the PFD (13 %) and the window comparator (12 %) carry most of the 746 MOSFETs, and device evaluation is about 90 % of the time. reltol 5e-3 in the whole-deck decks cut the time points of the step run by 22 % (31,802 to 24,861) and moved its 12-cycle means by at most 2.7 ps, its counts and correction not at all.

## Layout

The combiner core is the one drawn block (`layout/combiner.py`, doc/layout.rst). A short script draws each device with the kit's own PCells in one `klayout -zz` step and places and wires them with gdstk, common-centroid about the tank's axis: the twelve arms of n1 and n2 alternate in one row, each phase enters on its own Metal2 trunk and drives four gates, the PMOS pair is interleaved ABBA, the tail sits on the axis, and the bank's caps and switches sit in a row above, with n1 and n2 leaving on TopMetal2 toward the coil. The cell is 173.6 by 70.4 um (12,227 um2) with 349 fF of wiring in all: 79 fF on each tank node (27 fF of it between them) and 18.6 fF on each phase. `signoff run signoff/combiner.toml` checks it with the kit's KLayout DRC deck and signoff's LVS, extracts its capacitance, and runs the core's own swing row at every corner. The kit's KLayout LVS deck also matches it (`make layout-lvs`, given a copy of the schematic with M and C elements). The configuration's fault draws bank bit 2's caps at bit 1's size, which LVS catches. `signoff/amelok.toml` takes the extracted core in every bench that holds the combiner, and the top level keeps only the wire loads outside the cell (5 fF on each phase, 8 fF on each tank node).

![combiner layout](doc/combiner_layout.png)

## Running it

The project needs the sign-off command `signoff`, installed on this machine kind, with ngspice 45, Icarus Verilog, Verilator, Yosys, g++, Python 3 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which CI prints.

Two commands do all the set-up on a fresh machine:

| Command | What it does | Time |
|---|---|---|
| `make loop` | builds the tools, the logic and the model, runs the loop bench at tt (the closed loop) and writes `doc/lock_transient.png` | about 45 minutes on one core for the bench, its characterisation on a second |
| `make test` | builds everything from source and runs the measurement, model, jitter and characterisation tests, the logic's tests, its reset test, lint and synthesis, and the flow's report tests | about 2 minutes |

Other targets: `make flow` (the logic through the kit's stock OpenROAD flow under build/flow, about 20 minutes on two cores; the flow's own `make lvs` fails as installed and is left out), `make range` (tuning range at tt, writes `doc/tuning_curves.png`), `make loop-full` (the whole transistor loop for 1.5 us at tt, about 100 CPU minutes), `make loop-lag` (the whole transistor step run with the reference 1 ns late), `make model` (the model bench at tt), `make crossings` (every block's bench at the specification's crossing corners, about an hour), `make layout` (the combiner core's GDS under build/gds and `doc/combiner_layout.png`), `make layout-lvs` (the kit's KLayout LVS deck on it), `make behav`, `make tables`, `make signoff` (the chip's configuration, as CI runs it). `CORNER=slow` or `CORNER=fast` runs a bench at another corner. CI (`.ci/run`) builds from source and draws the combiner, prints the pending list, runs `make test` beside `signoff run signoff/combiner.toml` and `signoff run signoff/amelok.toml`, and prints its wall and CPU time.

The last full CI run in this work is a rehearsal: `.ci/run` on a clean clone of commit 5c6a122 with an empty HOME and shared/ beside it, started with `env -i` keeping PATH, PDK_ROOT, HOME and CI. It built everything, drew the combiner, passed `make test` and the lock check, and took 89 minutes of wall time and 572 CPU minutes on the eight cores, against the 75 minutes aimed at (listed in signoff/pending). The chip's rows took 63 minutes and its faults 25; from its 53rd minute three loop bench runs and a flow run of a later commit shared the cores with it, which about doubled the faults' 12 minutes of the run before. The chip's configuration ended SIGNOFF FAIL: with the reordered divider cell of that commit, the loop bench's pinned run of the whole deck at tt found no operating point, so power, lock_typical, lock_corners and model_agreement had no tt figure. Every other row passed or was open as listed (flow_setup at -0.33 ns), the loop bench passed at slow and fast with that cell, its three faults were caught, and the combiner's configuration ended SIGNOFF PASS. Commit ab57c0c puts the old divider cell back (doc/crossings.rst) and changes the spread's offset update; with it the loop bench passed at tt, slow and fast and the logic bench passed (`signoff sim`, figures in the table above), and `make flow` gave the flow's figures. The whole of CI has not run on that commit. CPU minutes per run in the rehearsal, from the runs' own logs: range bench 32 to 43, spur bench about 4.4 a sample, swing bench 9 to 15, model bench about 14 for the characterisation, pump bench about 1.8, flow bench about 40 (two threads), and the loop bench's own characterisation, now at the corner's temperature alone, about 6 minutes of ngspice time at slow against the model bench's 14 CPU minutes for three temperatures. The run of commit 7234187 before it took 74 minutes here and 85 on the machine that runs CI on a landing (doc/failures.rst).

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
| `signoff/` | the configuration, the locked limits (equal copies) and the pending list |
| `tests/` | test inputs of our own (`tests/cases/`), the logic's testbenches, planted faults |
| `doc/` | datasheet, logic, model, characterisation, jitter, pump, crossings, design review, design failures, plots |

The plots in `doc/` are written by `doc/plots.py` from the bench runs named in their titles.
