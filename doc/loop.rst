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

The table gives the loop bench's figures from ``signoff sim`` of the loop bench, at tt and fast on commit a9a826b and at slow on commit aa9a033, which holds the same bench. Every row is met at every corner. The model's changes come from its own step runs on the same starts.

================================================ ============== ============== ==============
Figure                                           tt             slow           fast
================================================ ============== ============== ==============
``lock_error_ps``                                93.21          92.21          81.46
``settle_start_mean_ps``                         1133.36        1155.76        1105.24
``lead_start_mean_ps``                           996.68         1008.37        990.53
``lag_start_mean_ps``                            -940.85        -953.33        -918.93
``lead_rise_mv`` (model's)                       1.119 (1.075)  1.115 (1.085)  1.418 (1.350)
``lag_fall_mv`` (model's)                        1.232 (1.272)  1.249 (1.284)  1.517 (1.577)
``correction_mv`` (model's)                      2.351 (2.346)  2.364 (2.369)  2.935 (2.927)
``count_mismatches``                             0              0              0
``charge_sign_misses`` (cycles checked)          0 (27)         0 (27)         0 (27)
``model_error_pct``                              3.98           3.28           4.78
Reference buffer delay (ns)                      0.1116         0.1417         0.0925
Bench CPU minutes                                21.17          19.65          23.32
================================================ ============== ============== ==============

The settling run's end error is about three times what it was before the in-cycle start (28.9, 26.5 and 34.9 ps at tt, slow and fast in the settling runs of the release sign-off on commit 4837ca3). Those runs placed the reference 1.2 ns ahead of one divider edge, and their first edge read 1043 to 1053 ps, but their mean error over the first three reference cycles was only 364, 374 and 336 ps. Today's runs start from 1105 to 1156 ps, about three times as far, and the tail of a linear loop scales with its start.

The late run starts 55 to 72 ps closer to lock than the early run. Its first reference edge comes 2.25 ns after the divider's first edge in the MASH phase that these runs meet, so the pump pulls vctrl down for that whole time and the ring has slowed before the next edges.

.. figure:: step_runs.png

   The two step runs at tt (``signoff sim`` of the loop bench on commit a9a826b, drawn by ``doc/plots.py steps``). Top: each reference cycle's PFD error and its running 12-cycle mean. Middle: vctrl and the zero node. Bottom: each cycle's charge into the filter, from C1 and C2.
