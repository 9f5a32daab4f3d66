Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, its limits and the plan. Each finding below was checked against the plan's numbers and the plan was fixed. A second review of the plan followed (cases S1 to S5), then a review of the first loop (L1 to L5), one of the revised plan (P1 to P5), one of the landed design after the logic, the model and the drawn combiner (T1 to T13), and one of the revision that answered it (V1 to V5). This table keeps each failing case, the fix, the test or run that covers it, and where it stands. Status says what the current build covers and what it leaves open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - R1
     - Band residual plus drift exceeds the fine range (10 % steps against a 14 % fine range), so vctrl rails in the temperature ramp and the logic changes band.
     - serious
     - 5-bit bank with steps of at most 5 %, nearest-band search at 0.575 V, drift at most 3 % at fixed vctrl, fine range at least 14 % over 0.35 to 0.80 V.
     - range bench prints every band's fine range and step; model ramp cases.
     - Ring and range bench built. In the CI run of commit 7234187 the largest step is 4.58 % at tt and 4.00 % at fast, but 5.09 % at slow between bands 0 and 1, at the fast end of the bank, which the slow corner does not use (it locks in band 10 or 11). The lock band's fine range was 26.7, 18.5 and 29.9 % at tt, slow and fast on the first loop (range bench). The model's ramp cases run at every corner with no band change (model bench, ramp_band and the centre, fast and slow ramp cases). In the CI run of commit aa17a2b the largest steps are 4.60 % at tt, 5.11 % at slow and 4.04 % at fast, each between bands 0 and 1.
   * - R2
     - Loop gain leaves its window over corners (a beta multiplier's Icp R goes as 1/(mu R) or T).
     - serious
     - Icp a fixed fraction of the ring's current (self-biased pump), icp[2:0] in steps of 1.2, zero 8x below and C2 pole 5x above crossover.
     - model prints the loop-gain factor at every corner; loop_bandwidth and loop_peaking rows.
     - Self-biased pump built, and icp[2:0] follows the band found (bands 0 to 13 take code 5, the rest code 4, the charge pump document). The model prints the loop-gain factor at every corner and both temperature ends, and the bandwidth and peaking rows (model bench).
   * - R3
     - Tank trimmed open loop with the ring off target, so the kept code is 5 to 10 codes off.
     - serious
     - TANK runs closed loop at 1.6 GHz with the spread off.
     - logic bench cold start; cold_start row.
     - TANK runs closed loop at 1.6 GHz with the spread off. The logic bench's cold-start cases check the kept code against the best code, and cold_start is a model row (25.65 us at every corner in the CI rehearsal of commit 5c6a122, model bench).
   * - R4
     - Weak PMOS pair: tank common mode 0.37 V at slow, swing only (2/pi) I R.
     - serious
     - Wide PMOS pair that commutates the tail, common mode at least 0.55 V at slow, swing (4/pi) I R.
     - swing bench; tank_swing row.
     - Built. The swing bench prints the swing, the tank's common mode, the headroom left to the switches and the tail, and the codes of lock range on either side of the kept code. With the drawn core at slow and 125 C it gave 390 mV, a common mode of 0.576 V and codes 7 below and 8 above (signoff sim of the combiner configuration, the tank swing bench document). The row tank_swing and the core's own row core_swing run in CI at every temperature end.
   * - R5
     - 4-bit threshold steps are coarser than the swing difference between codes near the peak.
     - major
     - Keep the centre of the codes at the highest level; averaging detector (about 50 ns).
     - swing bench with the trim's rule; logic bench case with a flat-topped table.
     - The trim keeps the centre of the codes at the highest level that also pass the tank count. Logic bench case tank_flat_top passes. The swing bench keeps the centre of the codes that follow by their phase drift from 15 to 40 ns with the ring settled or driven by ideal phases (15 to 50 ns before the CPU shares' cut, 25 to 90 ns before the second cut of the CI time, and 25 to 125 ns before the first), which agreed with the level ranking in every run so far but can differ where the swing peaks away from the middle (the tank swing bench document).
   * - R6
     - MASH quantisation jitter 21 to 32 ps rms, and a period-three spur at 16/3.
     - major
     - Loop gain held to 0.8 to 1.2, random jitter reported apart from the MASH's, optional dither.
     - model prints jitter_ps, jitter_mash_ps, jitter_total_ps and the 33.3 MHz spur with and without dither.
     - The model prints jitter_ps, jitter_mash_ps, jitter_total_ps and the 33.3 MHz spur with and without dither (model bench). At tt the MASH's jitter is 9.1 ps, less than the review's 21 ps, because at 16/3 its error is a slowly drifting period-three pattern rather than white noise.
   * - R7
     - No block reports vctrl, so a railed loop cycles between CLOSE and LOCKWAIT.
     - serious
     - vcmon, a clocked window comparator at 0.40 and 0.75 V.
     - logic bench loss-of-lock case; model ramp rows.
     - vcmon in the loop deck and the model. Logic bench cases lockwait_vc_hi, lockwait_vc_lo, locked_ring_slow and locked_ring_fast pass; model ramp rows at every corner.
   * - R8
     - Output never gated, so runt pulses and wrong frequencies reach the SoC.
     - major
     - Glitch-free enable in the output buffer, retimed on the clock.
     - outbuf bench (no runt pulse); Icarus reset test; logic bench cases.
     - Output buffer gated; the Icarus reset test counts no unknown output bit and out_en is low after reset; logic bench cases tank_out_of_reach (ERROR with the output off) and the loss-of-lock cases pass.
   * - R9
     - Background trim steps the live output phase every 100 us.
     - minor
     - Re-measure only the current code; search only after a drop of one step; count moves.
     - model ramp prints trim moves.
     - In LOCKED the trim re-measures the current code every 100 us and searches one code at a time. The model's ramp prints the moves (ramp_trim_moves): 31, 34 and 30 at tt, slow and fast over the 10 ms ramp in the CI run of commit 7234187, because the swing falls with temperature at every code and each drop of a threshold step starts a search that returns at once. Each move steps the output phase (about 15 ps at Q 7.5).
   * - R10
     - The whole transistor loop is slower than planned (33 to 56 CPU minutes for 2.5 us).
     - major
     - Run 1.5 us, time 100 ns first, fall back to the specification's two runs where a corner exceeds 30 minutes.
     - loop bench prints cpu_minutes and time_steps; CI time in the README.
     - The whole transistor run of 1.5 us at tt took 81.6 CPU minutes on commit eb53b77 (the history document), so the loop bench runs the specification's two runs at every corner and the whole run stays a make target. The loop bench prints cpu_minutes and time_steps for each run.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - S1
     - A tank 8 % off its nearest code still oscillates at about half its swing on its own PMOS pair, passes the peak detector's lowest threshold, and the ring's counts agree, so the sequencer declares lock with the output near 1.73 GHz. A tank that slips in the ramp adds nothing to the ramp rows.
     - serious
     - Divide the tank clock and compare its count with three times the ring's. Agreement is required for TANK, for the lock flag and in the ramp rows.
     - logic bench case with a tank out of reach (must end in ERROR); model ramp rows.
     - Built. TANK keeps only codes whose tank count agrees with three times the ring's, the lock flag needs it, and loss of agreement in LOCKED is a loss of lock. Logic bench case tank_out_of_reach ends in ERROR with the output off.
   * - S2
     - At slow and 125 C (loaded Q about 5.7) the background search starts only when the tank is already 3 % off, then tries codes up to 6 % off, outside the lock range, and the SoC clock slips about 20 cycles a visit.
     - serious
     - In LOCKED, move one code at a time, return at once if the level falls, continue only in the improving direction.
     - logic bench case counting output cycles during a search.
     - Built. Logic bench case tracking counts output cycles against three times the ring's through a search, with no slip.
   * - S3
     - With vctrl settling above 0.75 V after a band change, lock is lost before the 10 us hold, and LOCKWAIT has no timeout or vc_hi exit, so the sequencer hangs.
     - serious
     - LOCKWAIT returns to BAND on vc_hi or vc_lo held, or on a timeout, and enters ERROR after a fixed number of attempts.
     - logic bench cases from LOCKWAIT and from LOCKED.
     - Built. Logic bench cases lockwait_vc_hi, lockwait_vc_lo and lockwait_timeout end in ERROR after three band searches; locked_ring_slow and locked_ring_fast leave LOCKED and lock again in another band.
   * - S4
     - ckdiv constrained at 10 ns passes a 9 ns path, but with spread the modulus reaches 4 (7.5 ns) and BAND counts a fast ring at modulus 4 (5 ns).
     - major
     - Constrain ckdiv at four periods of the fastest selectable ring, less jitter and the divider's setup time on p[3:0].
     - flow_setup row.
     - Constraint built (flow/constraints.sdc): ckdiv at 2.596 ns, four periods of band 0 at fast and -40 C (1.0904 GHz, model bench) less 66 ps of jitter and the divider's 1.006 ns setup on p[3:0], measured at fast. The routed logic misses it by 0.22 ns at slow, in the spread's offset update (make flow on commit ab57c0c; flow_setup pending).
   * - S5
     - A 5-bit linear bank cannot give both 5 % steps and a 4:1 span, and a 4:1 ring has a first step of 9.7 %.
     - major
     - We keep five bits with a first step under 5 % (span about 2.5:1) and make the fine range wide instead. The 4:1 span was only needed for an extracted ring, and the ring stays schematic (only the combiner is drawn).
     - range bench prints every band's fine range and step; model ramp cases.
     - Ring built: first step 4.6 % at tt (range bench). The model's ramp runs three cases at every corner, the band found at the centre and moved half a step fast and slow (the model prints each case's offset), with 0 losses of lock and 0 band changes at tt and slow (model bench).

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - L1
     - One icp code at every corner: the loop gain is 0.67 at slow and 1.19 at fast, because Kv falls 30 % from tt to slow while the copy current falls 6 %.
     - major
     - icp[2:0] from the band that BAND found, through a table in the logic; the loop bench takes its code from the same table.
     - model bench prints loop_gain_factor at the corner and after a cold start at -40 C, at -40 and 125 C; loop bench prints preset_icp.
     - Table built: bands 0 to 13 take code 5, the rest code 4. Ring and pump runs at every corner and -40, 27 and 125 C give 0.79 to 1.18 of typical with the band fixed at power-up, so one case misses the 0.8 of the plan: slow, powered up at 125 C (0.788). No fixed table does better, because Kv falls 29 to 38 % from -40 to 125 C while the copy current rises 10 to 12 %. The bandwidth and peaking rows hold at every corner in the model. Listed.
   * - L2
     - Pump mismatch 4.1 % at slow and 4.5 % at fast, and the pump bench divided by an ideal copy current.
     - major
     - Down source copied from a replica of the output path whose drain an amplifier holds at vctrl; the bench takes the copy from the V-to-I.
     - pump block bench (cp) at tt, slow and fast, every code over 0.35 to 0.80 V.
     - Built: 0.43 % worst at every corner and code (signoff sim of the cp bench at tt, slow and fast). The preset from 0 V got slower (6.2 us at tt, 7.9 us at slow), which the band search now waits for.
   * - L3
     - The preset's ring runs read 1.1 % fast (no ring-node wire loads, counts while the ring settles).
     - serious
     - Loads in the fixture, counts after 20 ns over at least 30 edges, preset corrected from the whole deck's pinned count.
     - loop bench prints preset_residual_pct and preset_counts.
     - Built. At tt the first pinned count of the whole deck was 0.014 % from target (loop_full and loop runs), so no correction was needed.
   * - L4
     - The loop decks left the PFD's state to the operating point.
     - major
     - .ic on both flip-flops' Q, slave and master latches.
     - loop bench prints the worst whole 12-cycle mean of the first 200 ns beside the start error.
     - Built. Setting Q low was not enough in the whole deck, whose divider output starts high: dn was on from t = 0 and the PFD paired each divider edge with the next reference edge. Forcing the master latch as well left no operating point, so where the pinned run shows the divider high at t = 0 the reference clears the PFD with one pulse at 0.3 ns (the design failures document). The first 1.5 us whole-transistor run predates this fix.
   * - L5
     - The tank code was the first that followed, starting at code 7, near the lock range's edge at fast.
     - minor
     - Keep the centre of the codes that follow, judged by the phase drift against three times the ring over 65 ns (100 ns before the CI time was cut).
     - swing bench prints the code, its swing and the codes of lock range left on either side, and the loop bench its preset's code, swing and the predicted lock range's codes on either side (the range bench no longer searches the lock band's code, since it counts the tank only at the range's ends).
     - Built. On the schematic core the lock band kept code 8 at tt (778 mV, 7 codes left below and 7 above, range bench) and code 7 at slow (474 mV, 7 and 8). With the drawn core the preset kept code 7 at tt and slow and code 10 at fast (the combiner layout document, Effect on the chip's figures). The lock range is wider than the plan's 5 %, so the centre rule is bounded by the bank's ends. In the CI run of commit aa17a2b the loop bench's preset kept code 7 at tt and slow and code 10 at fast, and the swing bench kept code 6 at slow and -40 C and code 7 at slow and 125 C. The loop bench's preset needs only a code that follows well inside the lock range, not the trim's choice, so it now runs the code whose free-running tank lies nearest 1.60 GHz and, if that does not follow, steps one code at a time toward the side its verdict gives, three verdict runs at most. That code's free-running tank lies within about 0.7 % of 1.60 GHz, so against the drawn core's lock ranges in the CI run of commit 6a2243f (4.3 to 4.6 % on the fast side, 7.1 to 10.0 % on the slow) it lies at least 3.6 % inside either edge. In signoff sim of the loop bench on commit 0123cc6 it kept code 6 at tt (820 mV, 4 predicted codes below and 9 above), code 2 at slow (580 mV, 2 and 9) and code 10 at fast (964 mV, 4 and 5), each on its first verdict run, where the centre rule kept 7, 7 and 10. At slow the centre rule is bounded by the bank's low end. Code 2's free-running tank lies 0.2 % above 1.60 GHz there and code 7's 5.5 % below it, and the model's cold start, which ranks the codes by the peak detector's level, keeps code 3 (CI run of commit aa17a2b).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - P1
     - The phase-step comparison mostly measures the start frequency: 0.24 % off scores 20 %.
     - serious
     - The model's ring runs at the whole deck's own pinned count, and the bench prints the residual.
     - loop bench (model_error_pct beside preset_residual_pct); model tests with the loop gain doubled and halved.
     - Built. The model tests score 29.3 % for twice the loop gain and 29.9 % for half against the nominal model. At tt the model followed the whole transistor step run to 3.5 % (hand run of the loop bench's commands).
   * - P2
     - CI time: the plan's own benches add to 237 CPU minutes before faults.
     - serious
     - Loop bench runs its characterisation beside its settling and step runs, faults on the model bench and the logic bench, ngspice tolerance relaxed where it moves nothing.
     - .ci/run prints its CPU minutes; the README gives each bench's share.
     - Built. The CI run of commit 7234187 took 74 minutes of wall time and 518 CPU minutes against the 75 aimed at, one minute to spare; the one before it, with every run of the chip started at once, was stopped at 120 minutes (the design failures document, which lists what was cut). Before that cut, the model bench was made to characterise its three temperatures side by side, and the range bench to run its tank work three at a time, which shortened a fault's rerun of the model bench from about 15 to about 6 minutes and the range bench at tt from 35 to 24 minutes of wall time. The drawn core's swing and spur benches added about 230 CPU minutes, and the combiner's configuration runs beside the chip's.
   * - P3
     - A one-count tank tolerance fails 2 to 3 % of locked windows with the spread on.
     - serious
     - Moduli summed as loaded, tolerance of two cktank counts, windows of 40 REF cycles in TANK and 200 in LOCKED.
     - logic bench tracking and spread cases; model ramp rows.
     - Built. The logic fault tank_tolerance_units (tolerance in output cycles) fails the logic bench's tracking and spread cases.
   * - P4
     - A Kv step counting ckdiv measures Kv to 8 to 12 %.
     - major
     - icp from the band found; no Kv step.
     - model prints the loop-gain factor at every corner and both ends.
     - Built, as L1.
   * - P5
     - The plan named a locked combiner limits file that did not exist.
     - minor
     - Added with the plan.
     - lock check.
     - Built. ``signoff/combiner.toml`` includes it, with the drawn core's layout, DRC, LVS, extraction, the swing bench and a layout fault (the combiner layout document).

Review after the logic, the model and the drawn combiner
--------------------------------------------------------

The design as landed at commit 21a484a was reviewed four times side by side, once for each concern: the analog blocks and the closed loop, the logic and its flow, the model against independent calculations, and the documents, tests and CI against the project's rules. The model's bandwidth, peaking, phase step, random and MASH jitter, spread depth and EMI reduction agreed with the independent calculations within 1.5 % at tt and slow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - T1
     - The IP's power leaves out the logic. The flow gives the logic 21.1 mW at tt (8,844 cells, 977 flip-flops, every one clocked at 100 MHz, no clock gate), and a gate-level run of LOCKED with the spread on gives 6.3 mW before the clock tree, 96 % of it flip-flop clock pins. With the analog 5.94 mW the IP is 12 to 27 mW against 18. Words are held several times over, the trim stores all sixteen levels, and counters are wider than their windows.
     - serious (power)
     - Lean logic with one copy of each word per domain, an online choice in the trim and counters sized to their windows. The kit's clock gate (sg13g2_lgcp) on every group that only calibration or the bus uses. At most 3 mW in LOCKED with the spread on, from simulated activity after clock-tree synthesis.
     - flow bench prints the logic's power from a gate-level activity file of LOCKED with the spread on; row logic_power.
     - Open. The lean logic, its clock gates and the flow bench's activity-based power are later work. Until then logic_power stands in the pending list, and the datasheet gives the IP's power as the analog total plus the flow's vectorless 21.1 mW (make flow on commit ab57c0c).
   * - T2
     - A tank that beats 1 to 2 % off three times the ring after lock makes the logic re-enter LOCKED 92 to 98 times in 500 us without running TANK or reaching ERROR, and holds ``locked`` and the output enable high about half the time while the output is off frequency. Relock checks the tank over 64-cycle windows, LOCKED over 256, the attempts clear on every entry to LOCKED, and the trim's timer restarts on every loss of lock.
     - serious (lock flag, reliability)
     - With a tank code held, relock checks the tank over LOCKED's own window. A loss of lock within a few windows of relock clears the tank's validity so that TANK runs. The attempts clear only after a full tracking period in LOCKED.
     - logic bench cases with the tank beating 1, 2 and 3 %: ``locked`` falls and stays low until TANK has run, ERROR after the attempts.
     - Open. The relock rules and the three logic bench cases are later work.
   * - T3
     - The ckdiv period is taken as four ring periods less jitter less the divider's 1.006 ns setup on p, so every register path on ckdiv is timed 1.006 ns too tight. The failing offset path at -0.22 ns has about +0.79 ns against the right constraint.
     - serious (flow_setup)
     - ckdiv at four ring periods less jitter, the divider's setup as an output delay on p, and the pipeline registers that served only the tight period dropped where the flow still meets.
     - flow bench: flow_setup, flow_hold, flow_drc.
     - Open. The constraint as an output delay on p is later work, and flow_setup stands in the pending list.
   * - T4
     - The logic's tests miss a factor and a sign. Every band given icp code 4 passes the Icarus test and the model's cold start. An up-spread is caught by one count of a window that depends on where the sweep falls, and the model's depth test is blind to the sign. The cause of ``tank_out_of_reach`` is computed and never checked.
     - major
     - icp checked against the table at every band and corner, every ring count in LOCKED at or below N times the window, the depth signed, and the cause checked.
     - the two mutations (every icp 4, up-spread) applied to a copy fail the tests.
     - Open. The checks and the two mutations are later work.
   * - T5
     - The step run's correction cannot show the loop's sign. The step is placed against one divider edge while the MASH's phase spans +-1.25 ns, and the zero node is read once near the peak of the error's running integral, so the -0.67 to -0.84 mV read for a nominal lead follows from a start effect of about -1.2 mV.
     - serious (the specification's ten-cycle run)
     - A +1 ns and a -1 ns step from the same start and MASH sequence, with correction(lead) - correction(lag) > 0. The pump's net charge each cycle, metered through a 0 V source, against that cycle's phase error, and the model's predicted zero-node change printed beside.
     - loop bench at every corner: correction_mv and charge_sign_misses.
     - Built. The loop bench makes the lead and the lag run from one loaded state with the same MASH sequence at tt, slow and fast. correction_mv is the lead run's zero-node change less the lag run's: +2.47, +2.50 and +3.01 mV at tt, slow and fast (the CI run of commit aa17a2b), where the model predicts +2.32, +2.35 and +2.91 mV. charge_sign_misses is 0 at every corner (14 lead and 12 to 13 lag cycles checked a corner), and every step run counts 0 of its 12 divider periods off the MASH's word.
   * - T6
     - The model agreement cannot see C1. The 22-cycle window ends before the error's zero crossing, so halving C1 scores 4.2 % and loop-gain factors from 0.64 to 1.6 stay under 20 %.
     - major (model_agreement)
     - Score the zero node's trajectory beside the 12-cycle mean error over the same run, whichever is worse.
     - loop bench: model_error_pct at every corner; the model test with C1 halved.
     - Built. model_error_pct (row model_agreement) is the larger of two scores over the lead and lag runs: the largest difference of the 12-cycle mean PFD errors as a share of the step, and the largest difference of the zero-node trajectories as a share of the transistor run's own change. It is 5.22, 5.35 and 3.40 % at tt, slow and fast (the CI run of commit aa17a2b), set by the zero node of the lag run at every corner. The model test c1_on_zero_node in ``make test`` scores a model with C1 halved at 94 % on the zero node (1 % on the 12-cycle means) against the nominal model, which scores 0 % against itself.
   * - T7
     - The preset is the longest step of the cold start and the model does not simulate it. The pump takes 6.2 us at tt, 7.9 at slow and 8 to 12 at ss, 1.14 V, -40 C against a fixed 8 us wait, 31 % of the cold start with 14 % margin.
     - major (cold_start margin, crossings-op)
     - A preset drive of about 50 uA, the wait counted from reset and the model's preset slew-limited as the pump bench measures it.
     - cp bench preset time at every corner and crossing; cold_start.
     - Open. The stronger preset drive, the wait from reset and the model's slew-limited preset are later work, and the crossing at ss, 1.14 V, -40 C stands in the pending list (crossings-op).
   * - T8
     - The whole-deck start rests on bench helpers (.ic, then an ideal switch, then a 1 S behavioural conductance on vctrl, and an extra reference pulse). The repaired divider cell is held out because the start fails with it, and the kept cell fails at ff, 1.14 V, 125 C for moduli 5 and 6 once the ring period passes 3 ns.
     - major (lock on transistors, crossings-mmd)
     - Start the closed-loop decks from the pinned run's own end state (every node by .ic, uic), adopt the repaired divider cell, and add a slow-clock case at that crossing to the mmd bench.
     - loop bench at every corner with one start; mmd bench.
     - Built. The pinned run (20 ns, vctrl on its bench source, every divider flop set to one state by .ic) writes its end state with ``wrnodev``, and every closed-loop deck loads it by .ic on every node but the coil's and the MASH's bridge outputs, with no hold on vctrl and no extra reference pulse, at tt, slow and fast (the CI run of commit aa17a2b). The state is loaded without uic, because with uic the kit's transistors start from internal nodes at zero (the probe deck at tt moved vctrl by 57 mV), so the operating point solves only the devices' internal nodes. The coil is left free, since no operating point has both ends of an inductor held apart, and the tank starts from rest. The repaired divider cell is in the design, and the mmd bench's slow-clock case divides moduli 4 to 8 at 1.875, 3 and 4 ns at tt, slow, fast and every crossing, where the old cell fails 11 of its 15 cases at ff, 1.14 V, 125 C (the crossings document).
   * - T9
     - The V-to-I's ring mirror is in triode at ss, 1.14 V, 125 C: fine range 12.8 % against 14 %, Kv 213 MHz/V, loop gain 0.788. The V-to-I is also the largest noise source (a figure of merit of -144.7 dBc/Hz against -151.7 for the ring's devices alone).
     - major (crossings-ring-fine, review L1, jitter)
     - A mirror with a lower saturation voltage and a quieter transconductor (longer devices, more degeneration).
     - ring and vtoi benches at the crossings; jitter_ps.
     - Open. The new mirror and transconductor are later work, and crossings-ring-fine and review-L1 stand in the pending list.
   * - T10
     - The combiner's tail is not a current source at the edges. Its node sits at 94 mV at ss, worst passives, -40 C (triode), and the tank's trough comes within 24 mV of it at fast and -40 C, so the injection follows the common mode.
     - major (swing and spur margins)
     - A tail with a saturation voltage of at most 0.1 V, and the tail's saturation margin printed by the swing bench.
     - swing bench at every corner and temperature end; crossings.
     - Open. The swing bench prints the tail's saturation margin (tail_margin_mv, from a replica of the tail transistor at the run's mean bias), and it shows the miss: -101.5 mV at slow and 125 C, -89.0 at tt and 125 C and -74.9 at fast and 125 C, against +67.1 to +112.5 mV at -40 C (the CI run of commit aa17a2b). The new tail is later work.
   * - T11
     - With the spread off the spur at fout +- 33.3 MHz is -23.8 dBc at tt and -20.7 dBc at fast while the MASH sits in its 6, 4, 6 cycle, against the record's average of -26.7 dBc. The dither changes nothing.
     - major (no row, spread-off mode)
     - Quote the worst 5 us window, give the dither a real amplitude or remove the claim, and a divider that steps in sixths of a ring period as a later mode.
     - model bench prints the worst window.
     - Open. The worst window, the dither and the sixth-step divider are later work.
   * - T12
     - Documents quote figures from runs that could not have made them, model rows from before the spread's change, and a fast column whose Kv (362) does not give its own bandwidth (2.33 MHz needs 346). The pending list lacks the slow band step (5.09 %) and the crossings not run, and two ngspice waveform files are committed as test inputs without their generator.
     - major (traceability)
     - Every figure from one CI run of the final commit, named, waveform test inputs generated from their decks at test time, and the pending list complete.
     - read at review; the results generator's tests and the generated waveforms in ``make test``.
     - The results table of the README and the datasheet is written by ``doc/results.py`` from the sign-off reports of one CI run and names its commit. A row without a figure shows it and fails the generator, and its tests run on recorded reports in ``make test``. The measurement tests' waveforms are written by ngspice from their decks at test time, and a missing ngspice fails them. Figures of earlier runs stand in the history document, each with its run. The pending list carries the slow corner's band step and every crossing not run.
   * - T13
     - CI on commit 21a484a took 842 CPU minutes and 120 minutes on eight cores, at CI's limit, and would take several hours on two. The faults rerun the model bench twice at every corner, the swing bench runs the slow corner in both configurations, and the loop bench characterises the blocks again.
     - serious (every landing)
     - CI at most 200 CPU minutes, so that two cores finish inside the limit, and about 30 minutes on eight: each row's bench only as long as its figure needs, faults aimed at short benches, no block characterised twice.
     - ``.ci/run`` prints its CPU minutes.
     - Built. ``.ci/run`` prints its wall time and CPU minutes and every bench run's own CPU minutes (bench_cpu_minutes). The CI run of commit aa17a2b took 70 minutes and 319 CPU minutes on eight cores against 200: loop 101, combiner swing 56, model 32, range 29, flow 22, chip swing 16, spur 14, pump 3, faults 43. With the tank searches shortened (the loop's preset on the free-running prediction, the swing bench's verdicts side by side on 50 ns runs, the range's ends on a grid) and the model's characterisation cut again, the CI run of commit 4d49cfe took 69 minutes and 243 CPU minutes: loop 67, model 29, combiner swing 33, flow 22, range 19, spur 18, chip swing 12, pump 3, faults 37. For the third cut the filter's planted fault moved to the jitter row at tt, the swing bench reads the kept code from its own 50 ns run and starts its searches at the bank's ends at 125 C, the swing and range benches take the free-running table from the bank's small-signal resonances, the loop's preset starts from the settled ring, and the loop bench characterises only the ring, pump, filter and PFD for its model comparison. The CI run of commit a1175fc took 72 minutes and 186 CPU minutes on eight cores (benches 182.6): loop 59.6, model 24.3, flow 21.8, combiner swing 18.7, range 16.6, spur 14.3, chip swing 8.0, pump 3.0, logic 0.2, faults 16.2. The 30 minutes on eight cores is not reached: below twelve cores the combiner's configuration runs after the chip's, so that at most six simulations run at once, and the flow bench alone takes 12 minutes of wall time.

Review of the revision
----------------------

The revision was reviewed against the specification, the revised plan and T1 to T13, with figures checked in the landed files and cases worked out in closed form. The centre spread's upper 0.25 %, the ckdiv constraint at band 0 and the preset's drive were found sound. The logic's 3 mW holds only if about 250 flip-flops or fewer are clocked in LOCKED (about 380 at the time of the review).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - V1
     - The pinned run holds the reference off while the divider runs, so its end state has dn set. Loaded with no extra pulse, the lead run's reference edge is spent clearing the stale dn, and both runs pump down, the lead run more, so correction(lead) - correction(lag) comes out negative.
     - serious (the ten-cycle runs, lock rows)
     - After loading the end state, the PFD flip-flops' Q and latch nodes are set to the cleared state by .ic, and the reference is placed against the divider's first edge after the instant the state was written.
     - loop bench: correction_mv and charge_sign_misses at every corner.
     - Built. The loop bench sets the PFD's Q and latch nodes and the pump's drivers to the cleared state by .ic over the loaded end state, and places the reference 1 ns either side of the divider's first edge after the instant the state was written, which a short probe run from the same state finds, at tt, slow and fast. correction_mv is positive and charge_sign_misses 0 at every corner (the CI run of commit aa17a2b, T5).
   * - V2
     - The loop bench cannot fit 25 CPU minutes a corner: a 50 ns pinned run and two ten-cycle step runs are 280 ns, 56 CPU minutes at 12 s/ns, and ten cycles give no 12-cycle mean after the step.
     - serious (CI)
     - A 20 ns pinned count, step runs of at least 12 cycles after the step (about 135 ns), 30 CPU minutes a corner at the loop bench's measured 5 s/ns, the other benches' shares cut to match.
     - ``.ci/run`` prints each bench's CPU minutes.
     - Built, and the loop bench keeps near its share. It runs a 20 ns pinned count (counted from 14 ns, 0.004 % from a 50 ns count at tt) and two step runs of 12 reference cycles after the step (138 to 139 ns), and prints its own CPU minutes: 35.3, 32.0 and 34.0 at tt, slow and fast (the CI run of commit aa17a2b).
   * - V3
     - The faults' 12 CPU minutes are short: two circuit faults on three-corner model rows cost 24 at the plan's rate and 88 at today's, and a second entry for model_agreement would rerun the loop bench at three corners.
     - major (CI)
     - Circuit faults on rows of one corner or on a short model bench, C1's effect on the agreement shown by a model test, faults budgeted at 25 CPU minutes.
     - ``.ci/run``
     - Built. The logic's and the layout's faults stand on short benches (0.3 and 0 CPU minutes), the coil's on the one-corner tank_swing row (7.5 for its two runs), the filter's on the jitter row at tt alone (its resistor's length typed a decade short, 8.4), and C1's effect on the agreement is a model test in ``make test`` (T6). The faults took 16.2 CPU minutes against 25 in the CI run of commit a1175fc, where the filter's earlier fault (the resistor halved, seen by the bandwidth at three corners) had brought them to 43.2 in the CI run of commit aa17a2b. The pump's sign fault runs only in a release sign-off, because it would rerun the model bench at three corners.
   * - V4
     - A change of spread mode at a turn steps the ratio by half the depth (4 MHz at the output in one ckdiv cycle), and a count check of N W at most fails correct centre-mode windows.
     - major (mode change)
     - Switch where the profiles meet (down to centre at 16/3 less half the depth on the way down, centre to down at 16/3 on the way up), with count bounds by mode.
     - logic bench mode-change cases; the ring-count check in both modes.
     - Open. The centre mode, its switch points and the count bounds by mode are later work, with their logic bench cases.
   * - V5
     - The second output runs from the ungated tank clock with only a register enable, so it carries BAND's runt pulses, TANK's off-frequency clock and ERROR's open loop.
     - major (second output)
     - Enable only in LOCKED (or MANUAL with its bit), under the main output's gating choice, retimed in the divider, low after reset.
     - Icarus reset test; outdiv bench with a BAND-like input.
     - Open. The second output, its gated enable and the outdiv bench are later work.
