Closed loop
===========

The loop bench (``bash benches/loop.sh split``, bench ``loop``) closes the loop at every corner from the preset's codes. It runs a pinned run of the whole transistor deck, a 1.5 us settling run with a behavioural oscillator and divider around the transistor PFD, pump and filter, and two whole transistor step runs of 12 reference cycles, one with the reference 1 ns early and one 1 ns late. The model then runs the same two steps, and the event-driven model document describes that comparison. Every run starts in lock: the MASH is inside its limit cycle, the PFD is cleared, the pump sits in its lock condition and the reference is placed against the divider's mean phase.

Pinned run
----------

The pinned run holds vctrl at the preset with a bench source and runs the reference against the divider's edges. It counts the ring from 14 ns and writes every node voltage at its end (``wrnodev``), and every other closed-loop deck starts from that file. The reference sits at the divider's mean phase, and the run ends 6 ns after a reference edge. By then that pair's up and down pulses are over, the reference and ckdiv are low, and the next edge is at least 2.75 ns away, so the state is written between PFD events and needs no .ic on the PFD or its drivers. The first pinned run takes a fixed reference delay (5.0 ns at the source) and end (21.05 ns), which suit the divider's start from the operating point. A later count at a corrected vctrl is placed from the run before. If the run that the state comes from has its last reference edge more than 0.3 ns off the divider's mean phase, or an edge within 1.5 ns of its end, the bench runs it again at the same vctrl, placed from its own edges.

Each later deck loads the state by .ic on every node except the coil's and the MASH's bridge outputs, without uic, so the operating point holds every listed node and solves only the transistors' internal nodes. The settling deck takes the state's bias, pump, filter, PFD and reference nodes, with the whole deck's ``xdut.`` names mapped onto its own instances.

MASH start
----------

From reset the MASH gives five words of 5 before its 6, 6, 4 cycle at N = 16/3, and each 5 brings the divider 625 ps early, which swamps a 1 ns step. So every closed-loop deck loads the MASH's state inside its cycle. A small Icarus program (``benches/mash/mash_state.sv``) runs ``rtl/mash.sv`` with the dither off at 5 + 0x555555 / 2^24 for K ckdiv edges from reset and prints the accumulators, carries, delayed integer part, LFSR and word, and the words of the periods that follow. The decks' d_cosim wrapper (``benches/mash/mash_loaded.sv``) takes them as plusargs through ``sim_args`` and loads them into the product module at time zero. There is no reset pulse, and the product RTL is unchanged. The wrapper clocks the MASH only once it has seen ckdiv low, so a deck whose ckdiv starts high does not count its start as an edge.

The pinned runs load K = 12. The step runs continue from the pinned run's end, so they load K = 12 plus the ckdiv edges that the pinned run saw, and the words carry on through the state load. The bench fails unless the first three divider periods of every run are a rotation of 6, 6, 4 (``amelok-meas rotation``), and it checks the words of the pinned state before any step run starts.

Reference placement
-------------------

Over one MASH cycle the divider's edges sit 0, +1.25 and +2.5 ns off the reference grid, so each cycle's own error spans 2.5 ns, more than the step. The bench therefore places and judges every start by the divider's mean phase over three edges. For the step runs it predicts the divider's next three edges after the state from the pinned run's last divider edge, the ring's pinned period and the MASH's words, and takes their mean offset from a 10 ns grid. For example, a last edge at 16.36 ns, a state written at 21.05 ns, a period of 1.8749 ns and words 4, 6, 6 give edges 2.81, 14.06 and 25.31 ns after the state and a mean phase of 4.06 ns. The lead run's reference edge is placed 1 ns before the mean phase and the lag run's 1 ns after it. The reference's kit buffer delays it by about 0.11 ns, so the bench measures that delay on the first pinned run and subtracts it at the source. The settling run's reference is placed 1.2 ns ahead of the mean phase of its first three divider edges, which a 40 ns run of the same deck with vctrl held gives, together with the buffer's delay in that deck.

Each start is read as the mean error over its first three reference cycles (``amelok-meas start-mean``), with e = t_div - t_ref, positive when the divider lags. The early run therefore starts near +1000 ps and the late one near -1000 ps.

Loads
-----

Every closed-loop deck loads ckdiv with the logic's clock root, a kit ``sg13g2_buf_8`` (the larger of the flow's CTS buffers), and 60 fF for about 300 um of route at the top level's 0.2 fF/um. In the whole transistor decks each of amp_ok, vc_hi and vc_lo drives the D input of a kit ``sg13g2_dfrbpq_1`` clocked from that buffer, and cktank drives the clock of a fourth. The pinned deck starts the three with Q low by .ic, because at fast it finds no operating point with them left free.

Charge
------

