Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification, its limits and the plan. Each finding below was checked against the plan's numbers and the plan was fixed. A second review of the plan followed (cases S1 to S5). This table keeps each failing case, the fix, the test or run that covers it, and where it stands. Status says what the current build covers and what it leaves open.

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
     - Ring and range bench built. The largest step is 4.7 % at tt and 4.1 % at fast, but 5.2 and 5.1 % at slow between bands 0, 1 and 2, at the fast end of the bank, which the slow corner does not use (it locks in band 11). The lock band's fine range is 26.7, 18.5 and 29.9 % at tt, slow and fast (range bench). Model ramp cases not built (pending).
   * - R2
     - Loop gain leaves its window over corners (a beta multiplier's Icp R goes as 1/(mu R) or T).
     - serious
     - Icp a fixed fraction of the ring's current (self-biased pump), icp[2:0] in steps of 1.2, zero 8x below and C2 pole 5x above crossover.
     - model prints the loop-gain factor at every corner; loop_bandwidth and loop_peaking rows.
     - Self-biased pump built. Model not built (pending).
   * - R3
     - Tank trimmed open loop with the ring off target, so the kept code is 5 to 10 codes off.
     - serious
     - TANK runs closed loop at 1.6 GHz with the spread off.
     - logic bench cold start; cold_start row.
     - Logic not built (pending).
   * - R4
     - Weak PMOS pair: tank common mode 0.37 V at slow, swing only (2/pi) I R.
     - serious
     - Wide PMOS pair that commutates the tail, common mode at least 0.55 V at slow, swing (4/pi) I R.
     - swing bench; tank_swing row.
     - Combiner built: 0.61 V common mode and 549 mV at slow and 125 C in a block run (not the swing bench). Swing bench not built (pending).
   * - R5
     - 4-bit threshold steps are coarser than the swing difference between codes near the peak.
     - major
     - Keep the centre of the codes at the highest level; averaging detector (about 50 ns).
     - swing bench with the trim's rule; logic bench case with a flat-topped table.
     - Peak detector built (56 ns time constant). Logic and swing bench not built (pending).
   * - R6
     - MASH quantisation jitter 21 to 32 ps rms, and a period-three spur at 16/3.
     - major
     - Loop gain held to 0.8 to 1.2, random jitter reported apart from the MASH's, optional dither.
     - model prints jitter_ps, jitter_mash_ps, jitter_total_ps and the 33.3 MHz spur with and without dither.
     - MASH with dither built and tested. Model not built (pending).
   * - R7
     - No block reports vctrl, so a railed loop cycles between CLOSE and LOCKWAIT.
     - serious
     - vcmon, a clocked window comparator at 0.40 and 0.75 V.
     - logic bench loss-of-lock case; model ramp rows.
     - vcmon built and in the loop deck. Logic not built (pending).
   * - R8
     - Output never gated, so runt pulses and wrong frequencies reach the SoC.
     - major
     - Glitch-free enable in the output buffer, retimed on the clock.
     - outbuf bench (no runt pulse); Icarus reset test; logic bench cases.
     - Output buffer built, its bench shows no runt pulse. Logic not built (pending).
   * - R9
     - Background trim steps the live output phase every 100 us.
     - minor
     - Re-measure only the current code; search only after a drop of one step; count moves.
     - model ramp prints trim moves.
     - Logic not built (pending).
   * - R10
     - The whole transistor loop is slower than planned (33 to 56 CPU minutes for 2.5 us).
     - major
     - Run 1.5 us, time 100 ns first, fall back to the specification's two runs where a corner exceeds 30 minutes.
     - loop bench prints cpu_minutes and time_steps; CI time in the README.
     - The whole transistor deck runs at about 6 CPU seconds a nanosecond at tt (two to three hours for 1.5 us), so the loop bench runs the specification's two runs at every corner, and the whole run is the make target loop-full. Rates and CI time are in the README.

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
     - Logic not built. The rule is in the logic's design (doc/logic.rst) and the case is on the pending list.
   * - S2
     - At slow and 125 C (loaded Q about 5.7) the background search starts only when the tank is already 3 % off, then tries codes up to 6 % off, outside the lock range, and the SoC clock slips about 20 cycles a visit.
     - serious
     - In LOCKED, move one code at a time, return at once if the level falls, continue only in the improving direction.
     - logic bench case counting output cycles during a search.
     - Logic not built. Rule in the logic's design, case pending.
   * - S3
     - With vctrl settling above 0.75 V after a band change, lock is lost before the 10 us hold, and LOCKWAIT has no timeout or vc_hi exit, so the sequencer hangs.
     - serious
     - LOCKWAIT returns to BAND on vc_hi or vc_lo held, or on a timeout, and enters ERROR after a fixed number of attempts.
     - logic bench cases from LOCKWAIT and from LOCKED.
     - Logic not built. Rule in the logic's design, case pending.
   * - S4
     - ckdiv constrained at 10 ns passes a 9 ns path, but with spread the modulus reaches 4 (7.5 ns) and BAND counts a fast ring at modulus 4 (5 ns).
     - major
     - Constrain ckdiv at four periods of the fastest selectable ring, less jitter and the divider's setup time on p[3:0].
     - flow_setup row.
     - Flow not built. Rule in the logic's design, case pending.
   * - S5
     - A 5-bit linear bank cannot give both 5 % steps and a 4:1 span, and a 4:1 ring has a first step of 9.7 %.
     - major
     - We keep five bits with a first step under 5 % (span about 2.5:1) and make the fine range wide instead. The 4:1 span was only needed for an extracted ring, and the ring stays schematic (only the combiner is drawn).
     - range bench prints every band's fine range and step; model ramp cases.
     - Ring built: first step 4.7 % at tt and 5.2 % at slow (range bench), fine range 20.8 % between 0.40 and 0.75 V at tt (ring bench) and 18.5 % over 0.35 to 0.80 V at slow (range bench), so half a step plus 3 % of drift fits at every corner. Model ramp cases pending.
