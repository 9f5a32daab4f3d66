History of earlier runs
=======================

The results of the design as it stands come from one CI run, and the README and the datasheet carry them in their results table, which names that run. This document keeps the runs before it, because several design choices rest on them. Every figure here names the run that made it, and none of them describes a later commit.

CI runs
-------

=========================== ========== ============ ================================================================
Run                         Wall time  CPU minutes  Outcome
=========================== ========== ============ ================================================================
CI run of commit 7234187    74 min     518          On the CI machine the same commit took 85 minutes.
CI rehearsal of 5c6a122     89 min     572          The chip's configuration ended SIGNOFF FAIL, the combiner's SIGNOFF PASS (below).
CI run of commit 21a484a    120 min    842          At CI's 120-minute limit on eight cores, with other work on them for its first half hour.
CI run of commit aa17a2b    70 min     319          The chip's configuration ended SIGNOFF OPEN, the combiner's SIGNOFF PASS.
CI run of commit 4d49cfe    69 min     243          The chip's configuration ended SIGNOFF OPEN, the combiner's SIGNOFF PASS.
CI run of commit a1175fc    72 min     186          The chip's configuration ended SIGNOFF OPEN, the combiner's SIGNOFF PASS, three faults caught.
CI run of commit c46649f    110 min    287          On another eight-core machine, 2.6 cores busy on average. The chip's configuration ended SIGNOFF OPEN, the combiner's SIGNOFF PASS, three faults caught.
CI run of commit 928dec2    38 min     213          Seven simulation slots, the combiner beside the chip. SIGNOFF OPEN and PASS, four faults caught, benches 209.5, the make loop-full run beside it for most of its time.
CI run of commit e532517    52 min     234          Five slots. SIGNOFF OPEN and PASS, four faults caught, benches 229.6 with every loop deck 20 to 30 % slower than in 928dec2.
=========================== ========== ============ ================================================================

CI's CPU time was cut three times against the 200 CPU minutes that design review T13 set. The CI run of commit 21a484a took 842. After each bench was cut to what its figure needs, the CI run of commit aa17a2b took 319. After the tank searches were shortened and the model bench's characterisation cut again, the CI run of commit 4d49cfe took 243. After the third cut, in which the filter's planted fault moved to the jitter row at tt and the loop bench stopped characterising blocks that its comparison does not use, the CI run of commit a1175fc took 186 CPU minutes and 72 minutes on eight cores (benches 182.6: loop 59.6, model 24.3, flow 21.8, combiner swing 18.7, range 16.6, spur 14.3, chip swing 8.0, pump 3.0, logic 0.2, faults 16.2). The same decks of commit c46649f then took 110 minutes and 287 CPU minutes on another eight-core machine (benches 282: loop 83, model 41, flow 36, faults 28, range 27, combiner swing 25, spur 23, chip swing 14, pump 4), with per-bench ratios of 1.37 to 1.73 between the machines. In that run the combiner's configuration ran 23 minutes after the chip's and the faults 11 minutes after every row, which led to the bounds of design review W5 and X3 to X5.

The CI run of commit aa17a2b gave the results table that the README carried until the CI run of commit 4d49cfe, with the same rows met and open. The figures that moved between the two come from the shorter tank searches and the model's second cut, described in the tank swing bench document and the characterisation document. In aa17a2b band_overlap at fast was 1069 % (bands 24 and 25 counted at the tank on their own), tank_swing at slow 437.6 mV at -40 C and 391.2 mV at 125 C, loop_bandwidth 2.016, 1.728 and 2.323 MHz and loop_peaking 0.794, 0.761 and 0.841 dB at tt, slow and fast, jitter 10.97 ps at tt, lock_corners 29.37, 26.70 and 34.94 ps, model_agreement 5.22, 5.35 and 3.40 %, and the loop bench's preset kept tank code 7 at tt and slow and 10 at fast by the centre of the codes that follow, where it now keeps 6, 2 and 10 by the free-running prediction. Its CPU minutes by bench stand in the design review's T13 row.

The CI run of commit 4d49cfe gave the table until the CI run of commit a1175fc, with the same rows met and open. Between the two, model_agreement moved from 5.094, 5.426 and 3.716 % to 4.974, 5.285 and 3.694 % at tt, slow and fast, because the model's step run no longer carries the tank (the model document), and tank_swing and core_swing moved by at most 1.2 mV, because the kept code's swing is now read from 15 to 50 ns of its own verdict run (the tank swing bench document). Every other figure of the results table and of the datasheet's table of further figures was the same.

The rehearsal ran on eight cores. It was ``.ci/run`` on a clean clone of commit 5c6a122 with an empty HOME and the shared lock beside it, started with ``env -i`` keeping PATH, PDK_ROOT, HOME and CI. It built everything, drew the combiner, passed ``make test`` and the lock check. The chip's rows took 63 minutes and its faults 25. From its 53rd minute three loop bench runs and a flow run of a later commit shared the cores with it, which about doubled the faults' 12 minutes of the run before. With the reordered divider cell of that commit, the loop bench's pinned run of the whole deck at tt found no operating point, so power, lock_typical, lock_corners and model_agreement had no tt figure. Every other row passed or was open as then listed (flow_setup at -0.33 ns), the loop bench passed at slow and fast, its three faults were caught, and the combiner's configuration ended SIGNOFF PASS.

CPU minutes per run in the rehearsal, from the runs' own logs, were 32 to 43 for the range bench, about 4.4 a sample for the spur bench, 9 to 15 for the swing bench, about 14 for the model bench's characterisation, about 1.8 for the pump bench and about 40 for the flow bench (two threads). The loop bench's own characterisation, then at the corner's temperature alone, took about 6 minutes of ngspice time at slow.

