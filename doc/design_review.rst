Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, its limits and the plan. Each finding below was checked against the plan's numbers and the plan was fixed. A second review of the plan followed (cases S1 to S5), then a review of the first loop (L1 to L5) and one of the revised plan (P1 to P5). This table keeps each failing case, the fix, the test or run that covers it, and where it stands. Status says what the current build covers and what it leaves open.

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
     - Ring and range bench built. In the CI run of commit 7234187 the largest step is 4.58 % at tt and 4.00 % at fast, but 5.09 % at slow between bands 0 and 1, at the fast end of the bank, which the slow corner does not use (it locks in band 10 or 11). The lock band's fine range was 26.7, 18.5 and 29.9 % at tt, slow and fast on the first loop (range bench). The model's ramp cases run at every corner with no band change (model bench, ramp_band and the centre, fast and slow ramp cases).
   * - R2
     - Loop gain leaves its window over corners (a beta multiplier's Icp R goes as 1/(mu R) or T).
     - serious
     - Icp a fixed fraction of the ring's current (self-biased pump), icp[2:0] in steps of 1.2, zero 8x below and C2 pole 5x above crossover.
     - model prints the loop-gain factor at every corner; loop_bandwidth and loop_peaking rows.
     - Self-biased pump built, and icp[2:0] follows the band found (bands 0 to 13 take code 5, the rest code 4, doc/pump.rst). The model prints the loop-gain factor at every corner and both temperature ends, and the bandwidth and peaking rows (model bench).
   * - R3
     - Tank trimmed open loop with the ring off target, so the kept code is 5 to 10 codes off.
     - serious
     - TANK runs closed loop at 1.6 GHz with the spread off.
     - logic bench cold start; cold_start row.
     - TANK runs closed loop at 1.6 GHz with the spread off. The logic bench's cold-start cases check the kept code against the best code, and cold_start is a model row (25.3 us at every corner, model bench).
   * - R4
     - Weak PMOS pair: tank common mode 0.37 V at slow, swing only (2/pi) I R.
     - serious
     - Wide PMOS pair that commutates the tail, common mode at least 0.55 V at slow, swing (4/pi) I R.
     - swing bench; tank_swing row.
     - Built. The swing bench prints the swing, the tank's common mode, the headroom left to the switches and the tail, and the codes of lock range on either side of the kept code. With the drawn core at slow and 125 C it gave 390 mV, a common mode of 0.576 V and codes 7 below and 8 above (signoff sim of the combiner configuration, doc/swing.rst). The row tank_swing and the core's own row core_swing run in CI at every temperature end.
   * - R5
     - 4-bit threshold steps are coarser than the swing difference between codes near the peak.
     - major
     - Keep the centre of the codes at the highest level; averaging detector (about 50 ns).
     - swing bench with the trim's rule; logic bench case with a flat-topped table.
     - The trim keeps the centre of the codes at the highest level that also pass the tank count. Logic bench case tank_flat_top passes. The swing bench keeps the centre of the codes that follow by their phase drift from 25 to 90 ns (the preset's rule; 25 to 125 ns before the CI time was cut), which agreed with the level ranking in every run so far but can differ where the swing peaks away from the middle (doc/swing.rst).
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
     - The whole deck runs at about 4 CPU seconds a nanosecond at tt (loop_full, 102 CPU minutes for 1.5 us), so the loop bench runs the specification's two runs at every corner and the whole run stays a make target. The loop bench prints cpu_minutes and time_steps for each run.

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
     - Built. Setting Q low was not enough in the whole deck, whose divider output starts high: dn was on from t = 0 and the PFD paired each divider edge with the next reference edge. Forcing the master latch as well left no operating point, so where the pinned run shows the divider high at t = 0 the reference clears the PFD with one pulse at 0.3 ns (doc/failures.rst). The first 1.5 us whole-transistor run predates this fix.
   * - L5
     - The tank code was the first that followed, starting at code 7, near the lock range's edge at fast.
     - minor
     - Keep the centre of the codes that follow, judged by the phase drift against three times the ring over 65 ns (100 ns before the CI time was cut).
     - range and loop benches print the code, its swing and the codes of lock range left on either side.
     - Built. At tt the lock band keeps code 8 (778 mV, 7 codes left below and 7 above, range bench); at slow code 7 (474 mV, 7 and 8). The lock range is wider than the plan's 5 %, so the centre rule is bounded by the bank's ends.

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
     - Built. The last CI run (commit 7234187) took 74 minutes of wall time and 518 CPU minutes against the 75 aimed at, one minute to spare; the one before it, with every run of the chip started at once, was stopped at 120 minutes (doc/failures.rst, which lists what was cut). Before that cut, the model bench was made to characterise its three temperatures side by side, and the range bench to run its tank work three at a time, which shortened a fault's rerun of the model bench from about 15 to about 6 minutes and the range bench at tt from 35 to 24 minutes of wall time. The drawn core's swing and spur benches added about 230 CPU minutes, and the combiner's configuration runs beside the chip's.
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
     - Built. ``signoff/combiner.toml`` includes it, with the drawn core's layout, DRC, LVS, extraction, the swing bench and a layout fault (doc/layout.rst).
