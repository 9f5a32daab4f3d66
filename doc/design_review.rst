Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, its limits and the plan. Each finding below was checked against the plan's numbers and the plan was fixed. A second review of the plan followed (cases S1 to S5), then a review of the first loop (L1 to L5), one of the revised plan (P1 to P5), one of the landed design after the logic, the model and the drawn combiner (T1 to T13), one of the revision that answered it (V1 to V5), one after the CI and loop work (W1 to W11), and one of the revision that answered that (X1 to X5). This table keeps each failing case, the fix, the test or run that covers it, and where it stands. Status says what the current build covers and what it leaves open.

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
     - Built under T3. The fix as first worded here was wrong, because the divider's setup binds only p[3:0] and must not come off the period. ckdiv is now constrained at 3.602 ns, four periods of band 0 at fast and -40 C (1.0904 GHz, model bench) less 66 ps of jitter, and the setup is an output delay of 1.006 ns on p. See T3 for the runs.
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
     - Built: 0.43 % worst at every corner and code (signoff sim of the cp bench at tt, slow and fast). In the pump bench, with the V-to-I's input held at 0.575 V, the preset from 0 V got slower (6.2 us at tt, 7.9 us at slow). The band search now waits 8 us for it, which is not enough in the top level at tt and slow (T7).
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
     - Built. The lean logic is built (doc/logic.rst, Lean structure): one copy of each word per domain (the ratio and spread registers cross to ckdiv a register at a time, with a slot for a write to the one in flight), the trim's choice made as the codes come in, counters sized to their windows, the spread's two pipeline registers of T3 removed, and the kit's ``sg13g2_lgcp_1`` on every calibration, bus and event group through ``rtl/clock_gate.sv``. ``make logic-flops`` on commit c7cea9e gives 598 flip-flops, 206 of them on a free clock in LOCKED (32 REF, 163 ckdiv, 11 cktank), against 600 and about 250. ``make rtl-test``, the new crossing test and the logic bench (18 of 18) pass on that commit. The flow bench prints power_mw from a gate-level run of the routed netlist from reset into LOCKED, with 20 us of LOCKED and the spread on dumped and read by OpenSTA at typical, and the flow's vectorless estimate beside it as power_vectorless_mw (doc/logic.rst, Flow). The lean logic gives 2.71 mW with 599 flip-flops (vectorless 10.7 mW), which meets logic_power, against 9.54 mW with 1,046 flip-flops for the logic before it (signoff sim of the flow bench on commits d1f103e and 739e337). The run has no cell delays, so glitches are not counted.
   * - T2
     - A tank that beats 1 to 2 % off three times the ring after lock makes the logic re-enter LOCKED 92 to 98 times in 500 us without running TANK or reaching ERROR, and holds ``locked`` and the output enable high about half the time while the output is off frequency. Relock checks the tank over 64-cycle windows, LOCKED over 256, the attempts clear on every entry to LOCKED, and the trim's timer restarts on every loss of lock.
     - serious (lock flag, reliability)
     - With a tank code held, relock checks the tank over LOCKED's own window. A loss of lock within a few windows of relock clears the tank's validity so that TANK runs. The attempts clear only after a full tracking period in LOCKED.
     - logic bench cases with the tank beating 1, 2 and 3 %: ``locked`` falls and stays low until TANK has run, ERROR after the attempts.
     - Built. With a code held, LOCKWAIT uses LOCKED's 256-cycle windows with the tank count and needs two in a row. A loss of lock in the first three windows after entering LOCKED clears the tank's validity and counts as a failed attempt, the attempts clear only after a whole tracking period in LOCKED with no loss, and the trim's timer counts LOCKED's window marks and holds through a loss of lock. The logic bench cases tank_beats_1pct, tank_beats_2pct_ungated (gate bit cleared) and tank_beats_3pct move every code 1, 2 and 3 % off three times the ring 20 us after lock. On commit c7cea9e all three pass, with ``locked`` falling, rising only after TANK, ``out_en`` following the gate bit at every REF edge and ERROR with cause 2 about 50 us after the change. With the RTL of commit 4c62356 they fail with 60, 53 and 4 rises of ``locked`` without TANK.
   * - T3
     - The ckdiv period is taken as four ring periods less jitter less the divider's 1.006 ns setup on p, so every register path on ckdiv is timed 1.006 ns too tight. The failing offset path at -0.22 ns has about +0.79 ns against the right constraint.
     - serious (flow_setup)
     - ckdiv at four ring periods less jitter, the divider's setup as an output delay on p, and the pipeline registers that served only the tight period dropped where the flow still meets.
     - flow bench: flow_setup, flow_hold, flow_drc.
     - Built. The plan's first wording of the constraint (S4) took the divider's setup off the period, which was wrong. ckdiv is now constrained at 3.602 ns, four ring periods of band 0 at fast and -40 C less 66 ps of jitter, the divider's 1.006 ns setup is an output delay on p alone, and ABC's delay target is 3600 ps. The spread's two pipeline registers that served only the old period are gone. The lean logic as merged meets flow_setup (+0.145 ns at slow, +1.761 ns at fast), flow_hold (+0.075 ns) and flow_drc (0) in the flow bench on commit a2c6fbf (doc/logic.rst, Flow). An early lean state missed setup at slow by 1.136 ns at a negated step ahead of the spread's adder (commit d1f103e), and the adder now takes the step's sign as a carry in.
   * - T4
     - The logic's tests miss a factor and a sign. Every band given icp code 4 passes the Icarus test and the model's cold start. An up-spread is caught by one count of a window that depends on where the sweep falls, and the model's depth test is blind to the sign. The cause of ``tank_out_of_reach`` is computed and never checked.
     - major
     - icp checked against the table at every band and corner, every ring count in LOCKED at or below N times the window, the depth signed, and the cause checked.
     - the two mutations (every icp 4, up-spread) applied to a copy fail the tests.
     - Built. The Icarus test runs the band search once for each band from 0 to 31 and requires that band and the table's pump code (bands 0 to 13 code 5, the rest code 4). The logic bench's three cold starts and every cold start of the model check the pump code against the same table, and the model stops with an error on a mismatch, so the model bench checks it at tt, slow and fast. In signoff sim of the model bench at tt on commit b7b96a3 and at slow and fast on ad6b466, which have the same model, the cold starts locked in band 16 with code 4, band 10 with code 5 and band 25 with code 4, and spread_depth_pct read +0.5005, +0.5010 and +0.5002 %. Every ring count in LOCKED must lie above (N - D) W - 2 and below N W + 2, with W = 256 and the two cycles that the MASH 1-1 can move a window's sum (1356.5 to 1367.3 at the reset values). The Icarus test reads RING_WINDOW at every cycle of its spread run and counts its environment's ring in all 145 locked windows, and the logic bench's spread_on_off reads RING_WINDOW at every reference edge. spread_depth_pct is signed, so an up-spread reads negative in spread_on_off and in the spread_depth row, and spread_known checks both signs. tank_out_of_reach checks cause 3 in all three bits, and the lockwait cases check cause 2. ``make mutation-test`` in ``make test`` applies both mutations to a copy of the tree. Every icp at 4 fails the Icarus test's icp at every band and the logic bench's cold_start_slow. The up-spread fails the Icarus test's three ring-count checks and spread_on_off at -0.501 % (commit b7b96a3). Since the lean logic's spread forms the ratio itself, the up-spread is now planted in ``rtl/spread.sv``, where the step's sign is chosen, and it fails the Icarus test's spread depth and three ring-count checks and spread_on_off at -0.501 % (the logic document, Tests).
   * - T5
     - The step run's correction cannot show the loop's sign. The step is placed against one divider edge while the MASH's phase spans +-1.25 ns, and the zero node is read once near the peak of the error's running integral, so the -0.67 to -0.84 mV read for a nominal lead follows from a start effect of about -1.2 mV.
     - serious (the specification's ten-cycle run)
     - A +1 ns and a -1 ns step from the same start and MASH sequence, with correction(lead) - correction(lag) > 0. The pump's net charge each cycle, metered through a 0 V source, against that cycle's phase error, and the model's predicted zero-node change printed beside.
     - loop bench at every corner: correction_mv and charge_sign_misses.
     - Built. The loop bench makes the lead and the lag run from one loaded state with the same MASH sequence at tt, slow and fast. correction_mv is the lead run's zero-node change less the lag run's: +2.47, +2.50 and +3.01 mV at tt, slow and fast (the CI run of commit aa17a2b), where the model predicts +2.32, +2.35 and +2.91 mV. charge_sign_misses is 0 at every corner (14 lead and 12 to 13 lag cycles checked a corner), and every step run counts 0 of its 12 divider periods off the MASH's word. W1 later showed that both runs started about 1.7 ns from lock, because the decks reset the MASH, so the correction was positive only as a difference. The runs now start in lock, and the rows step_lead and step_lag hold each run to its own sign (W1, W2).
   * - T6
     - The model agreement cannot see C1. The 22-cycle window ends before the error's zero crossing, so halving C1 scores 4.2 % and loop-gain factors from 0.64 to 1.6 stay under 20 %.
     - major (model_agreement)
     - Score the zero node's trajectory beside the 12-cycle mean error over the same run, whichever is worse.
     - loop bench: model_error_pct at every corner; the model test with C1 halved.
     - Built. model_error_pct (row model_agreement) is the larger of two scores over the lead and lag runs: the largest difference of the 12-cycle mean PFD errors as a share of the step, and the largest difference of the zero-node trajectories as a share of the transistor run's own change. It is 5.22, 5.35 and 3.40 % at tt, slow and fast (the CI run of commit aa17a2b), set by the zero node of the lag run at every corner. The model test c1_on_zero_node in ``make test`` scores a model with C1 halved at 94 % on the zero node (1 % on the 12-cycle means) against the nominal model, which scores 0 % against itself.
   * - T7
     - The preset is the longest step of the cold start and the model does not simulate it. The pump bench, with the V-to-I's input held at 0.575 V, takes 6.2 us at tt, 7.9 at slow and 8 to 12 at ss, 1.14 V, -40 C against a fixed 8 us wait, 31 % of the cold start.
     - major (cold_start margin, crossings-op)
     - A preset drive of about 50 uA, the wait counted from reset and the model's preset slew-limited as the pump bench measures it.
     - cp bench preset time at every corner and crossing; cold_start.
     - Open. The stronger preset drive, the wait from reset and the model's slew-limited preset are later work, and the crossing at ss, 1.14 V, -40 C stands in the pending list (crossings-op). In the top level the V-to-I follows vctrl, so the preset is slower than the bench's and overruns the 8 us wait at tt and slow; no bench runs it so.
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
     - Open. The swing bench prints the tail's saturation margin (tail_margin_mv, from a replica of the tail transistor at the run's mean bias), and it shows the miss: -101.5 mV at slow and 125 C, -89.0 at tt and 125 C and -74.9 at fast and 125 C, against +67.1 to +112.5 mV at -40 C (the CI run of commit aa17a2b). The new tail is later work, and review-T10 stands in the pending list.
   * - T11
     - With the spread off the spur at fout +- 33.3 MHz is -23.8 dBc at tt and -20.7 dBc at fast while the MASH sits in its 6, 4, 6 cycle, against the record's average of -26.7 dBc. The dither changes nothing.
     - major (no row, spread-off mode)
     - Quote the worst 5 us window, give the dither a real amplitude or remove the claim, and a divider that steps in sixths of a ring period as a later mode.
     - model bench prints the worst window.
     - Built, except the sixth-step divider, which stays a later mode. The model bench prints the worst 5.12 us window (spur_33mhz_dbc, 2048-sample Hann windows stepped by 512) beside the record's average, and the model test window_sideband_known holds the window measurement. The dither now XORs four LFSR bits into bits 19:16 of the second stage's input, with no flip-flop added and the words unchanged with it off (``mash_tb``, and the model test mash_matches_rtl against the RTL with the dither off and on). In ``signoff sim`` of the model bench at tt on commit 840e68b and at fast on commit d7c3863 the worst window was -23.92 and -20.62 dBc without the dither and -32.88 and -29.65 dBc with it, and the MASH's jitter 9.13 and 11.71 ps without it and 26.79 and 30.71 ps with it. The flow bench on commit 840e68b met flow_setup (+0.1894 ns at slow), flow_hold (+0.0602 ns at fast), flow_drc (0 violations) and logic_power (2.67 mW) with 600 flip-flops. review-T11 has left the pending list.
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
     - Built. ``.ci/run`` prints its wall time and CPU minutes and every bench run's own CPU minutes (bench_cpu_minutes). The CI run of commit aa17a2b took 70 minutes and 319 CPU minutes on eight cores against 200: loop 101, combiner swing 56, model 32, range 29, flow 22, chip swing 16, spur 14, pump 3, faults 43. With the tank searches shortened (the loop's preset on the free-running prediction, the swing bench's verdicts side by side on 50 ns runs, the range's ends on a grid) and the model's characterisation cut again, the CI run of commit 4d49cfe took 69 minutes and 243 CPU minutes: loop 67, model 29, combiner swing 33, flow 22, range 19, spur 18, chip swing 12, pump 3, faults 37. For the third cut the filter's planted fault moved to the jitter row at tt, the swing bench reads the kept code from its own 50 ns run and starts its searches at the bank's ends at 125 C, the swing and range benches take the free-running table from the bank's small-signal resonances, the loop's preset starts from the settled ring, and the loop bench characterises only the ring, pump, filter and PFD for its model comparison. The CI run of commit a1175fc took 72 minutes and 186 CPU minutes on eight cores (benches 182.6): loop 59.6, model 24.3, flow 21.8, combiner swing 18.7, range 16.6, spur 14.3, chip swing 8.0, pump 3.0, logic 0.2, faults 16.2. The 30 minutes on eight cores was not reached, because below twelve cores the combiner's configuration ran after the chip's, so that at most six simulations ran at once, and the flow bench alone takes 12 minutes of wall time. W5 and X3 to X5 set the bounds that now hold.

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
     - Built, and since replaced. The loop bench set the PFD's Q and latch nodes and the pump's drivers to the cleared state by .ic over the loaded end state, and placed the reference 1 ns either side of the divider's first edge after the instant the state was written, which a short probe run from the same state found, at tt, slow and fast. correction_mv was positive and charge_sign_misses 0 at every corner (the CI run of commit aa17a2b, T5). W7 has since replaced the .ic clearing with a pinned run that runs the reference against the divider, and the step runs are placed against the divider's mean phase (X1).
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
     - Open. The centre mode, its switch points and the count bounds by mode are later work, with their logic bench cases. The centre-spread keys in the pending list name each part and row.
   * - V5
     - The second output runs from the ungated tank clock with only a register enable, so it carries BAND's runt pulses, TANK's off-frequency clock and ERROR's open loop.
     - major (second output)
     - Enable only in LOCKED (or MANUAL with its bit), under the main output's gating choice, retimed in the divider, low after reset.
     - Icarus reset test; outdiv bench with a BAND-like input.
     - Open. The second output, its gated enable and the outdiv bench are later work. The outdiv and out2 keys in the pending list name each part and row.