Commit ab57c0c put the old divider cell back (the crossings document, Divider at ff_bcs_hot_low) and changed the spread's offset update. With it the loop bench passed at tt, slow and fast, and the logic bench passed (``signoff sim`` of each bench), and ``make flow`` gave the flow's figures. The whole of CI did not run on that commit.

Release sign-off
----------------

The release sign-off ran once, as ``signoff run --release -j 1 signoff/amelok.toml`` on commit 4837ca3, with the step-run rows' limits copied and the loop bench as it was before the in-cycle start. It ended SIGNOFF FAIL. The lock check passed, and 22 of the 30 spec items passed. flow_setup (-0.2242 ns) and logic_power (21.1 mW) failed as pending, and lock_start, step_count, step_lead, step_lag, step_lead_start and step_lag_start gave no value, because that commit's loop bench did not print them yet. A release sign-off also fails on any pending row, so it cannot pass while the pending list has rows. Every planted fault was caught, pump_polarity included, which runs only in a release sign-off.

====================== ============ ==================================
Fault                  Row          Figure with the fault
====================== ============ ==================================
coil_resistance_double tank_swing   209.6 mV at slow and 125 C
lpf_resistor_decade    jitter       39.65 ps at tt
pump_polarity          cold_start   200 us at tt, slow and fast
tank_tolerance_units   logic_bench  3 cases
====================== ============ ==================================

Flow bench CPU time
-------------------

Detailed routing takes about two thirds of the flow bench's CPU time. The router needs five passes to reach zero violations, and the second and third cost nearly as much as the first whatever their count. Pin access costs about 1.5 CPU minutes, and it runs twice, once before global routing and again in the detailed router. We tried the settings below for the bench's CPU time, each in one flow bench run at commit ca70ddc with that one setting changed. The same settings on this machine gave 21.0 and 23.7 CPU minutes in two runs, so a difference under about 2 CPU minutes is within the load's spread. Every setting that moved a cell changed the repair's choices on the critical path at slow, by up to 0.2 ns. One thread gives the same routed block, cell for cell, but its detailed routing cost more CPU time than with two threads. So none of these settings is kept, and the flow runs as before.

======================================================= ============ ============ ================== ================= ======================================================================
Setting                                                 CPU minutes  Wall minutes Setup at slow (ns) Hold at fast (ns) Notes
======================================================= ============ ============ ================== ================= ======================================================================
stock settings, two threads                             21.0, 23.7   11.9, 13.3   -0.2242            +0.0953           2438 violations after the first pass
one thread                                              23.1         23.0         -0.2242            +0.0953           same block, detailed routing 1037 CPU seconds against 853 and 1016
layer adjustment 0.45 (Metal2), 0.3 (Metal3), 0.1 above 22.3         12.5         -0.2197            +0.0955           2193 violations, then an antenna repair and a second detailed route
one site of padding in global and detailed placement    16.1         9.3          -0.3850            +0.0732           pin access 14 CPU seconds against 89
one site of padding in detailed placement               17.8         10.0         -0.3892            +0.0921
one site of padding, placement density 0.72             18.2         10.3         -0.4201            +0.0668
placement density 0.50                                  stopped                                                        2380 violations after the first pass
Metal4 as the top routing layer                         stopped                                                        938 violations after the second pass against 811
======================================================= ============ ============ ================== ================= ======================================================================

Every run that finished ended with no violations. The stopped runs were ended in detailed routing, once the router's count showed no gain.

Results of the rehearsal and of commit ab57c0c
-----------------------------------------------

The model rows below come from the rehearsal's model bench, before commit ab57c0c changed the spread. The loop bench's rows come from ``signoff sim`` of the loop bench at each corner on commit ab57c0c, and the logic and flow rows from that commit's logic bench and ``make flow``.

=================================== =========================== =============== =============== =============== ====================================================
Row                                 Limit                       tt              slow            fast            Run
=================================== =========================== =============== =============== =============== ====================================================
loop_bandwidth (MHz)                1.2 to 3.2                  2.01            1.73            2.33            model bench, rehearsal
loop_peaking (dB)                   at most 1.5                 0.80            0.76            0.84            model bench, rehearsal
cold_start (us)                     at most 30                  25.65           25.65           25.65           model bench, rehearsal
ramp_lock, ramp_band (events)       0                           0, 0            0, 0            0, 0            model bench, rehearsal
jitter (ps rms)                     at most 30 at tt            11.0                                            model bench, rehearsal
spread_depth (%)                    0.47 to 0.53 (stretch)      0.501           0.501           0.500           model bench, rehearsal
power (mW)                          at most 18 at tt            5.94            5.22            6.80            loop bench on ab57c0c
lock_typical, lock_corners (ps)     at most 200                 27.8            10.4            36.5            loop bench on ab57c0c, settling run
model_agreement (%)                 at most 20                  1.89            1.23            2.64            loop bench on ab57c0c
range_low, range_high (GHz)         1.56, 1.64                  1.353, 1.869    1.410, 1.826    1.481, 1.887    range bench, rehearsal
band_overlap (% of a step)          at least 20                 845             412             1069            range bench, rehearsal
ring_spur (dBc)                     at most -35 at slow                         -47.2                           spur bench, rehearsal, worst of ten samples
tank_swing (mV)                     at least 300 at slow                        437.6, 390.9                    swing bench, rehearsal, at -40 and 125 C
core_swing (mV)                     at least 300                859.9, 738.3    437.6, 390.9    963.8, 855.2    swing bench, rehearsal, at -40 and 125 C
ref_spur (dBc)                      at most -45 (stretch)       -83.9           -79.4           -89.7           pump bench, rehearsal
logic_bench, logic_cases (cases)    0, at least 6               0, 15                                           logic bench on ab57c0c
logic_reset (bits)                  0                           0                                               Icarus reset test on ab57c0c
flow_drc, flow_setup, flow_hold     0, at least 0, at least 0   0, -0.22, 0.095                                 ``make flow`` on ab57c0c (ns for the slacks)
=================================== =========================== =============== =============== =============== ====================================================

