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
     - 2.998, pass
     - 2.999, pass
     - 2.998, pass
     - 3.001, pass
     - div23 bench
   * - mmd
     - Ratio error, fixed moduli 4 to 15
     - 0
     - 0, pass
     - 0, pass
     - 0, pass
     - 0, pass
     - mmd bench
   * - mmd
     - Ratio with modulus 4 at 800 MHz
     - 4
     - 4, pass
     - 4, pass
     - 4, pass
     - 4, pass
     - mmd bench
   * - mmd
     - Period error in the modulus sequences
     - 0
     - 0.00016, pass
     - 0.0001067, pass
     - 0.00016, pass
     - 0.00016, pass
     - mmd bench
   * - mmd
     - Period error, moduli 4 to 8 at ring periods of 1.875 to 4 ns
     - 0
     - 0.001187, pass
     - 2.25e-05, pass
     - 0.001077, pass
     - 0.00097, pass
     - mmd bench
   * - mmd
     - Slow-clock cases with a missing output edge
     - 0
     - 0, pass
     - 0, pass
     - 0, pass
     - 0, pass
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
     - 47.56, pass
     - 47.92, pass
     - 47.02, pass
     - 48.46, pass
     - outbuf bench
   * - outbuf
     - Output while disabled (V)
     - at most 0.5
     - 9.947e-09, pass
     - 1.791e-05, pass
     - 6.393e-07, pass
     - 8.381e-08, pass
     - outbuf bench
   * - outbuf
     - Shortest high pulse (ps)
     - at least 281
     - 300, pass
     - 300, pass
     - 300, pass
     - 297.6, pass
     - outbuf bench
   * - tankdiv
     - Ratio at 1.6 GHz
     - 16
     - 16, pass
     - 16, pass
     - 16, pass
     - 16, pass
     - tankdiv bench
   * - tankdiv
     - Worst ratio error, 1.4 to 1.9 GHz
     - 0
     - 5.2e-05, pass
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
  Both misses are the step from band 0 to band 1. At the fast end the step goes as the LSB (12 fF of cap_cmim) over the node's own capacitance, and wcs raises the LSB by 10 % while the devices' capacitance stays. The locked slow corner already shows 5.11 % in the range bench (CI run of commit aa17a2b). The step in mid-band stays at 2.9 to 3.0 %, and the lock band at these crossings lies far from band 0 (band 16 runs at 437 and 517 MHz at 0.575 V), so the fine range of the band that locks is not affected. An LSB about 12 % smaller (10.5 fF) would hold the step at 5 % at wcs, at the cost of some span at the slow end, which has plenty to spare (band 31 at 301 to 460 MHz).

Combiner bench refused at ss_wcs_cold
  The tank itself does well here. Codes 0 to 10 follow three times the ring, the best code (5) gives 890 mV with 5 codes of lock range on either side, and the common mode is 0.61 V. But codes 13 and 15 beat so strongly that the differential tank voltage has fewer than 15 zero crossings in the 10 ns window, the count's measure fails, and signoff voids the whole run. The table therefore shows an error. The figures above come from the run's log, which the script does not accept. Listing ``tb`` in the combiner bench's ``may_fail`` (or counting over a longer window) would let the run stand, since a code that does not lock is expected to give no count. The tail's drain sits at 94 mV at this crossing, so the tail transistor is in triode there.

Pump preset at ss_wcs_cold
  With the shunt the pump bench runs at this crossing. Its worst up/down mismatch over the window and every code is 0.35 %, well inside 3 %, but the preset does not settle in the bench's 8 us. After 8 us the filter sits at 0.5316 V against the bias block's vpre of 0.5465 V, so the preset error is -14.9 mV against its budget of 0 +- 10 mV, a miss. The settling measure then finds no crossing, signoff refuses the run, and the table shows an error. The copy current here is 17.7 uA against 21.5 uA at tt. The preset is slow here, not wrong. A copy of the bench's preset run carried on to 16 us (outside the bench) gives 0.4677 V at 4 us, 0.5427 V at 12 us and 0.5447 V at 16 us, so the filter comes within 10 mV of vpre between 8 and 12 us and ends 1.8 mV short. These are the bench's times, with the V-to-I's input held at 0.575 V. In the top level the V-to-I follows vctrl and the preset is slower (the datasheet, Start-up), so the logic's wait should be compared with more than 12 us at this crossing.

Window comparator's high trip at ff_bcs_hot_low and ss_bcs_hot
  The high trip falls to 0.695 V at ff_bcs_hot_low (release 0.690 V), and the release to 0.700 V at ss_bcs_hot. The ladder follows vdd by design, so at 1.14 V its high tap sits at 0.7125 V, and the comparator adds about -17 mV of offset at ff and 125 C. The logic then sees vc_hi 55 mV before 0.75 V. Between the trips (0.36 to 0.69 V) band 16 still tunes over 14.6 % at ff_bcs_hot_low, interpolated from the ring figures, but only 10.3 % at ss_bcs_hot (0.36 to 0.71 V), where the fine range is short already. Either the taps come from a reference that does not follow the supply, or the plan states the thresholds as 0.333 and 0.625 of vdd, which would leave only the comparator's offset to budget.