Review after the CI and loop work
---------------------------------

Two reviews read the design as landed at commit c46649f side by side. One took the closed-loop decks with the waveforms of a CI run on a fresh clone (the step, lag, probe and settling records at tt, slow and fast), and the other the documents, tests, pending list and CI. That CI run ended with the chip's configuration SIGNOFF OPEN (flow_setup and logic_power pending), the combiner's SIGNOFF PASS and three faults caught. An independent closed-loop calculation on the run's characterised values gave the model's bandwidth and peaking within 0.7 %.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - W1
     - The step runs do not start in lock. Every closed-loop deck resets the MASH, so the divider runs moduli 5, 5, 5, 5, 5 before its 6, 6, 4 cycle, and each 5 brings the divider edge 625 ps early. At tt the early-reference run's error goes +889, +252, -394, -1028, -1638 and -2212 ps, its 12-cycle mean ends at -761 ps and its zero node falls 1.03 mV, while the late run's vctrl falls 51 mV. The common start of about -1.7 ns swamps the 1 ns step, and correction_mv is positive only as a difference. The model with the moduli already in their cycle and the reference at the divider's mean phase gives +1.07 and -1.26 mV for the two steps.
     - serious (the specification's ten-cycle runs)
     - The MASH starts inside its limit cycle from the pinned run's end state, loaded by its d_cosim wrapper, so that the first words continue 6, 6, 4. The reference is placed 1 ns either side of the divider's mean phase over that cycle, and each run is held to its own sign.
     - rows step_lead and step_lag on the loop bench at tt, slow and fast.
     - Built. Every closed-loop deck loads the MASH inside its 6, 6, 4 cycle through a d_cosim wrapper of the bench's own (``benches/mash/``), with no reset pulse, and the step runs place the reference 1 ns either side of the divider's mean phase over that cycle (the closed loop document). In the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033 the lead run's zero node rose 1.119, 1.115 and 1.418 mV and the lag run's fell 1.232, 1.249 and 1.517 mV at tt, slow and fast, against the model's 1.075, 1.085 and 1.350 mV and 1.272, 1.284 and 1.577 mV and the rows' 0.3 mV. correction_mv was 2.351, 2.364 and 2.935 mV.
   * - W2
     - Nothing holds the ten-cycle runs. The loop bench prints the count mismatches, correction_mv, charge_sign_misses and the settling run's start error, and exits 0 whatever they read. No row reads them, so a miscounting divider, a loop of the wrong sign, a dead pump or a start inside 1 ns all pass CI.
     - serious (sign-off)
     - Locked rows lock_start (three-cycle mean at least 1000 ps), step_count (0), step_correction (at least 0.5 mV), step_charge_sign (0), step_lead and step_lag (each at least 0.3 mV), step_lead_start and step_lag_start (three-cycle means of 0.8 to 1.2 ns with the right sign).
     - the eight rows on the loop bench at tt, slow and fast.
     - Built. The loop bench prints every figure that the eight rows read, and CI holds each row at every corner. In the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033 every row was met at tt, slow and fast: settle_start_mean_ps 1133.36, 1155.76 and 1105.24, lead_start_mean_ps 996.68, 1008.37 and 990.53, lag_start_mean_ps -940.85, -953.33 and -918.93, lead_rise_mv and lag_fall_mv as in W1, correction_mv 2.351, 2.364 and 2.935, count_mismatches 0 and charge_sign_misses 0 of 27 checked cycles at each corner. The six rows that stood in the pending list have left it.
   * - W3
     - The pending list is not complete. The centre-spread mode and the second output divider have no key, review cases T2, T4, T10 and T11 are open without a row, review-S4 calls the ckdiv constraint built when T3 shows that it is the fault, and flow_setup's next step names the wrong fix.
     - serious (sign-off)
     - A key for each unbuilt part, a row for each open review case with its figure, T3 in place of S4, and flow_setup's next step from T3.
     - the pending list, which CI prints; read at review.
     - Built. The pending list has keys for the centre-spread mode (the logic, the model's figures, the mode-change cases and its four rows) and for the second output divider (the cell, its bench, the logic's fields, its load on the tank and its two rows). It had rows review-T2, review-T4, review-T10 and review-T11 with the review's figures and the project's latest, and review-T3 in place of review-S4, with flow_setup's next step from T3's constraint. review-T2, review-T3, review-T4, flow_setup and logic_power have since left it, as built and met (rows T1 to T4 above); review-T10 and review-T11 stay. The S4 row above now says that its first wording was the fault. The six step-run rows left the list once the loop bench met them at every corner, and review-W6 once the release sign-off had run (W6). The list now also has a ci-time row for the model, swing and spur benches, which stay above their CPU shares (the characterisation document, CPU shares).
   * - W4
     - Measurement steps written in awk inside the loop bench have no tests. The worst of the four agreement scores gives 0.0000 when one score is nan, so the row passes, and the zero-node change and the correction are untested.
     - serious (a passing row from a broken figure)
     - The steps move into amelok-meas with tests: a known answer, unequal scores in both orders, a nan, and a missing or garbled score, each of which must fail or give the known figure.
     - amelok-meas worst, sum, difference, start-mean, zero-change, rotation and charge --node, with their tests in ``make test`` (meas-test).
     - Built. amelok-meas has worst, sum, difference, start-mean, zero-change, rotation and charge --node, each with tests of a known answer, unequal values in both orders where it picks a worst, a nan and a missing or garbled input (``make meas-test``, 122 of 122 on commit cb051db). The loop bench takes model_error_pct, the start means, the zero-node changes, the correction and the sums of the counts and sign misses through them, and no row's figure comes from awk.
   * - W5
     - CI has no margin. The decks that took 72 minutes and 186 CPU minutes for commit a1175fc took 110 minutes and 287 CPU minutes for commit c46649f on another eight-core machine (benches 282: loop 83, model 41, flow 36, faults 28, range 27, combiner swing 25, spur 23, chip swing 14, pump 4). The cores averaged 2.6 busy, because the flow ran alone near the end and the combiner's configuration ran after the chip's.
     - serious (every landing)
     - The combiner's configuration beside the chip's from the start, the flow and the loop bench's corners queued first, and the runs at once set by the simulations that each holds. The benches take at most 165 CPU minutes as the developer's machine measures them, and CI at most 60 minutes on eight cores (as X3 to X5 revised it).
     - ``.ci/run`` prints its wall time, its own CPU minutes and each bench's CPU minutes and share; the simulation-slot pool; the combiner's configuration beside the chip's.
     - Built and measured. ``.ci/run`` starts the combiner's configuration (``-j 3``) beside the chip's from the start on any core count, with ``make test`` beside both. A pool of simulation slots (``benches/slots.sh``, nproc - 1 slots from four cores up) sets the simulations in flight: every ngspice run of a command bench holds one slot, the flow's routing two and each OpenROAD report one, and the chip's sign-off runs at ``-j`` of the slots plus one. The locked limits file lists the logic's, the flow's and the lock rows first, so signoff starts the flow and the loop bench's corners first. ``.ci/run`` prints the wall time and CPU minutes of every part and each bench's share (X3, X5). In the CI run of commit 928dec2 CI was green in 38.2 minutes on eight cores (met) and its benches took 209.5 CPU minutes against 172 (not met, ci-time in ``signoff/pending``).
   * - W6
     - The pump-sign fault runs only with ``--release``, which the README and the datasheet's list of checks not run did not say, and its last catch was about 100 commits before the review.
     - minor
     - Say so where the checks not run are listed, run the release sign-off once and record it.
     - the release sign-off, recorded.
     - Built. The README's CI section and the datasheet's list of skipped checks say that pump_polarity runs only with ``signoff run --release``, and why. The release sign-off (``signoff run --release -j 1 signoff/amelok.toml`` on commit 4837ca3, with the step-run rows' limits copied and the loop bench as it was before the in-cycle start) ended SIGNOFF FAIL. The lock check passed. 22 of the 30 spec items passed, flow_setup (-0.2242 ns) and logic_power (21.1 mW) failed as pending, and lock_start, step_count, step_lead, step_lag, step_lead_start and step_lag_start gave no value, because that commit's loop bench did not print them yet. All four faults were caught: coil_resistance_double by tank_swing (209.6 mV at slow and 125 C), lpf_resistor_decade by jitter (39.65 ps at tt), pump_polarity by cold_start (200 us at tt, slow and fast) and tank_tolerance_units by logic_bench (3 cases). A release sign-off also fails on any pending row, so it cannot pass while the pending list has rows. review-W6 has left the pending list.
   * - W7
     - The pinned run holds the reference off, so its end state leaves the pump stuck with dn on (the dump node 54 to 101 mV above vctrl). Every deck sinks 2.0 to 2.4 fC before any edge, and the early run's first cycle carries 6.1 uA of charge per unit of error against 8 to 9 uA later.
     - minor (the ten-cycle runs)
     - The pinned run runs the reference against the divider edges while vctrl is held, and its state is written between PFD events, so that the .ic clearing of the PFD goes.
     - loop bench records at every corner (the dump node at the start, the first cycle's charge).
     - Built. The pinned run holds vctrl and runs its reference at the divider's mean phase, and it ends 6 ns after a reference edge, between PFD events, so no deck clears the PFD or the pump's drivers by .ic (the closed loop document). In the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033 charge_sign_misses was 0 of 27 cycles at every corner and the lead runs started at 996.68, 1008.37 and 990.53 ps. The dump node at the start and the first cycle's charge per unit of error were not read on these records.
   * - W8
     - The settling run starts from an operating point with .ic on vctrl and the zero node only, not from the pinned run's end state.
     - minor
     - Load the pinned state's bias, pump, filter and PFD nodes into the settling deck.
     - loop bench at every corner: lock_start, lock_typical and lock_corners.
     - Built. The settling deck loads the pinned state's bias, pump, filter, PFD and reference nodes, mapped onto its own instances, and places its reference 1.2 ns ahead of the mean phase of its first three divider edges. In the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033 settle_start_mean_ps was 1133.36, 1155.76 and 1105.24 and lock_error_ps 93.21, 92.21 and 81.46 at tt, slow and fast, within lock_start, lock_typical and lock_corners. The CI run of commit a1175fc, whose settling run started 1.05 ns from lock at its first edge, gave 28.9, 26.52 and 34.94 ps.
   * - W9
     - In the step decks ckdiv drives the PFD and 5 fF only, and amp_ok, vc_hi and vc_lo are unloaded, while cktank gets a kit flip-flop.
     - minor (loads)
     - ckdiv loaded by a kit clock buffer and the logic's route, and the comparator outputs by kit flip-flops.
     - loop bench decks at every corner.
     - Built. Every closed-loop deck loads ckdiv with a kit ``sg13g2_buf_8`` and 60 fF of route, and in the whole transistor decks amp_ok, vc_hi and vc_lo each drive the D input of a kit ``sg13g2_dfrbpq_1`` clocked from that buffer. The pinned deck starts the three with Q low by .ic, because at fast it found no operating point with them free (the design failures document). Every loop bench row was met with these loads in the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033.
   * - W10
     - The IP's top-level netlist holds a 0 V source between the pump and the filter, a bench's meter inside the product.
     - minor
     - The meter moves into the bench.
     - loop bench: each cycle's pump charge from the filter's capacitor voltages (amelok-meas charge --node), read by step_charge_sign at every corner; read at review.
     - Built. ``analog/amelok.spice`` has no meter, and the pump drives vctrl. The loop bench takes each reference cycle's charge from C1 and C2 (``amelok-meas charge --node``), and step_charge_sign reads it: 0 misses of 27 cycles at every corner in the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033. Against the old 0 V meter on the lead run of a ``signoff sim`` at tt of commit 4837ca3 it gave the same sign in all 14 cycles, each cycle within -16 to +5 %, and -67.20 fC in all against -67.38 fC.
   * - W11
     - Bench scripts and documents carry run histories with commit hashes (the loop bench has 100 comment lines in 505), and the README's lock and CI paragraphs and the datasheet's flow and skipped-checks sections read as a log of the work.
     - minor (style)
     - Histories go to the history document, comments become labels with a sentence where a hazard needs one, and the datasheet gives the status.
     - read at review.
     - Built. The loop, range, swing, spur and model benches and the preset script now carry labels with a sentence at a hazard, as the pump, noise, crossings and logic benches and the block decks do, and their run histories are in the history document (Bench settings and the runs behind them). The README's lock and CI paragraphs and the datasheet's logic flow and skipped-checks sections give the status.

Review of the second revision
-----------------------------

The revision that answered W1 to W11 was reviewed against the revised plan, the new locked rows and the landed decks and records. The review ran the project's model on each corner's characterised parameters with the moduli in their cycle, and re-implemented the MASH, which matched the recorded moduli. With the MASH in its cycle and the reference 1 ns about its mean phase, the early run's zero node rose 1.08 to 1.54 mV and the late run's fell 1.12 to 1.57 mV at every corner and MASH phase, at least 3.4 times the rows' 0.3 mV, while a dead or reversed pump and a wrong count failed the rows. The review also list-scheduled the CI run from its run folders, within 0.2 minutes of the real chip phase.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Status
   * - X1
     - lock_start as first drafted read one edge's error, which the MASH's own 2.5 ns span dominates. A settling reference 1.2 ns before a divider edge reads 1048 ps in every MASH phase, while the first three cycles' mean is 2224, 991 or -212 ps, so in one phase the run starts inside the 200 ps lock limit and the lock rows pass without settling. A correct step start reads -250, +998 or +2240 ps at its first edge.
     - serious (lock rows)
     - Every start is judged by its mean error over the first three reference cycles (one MASH cycle): lock_start at least 1000 ps, and the step runs' means 0.8 to 1.2 ns with the right sign (step_lead_start, step_lag_start).
     - lock_start, step_lead_start and step_lag_start on the loop bench at tt, slow and fast; amelok-meas start-mean in ``make test``.
     - Built. lock_start, step_lead_start and step_lag_start read the mean error over the first three reference cycles (``amelok-meas start-mean``). In the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033 they were 1133.36, 1155.76 and 1105.24 ps, 996.68, 1008.37 and 990.53 ps, and -940.85, -953.33 and -918.93 ps at tt, slow and fast, each within its row.
   * - X2
     - A 20 ns pinned run sees only two divider edges after reset, so its MASH state is still in the reset's run of fives. Continuing from it gives 5, 5, 5 before 6, 6, 4, and the rows pass anyway (model at tt: lead +1.80 mV, lag -0.56 mV), since the count and the model use the same words. The decks also pulse the MASH's reset at 0.25 to 1.05 ns, which would wipe a loaded state.
     - major (W1 again)
     - The in-cycle state, computed by running the RTL past its start, is loaded in the pinned run too, with no reset pulse over it, and the bench fails unless each run's first three words are a rotation of the cycle (6, 6, 4 at N = 16/3).
     - loop bench at every corner; amelok-meas rotation in ``make test``.
     - Built. Every deck, the pinned run included, loads the state that the RTL reaches after 12 ckdiv edges, with no reset pulse, and the step runs continue from the pinned run's end. The bench fails unless the pinned and step states' words and every run's first three divider periods are a rotation of 6, 6, 4 (``amelok-meas rotation``). count_mismatches was 0 at every corner in the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033. In ``make loop-test`` a state one edge ahead and a missing state fail the Icarus test of the loaded MASH.
   * - X3
     - The loop bench cannot fit 45 CPU minutes. Its three required runs alone took 41 on the developer's machine (57 on the other), and the revision adds work to the pinned run.
     - serious (CI budget)
     - A loop budget of 60 CPU minutes from its measurement, and 165 for all benches.
     - ``.ci/run`` prints each bench's CPU minutes and its share.
     - Built and measured. ``.ci/run`` prints every bench run's CPU minutes and each bench's share against the plan's (loop 60), with the shares' sum. With the in-cycle start the loop bench took 21.17, 19.65 and 23.32 CPU minutes at tt, slow and fast in the loop bench runs of ``signoff sim`` at tt and fast on commit a9a826b and at slow on commit aa9a033, 64.14 in all against its 60, each corner run alone on a loaded machine. In the CI run of commit 928dec2 the loop bench took 74.8 CPU minutes (24.9, 22.2 and 27.7) against its 60, so it stands in the ci-time row.
   * - X4
     - 45 minutes on eight cores is out of reach at ``-j 2``. The chip's runs hold 139 slot-minutes on the other machine, the new row order alone saves 2 minutes, and the faults add an 11-minute serial tail.
     - serious (CI)
     - The combiner's configuration beside the chip's from the start (it ran 23 minutes after it), the flow and the loop's corners queued first, the runs at once set by the simulations that each holds, and faults of about two minutes. At most 60 minutes on eight cores, with 30 remaining the aim.
     - ``.ci/run`` prints its wall time; the simulation-slot pool; the combiner's configuration beside the chip's.
     - Partly built, measured. The row order is in the locked limits file, the combiner's configuration runs beside the chip's from the start on any core count, and the slot pool sets the runs in flight (W5). With seven slots each fault's rerun goes at ``-j 2``, but faults of about two minutes are not built: the two circuit faults still rerun the model bench at tt and the swing bench's two slow runs (8.4 and 7.5 CPU minutes in the CI run of commit a1175fc). The CI run of commit 928dec2 took 38.2 minutes on eight cores, inside the 60 and above the 30 of the aim. Its faults ran 21.1 CPU minutes, and the filter's fault reran the model bench at tt for 11.6 of them.
   * - X5
     - A CPU bound "as a machine measures it" cannot be compared across machines (per-bench ratios of 1.37 to 1.73), the draft's done-when held only the wall time, and CI's two printed totals disagree (287 CPU minutes in all against 282.3 for the benches, which leaves 4.7 for the build, the tests and a 12-minute DRC).
     - major
     - Both bounds in the done-when, measured on the developer's machine, and the printed totals reconciled.
     - ``.ci/run`` prints its CPU minutes by part (build, ``make test``, each configuration's own checks, the bench runs and the faults), and the parts add up to its total.
     - Built and measured. Each part of ``.ci/run`` (tools, build, ``make test`` and each configuration's sign-off) writes its own times, and ``.ci/bench_cpu.py`` prints every part, each sign-off's time outside its bench runs, the bench runs of its rows and of its faults and the CI script's own time. It fails when a part is missing or garbled, when the parts and CI's total differ by more than 0.1 CPU minute, or when the bench runs report more than their sign-off took (``make ci-test``). In the CI run of commit 928dec2 the printed parts added to the total of 213.3 CPU minutes: build 0.96, make test 1.85, the chip's sign-off outside its benches 0.45, its rows 172.24 and faults 21.09, the combiner's sign-off outside its bench 0.52 and its rows 16.15.