The pump bench's reference spur in the rehearsal (schematics):

========================== ========== ========== ==========
Figure                     tt         slow       fast
========================== ========== ========== ==========
ref_spur (dBc)             -83.9      -79.4      -89.7
Ripple fundamental (uV)    13.1       33.3       6.0
Ripple peak to peak (mV)   0.96       0.99       0.96
Output gain (MHz/V)        970        645        1086
Band, pump code            16, 4      11, 5      24, 4
========================== ========== ========== ==========

In the rehearsal the four planted faults (a pump of the wrong sign, half the filter resistor, a tank tolerance in the wrong units and a bank capacitor drawn at the wrong size) were each caught by their rows. In the loop bench's runs on commit ab57c0c the step run at tt took the third start (the behavioural conductance that holds vctrl only at the operating point), slow and fast took the first, and every step run counted 0 of its 22 divider periods off the MASH's word. The step run's start errors were 872, 851 and 878 ps at tt, slow and fast, and its zero-node correction came out negative (the design failures document, The step run's correction changed sign).

Figures of the CI run of commit 7234187
---------------------------------------

This run had the drawn combiner core, and came before the MASH was pipelined and before the changes to the spread and the tank trim. The model bench's figures of the rehearsal differ from these by at most 0.01 in the loop-gain factors and 0.1 ps in the MASH jitter.

========================================================================= ======================= ======================= ======================= ==========================
Figure                                                                    tt                      slow                    fast                    Bench
========================================================================= ======================= ======================= ======================= ==========================
Band, pump code and tank code found by the cold start                     16, 4, 7                10, 5, 3                25, 4, 9                model bench, model
Loop gain Icp R Kv / N against typical, at the corner, at -40 C, at 125 C 1.00, 1.08, 0.86        0.86, 1.12, 0.86        1.16, 1.16, 0.92        model bench, model
Oscillator gain at lock (MHz/V), pump current (uA)                        326, 8.8                248, 8.9                362, 10.7               model bench
Filter R (kohm), C1 (pF), C2 (pF)                                         17.72, 50.02, 1.271     19.88, 55.04, 1.398     15.81, 45.02, 1.145     model bench
MASH quantisation jitter, spread off (ps rms)                             9.1                     7.4                     11.7                    model bench, model
Spur near fout +- 33.3 MHz, dither off and on (dBc)                       -26.7, -26.6            -29.8, -29.7            -23.5, -23.4            model bench, model
EMI reduction of the spread, peak power in 100 kHz (dB)                   15.9                    15.7                    16.0                    model bench, model
Background trim moves in the 10 ms ramp                                   31                      34                      30                      model bench, model
Preset residual of the whole deck's pinned count (%)                      0.011                   -0.004                  0.009                   loop bench
Step run, divider periods off the MASH's word, of 22                      0                       0                       0                       loop bench
Step run, zero-node correction for a 1 ns reference lead (mV)             +1.31                   +1.45                   +1.51                   loop bench
Tank code at the preset, swing (mV), lock-range codes below and above     7, 820, 7 and 8         7, 394, 7 and 8         10, 964, 4 and 5        range bench
Pump up/down mismatch over 0.35 to 0.80 V, worst code (%)                 0.43                    0.43                    0.43                    cp bench, ``signoff sim``
Largest band step (%)                                                     4.58                    5.09                    4.00                    range bench
========================================================================= ======================= ======================= ======================= ==========================

The fast column's oscillator gain (362 MHz/V) does not give the 2.33 MHz bandwidth that the rehearsal's model bench reported at fast, which needs about 346 MHz/V (design review T12), so these figures and the rehearsal's cannot be read as one design. The slow corner's largest band step, 5.09 % between bands 0 and 1, lies at the fast end of the bank, which the slow corner does not use (it locks in band 10 or 11).

In the same run the random jitter at tt was 11.02 ps rms: 9.66 from the V-to-I's rail current, 4.91 from the ring's devices, 1.69 from the filter resistor, 1.07 from the pump and 0.01 each from the divider and reference edges. With the MASH's quantisation jitter (9.10 ps, 7.92 with the dither) the total was 14.29 ps. The output's random phase noise was -92.4 dBc/Hz at 10 kHz, -83.5 at 100 kHz, -86.8 at 1 MHz and -108.3 at 10 MHz.

The whole transistor loop
-------------------------