Divider at ff_bcs_hot_low
-------------------------

The divider is a chain of three TSPC 2/3 cells. With the cell that the design first used, it gave no output edge at this crossing whenever p3 was high, while moduli 4 to 7 were correct. The third cell's modulus output (mo2) never rose, so the range extension never handed the cycle back. We took this to be leakage, but a run of modulus 8 that records the third cell's internal nodes shows a different cause.

When flop A's output rises on a clock edge, ab falls and turns on XMA2. In the old cell that connected xa1, the node between the clocked PMOS and the input pair, which had been charged to vdd while the clock was low, to xa, which is held low while the clock is high. The shared charge lifted xa to 0.30 V. At ff and 125 C that turns XMA7 partly on, and ya bled away through XMA7 and XMA8 for the rest of the high phase. About 2 ns after the edge ya had fallen to 0.55 V, the output stage flipped ab back, and A fell in mid-cycle. A was therefore low at every rising edge, the cell divided by 1 (ck3 ran at the period of ck2), and flop M, which samples A, never went high. xa stayed flat at 0.30 V once the charge was shared, so leakage plays no real part. The third cell's clock is a quarter of the ring (133 MHz), and its high phase lasts 3.75 ns. The first two cells see the same lift, but their high phases (0.94 and 1.9 ns) end before ya has fallen far.

The cell now in the design puts the clocked PMOS of flops A and M next to the latch node, with the input PMOS pair at vdd, as the tank divider's stages already have it. While the clock is high the clocked PMOS is off and keeps xa1 away from xa. No device was added or resized, and the change is in all three cells of the chain. Flop B keeps its old order. It is high only in a divide-by-3 cycle, and no case below fails with it as it is. This is the third of three versions that were tried:

1. The clocked PMOS moved in flops A, B and M. Modulus 8 at the crossing divided correctly in a single-modulus run, but at the slow corner ngspice found no operating point for modulus 6 with the 10 Gohm shunt. This version was not retried with the 1 Gohm shunt that the third needed.
2. Flop A alone. Modulus 8 at the crossing divided correctly, but flop M then showed the same lift (xm at 0.23 V, ym down to 0.79 V by the end of the high phase), so mo2 only just held. At the slow corner modulus 7 found no operating point with the 10 Gohm shunt.
3. Flops A and M, the cell in the design. It was held out for a while because the loop bench's pinned run of the whole deck at tt found no operating point with it (CI rehearsal of commit 228f156 onwards). That start belongs to the loop bench and is not shown here.

Slow ring clocks
~~~~~~~~~~~~~~~~

The lift matters once a cell's high phase is long enough for ya to bleed away, and every cell's high phase grows with the ring period. The band search counts at modulus 4 on bands as slow as band 31 (301 to 460 MHz at 0.575 V over the crossings), so a run at 533 MHz alone misses the failure in the first two cells. The mmd bench therefore runs moduli 4 to 8 at ring periods of 1.875, 3 and 4 ns. Each case measures ckdiv's rising edges 2 to 5 and compares each of the three periods between them with the modulus. A case with fewer edges is counted in ``slow_cases_missing``, and the largest period error of the other cases is ``slow_worst_error``. The largest error of a correct case, 0.003 of a ring period at tt (9 ps), is within the bench's time step of a fiftieth of a ring period.

With the old cell put back in, the bench at this crossing shows the failure. Moduli 4 to 7 divide exactly at 1.875 ns, but modulus 8 at 1.875 ns and every modulus at 3 and 4 ns give at most one output edge, so 11 of the 15 cases miss. The same run gives no output for the fixed moduli 8 to 15, so signoff refused it, and its log holds the slow-clock figures. The cell in the design divides exactly in every case at tt, slow, fast and the four crossings:

============== ============ ============ =============== =============== ============= ===============================
Corner         Moduli 4     Modulus 4    Sequences,      Slow clocks,    Slow-clock    Run
               to 15        at 800 MHz   worst error     worst error     cases missing
============== ============ ============ =============== =============== ============= ===============================
tt             exact        4            0.000101        0.0030          0             mmd bench, signoff sim
slow           exact        4            0.000160        0.00079         0             mmd bench, signoff sim
fast           exact        4            0.000155        0.00071         0             mmd bench, signoff sim
ff_bcs_hot_low exact        4            0.000107        0.0000225       0             mmd bench, crossings run
ss_bcs_hot     exact        4            0.000160        0.0011          0             mmd bench, crossings run
ss_wcs_cold    exact        4            0.000160        0.0012          0             mmd bench, crossings run
ff_wcs_cold    exact        4            0.000160        0.00097         0             mmd bench, crossings run
ff_bcs_hot_low 4 to 7 only  4            0.000101        0, 4 cases      11 of 15      the same with the old cell
============== ============ ============ =============== =============== ============= ===============================

