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
=========================== ========== ============ ================================================================

CI's CPU time was cut three times against the 200 CPU minutes that design review T13 set. The CI run of commit 21a484a took 842. After each bench was cut to what its figure needs, the CI run of commit aa17a2b took 319. After the tank searches were shortened and the model bench's characterisation cut again, the CI run of commit 4d49cfe took 243. After the third cut, in which the filter's planted fault moved to the jitter row at tt and the loop bench stopped characterising blocks that its comparison does not use, the CI run of commit a1175fc took 186 CPU minutes and 72 minutes on eight cores (benches 182.6: loop 59.6, model 24.3, flow 21.8, combiner swing 18.7, range 16.6, spur 14.3, chip swing 8.0, pump 3.0, logic 0.2, faults 16.2). The same decks of commit c46649f then took 110 minutes and 287 CPU minutes on another eight-core machine (benches 282: loop 83, model 41, flow 36, faults 28, range 27, combiner swing 25, spur 23, chip swing 14, pump 4), with per-bench ratios of 1.37 to 1.73 between the machines. In that run the combiner's configuration ran 23 minutes after the chip's and the faults 11 minutes after every row, which led to the bounds of design review W5 and X3 to X5.

The CI run of commit aa17a2b gave the results table that the README carried until the CI run of commit 4d49cfe, with the same rows met and open. The figures that moved between the two come from the shorter tank searches and the model's second cut, described in the tank swing bench document and the characterisation document. In aa17a2b band_overlap at fast was 1069 % (bands 24 and 25 counted at the tank on their own), tank_swing at slow 437.6 mV at -40 C and 391.2 mV at 125 C, loop_bandwidth 2.016, 1.728 and 2.323 MHz and loop_peaking 0.794, 0.761 and 0.841 dB at tt, slow and fast, jitter 10.97 ps at tt, lock_corners 29.37, 26.70 and 34.94 ps, model_agreement 5.22, 5.35 and 3.40 %, and the loop bench's preset kept tank code 7 at tt and slow and 10 at fast by the centre of the codes that follow, where it now keeps 6, 2 and 10 by the free-running prediction. Its CPU minutes by bench stand in the design review's T13 row.

The CI run of commit 4d49cfe gave the table until the CI run of commit a1175fc, with the same rows met and open. Between the two, model_agreement moved from 5.094, 5.426 and 3.716 % to 4.974, 5.285 and 3.694 % at tt, slow and fast, because the model's step run no longer carries the tank (the model document), and tank_swing and core_swing moved by at most 1.2 mV, because the kept code's swing is now read from 15 to 50 ns of its own verdict run (the tank swing bench document). Every other figure of the results table and of the datasheet's table of further figures was the same.

The rehearsal ran on eight cores. It was ``.ci/run`` on a clean clone of commit 5c6a122 with an empty HOME and the shared lock beside it, started with ``env -i`` keeping PATH, PDK_ROOT, HOME and CI. It built everything, drew the combiner, passed ``make test`` and the lock check. The chip's rows took 63 minutes and its faults 25. From its 53rd minute three loop bench runs and a flow run of a later commit shared the cores with it, which about doubled the faults' 12 minutes of the run before. With the reordered divider cell of that commit, the loop bench's pinned run of the whole deck at tt found no operating point, so power, lock_typical, lock_corners and model_agreement had no tt figure. Every other row passed or was open as then listed (flow_setup at -0.33 ns), the loop bench passed at slow and fast, its three faults were caught, and the combiner's configuration ended SIGNOFF PASS.

CPU minutes per run in the rehearsal, from the runs' own logs, were 32 to 43 for the range bench, about 4.4 a sample for the spur bench, 9 to 15 for the swing bench, about 14 for the model bench's characterisation, about 1.8 for the pump bench and about 40 for the flow bench (two threads). The loop bench's own characterisation, then at the corner's temperature alone, took about 6 minutes of ngspice time at slow.

Commit ab57c0c put the old divider cell back (the crossings document, Divider at ff_bcs_hot_low) and changed the spread's offset update. With it the loop bench passed at tt, slow and fast, and the logic bench passed (``signoff sim`` of each bench), and ``make flow`` gave the flow's figures. The whole of CI did not run on that commit.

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