The whole transistor step run at tt in the CI run of commit 7234187 (22 reference cycles after the step, every block as transistors, the MASH through d_cosim) counted 0 of 22 divider periods off the MASH's word. The model, started from the same divider edge with the same moduli, the zero-node voltage there and the ring at the whole deck's pinned count, followed its 12-cycle mean error to 36 ps at worst, 3.6 % of the 1 ns step (3.5 % on the schematic core in the schematic CI run). With the reference 1 ns late instead (the loop bench's lag run, then a make target of its own, at tt on the schematic core) the start error was -1085 ps and the zero node fell by 1.80 mV, so the correction had the right sign for both signs of phase error. That run's figures were taken with the bench's commands run one at a time on its record, because its divider-count step stopped on a record that ended between a clock edge and the divider edge it makes, which the measurement tool now allows for. Design review T5 makes a lead and a lag run part of the loop bench.

The whole transistor loop's 1.5 us run at tt (``make loop-full`` on commit eb53b77, with the drawn combiner core extracted, before the changes to the divider bench, the MASH, the spread and the tank trim) locked. It started 1067 ps from lock after the preset, and its 12-cycle mean error ended at 54.6 ps against the 200 ps limit, with 5.95 mW and 1.5998 GHz out, in 81.6 CPU minutes and 155,548 time steps (the datasheet's plot of it). Each cycle's error sits up to 1.25 ns, two thirds of a ring period, either side of that mean, as the MASH's moduli 6, 4, 6 about 16/3 make it. The same run on the schematic core (commit e8babc5) ended at 54.7 ps, and the run before that, without the PFD's clearing pulse, at 385 ps (the design failures document, PFD started with dn on in the whole deck).

The same target on commit 4837ca3 (the circuits as they are now, but with the MASH started from reset and the pinned run's reference held off) started 1088.6 ps from lock at its first edge, and its 12-cycle mean error ended at 34.817 ps against 200, at 5.9466 mW and 1.6001 GHz out. It took 155,534 time steps, 71.74 CPU minutes for the deck and 77.10 for the bench. The run of commit aff0f21 that the datasheet's plot shows, with the pinned count read from 8 ns, had given 1088 ps, 34.8 ps, 5.95 mW and 1.60009 GHz in 59.6 CPU minutes for the deck.

Whole-deck speed
----------------

In those runs the whole deck ran at about 4 CPU seconds a nanosecond at tt. By device count the output buffer (18 %), the divider (18 %), the PFD (13 %) and the window comparator (12 %) carry most of its 746 MOSFETs, and device evaluation took about 90 % of the time. reltol 5e-3 in the whole-deck decks cut the time points of the step run by 22 % (31,802 to 24,861) and moved its 12-cycle means by at most 2.7 ps, and its counts and correction not at all.

Bench settings and the runs behind them
---------------------------------------

The benches' windows, run lengths and tolerances rest on the runs below, which the scripts no longer repeat in their comments.

Pump bench
~~~~~~~~~~

The pump bench's windows and tolerances come from its design runs, which landed with the bench in commit 418b187. The first setting of a stepped ring run, counted from 14 ns, read 0.02 % above a count from 20 to 80 ns (band 16, tt, 125 C). A band that follows another in a stepped run read 0.08 % slow at tt, and 6 to 10 ns after a 40 mV vctrl step at tt the count was still 0.1 % short, which is why the band choice and the two gain points each get a run of their own. At ngspice's default reltol, trap rang through the PFD's switching in 50 ps steps and read a quarter of the charge a period and a third of the ripple's fundamental. Against a 5 ps step limit (tt, 16 periods) reltol 1e-4 gave both within 2.5 %, at half the cost of a 10 ps limit. In sixteen-period runs at the locked phase the fundamental over any two periods from period 6 on agreed within 0.2 % at tt and fast and within 2.3 % at slow, so the bench reads periods 6 and 7 of an eight-period run. The secant left 2.5 ps of phase at tt. A second run with the phase moved by that much left 1.1 ps the other way and the same fundamental within 0.1 %, so the bench keeps one run and fails on a residual beyond 5 ps.

Noise part of the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise part of the model bench kicks the ring 16 times. Against 20 kicks at tt (this deck alone, commit cde72ae) the impulse sensitivity's rms moved by -0.35 %, the ring's flicker term by -0.7 % and jitter_ps by -0.07 %, and the change to 16 landed in commit 7dbb4e0.

Range bench
~~~~~~~~~~~

The range bench's end searches start from the bank's small-signal resonances alone (tank_free_transient=0). At tt, slow and fast this gave the CI run of commit 4d49cfe's end points, codes, tank runs and figures to the printed digit (signoff sim of the range bench at each corner, before the commit that made the change).

The band sweep steps the band word through a segment of bands in one transient. From its operating point the ring takes 14 ns to come within 0.02 % of its final count (vring falls from about 1.07 V), while after a band step it settles within two periods. The period grows linearly with the band code (at tt by 0.059 to 0.061 ns a code from band 0 to 9), so each band's period is extrapolated from the last two counted, and the first step from band 0 assumes 5 % of its period, the bank's LSB against the smallest node. At tt the sweep's counts lay within 0.12 % of separate runs counting 20 periods from 21 ns, at a quarter of their CPU.

The outermost end point is tried first where a lock range a little wider than any that followed on the drawn core reaches it (8 % fast, 11 % slow). Code 15 followed 7.6 % fast at tt (signoff sim on commit 90982f5), and codes followed up to 10.0 % slow in the CI run of commit 6a2243f. At fast, band 23 at 0.425 V followed at 1.4808 GHz and band 24 at 0.425 V did not at 1.4489 GHz, with code 15's free-running tank 5.4 % above it.

A band whose ring end lies beyond an end takes the end's tank count. At fast bands 24 and 25 therefore take 1.4808 GHz instead of their own first-following points (0.50 V, 1.5323 and 1.5008 GHz in signoff sim at fast on commit cde72ae), and overlap_pct went from 1069 (CI run of commit aa17a2b) to 1724.2 (signoff sim at fast on commit 077f3d9), with fmin and fmax unchanged. At tt the ring under the running combiner counted up to 0.09 % faster at 0.80 V than in the sweep, and overlap_pct read 833.4 against 845.1 with every end counted at the tank.

Spur bench
~~~~~~~~~~

The spur bench's ring runs for the searches count from 14 ns to 26 ns (about 6 periods). From its operating point the ring comes within 0.02 % of its final count by 14 ns (range bench), so these read the band and vctrl as the preset's runs of 80 ns do, at a third of the CPU.

The tank code is the code whose small-signal resonance lies nearest three times the target, with every phase held high. 1/f^2 of the resonance is linear in the code (to 0.06 % at tt, against 1.3 % between codes), so codes 0 and 15 predict the nearest code, and only it and its two neighbours are swept besides. A search of the codes that follow would add several tank runs to each sample.

The spur run's window starts at 15 ns and holds 16 ring periods. On 160 ns records of samples 5 and 9 at slow, this window read both sidebands within 0.02 dB of 68 periods from 30 ns. The tank's frequency check allows 5e-4 (0.024 cycle), because from 15 ns the tank's phase still settles by about 0.006 cycle over the window (1.3e-4 in samples 1 and 2), where 1e-4 served the window from 30 ns.

Swing bench
~~~~~~~~~~~

The ideal ring phases of the combiner's configuration are one period of the ring's own node a at slow, -40 C, band 10 at 0.5733 V, where the ring runs at 533.3 MHz, as the mean and the cosine and sine terms of harmonics 1 to 7. Seven harmonics follow that period within 8 mV, and the ring's period at tt, -40 C has the same shape 3 % smaller. B sources keep the drive free of breakpoints: a PWL of 32 points a period took 178 CPU s for a 90 ns run where the transistor ring takes about 80 and these 69 (decks in signoff sim's slow, -40 C folder, branch ci-swing before commit 81865ac).