Errors are in ring periods. Every run in this section is of commit f2f8243, the old cell's with its earlier analog/div23.spice put back. The div23 bench divides by 2 and 3 at 800 MHz with the cell in the design at tt, slow and fast (signoff sim) and at the four crossings (table above).

The slow-clock case is more than half of the mmd bench's time. At tt the bench took 6.7 CPU minutes, of which the slow-clock case took about 3.7 (the times at which each part's first figure appeared in the run's log). The bench runs only under signoff sim and in the crossings, never in a row.

Operating point, delay, current and load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the cell in the design the operating point is harder to find. In the runs made when it was first tried (commit 228f156), the 10 Gohm shunt left moduli 7, 10, 13 and 15 without one at the slow corner, so the mmd bench takes 1 Gohm (1 nA at most from a node). With it every run of the bench found its operating points, also at ss_bcs_hot, where the earlier cell with 10 Gohm found none for moduli 8 and 15, and at ss_wcs_cold. A copy of the bench's modulus 6 run at tt gave 158.47 ps of delay with 10 Gohm, against the bench's 158.44 ps with 1 Gohm. The loop decks hold the divider and use no shunt.

The loop sees the divider's delay from a ckring rising edge to the ckdiv rising edge as a fixed phase lag, so the mmd bench prints it (``ckdiv_delay_ps``, at modulus 6 and 533 MHz). It also prints the divider's supply current over a 4, 6, 6 pattern at 533 MHz and the charge that the divider draws from the ring clock on one rising edge, as a capacitance. The old cell's delays at tt, slow and fast come from a copy of the bench's modulus 6 run with the same corner header, before the bench printed the delay.

============== ============== ============== ================= ================= =================================
Corner         Delay, old     Delay (ps)     Supply current    Ring clock load   Run
               cell (ps)                     (uA)              (fF)
============== ============== ============== ================= ================= =================================
tt             158.09         158.44         35.91             9.62              mmd bench, signoff sim
slow           222.57         222.55         34.24             9.37              mmd bench, signoff sim
fast           121.50         122.69         39.07             11.22             mmd bench, signoff sim
ff_bcs_hot_low 151.47         151.87         37.14             11.28             mmd bench, crossings run
ss_bcs_hot                    219.23         33.95             9.37              mmd bench, crossings run
ss_wcs_cold                   215.92         33.29             9.20              mmd bench, crossings run
ff_wcs_cold                   123.48         39.37             11.22             mmd bench, crossings run
============== ============== ============== ================= ================= =================================

ckdiv comes from the first cell's flop M output stage and the buffer, which the change does not touch, so the delay moves by 1 % at most. The old cell draws more at ff_bcs_hot_low (46.3 uA, and 10.9 fF on the ring clock), probably because its third cell divides by 1 there and so toggles twice as often.

Bench changes for the crossings
-------------------------------

Some benches could not run at a crossing for reasons of their own, and were changed as follows. None of these changes touches a block.

- bias, vtoi, ring, ringbuf, combiner and peakdet set ``.param vdd=1.2`` after the header, and ngspice keeps the last definition. All but bias, which sweeps its own supply, therefore ran at 1.2 V at the locked slow and fast corners as well. The line is removed, so they now take the corner's supply.
- vtoi ran for 26 ns and ringbuf for 34 ns, too short for six or ten periods of band 16 at the cold crossings (372 MHz at 0.35 V). They now run for 40 and 44 ns.
- ring counted 30 periods from 20 ns in an 80 ns run, which only a ring above 517 MHz gives, so band 31 could not be counted at any corner. Each run now counts the whole periods from 20 to 80 ns.
- At ss and -40 C ngspice finds no operating point for the TSPC cells of div23 and mmd. The div23 transients now start from rest (``uic``). In mmd a start from rest delays the first divider edges past the end of the short fixed-ratio runs, so that bench instead puts a shunt from every node to ground (``rshunt``). It is 1 Gohm (1 nA at most from a node), because with the cell now in the design 10 Gohm leaves moduli 7, 10, 13 and 15 without an operating point at slow.
- The output buffer gained its ``ckfree`` port, which the combiner bench now loads with 15 fF for the route and the tank divider's clock input. The divider itself is left out because its TSPC stages leave ngspice without an operating point at ss and -40 C.
- The pump, output buffer and tank divider benches found no operating point at ss_wcs_cold either. They now take a 10 Gohm shunt from every node (``rshunt``), as mmd did in the first round, and with it the output buffer and tank divider benches find their operating point there without source stepping. The pump bench finds each of its operating points at that crossing only after source stepping, with the bias block in its running state (copy current 17.7 uA). We did not start these benches from rest, because the output buffer bench judges its output from t = 0 while it is disabled. The shunt draws at most 0.1 nA from a node, against pump currents of 4 uA and more. At tt the pump bench's mismatch rises by 0.002 to 0.008 points of a percent with the shunt, and the other figures move in the fourth digit or not at all (table below).
- mmd prints the delay from a ckring rising edge to the ckdiv rising edge at modulus 6 (``ckdiv_delay_ps``).
- mmd runs the slow-clock case described under Divider at ff_bcs_hot_low and prints its worst period error (``slow_worst_error``) and its cases with a missing edge (``slow_cases_missing``), which the crossings judge. Its edge measure is listed in the bench's ``may_fail``, so a missing edge is counted rather than voiding the run.
- div23 measures the width of mo from its fifth rising edge to the next falling edge. It used to pair the fifth rise with the fifth fall, which gives a negative width when the start from rest leaves an extra falling edge first, as the cell now in the design does at tt and fast. The width is printed but not judged.

