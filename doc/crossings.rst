Corner crossings
================

The locked corners pair slow devices with a low supply, 125 C and the worst passives, and fast devices with a high supply, -40 C and the best passives. The specification's ranges allow the other pairings too, and several of our blocks set a current or a frequency from a passive against a transistor: the beta multiplier (rppd against its NMOS pair), the V-to-I converter (rppd degeneration), the ring's band bank (cap_cmim against the ring's own capacitance) and the loop filter. Before the corners count as closed, we run each block's own bench once at four crossings and judge it against the block's budget in the plan. These runs are outside CI.

============== ======= ====== =========== ===========================
Crossing       Devices Supply Temperature rppd, cap_cmim and HBT
============== ======= ====== =========== ===========================
ss_wcs_cold    ss      1.14 V -40 C       wcs (slow and cold)
ff_bcs_hot_low ff      1.14 V 125 C       bcs (fast and hot at low supply)
ss_bcs_hot     ss      1.14 V 125 C       bcs (slow devices, best passives)
ff_wcs_cold    ff      1.26 V -40 C       wcs (fast devices, worst passives)
============== ======= ====== =========== ===========================

The first two are the locked slow corner at -40 C and the locked fast corner at 1.14 V and 125 C, and their headers are the same as those of ``signoff sim --corner slow --at temp=-40`` and ``--corner fast --at vdd=1.14 --at temp=125``.

Running them
------------

``make crossings`` runs the judge's own test and then every bench at every crossing, one ngspice at a time, and writes ``build/crossings/summary.md``. The script generates a configuration (``build/crossings/crossings.toml``) that includes ``signoff/amelok.toml`` and adds the four crossings as corners, so ``signoff sim`` writes the kit's library sections, ``.temp`` and ``vdd`` for each run exactly as it does for a locked corner. Before it reads a run's figures, the script checks that every analysis ran at the crossing's temperature and that the deck does not set ``vdd`` over the corner's. The coil bench sets its own temperatures and is exempt. Each run keeps its folder in ``build/crossings/runs/BENCH-CROSSING``, and the summary lists the ``git hash-object`` of every file that the run simulated.

Bench names narrow a run (``bash benches/crossings.sh ring``), ``CROSSINGS="ss_bcs_hot"`` narrows the corners, ``CROSSINGS=tt`` adds a reference column, and ``--summary`` rebuilds the table from the runs present. A bench that fails, or a figure that is missing, counts as a miss, so the target exits non-zero while any row below misses.

The tank and peak detector benches feed their blocks from an ideal 20 uA source, while the bias block gives 12.6 to 31.9 uA over the crossings. That current sets the combiner's tail and the detector's thresholds, so the script also runs two variants, ``combiner_bias`` and ``peakdet_bias``, in which the bias block's own outputs replace the source.

Budgets
-------

The budgets come from the plan's block table and its Loop and Tank sections. Where the plan gives no number, we judged as in this table.

======== ========================================================================= ===================================================
Block    Budget used here                                                          Reason
======== ========================================================================= ===================================================
bias     at least 10 uA from the operating point                                   half of the 20 uA that the other benches assume, so the running state was found
vtoi     positive transconductance over the whole window                           its real budget is the ring's fine range
ring     533.3 MHz between bands 0 and 31 at 0.575 V                               the band search runs at the preset
vcmon    every trip and release within 50 mV of 0.40 and 0.75 V                    keeps them inside the pump's window of 0.35 to 0.80 V
peakdet  threshold code 0 at most 300 mV, code 15 at least 300 mV                  the detector can tell the specification's smallest swing
pfd      up minus dn within 10 ps of the phase error, reset pulse at least 50 ps   no dead zone
lpf      zero and C2 pole within 23 % of 180 kHz and 7.3 MHz                       the shift that the plan's loop tolerates
combiner at least one code of lock range on either side of the best code           the bank holds the tank near the middle of its lock range
======== ========================================================================= ===================================================

Results
-------

Each cell gives the figure and its verdict. An error is a run that signoff refused or that stopped, and the reasons are under Misses and Not run. Every figure is from the schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Budget
     - ss_wcs_cold
     - ff_bcs_hot_low
     - ss_bcs_hot
     - ff_wcs_cold
     - Run (schematic)
   * - bias
     - Supply power at the corner's supply (mW)
     - at most 0.3
     - 0.1072, pass
     - 0.2433, pass
     - 0.2315, pass
     - 0.1356, pass
     - bias bench
   * - bias
     - Bias current after start-up (uA)
     - at least 10 (running state)
     - 12.55, pass
     - 31.89, pass
     - 30.15, pass
     - 14.41, pass
     - bias bench
   * - vtoi
     - Transconductance at 0.575 V (mA/V)
     - positive
     - 1.126, pass
     - 1.268, pass
     - 0.6983, pass
     - 1.348, pass
     - vtoi bench
   * - vtoi
     - Ring current change, 0.35 to 0.80 V (%)
     - positive
     - 41.42, pass
     - 31.53, pass
     - 20.39, pass
     - 45.47, pass
     - vtoi bench
   * - ring
     - Fine range of band 16, 0.35 to 0.80 V (%)
     - at least 14
     - 29.55, pass
     - 18.68, pass
     - 12.82, **miss**
     - 31.29, pass
     - ring bench
   * - ring
     - Largest band step (%)
     - at most 5
     - 5.569, **miss**
     - 3.955, pass
     - 4.256, pass
     - 5.182, **miss**
     - ring bench
   * - ring
     - Overlap of bands 0 and 1 (% of a step)
     - at least 20
     - 417.7, pass
     - 356.1, pass
     - 188, pass
     - 489, pass
     - ring bench
   * - ring
     - Band 0 at 0.575 V (MHz)
     - at least 533.3
     - 839.8, pass
     - 1037, pass
     - 912.2, pass
     - 956.5, pass
     - ring bench
   * - ring
     - Band 31 at 0.575 V (MHz)
     - at most 533.3
     - 301.1, pass
     - 460, pass
     - 386.7, pass
     - 360.6, pass
     - ring bench
   * - ringbuf
     - Highest phase duty cycle (%)
     - at most 53
     - 50.4, pass
     - 49.84, pass
     - 48.93, pass
     - 51.58, pass
     - ringbuf bench
   * - ringbuf
     - Lowest phase duty cycle (%)
     - at least 47
     - 50.35, pass
     - 49.83, pass
     - 48.91, pass
     - 51.56, pass
     - ringbuf bench
   * - ringbuf
     - Largest phase spacing error (ps)
     - at most 6
     - 0.4457, pass
     - 0.1803, pass
     - 0.169, pass
     - 0.221, pass
     - ringbuf bench
   * - combiner
     - Tank swing at the best code (mV)
     - at least 300
     - error
     - not run
     - not run
     - not run
     - combiner bench
   * - combiner
     - Tank common mode (V)
     - at least 0.55
     - error
     - not run
     - not run
     - not run
     - combiner bench
   * - combiner
     - Tank follows three times the ring
     - 1
     - error
     - not run
     - not run
     - not run
     - combiner bench
   * - combiner
     - Lock-range codes left on the nearer side
     - at least 1
     - error
     - not run
     - not run
     - not run
     - combiner bench
   * - coil
     - Q at 27 C
     - 10 +- 0.5
     - 10, pass
     - 10, pass
     - 10, pass
     - 10, pass
     - coil bench
   * - coil
     - Q at 125 C
     - at least 6.5
     - 7.136, pass
     - 7.136, pass
     - 7.136, pass
     - 7.136, pass
     - coil bench
   * - peakdet
     - Threshold at code 0 (mV)
     - at most 300
     - 222.3, pass
     - 272.9, pass
     - 239.2, pass
     - not run
     - peakdet bench
   * - peakdet
     - Threshold at code 15 (mV)
     - at least 300
     - 686.4, pass
     - 771.4, pass
     - 720.6, pass
     - not run
     - peakdet bench
   * - peakdet
     - Threshold step, code 0 to 15 (mV)
     - positive
     - 464.1, pass
     - 498.5, pass
     - 481.4, pass
     - not run
     - peakdet bench
   * - vcmon
     - High trip, vctrl rising (V)
     - 0.75 +- 0.05
     - 0.7153, pass
     - 0.6953, **miss**
     - 0.7053, pass
     - 0.7803, pass
     - vcmon bench
   * - vcmon
     - High release, vctrl falling (V)
     - 0.75 +- 0.05
     - 0.7072, pass
     - 0.6897, **miss**
     - 0.6997, **miss**
     - 0.7747, pass
     - vcmon bench
   * - vcmon
     - Low trip, vctrl falling (V)
     - 0.40 +- 0.05
     - 0.3722, pass
     - 0.3599, pass
     - 0.3649, pass
     - 0.4051, pass
     - vcmon bench
   * - vcmon
     - Low release, vctrl rising (V)
     - 0.40 +- 0.05
     - 0.38, pass
     - 0.3651, pass
     - 0.3727, pass
     - 0.4124, pass
     - vcmon bench
   * - div23
     - Ratio with p = 0 at 800 MHz
     - 2
     - 2, pass
     - 2, pass
     - 2, pass
     - 2, pass
     - div23 bench
   * - div23
     - Ratio with p = 1 at 800 MHz
     - 3
     - 3.001, pass
     - 3.001, pass
     - 3.001, pass
     - 3.001, pass
     - div23 bench
   * - mmd
     - Ratio error, fixed moduli 4 to 15
     - 0
     - 1e-05, pass
     - error
     - error
     - 0, pass
     - mmd bench
   * - mmd
     - Ratio with modulus 4 at 800 MHz
     - 4
     - 4, pass
     - error
     - error
     - 4, pass
     - mmd bench
   * - mmd
     - Period error in the modulus sequences
     - 0
     - 0.0001333, pass
     - error
     - error
     - 0.0001813, pass
     - mmd bench
   * - pfd
     - up - dn, reference 100 ps ahead (ps)
     - 100 +- 10
     - 100.9, pass
     - 101.9, pass
     - 101.3, pass
     - 107.6, pass
     - pfd bench
   * - pfd
     - up - dn, reference 100 ps behind (ps)
     - -100 +- 10
     - -109.7, pass
     - -103.7, pass
     - -107.4, pass
     - -97.91, pass
     - pfd bench
   * - pfd
     - up - dn, edges aligned (ps)
     - 0 +- 10
     - -6.356, pass
     - -2.399, pass
     - -4.606, pass
     - 4.453, pass
     - pfd bench
   * - pfd
     - Reset pulse (ps)
     - at least 50
     - 548.2, pass
     - 368.7, pass
     - 566.1, pass
     - 286.2, pass
     - pfd bench
   * - lpf
     - Zero (kHz)
     - 180 +- 23 %
     - 150.1, pass
     - 217.3, pass
     - 217.3, pass
     - 150.1, pass
     - lpf bench
   * - lpf
     - C2 pole (MHz)
     - 7.3 +- 23 %
     - 6.06, pass
     - 8.763, pass
     - 8.763, pass
     - 6.06, pass
     - lpf bench
   * - lpf
     - C1/C2
     - 39 +- 2
     - 39.39, pass
     - 39.33, pass
     - 39.33, pass
     - 39.39, pass
     - lpf bench
   * - cp
     - Worst up/down mismatch, 0.35 to 0.80 V, every code (%)
     - at most 3
     - error
     - 0.4994, pass
     - 0.4044, pass
     - not run
     - cp bench
   * - cp
     - Preset error (mV)
     - 0 +- 10
     - error
     - -1.136, pass
     - -3.118, pass
     - not run
     - cp bench
   * - outbuf
     - Output duty cycle (%)
     - 50 +- 5
     - error
     - 47.92, pass
     - 47.02, pass
     - 48.46, pass
     - outbuf bench
   * - outbuf
     - Output while disabled (V)
     - at most 0.5
     - error
     - 1.791e-05, pass
     - 6.393e-07, pass
     - 8.381e-08, pass
     - outbuf bench
   * - outbuf
     - Shortest high pulse (ps)
     - at least 281
     - error
     - 300, pass
     - 300, pass
     - 297.6, pass
     - outbuf bench
   * - tankdiv
     - Ratio at 1.6 GHz
     - 16
     - error
     - 16, pass
     - 16, pass
     - 16, pass
     - tankdiv bench
   * - tankdiv
     - Worst ratio error, 1.4 to 1.9 GHz
     - 0
     - error
     - 4e-05, pass
     - 1.767e-05, pass
     - 3.933e-05, pass
     - tankdiv bench
   * - combiner
     - Tank swing at the best code (mV)
     - at least 300
     - not run
     - not run
     - not run
     - not run
     - combiner bench, bias block in place of 20 uA
   * - combiner
     - Tank common mode (V)
     - at least 0.55
     - not run
     - not run
     - not run
     - not run
     - combiner bench, bias block in place of 20 uA
   * - combiner
     - Tank follows three times the ring
     - 1
     - not run
     - not run
     - not run
     - not run
     - combiner bench, bias block in place of 20 uA
   * - combiner
     - Lock-range codes left on the nearer side
     - at least 1
     - not run
     - not run
     - not run
     - not run
     - combiner bench, bias block in place of 20 uA
   * - peakdet
     - Threshold at code 0 (mV)
     - at most 300
     - not run
     - not run
     - not run
     - not run
     - peakdet bench, bias block in place of 20 uA
   * - peakdet
     - Threshold at code 15 (mV)
     - at least 300
     - not run
     - not run
     - not run
     - not run
     - peakdet bench, bias block in place of 20 uA
   * - peakdet
     - Threshold step, code 0 to 15 (mV)
     - positive
     - not run
     - not run
     - not run
     - not run
     - peakdet bench, bias block in place of 20 uA

Misses
------

Ring fine range at ss_bcs_hot (12.8 %)
  Band 16 is the lock band at this crossing (537 MHz at 0.575 V), and it tunes over only 12.8 % of the window. The V-to-I converter's ring mirror runs out of headroom. The ring's rail (vring) sits at 0.92 to 0.98 V across the window on a 1.14 V supply, so the 71-unit PMOS mirror is in triode at the top of the window, and the converter's transconductance falls to 0.70 mA/V against 1.13 to 1.35 at the other crossings. Two things push vring up together. The bcs resistor gives the beta multiplier 30 uA instead of 20 and lowers the converter's degeneration, which raises the standing current, and ss devices need a higher rail for that current. The same crossing halves the oscillator gain (153 MHz/V against 324 at tt). With the band's icp code and the bcs filter resistor, that puts Icp R Kv / N at about 0.50 of typical. This is an estimate from the block figures (copy current 25.0 uA, R 16.3 kohm), and the model should be run at this crossing to confirm it. The fix is a ring mirror that stays in saturation at vring 0.98 V and 1.14 V (a wider, shorter unit, or a ring that needs a lower rail), and a bias share in the converter that does not rise with the bcs resistor.

Ring band step at ss_wcs_cold (5.57 %) and ff_wcs_cold (5.18 %)
  Both misses are the step from band 0 to band 1. At the fast end the step goes as the LSB (12 fF of cap_cmim) over the node's own capacitance, and wcs raises the LSB by 10 % while the devices' capacitance stays. The locked slow corner already shows 5.2 % in the range bench. The step in mid-band stays at 2.9 to 3.0 %, and the lock band at these crossings lies far from band 0 (band 16 runs at 437 and 517 MHz at 0.575 V), so the fine range of the band that locks is not affected. An LSB about 12 % smaller (10.5 fF) would hold the step at 5 % at wcs, at the cost of some span at the slow end, which has plenty to spare (band 31 at 301 to 460 MHz).

Divider moduli 8 to 15 at ff_bcs_hot_low
  With p3 high the divider gives no output edge at all, while moduli 4 to 7, modulus 4 at 800 MHz and both modulus sequences are correct. The three cells' clocks toggle at full swing, but the third cell's modulus output (mo2) never rises, so the range extension never hands the cycle back. The third cell is clocked at a quarter of the ring (133 MHz), and we take the cause to be leakage from its dynamic nodes at ff and 125 C, which is the only crossing where it fails. This was not traced further. The loop uses moduli 4 to 7, so lock is not affected, but the specification's range of 4 to 8 is. A keeper on the third cell's dynamic nodes, or a static flip-flop there (its clock is slow enough for a kit cell), would mend it. At ss_bcs_hot ngspice found no operating point for moduli 8 and 15 even with the shunt, so those two are not known there. Moduli 9 to 14 divide correctly at that crossing.

Combiner bench refused at ss_wcs_cold
  The tank itself does well here. Codes 0 to 10 follow three times the ring, the best code (5) gives 890 mV with 5 codes of lock range on either side, and the common mode is 0.61 V. But codes 13 and 15 beat so strongly that the differential tank voltage has fewer than 15 zero crossings in the 10 ns window, the count's measure fails, and signoff voids the whole run. The table therefore shows an error. The figures above come from the run's log, which the script does not accept. Listing ``tb`` in the combiner bench's ``may_fail`` (or counting over a longer window) would let the run stand, since a code that does not lock is expected to give no count. The tail's drain sits at 94 mV at this crossing, so the tail transistor is in triode there.

No operating point at ss_wcs_cold for the pump, output buffer and tank divider benches
  The pump bench (with its PFD, bias and V-to-I) and both benches that carry the tank divider's TSPC stages stop at ss and -40 C, because ngspice finds no operating point. This is the same failure that the divider benches had, and the same shunt (``rshunt``) or a start from rest in those benches is the likely remedy. The loop decks hold the same cells and were not run at this crossing, so they may meet the same failure there.

Window comparator's high trip at ff_bcs_hot_low and ss_bcs_hot
  The high trip falls to 0.695 V at ff_bcs_hot_low (release 0.690 V), and the release to 0.700 V at ss_bcs_hot. The ladder follows vdd by design, so at 1.14 V its high tap sits at 0.7125 V, and the comparator adds about -17 mV of offset at ff and 125 C. The logic then sees vc_hi 55 mV before 0.75 V. Between the trips (0.36 to 0.69 V) band 16 still tunes over 14.6 % at ff_bcs_hot_low, interpolated from the ring figures, but only 10.3 % at ss_bcs_hot (0.36 to 0.71 V), where the fine range is short already. Either the taps come from a reference that does not follow the supply, or the plan states the thresholds as 0.333 and 0.625 of vdd, which would leave only the comparator's offset to budget.

Bench changes for the crossings
-------------------------------

Some benches could not run at a crossing for reasons of their own, and were changed as follows. None of these changes touches a block.

- bias, vtoi, ring, ringbuf, combiner and peakdet set ``.param vdd=1.2`` after the header, and ngspice keeps the last definition. All but bias, which sweeps its own supply, therefore ran at 1.2 V at the locked slow and fast corners as well. The line is removed, so they now take the corner's supply.
- vtoi ran for 26 ns and ringbuf for 34 ns, too short for six or ten periods of band 16 at the cold crossings (372 MHz at 0.35 V). They now run for 40 and 44 ns.
- ring counted 30 periods from 20 ns in an 80 ns run, which only a ring above 517 MHz gives, so band 31 could not be counted at any corner. Each run now counts the whole periods from 20 to 80 ns.
- At ss and -40 C ngspice finds no operating point for the TSPC cells of div23 and mmd. The div23 transients now start from rest (``uic``). In mmd a start from rest delays the first divider edges past the end of the short fixed-ratio runs, so that bench instead puts 10 Gohm from every node to ground (``rshunt``), which is enough for the operating point and leaks 0.1 nA.
- The output buffer gained its ``ckfree`` port, which the combiner bench now loads with 15 fF for the route and the tank divider's clock input. The divider itself is left out because its TSPC stages leave ngspice without an operating point at ss and -40 C.

Not run
-------

The pump, the output buffer and the tank divider were being redesigned while these runs were made, so they ran last, on the files in this table. Their figures hold for these versions only.

===================== ============================================
File                  git hash-object
===================== ============================================
analog/cp.spice       c4e8bf5ac0839d66398727f77463e52d7ee8e1e0
analog/outbuf.spice   252b07378d4ebc5e5a3a8a49a71c48086eece410
analog/tankdiv.spice  42f2fe084118d030c7a0151c9b89fa684a8dfed4
benches/cp.sp         cfaa54875371720833628f6398efb8cc99518a39
benches/outbuf.sp     a3873d82e3118d80927971d3685f5582ab36e14b
benches/tankdiv.sp    8a4179d4816877222b1cff60740f9cdf5b9c206e
===================== ============================================

The whole set takes about four CPU hours, and some of it did not fit in this round. The combiner bench takes about 14 CPU minutes a crossing (22 transients of the tank), so it ran at ss_wcs_cold only, and ``combiner_bias`` and ``peakdet_bias`` did not run at all. The peak detector ran at every crossing but ff_wcs_cold, and the pump bench (9 to 11 minutes a crossing) at every crossing but ff_wcs_cold. These are the rows marked not run above, and ``make crossings`` runs them all.

With the tail following the bias block, the swing at ss_wcs_cold would scale roughly with the bias current (12.6 uA against the bench's 20 uA), which puts the best code near 560 mV, and the tank's common mode would rise. This is an estimate, not a run.

Other limits of these runs:

- Every figure is from the schematics, with no mismatch samples.
- The bias bench finds an operating point, so start-up is shown only in that sense. No transient from bias_en was run.
- The divider benches run at 800 MHz, while band 0 runs at 840 to 1037 MHz at 0.575 V at the crossings. The band search would reach band 0 only if band 1 were too slow, which none of these crossings needs (band 16 is within 20 % of 533 MHz at all of them), but dividing at band 0's frequency has not been shown.
- The fine range and the band step are those of band 16 and of bands 0 and 1. The range bench covers the band that locks at each corner, and it was not run at the crossings.
- No tt column was run for this table. ``CROSSINGS=tt`` adds one.