In the chip's configuration the ring runs are the preset's, cut to 26 ns and counted from 14 ns (about 6 periods), by when the ring has come within about 0.02 % of its final count. That is 0.3 MHz at the tank, against lock ranges of +-5 to 10 % and codes 1.3 % apart. The combiner's configuration drives the ring buffers from ideal phases, which run at 533.33 MHz from the start.

Verdict window. With the ring settled or ideal the window opens at 15 ns, where tank_verdict opens it at 25 ns for a ring that starts from its operating point, and it closes at 50 ns (18 ring periods). Each case gave the verdicts of 90 ns runs read from 25 ns on the codes next to both edges (largest drift in cycles, 15 to 50 ns against 25 to 90 ns; decks in signoff sim's run folders on branch ci-swing, before commit 81865ac for the ideal phases and before commit a71e0a0 for the settled ring): ideal, slow -40 C: code 12 0.087 against 0.093 (follows), code 13 0.163 against 0.150 (slow); ideal, tt -40 C: codes 1, 2, 13, 14 0.219, 0.048, 0.069, 0.216 against 0.209, 0.025, 0.035, 0.168 (fast, follows, follows, slow); settled ring, slow -40 C: code 12 0.070 against 0.053, code 13 0.172 against 0.107, and 0.069 and 0.140 on the ring started from its operating point. The kept code's swing is read from its own verdict run over the same 15 to 50 ns. On the kept codes' 65 ns records of the CI run of commit 4d49cfe (eight runs, both configurations) that window read the swing within 1.2 mV, the lowest tank voltage within 0.1 mV and the headroom within 0.5 mV of the 25 to 65 ns window used before. Earlier, 25 to 65 ns read 439.0 mV, 50 to 90 ns on ideal phases the same, and 435.8 and 436.2 mV from the settled ring, where the ring started from its operating point gave 437.0 mV over 50 to 90 ns (slow, -40 C, code 6).

Search start. The prediction's lock range only sets where the two edge searches start. At 125 C the drawn core followed over the whole bank at tt and slow, and from 11.3 % fast to 5.1 % slow (the bank's ends) at fast, in both configurations, so there both searches start at the bank's ends. At -40 C the last code that followed on the fast side lay 4.6 to 5.5 % fast and the first that did not 5.9 to 6.7 % (CI run of commit 4d49cfe).

Model bench
~~~~~~~~~~~

The tank bank's straight line read code 8 within 0.045 % of its own resonance at tt and slow, every temperature, and 0.089 % at fast, -40 C (signoff sim on the working tree of commit 413616f). The bench fails beyond 0.3 %.

The loop bench's step comparison reads the ring, pump, filter and PFD alone, at the corner's temperature, so its own characterisation (AMELOK_PARAMS_ONLY=1) runs those decks only. At tt that took it from 2.32 to 0.77 CPU minutes with the same entries (signoff sim of the loop bench on commits ca70ddc and 514255d).

The tank's ring-downs last 12 ns: against 14 ns the free-running table moved by at most 0.1 %, the lock width by 0.7 % and a code's swing by 1.8 % (tt, slow and fast, every temperature).

The ring staircase holds each segment for its settling plus ring_edges rising edges at the floor frequency. After a vctrl step the ring still creeps up by about 0.1 % over the next 60 ns. From 31 edges to 16 the model's bandwidth moved by +0.5, -0.4 and -0.4 % at tt, slow and fast. From 16 edges to 8 (model bench at tt, commit cde72ae against the same with 8 edges) the grid read up to 0.11 % lower and the copy current up to 0.2 % lower, bw_mhz moved by -0.8 %, peaking_db by +0.6 % and kv_lock_mhz_per_v by -1.0 %, and the ring decks took 38 % fewer time points.