The top level has no meter in the pump's path. The bench takes each reference cycle's charge into the filter from its capacitor voltages, C2 times the change of vctrl plus C1 times the change of the zero node, from half-way after the previous reference edge to half-way before the next (``amelok-meas charge --node``). C1 and C2 are the filter's values at the corner's temperature as the characterisation fits them (``lpf_c1_f`` and ``lpf_c2_f``, 50.02 pF and 1.271 pF at tt). Before the meter left the top level, both were read on the lead run of a ``signoff sim`` of the old bench at tt (commit 4837ca3). They agreed in sign in all 14 cycles, and over the run they gave -67.20 fC against the meter's -67.38 fC. Single cycles differed by -16 to +5 %, because vctrl's other loads (its wire, the V-to-I's gate and the window comparator) are left out.

Figures
-------

The rows read these figures of the loop bench.

======================== ================ ===================================================================
Figure                   Row              Meaning
======================== ================ ===================================================================
``lock_error_ps``        lock_typical,    largest 12-cycle mean error over the settling run's last 48
                         lock_corners     reference cycles
``settle_start_mean_ps`` lock_start       settling run's mean error over its first three reference cycles
``lead_start_mean_ps``   step_lead_start  the same for the early-reference run
``lag_start_mean_ps``    step_lag_start   the same for the late-reference run
``lead_rise_mv``         step_lead        early run's zero-node rise over the 12 reference cycles
``lag_fall_mv``          step_lag         late run's zero-node fall over the 12 reference cycles
``correction_mv``        step_correction  early run's zero-node change less the late run's
``count_mismatches``     step_count       divider periods off the MASH's word, both runs
``charge_sign_misses``   step_charge_sign cycles with more than 100 ps of error and charge of the wrong
                                          sign, both runs
``model_error_pct``      model_agreement  largest of the model's four agreement scores
======================== ================ ===================================================================

Results
-------

The table gives the loop bench's figures from ``signoff sim`` of the loop bench at each corner on commit f97cd0e. Every row is met at every corner. The model's changes come from its own step runs on the same starts.

================================================ ============== ============== ==============
Figure                                           tt             slow           fast
================================================ ============== ============== ==============
``lock_error_ps``                                93.21          92.21          81.46
``settle_start_mean_ps``                         1133.36        1155.76        1105.24
``lead_start_mean_ps``                           997.99         1009.52        991.66
``lag_start_mean_ps``                            -939.54        -952.21        -917.94
``lead_rise_mv`` (model's)                       1.122 (1.075)  1.118 (1.086)  1.420 (1.351)
``lag_fall_mv`` (model's)                        1.230 (1.271)  1.246 (1.283)  1.516 (1.576)
``correction_mv`` (model's)                      2.352 (2.346)  2.364 (2.369)  2.935 (2.927)
``count_mismatches``                             0              0              0
``charge_sign_misses`` (cycles checked)          0 (27)         0 (27)         0 (27)
``model_error_pct``                              4.15           3.54           4.79
Reference buffer delay (ns)                      0.1116         0.1417         0.0925
``bench_newton_iterations``                      325,657        310,330        344,381
``bench_cpu_minutes``                            19.13          16.47          18.28
================================================ ============== ============== ==============

The settling run's end error is about three times what it was before the in-cycle start (28.9, 26.5 and 34.9 ps at tt, slow and fast in the settling runs of the release sign-off on commit 4837ca3). Those runs placed the reference 1.2 ns ahead of one divider edge, and their first edge read 1043 to 1053 ps, but their mean error over the first three reference cycles was only 364, 374 and 336 ps. Today's runs start from 1105 to 1156 ps, about three times as far, and the tail of a linear loop scales with its start.

The late run starts 57 to 74 ps closer to lock than the early run. Its first reference edge comes 2.25 ns after the divider's first edge in the MASH phase that these runs meet, so the pump pulls vctrl down for that whole time and the ring has slowed before the next edges.

.. figure:: step_runs.png

   The two step runs at tt (``signoff sim`` of the loop bench on commit a9a826b, drawn by ``doc/plots.py steps``). Top: each reference cycle's PFD error and its running 12-cycle mean. Middle: vctrl and the zero node. Bottom: each cycle's charge into the filter, from C1 and C2.

Speed
-----

Nearly all of the bench's time goes into device evaluation in its transistor decks. Each deck that the bench runs prints three cost figures: its CPU minutes, taken from the process times of its own ngspice run, and its time points and Newton iterations from ngspice's ``rusage``. The bench adds them up over its decks as ``deck_cpu_minutes``, ``bench_time_steps`` and ``bench_newton_iterations``. The ring and tank presets and the characterisation appear only in ``bench_cpu_minutes``. We compare settings by time points and iterations, because the CPU minutes of the same deck moved by 20 to 30 % between CI runs on one machine. ngspice's own "Total analysis time" is no CPU figure here, since it follows the wall clock when the cores are shared (310 s against 258 s of process CPU for one lead deck), so the bench does not read it.

An iteration of a whole transistor deck (1194 transistors) costs about seven times one of the settling deck (213), 6.8 against 1.0 ms of CPU in ``signoff sim`` at tt on commit 5c8fb0e.

Settings
~~~~~~~~

We tried each setting on its own, on the decks of ``signoff sim`` of the loop bench at tt on commit 4c62356, rerun by hand with one change. A setting was kept only if the counts, the charge signs and the step rows stayed the same, no 12-cycle mean moved by more than 5 ps and the correction by more than 0.25 % (5 ps of the 2 ns between the two steps). The settling run was held to 5 ps on every 12-cycle mean of its last 48 cycles.

ngspice lowers trtol to 1 in any deck with XSPICE devices. The step decks put ``set xtrtol=7`` in their control block, which restores the default. At tt the pinned deck's operating point fails dynamic and true gmin stepping before source stepping finds it, and those attempts take 3,116 of its 11,559 iterations. With ``gminsteps=0`` the same end state came out in 8,443 iterations at tt, but at fast source stepping alone found no operating point, while after the two failed gmin attempts it does. So the decks keep ngspice's default.

============================== ======= ============ =============== ================== ============
Setting                        Deck    Time points  Iterations      Largest mean move  Kept
============================== ======= ============ =============== ================== ============
12.5 ps maximum step, trtol 1  lead    12,009       46,671                             reference
12.5 ps maximum step, trtol 1  lag     12,009       46,943                             reference
15 ps                          lead    10,385       41,599          2.33 ps            with trtol 7
15 ps                          lag     10,306       41,436          2.52 ps            with trtol 7
20 ps                          lead    9,357        38,627          9.44 ps            no
15 ps, abstol 1e-10            lead    10,395       41,533          2.46 ps            no
15 ps, vntol 1e-5              lead    10,394       40,719          2.44 ps            no
15 ps, trtol 7                 lead    9,484        38,784          3.63 ps            yes
15 ps, trtol 7                 lag     9,478        38,896          4.13 ps            yes
tie cells as ideal sources     lead    12,038       46,996          0.08 ps            no
no gmin stepping               pinned  2,194        8,443 (11,559)  same end state     no
20 ps, trtol 1                 settle  91,256       231,317                            reference
25 ps                          settle  79,627       212,286         7.76 ps            no
30 ps                          settle  71,993       199,102         6.67 ps            no
40 ps                          settle  61,721       179,624         12.88 ps           no
20 ps, trtol 7                 settle  82,886       204,155         6.23 ps            no
============================== ======= ============ =============== ================== ============

With 15 ps and trtol 7 the correction came out 2.351998 mV against 2.350784. abstol and vntol saved at most 2 % of the iterations. The settling deck's lock_error_ps moved by only 3.4 to 4.7 ps at 25 ps, 30 ps and trtol 7, but some of its 12-cycle means in the last 48 cycles moved by 6 to 8 ps, so it keeps 20 ps and trtol 1. The tie cells that set the static codes hold 76 of the step deck's transistors (6.4 %), but with ideal sources in their place the CPU of an iteration (6.39 ms) stayed within the 6.3 to 6.5 ms that the other reruns spread over, so they stay.

With the band search below, the kept settings cut the Newton iterations of the bench's decks at tt from 341,591 to 325,657 (``signoff sim`` at tt on commit f97cd0e against commit 4c62356). Nearly all of the cut is in the two step runs (93,614 to 77,680), whose iterations cost about seven times those of the settling run, so by that ratio the decks' CPU falls by about a tenth. The two runs' ``bench_cpu_minutes`` (18.90 and 19.13) do not show it, because the machine was busier during the second.

Presets
~~~~~~~

The band search starts at band 16 and places each next ring run where the line through the last two counts meets the target (for the first step, a period step of 2.7 % a band). The ring's period is close to linear in the band code, and the search ends on the same pair of neighbouring bands as a binary search whenever the frequency falls with the code, so it keeps the same band. At tt it ran bands 16 and 17 only, and three bands at slow and fast, where the binary search ran five. The tank verdict reads 15 to 40 ns instead of 15 to 50 ns. Its drift over a window is never larger than over a longer one from the same start, so a code that followed before still follows, and only the printed swing moves (821.6 against 821.9 mV at tt). The vctrl search keeps its three 80 ns ring runs, because the preset's vctrl must stay the same to 0.1 mV, and they now take most of the presets' time.

Devices by block
~~~~~~~~~~~~~~~~

``bash benches/loop.sh devices DECK`` counts the devices of a deck by block of the top level. On the step deck every transistor is evaluated at every iteration, so the count shows where the device evaluation goes. The table is from the step deck of the tt run of commit 4c62356. The kit devices are its resistors and MIM capacitors.

============================== =========== ============ ===========
Block                          Transistors Share        Kit devices
============================== =========== ============ ===========
combiner                       194         16 %         10
outbuf                         144         12 %         4
mmd (divider)                  131         11 %         5
pfd                            100         8 %          0
vcmon                          93          8 %          24
ringbuf                        72          6 %          0
cp                             61          5 %          1
ring                           54          5 %          30
peakdet                        46          4 %          9
tankdiv                        46          4 %          0
bias and vtoi                  25          2 %          6
lpf                            0           0 %          6
bench's kit cells              228         19 %         0
All                            1194                     95
============================== =========== ============ ===========

The bench's own cells are the logic's four input flip-flops (128 transistors), the 19 tie cells (76) and the reference, clock root and modulus buffers (24). The tank side (combiner, outbuf, peakdet and tankdiv) carries 36 % of the evaluation, against 13 % for the PFD and pump that the loop is about.