The pump, output buffer and tank divider benches at tt, run with signoff sim before and after the shunt was added:

========================================= ============== =============
Figure at tt                              Without shunt  With shunt
========================================= ============== =============
Pump, worst up/down mismatch (%)          0.4262         0.4327
Pump, preset error (mV)                   -3.556         -3.559
Pump, preset settling (us)                6.240          6.239
Output buffer, duty cycle (%)             48.33          48.33
Output buffer, output while disabled (V)  8.714e-08      8.713e-08
Output buffer, shortest high pulse (ps)   300            300
Output buffer, power (mW)                 1.491          1.491
Tank divider, ratio at 1.6 GHz            16             16
Tank divider, worst ratio error           1.4e-05        4.0e-05
Tank divider, power at 1.6 GHz (uW)       55.96          55.95
========================================= ============== =============

Not run
-------

The pump, the output buffer and the tank divider were being redesigned while these runs were made, so they ran last, on the files in this table. Their figures hold for these versions only. Their ss_wcs_cold runs came later, with the shunt added to the three benches, and the blocks themselves were unchanged.

===================== ======================================== ========================================
File                  git hash-object, first round             git hash-object, ss_wcs_cold
===================== ======================================== ========================================
analog/cp.spice       c4e8bf5ac0839d66398727f77463e52d7ee8e1e0 c4e8bf5ac0839d66398727f77463e52d7ee8e1e0
analog/outbuf.spice   252b07378d4ebc5e5a3a8a49a71c48086eece410 252b07378d4ebc5e5a3a8a49a71c48086eece410
analog/tankdiv.spice  42f2fe084118d030c7a0151c9b89fa684a8dfed4 42f2fe084118d030c7a0151c9b89fa684a8dfed4
benches/cp.sp         cfaa54875371720833628f6398efb8cc99518a39 3bf531483d4cf98c6b32685e684824ad2824da50
benches/outbuf.sp     a3873d82e3118d80927971d3685f5582ab36e14b 76e31554889357f1f47348e9bb58ab916d926812
benches/tankdiv.sp    8a4179d4816877222b1cff60740f9cdf5b9c206e 88e95f9f65f7d6a506fc732e5f7b2f473125e56b
===================== ======================================== ========================================

The whole set takes about four CPU hours, and some of it did not fit in this round. The combiner bench takes about 14 CPU minutes a crossing (22 transients of the tank), so it ran at ss_wcs_cold only, and ``combiner_bias`` and ``peakdet_bias`` did not run at all. The peak detector ran at every crossing but ff_wcs_cold, and the pump bench (9 to 11 minutes a crossing) at every crossing but ff_wcs_cold. These are the rows marked not run above, and ``make crossings`` runs them all.

With the tail following the bias block, the swing at ss_wcs_cold would scale roughly with the bias current (12.6 uA against the bench's 20 uA), which puts the best code near 560 mV, and the tank's common mode would rise. This is an estimate, not a run.

Other limits of these runs:

- Every figure is from the schematics, with no mismatch samples.
- The bias bench finds an operating point, so start-up is shown only in that sense. No transient from bias_en was run.
- The divider benches run at 800 MHz, while band 0 runs at 840 to 1037 MHz at 0.575 V at the crossings. The band search would reach band 0 only if band 1 were too slow, which none of these crossings needs (band 16 is within 20 % of 533 MHz at all of them), but dividing at band 0's frequency has not been shown.
- The fine range and the band step are those of band 16 and of bands 0 and 1. The range bench covers the band that locks at each corner, and it was not run at the crossings.
- No tt column was run for this table. ``CROSSINGS=tt`` adds one.