The pump deck's sweeps each start with about half a second of gmin stepping, so the down sweeps that no entry reads are left out. Code 7's down sweep stays last, because the AC analysis starts from its solution: the disabled output buffer's latch has two states, and without that sweep its admittance at the fast corner and 125 C moved from 66.2 + j97.8 to 79.4 + j51.0 uS. With it, every corner and temperature gave the same admittance, filter impedance and pump tables as the full set of sweeps.

The PFD deck stops at 64 ns, 5 ns after the last divider edge. With eight cycles a stop at 85 or 90 ns ended in a time step too small at the last point (slow corner, -40 C). The bias start deck leaves the ring out, since it would be simulated for the whole 600 ns start. The V-to-I's copy mirrors the ring's rail current. Every model deck shunts each node with 1e12 ohm, which draws 1 pA at a volt, far below every current measured there.

The tank's AC resonance runs codes 0, 8 and 15. Against all sixteen codes run on commit 0871bb2 (signoff sim at tt and slow, three temperatures each) the line through codes 0 and 15 was off by at most 0.18 % (tt, -40 C, code 7) and 0.09 % at slow, and code 8 by at most 0.045 %.

Slow and fast take -40 and 125 C alone. The model bench was first run on commit 4c62356 at each corner, with every ngspice run timed by ``/usr/bin/time`` and two simulations at most (``signoff sim``, other work on the machine). The first slow run stopped with a syntax error in ``benches/model.sh``, because the script was edited while it ran, and it was repeated from a copy of the commit. Dropping the 27 C entries from those runs' parameter files and running ``amelok-model rows`` on what was left gave every row figure of slow and fast to the last printed digit, and the loop gains at both ends too. Only ``ramp_trim_moves`` moved, from 30 to 33 at fast, and not at slow (34), since the tank's free-running frequency is now a line in temperature. The cut bench then wrote the -40 and 125 C entries of the first runs to the last digit.

Tried on the tt run's decks and dropped, each deck run beside its original:

- A fit to the kicked ring alone, with a cubic drift and a step at each kick, instead of the unkicked copy. On the kick run's record it read the kicks 1 to 15 up to 40 s/C (0.04 ps) away from the paired reading, mostly on the positive side, against an rms sensitivity of 417 s/C, and on the unkicked copy, which has no kicks, it read steps of up to 24 s/C. The copy cancels the edge-timing noise of the common time grid, so it stays, and with it half of the jitter part's CPU.
- A 100 ps largest step in the PFD deck. It ran in 4.5 CPU s instead of 7.9 s, but the overlap read 514 ps instead of 454 ps.
- trtol 14 in the ring staircase. It rejected no time points (951 before) and took 24.1 CPU s instead of 28.4 s, but band 0 read 0.19 % slower and the grid moved by up to 0.03 %.
- reltol 2e-3 in the tank chirp deck (48.0 CPU s against 47.8 s) and a 3 ns largest step in the window comparator deck (2,873 time points against 3,102, 6.2 CPU s against 6.4 s, the same thresholds), which saved nothing.
- The pump's sweeps held at 0.575 V for the codes whose other points no entry reads, with the failing first Newton attempt skipped (``noopiter``). The ratios agreed to 1e-7, but 7.9 CPU s against 8.5 s lies within the spread that the load gives a deck.
- The edge decks' switching point found in three steps (10 mV, 0.2 mV, 5 uV) instead of two. It gave the same switching points and spectra and saved nothing, since the .noise sweep takes the time.

Kept: the edge decks' transient at 5 ps instead of 2 ps, which gave the same slope and edge time to five digits (the reference's 2.39844e10 V/s and 30.008 ps against 2.39846e10 V/s and 30.009 ps, the divider's unchanged) in 1.0 and 3.3 CPU s instead of 1.9 and 5.1 s.

Preset scripts
~~~~~~~~~~~~~~

The preset's ring runs last 80 ns and count from 20 ns, once the ring and its bias have settled (31 periods at the target). A bench may shorten them before its first search.

The follow window opens at 25 ns, once the ring's bias has settled and a code near the lock range's edge has pulled in (opened at 20 ns, code 12 at slow and -40 C still moved by 0.1 cycle), and holds 34 ring periods at 533 MHz, a few more than the 31 edges that tank_drift needs, and tank_end lengthens it for a slower ring. Past the lock range's edge the tank slips a whole cycle once a beat, and the beat is sqrt(2 * half-range * excess): with a half-range near 130 MHz, only a code whose free-running tank lies within about 0.9 MHz of the edge beats slower than once in 65 ns and can read as following (0.4 MHz for a 100 ns window), against about 20 MHz between codes.

The settled-ring tank decks load the ring, V-to-I and bias from ring_state.ic without uic, so the operating point solves only the devices' internal nodes and the tank starts from rest. The buffers and phases are left to the operating point, because with them held as well it failed (slow, -40 C, code 12, before commit a71e0a0).

The free-running table: only codes 0 and 15 are run and the others interpolated, because 1/f^2 is linear in the code to 0.06 % at tt. With tank_free_transient=0 the table is the small-signal resonance alone, which lay 0.08 to 0.48 % from the free-running tank in the CI run of commit 4d49cfe (every corner and end, against 1.3 % between codes), and the deck takes about a sixth of the time.

The lock range that the prediction assumes (5 % fast, 9.5 % slow) sets only the number of runs. On the drawn core (CI run of commit 6a2243f, eleven searches at three corners and both temperature ends) the last code that followed on the fast side lay 4.3 to 4.6 % fast and the first that did not 5.5 to 5.9 %. On the slow side the last that followed lay 7.1 to 10.0 % slow and the first that did not 8.0 to 10.9 %, where the bank's end did not come first.

Trims against commit 4837ca3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below are signoff sim on a loaded eight-core machine, with commit 4837ca3 as the reference.

The spur bench found the band at 0.575 V by the preset's binary search over band[4:0] and the nearer of the last two bands, and vctrl by two secant steps from the band's run at 0.575 V, seven ring runs a sample. It now uses find_band_vctrl on its own 26 ns ring runs (commit 4dc7690): samples 1 to 3 at slow kept band 10 and code 3, vctrl moved by +0.3 mV and the sidebands by at most 0.025 dB, in 4.23 CPU minutes against 4.99.

The swing bench's verdict runs ended at 50 ns and read 15 to 50 ns with 16 ring edges at least. They now end at 40 ns and read 15 to 40 ns with 12 (commit 910cd1f). All eight runs (chip at slow, combiner at tt, slow and fast, both temperature ends) ran and kept the same codes, the swings within 0.4 mV, in 20.8 CPU minutes against 29.8.

The range bench's end runs lasted at least 90 ns (34 ring periods from 25 ns, 31 edges at least). They now last at least 65 ns (20 periods, 18 edges) (commit e3ae40d). The end points and codes were the same at tt, slow and fast, the counts within 0.005 %, in 12.85 CPU minutes over the three corners against 17.31.

Loop bench
~~~~~~~~~~

Preset tank code. The loop needs a code that the tank follows near the middle of its lock range, not the trim's whole search, so the code nearest the free-running prediction is run and, if it does not follow, the bench steps one code at a time toward the side that the verdict gives. At tt this kept code 6 (820.3 mV) on one verdict run in 2.06 CPU minutes, where the trim's search kept code 7 (819.4 mV) after five runs in 6.93, and at slow code 2 (580.3 mV) in 2.32 against code 7 (390.7 mV) in 8.42 (signoff sim on commits 0123cc6 and cde72ae).

Tank verdict window. The verdict runs start from the ring's settled state and read 15 to 50 ns (15 to 40 ns from commit 5c8fb0e), in place of 90 ns runs from the ring's operating point read from 25 ns. The CI run of commit 4d49cfe kept codes 6, 2 and 10 at tt, slow and fast on one 90 ns run each, every one within 0.0004 cycle of the ring, far inside the 0.1 cycle that a verdict allows. From the settled ring at that run's band 16 and 0.5627 V, code 6 at tt followed within 0.0019 cycle (821.9 mV against 821.0) in 102 CPU seconds with the free-running tank and the ring state, beside other work (a script of ring_state and tank_verdict, before commit).

Run-folder link for d_cosim. d_cosim's Icarus loses a sim_args path of about 50 characters or more: the settling run's divider gave no edge from a clone under /tmp/tmp.XXXXXXXXXX, so the decks name the compiled logic by a link in the run folder.

Settling run length. The settling run keeps its whole 1.5 us, since its 12-cycle mean has not flattened earlier. At tt it went from -115 ps at 470 ns to -63 ps at 1.03 us and -39 ps at 1.43 us.

Pinned count window. The pinned count runs from 14 ns to the pinned run's end. At tt and the same vctrl a count from 14 to 20 ns read 533.409 MHz against 533.388 MHz from 20 to 50 ns of a 50 ns run (+0.004 %), where a count from 8 ns read 533.791 MHz (+0.075 %), because the ring and its bias are still settling then.

Loaded state without uic. With uic the kit's OSDI transistors start from internal nodes at zero, and the probe deck at tt moved vctrl by 57 mV and drew 1.6 A from the supply within 50 fs. The coil is left free, so the tank starts from rest (at tt the output toggled from 0.8 ns).

Band and vctrl search runs. The band search needs only the side of the target, so it takes the swing bench's short ring runs, 26 ns counted from 14 ns. It kept band 16 at tt and 11 at slow as the 40 ns runs counted from 12 ns did, and 24 at fast as in the CI run of commit aa17a2b. The vctrl search stays on 80 ns runs counted from 20 ns, since the settling run's lock error follows the preset's residual. On the short runs the ring's vctrl moved by -0.1 mV at tt and -0.4 mV at slow, preset_residual_pct from 0.0142 to 0.0071 and from 0.0513 to 0.0337, and lock_error_ps from 29.37 to 26.44 and from 26.70 to 17.26 (signoff sim on commits cde72ae and 0123cc6).

Step-run time step. From commit 0123cc6 until commit 5c8fb0e the step runs took a 12.5 ps maximum step. The lead and lag decks of a signoff sim at tt on commit cde72ae, rerun with it, moved the 12-cycle means by 2.3 ps at most against 10 ps, kept the counts and charge signs, moved the correction from 2.466304 to 2.466620 mV and took 13 % fewer Newton iterations (53,511 to 46,266 in the lead run). Run side by side, the lead deck took 345 CPU seconds against 397 at 10 ps. 20 ps moved the means by up to 12 ps.

Deck settings and run cost. The reference was signoff sim of the loop bench at tt on commit 4c62356: bench_cpu_minutes 18.90, the lead and lag runs 12,009 time points each with 46,671 and 46,943 Newton iterations, the settling run 91,256 and 231,317, the pinned run 2,194 and 11,559. Its decks were copied and rerun by hand with one setting changed, at most three at a time beside other work (14 runs, one of them stopped early, 49 CPU minutes), and the closed loop document lists what each moved and saved. The kept step-run setting (15 ps, trtol 7), the band search from band 16, the 15 to 40 ns tank verdict and gminsteps=0 in every loop deck then ran as signoff sim on commit 5c8fb0e. At tt the band, tank code, vctrl, pinned end state (byte for byte) and settling run were those of the reference and the step figures those of the hand reruns to the printed digit, in 16.96 CPU minutes and 322,541 Newton iterations against 341,591 for the same decks of the reference. At slow every row was met in 15.40 CPU minutes (band 11 after three ring runs, code 2). At fast the pinned run found no operating point, because source stepping alone failed. ngspice's default order, dynamic and true gmin stepping (both fail there too) and then source stepping, finds it in 15,046 iterations, 6,471 of them for the operating point (a copy of that deck without the option, 2.4 CPU minutes), so gminsteps=0 went again in commit f97cd0e. On that commit, signoff sim at tt gave every figure of commit 5c8fb0e, with the reference's pinned run (325,657 Newton iterations, 19.13 CPU minutes on a busier machine). At slow every row was met in 16.47 CPU minutes, where the slow run of commit 5c8fb0e, whose pinned operating point came from source stepping alone, had read lock_error_ps 92.09 against 92.21 and both step starts 0.10 ps apart. On that commit at fast every row was met in 18.28 CPU minutes with 344,381 Newton iterations (band 24 after three ring runs, code 10), and the settling run gave lock_error_ps 81.46 as on commit a9a826b.

ngspice's "Total analysis time", which the bench printed as each deck's cpu_minutes until commit 5c8fb0e, follows the wall clock. In the hand reruns it read 262 to 315 s against 245 to 300 s of process CPU (/usr/bin/time) while the cores were shared, and 268.2 against 269.2 s when they were not. So the per-deck minutes of earlier runs, the CI runs' among them, can include time that a deck spent waiting for a core.

Probe run and reference placement until commit 4837ca3. The step runs placed the reference against the divider's first edge after the pinned state, found by a probe run (a closed deck loaded with the state and the reference held off for one period of the slowest modulus). An edge within 1.2 ns of the state's instant left no room for the leading reference, so the pinned run was then made 3 ns longer. The pinned run held the reference off, so its end state had dn set, and every loaded deck cleared the PFD and its drivers by .ic. The settling run placed its reference 1.2 ns before a divider edge after 15 ns of a short run with the reference off. These gave way to the MASH loaded inside its cycle, the reference at the divider's mean phase and a pinned run whose reference runs against the divider (design review W1, W7, W8, X1 and X2).

The step comparison before the in-cycle start
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The model document described the step comparison as follows until the MASH was loaded inside its cycle.

The loop bench compares the model with the whole transistor deck on a phase step. Both transistor runs start from the same state, which the pinned run leaves behind. That run holds vctrl at the preset with a bench source for 20 ns while the reference is off, counts the ring from 14 ns, and writes every node voltage at its end (ngspice's ``wrnodev``). Each closed-loop deck loads that file by .ic on every node except the coil's and the MASH's bridge outputs, and has no source, switch or conductance on vctrl and no extra reference pulse. Because the divider's edges set dn while the reference was off, the PFD's flip-flops and the pump's drivers are set back to the cleared state by .ic. The deck is loaded without uic. Its operating point then holds every listed node at its stored value and solves only the transistors' internal nodes, which ``wrnodev`` does not write. With uic those internal nodes start at zero. In a copy of the bench's probe deck at tt loaded with uic, vctrl moved by 57 mV within the first 50 fs and the supply current reached 1.6 A, and a two-inverter deck loaded the same way lost 0.44 V on a node that should have held. The coil is left free, since no operating point exists with both ends of an inductor held apart, so the tank starts from rest. In the lead run at tt the output toggles from 0.8 ns and runs at 1.596 GHz from 4 to 8 ns.

A short probe run from the same state, with the reference still off, gives the divider's first edge after the state was written. The two step runs then place the reference 1 ns before that edge (the lead run) and 1 ns after it (the lag run). The MASH restarts from its reset in every deck, so both runs see the same modulus sequence. Each run lasts until 14 reference edges have passed, so that a whole 12-cycle mean exists after the step and the model's divider, which runs two periods ahead of its reference, still has every modulus it needs.

The table gives the loop bench's step figures at the three corners (``signoff sim`` of the loop bench at each corner, with the bench as committed in 6ccedd6). Each run's zero-node change is read at its 12th reference edge. The reference path's own delay (about 110 ps) makes the first errors about +890 and -1110 ps rather than +-1000 ps, so the two runs still lie 2 ns apart.

================================================ ============== ============== ==============
Figure                                           tt             slow           fast
================================================ ============== ============== ==============
Zero-node change, lead and lag run (mV)          -1.03, -3.50   -1.05, -3.56   -1.29, -4.29
``correction_mv``                                2.466          2.501          3.009
Model's changes (mV)                             -0.99, -3.32   -1.02, -3.37   -1.25, -4.16
Model's correction (mV)                          2.330          2.354          2.907
``charge_sign_misses`` (cycles checked)          0 (26)         0 (27)         0 (27)
12-cycle mean score, lead and lag run (%)        1.63, 3.45     2.33, 2.56     1.60, 3.37
Zero-node score, lead and lag run (%)            3.73, 4.99     3.64, 5.16     2.74, 3.35
``model_error_pct``                              4.99           5.16           3.37
Divider periods off the MASH's word, each run    0 of 12        0 of 12        0 of 12
================================================ ============== ============== ==============
