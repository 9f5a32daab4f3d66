Block characterisation for the model
====================================

The model bench (``benches/model.sh``, bench ``model``) measures every block that the model needs at the run's corner and writes the model's parameter file, ``params.txt``, in its run folder. Each block is simulated through the corner's header and netlist at -40 C, at the corner's own temperature and at 125 C, in the same run. Every deck sets its own ``.temp`` after the header, and the logs' "Doing analysis at TEMP" lines show which temperature held. At a corner whose own temperature is one of the ends (slow at 125 C, fast at -40 C) the blocks are simulated at -40 and 125 C alone, and the model takes a straight line between them. The decks are written by the functions in ``benches/model/``, and their instances take their port lists from the netlist's own subcircuit lines, so a block that gains a port still fits. Every deck shunts each node with 1e12 ohm (``.options rshunt``), because the PFD deck found no operating point at the slow corner and -40 C without it.

At tt the bench then runs the jitter part (``benches/noise.sh``), which appends the ``noise_*`` entries, and at every corner it runs ``amelok-model rows`` on the file and passes its figures through.

The loop bench runs the same script with ``AMELOK_PARAMS_ONLY=1``, at the corner's own temperature alone and with nothing after the parameter file. The model's step run reads only the ring, the pump, the filter and the PFD, so this characterisation runs the ring, pump and PFD decks and skips the bias start, window comparator, peak detector and tank decks. Its file begins with ``parts = loop`` and holds those entries alone, and every other command of the model refuses it. It starts once the preset's band and vctrl are known, runs beside the preset's tank verdict runs and the pinned counts, and is waited for before the two step runs start, so that the bench never runs more than three simulations at once. The model's step runs take its file.

Measurements
------------

================================== ====================================================================================
Entries                            How they are measured
================================== ====================================================================================
ring_f_hz, copy_i_a                One transient a temperature of the ring with its buffers, the V-to-I, the bias and the
                                   pump's input on the copy. The ring nodes carry the top level's 3 fF wire loads and the
                                   phases 70 fF, as in the range bench. vctrl and the band step through the grid (0.35,
                                   0.4625, 0.575, 0.6875 and 0.80 V at band 16), then bands 0 and 31 at 0.575 V. Each
                                   step is counted over at least 8 rising ckring edges (7 periods), 4 ns after a
                                   vctrl step or 10 ns after a band change, and the first after 24 ns. The copy
                                   current is the mean over the same window.
bias_start_s                       bias_en steps up through a kit buffer at the corner's temperature, and the start ends
                                   when the V-to-I's copy into the pump stays within 1 % of its final value. The copy
                                   mirrors the ring's rail current, and the ring itself is left out of this 600 ns run
                                   to save its cost.
ring_band_f_hz                     The ring's period is linear in the band code to within 0.1 %, because the bank is
                                   binary and each bit adds its own delay. The table comes from bands 0 and 31, and
                                   band 16 of the grid checks it.
icp_ratio, pump_mismatch           DC sweeps of the pump on the real V-to-I and bias, held up for every code and down
                                   too at code 4. The ratio is the up current over the copy current at 0.575 V. Its
                                   sign is that of the charge that two cycles with a 2 ns reference lead add to vctrl
                                   in the PFD deck (against two at zero error), so a PFD wired to the wrong switches
                                   gives the model a pump that pulls the wrong way.
pfd_overlap_s                      The PFD behind the kit's reference buffer (50 ohm, buf_4) with both inputs rising
                                   together, loaded by the pump. The overlap of up and dn on the third cycle. Three
                                   more cycles follow with the divider 2 ns late (pfd_lead_charge_fc). The pump
                                   takes its input current from a bias output here, since only its switches load the
                                   PFD.
lpf_r_ohm, lpf_c1_f, lpf_c2_f      AC impedance of the filter. C1 + C2 at 10 Hz, then R and C2 at 10 MHz. The fit is
                                   checked at 100 kHz, 1 MHz and 31.6 MHz.
vpre_v, vcmon_hi_v, vcmon_lo_v     vctrl ramps through each threshold at 4 mV a reference cycle into the window
                                   comparator, clocked by the reference. A threshold is vctrl when the output rises, so
                                   it reads up to 4 mV beyond the comparator's own trip point.
tank_free_hz                       AC resonance of the tank (combiner, coil, peak detector, output buffer, wires) with
                                   every phase held high, at codes 0, 8 and 15. The bank is binary weighted, so 1/f^2
                                   is linear in the code, and the other codes come from codes 0 and 15 on that line,
                                   with code 8 as its check. The table is scaled to a short ring-down transient of the
                                   code nearest 1.6 GHz and checked by a ring-down of the code at the far end of the
                                   bank.
tank_lock_frac, tank_swing_mv      A chirp of the injection from 0.85 to 1.15 times the centre code's natural frequency
                                   in 100 ns. The phases come from kit inverters, so the injection frequency is exact.
                                   The tank follows while its phase against three times the ring moves by less than
                                   0.4 cycles in 32 cycles. The swing of a code at 1.6 GHz is the chirp's swing at the
                                   same detuning from that code's resonance (the mean over nine cycles where the tank
                                   follows, the peak over 33 where it beats). One neighbour code driven at exactly
                                   1.6 GHz checks it.
peakdet_thr_mv                     Detectors at codes 0, 8 and 15, each at four fixed swings of a 1.6 GHz tone through
                                   100 ohm. Their decision (filtered rectifier less replica) is extrapolated to its final
                                   value from three equally spaced windows, since the filter is first order. The
                                   threshold is the swing at which that final value crosses zero, on a parabola through
                                   the two trials around it and the next one. Codes 0 and 15 set a straight line, and
                                   code 8 checks it.
peakdet_beat_factor                A detector at code 8 on two equal tones 200 MHz apart, read against the code-8 trials.
================================== ====================================================================================

The tank with its phases held high does not oscillate on its own. After a kick it rings down at its small-signal resonance, which the AC analysis gives to about 0.1 %, so ``tank_free_hz`` is that natural frequency. Driven by the switched current, the tank follows over about +-10 % at tt and beats outside that range. Its phase against the injection walks by nearly half a cycle across the range, which is why the following test allows 0.4 cycles in a 32-cycle window. If the tank follows over the whole chirp, ``tank_lock_frac`` is the chirp's half-span and only a lower bound, and the bench prints ``tank_follows_whole_chirp_<T> = 1`` (with T as 27c, 125c or m40c for -40 C).

The output buffer is replaced in the tank's transients by a series R and C on each tank node, taken from its input admittance at 1.6 GHz at that temperature. The buffer is AC coupled, so the series form draws no DC current, and the full buffer at every 1.6 GHz step took more than half of each tank run. Its load is about 11 fF on a tank of 1.65 pF differential, so its nonlinearity does not reach the frequency at the 0.1 % level.

Checks
------

The bench prints these figures next to the parameter file, each as the worst case over its temperatures.

============================ ========================================================================
Figure                       Meaning
============================ ========================================================================
ring_settle_drift_pct        frequency in the second half of a count window against the first half
ring_band_fit_error_pct      band table at band 16 against its count
lpf_fit_error_pct            fitted impedance against the AC run at the check frequencies
tank_bank_fit_error_pct      bank line at code 8 against its own AC resonance, which fails the bench
                             beyond 0.3 %
tank_free_fit_error_pct      scaled resonance against the far code's ring-down
tank_swing_fit_error_pct     swing from the chirp against the code driven at 1.6 GHz
peakdet_fit_error_mv         threshold line at code 8 against its own detectors
characterise_cpu_s           CPU seconds of the characterisation, before the jitter part and the model
bench_cpu_minutes            CPU minutes of the whole bench, the jitter part and the model included
============================ ========================================================================

A measure that fails, a count window with fewer than 8 rising edges, a sweep that is missing or a value that is not a number stops the bench with a message. ``bash benches/model/test.sh`` checks the bench's own arithmetic (filter fit, tank cycles, chirp, thresholds, instances) on inputs with known answers and needs no simulator.

Figures at the corners
----------------------

These come from the model bench in the CI run of commit aa17a2b (the combiner core extracted, every other block a schematic), at each corner's own temperature (tt 27 C, slow 125 C, fast -40 C) unless a temperature is given.

================================================ ================================ ================================ ================================
Figure                                           tt                               slow                             fast
================================================ ================================ ================================ ================================
Lock band and vctrl (the band table, 533.33 MHz) band 16 at 0.565 V               band 10 at 0.539 V               band 24 at 0.561 V
Oscillator gain, grid slope at that point        328 MHz/V                        247 MHz/V                        362 MHz/V
Oscillator gain in the model's locked loop       324 MHz/V (band 16)              244 MHz/V (band 10)              345 MHz/V (band 25)
Copy current at 0.575 V                          21.52 uA                         20.20 uA                         23.76 uA
Pump ratio at code 4                             0.413                            0.388                            0.443
R, C1, C2                                        17.72 kohm, 50.02 pF, 1.271 pF   19.88 kohm, 55.04 pF, 1.398 pF   15.81 kohm, 45.02 pF, 1.145 pF
PFD overlap at zero phase error                  454 ps                           632 ps                           330 ps
Window comparator thresholds                     0.745 V and 0.383 V              0.709 V and 0.363 V              0.781 V and 0.403 V
Tank lock half-width (-40, 27, 125 C)            7.7 %, 9.8 %, at least 12.6 %    9.7 %, 13.3 %, 15.3 %            7.1 %, 9.8 %, at least 12.6 %
Peak detector thresholds, codes 0 and 15         244 mV and 742 mV                278 mV and 886 mV                233 mV and 696 mV
Bias start                                       132 ns                           166 ns                           106 ns
================================================ ================================ ================================ ================================

The grid slope is the straight line between the two grid points around the lock point, scaled to the lock band. The loop's bandwidth follows the model's own gain at the vctrl where its cold start locked, in the band that the cold start chose, which at fast is band 25 rather than the table's band 24. A lock half-width marked "at least" is one where the tank followed to the end of the chirp.

Run time
--------

The bench prints its own CPU time as ``bench_cpu_minutes``, the jitter part and the model included. Most of it goes to the tank's chirp, about a third of the characterisation, then the ring decks, the peak detector's deck and, at tt, the jitter part's kick run.

The table gives each deck's CPU seconds and time points in ``signoff sim signoff/amelok.toml model --corner tt`` on commit 4c62356. Each ngspice run was timed by ``/usr/bin/time``, at most two of the bench's simulations ran at once, and other work shared the machine. The bench took 7.97 CPU minutes: 384 s of characterisation (``characterise_cpu_s``), about 84 s of the jitter part and 10 s of the model.

========================================== ======================= ============================================
Deck                                       CPU s at -40, 27, 125 C Time points of each run
========================================== ======================= ============================================
Tank chirp, then the check code at 1.6 GHz 47.5, 45.5, 45.7        8,940 (110 ns) and 1,306 (16 ns)
Ring staircase                             29.7, 29.2, 24.3        5,509, 5,459 and 5,134 (183 to 186 ns)
Peak detector                              16.8, 16.7, 17.6        1,352 (40 ns, 13 detectors)
Tank ring-downs, centre and far code       10.2, 8.9, 8.6          980 and 980 (12 ns each)
Pump sweeps, filter and buffer AC          10.5, 8.5, 8.0          10 DC sweeps of 5 points, 142 AC points
PFD                                        7.5, 7.8, 8.2           3,304 to 3,316 (64 ns)
Window comparator                          7.3, 6.4, 7.4           3,095 to 3,102 (750 ns)
Tank AC resonance                          3.0, 2.1, 2.2           3 codes of 181 points
Bias start                                 1.2 at 27 C             625 (600 ns)
Jitter part, ring kicks                    67.2 at 27 C            13,847 (128 ns, two ring copies)
Jitter part, reference and divider edges   14.1 at 27 C            1,501 a transient (2 ps steps), then .noise
Jitter part, other .noise decks            1.4 at 27 C             ring at 24 bias points, V-to-I, pump, filter
========================================== ======================= ============================================

The ring decks count 8 rising edges a window, the tank's ring-downs last 12 ns and the jitter part kicks the ring 16 times. In a first cut the ring windows went from 31 edges to 16, the ring-downs from 14 to 12 ns and the kicks from 24 to 20, which the table below compares. Both versions were run with ``signoff sim signoff/amelok.toml model --corner C`` on the schematic, in a copy whose characterisation ran its jobs one at a time, so that no other deck of the bench shared the machine. Other work did, and in the fast runs the decks that did not change took 18 % longer in the second run than in the first.

================================ ================= ================= =================
Figure                           tt                slow              fast
================================ ================= ================= =================
CPU minutes                      11.37 to 10.16    10.26 to 9.10     9.72 to 9.56
loop_bandwidth (MHz)             2.006 to 2.016    1.735 to 1.728    2.332 to 2.323
loop_peaking (dB)                0.796 to 0.793    0.759 to 0.761    0.838 to 0.841
cold_start (us)                  25.65, unchanged  25.65, unchanged  25.65, unchanged
ramp_lock, ramp_band             0 and 0           0 and 0           0 and 0
spread_depth (%)                 0.5006, unchanged 0.5012, unchanged 0.5003, unchanged
jitter (ps rms)                  11.02 to 10.97
Loop-gain factor                 0.998 to 1.002    0.860 to 0.857    1.162 to 1.158
Loop-gain factor cold, hot       1.079, 0.864 to   1.121, 0.860 to   1.162, 0.920 to
                                 1.081, 0.865      1.139, 0.864      1.158, 0.919
ring_band_fit_error_pct          0.106 to 0.059    0.191 to 0.155    0.075 to 0.044
ring_settle_drift_pct            0.129 to 0.242    0.128 to 0.223    0.108 to 0.230
tank_free_fit_error_pct          0.135 to 0.141    0.111 to 0.123    0.123 to 0.124
tank_swing_fit_error_pct         1.16 to 1.15      5.79 to 5.62      1.78 to 2.62
================================ ================= ================= =================

The grid's counts moved by at most 0.07 % and the copy current by at most 0.1 %, because the ring still creeps up by about 0.1 % for some 60 ns after a vctrl step and the shorter window ends earlier on that creep. The settling drift doubles for the same reason, since it compares the two halves of a window half as long. The filter and peak detector fits did not change (0.001 % and 16.5, 14.4 and 15.0 mV). Counting the tank over 5 to 12 ns instead of 5 to 14 ns moved the free-running table by at most 0.1 %, the lock width by at most 0.7 % and a code's swing by at most 1.8 %.

Shorter peak detector runs (30 ns) and a coarser grid for the tank's AC resonance (61 points) were tried at tt and dropped. The first lowered the thresholds by 3 %, and the second read the resonance of code 7 above that of code 6 at -40 C and put the swing fit error there at 6.7 %. Neither saved much, since the AC deck's time goes to its sixteen operating points.

A second cut halved the ring windows again (16 edges to 8), took the kicks from 20 to 16, ran the PFD deck for three cycles at zero error and three with the lead (64 ns instead of 84 ns), and dropped the pump's down sweeps at the codes whose down current no entry reads. Each sweep begins with about half a second of gmin stepping, and the pump deck now runs 10 sweeps instead of 16. Code 7's down sweep stays, last before the AC analysis, because the disabled output buffer's latch has two states and the AC operating point starts from that sweep's solution. Without it the buffer's admittance at fast and 125 C read 79.4 + j51.0 uS instead of 66.2 + j97.8 uS. We ran the model bench at tt on commit cde72ae and with the cut, then the cut alone at slow and fast. Both tt runs had other work on the machine, and the decks that did not change took 15 to 20 % longer in the second. So the changed decks were also run in pairs, the old and the new deck side by side at the same moment.

================================ ======================================== ========================================
Deck (tt, three temperatures)    Before                                   After
================================ ======================================== ========================================
Ring staircase                   30,498 time points, 70 s at 27 C paired  18,801 time points, 39 s at 27 C paired
PFD                              13,033 time points, 10.5 to 13.4 s       9,936 time points, 8.5 to 11.8 s
Pump, filter and buffer input    16 sweeps, 14 to 20 s                    10 sweeps, 9 to 15 s
Jitter kick run (tt only)        150 ns, 79 s alone                       128 ns, 73 s alone
characterise_cpu_s               561                                      521
bench_cpu_minutes                11.05                                    10.54
================================ ======================================== ========================================

================================ ================= ================= =================
Figure                           tt                slow              fast
================================ ================= ================= =================
loop_bandwidth (MHz)             2.016 to 2.000    1.728 to 1.743    2.323 to 2.335
loop_peaking (dB)                0.793 to 0.798    0.761 to 0.757    0.841 to 0.838
cold_start (us)                  25.65, unchanged  25.65, unchanged  25.65, unchanged
ramp_lock, ramp_band             0 and 0           0 and 0           0 and 0
spread_depth (%)                 0.5006 to 0.5005  0.5012 to 0.5010  0.5003 to 0.5002
jitter (ps rms)                  10.97 to 11.02
Loop-gain factor                 1.002 to 0.995    0.857 to 0.863    1.158 to 1.164
ring_band_fit_error_pct          0.059 to 0.098    0.155 to 0.128    0.044 to 0.039
ring_settle_drift_pct            0.242 to 0.468    0.223 to 0.548    0.230 to 0.480
================================ ================= ================= =================

The slow and fast columns start from the first cut's runs above. The grid's counts fell by up to 0.11 % and the copy current by up to 0.2 % at tt, for the same creep as before, and the oscillator gain at the lock point fell by 1.0 %. The PFD's overlap was the same at every corner and temperature, and its lead charge moved by at most 0.3 %. The filter fit, the peak detector, the tank and the output buffer's admittance did not change. Fewer kicks moved the jitter part's sensitivity by -0.35 % rms and jitter_ps by -0.07 % (that part alone on the same parameter file), so the rest of the jitter change at tt comes from the ring table. The cut's bench took 9.83 CPU minutes at slow and 9.01 at fast, against 9.9 and 11.1 in the CI run of commit aa17a2b, on a machine with other work. With the filter's resistor halved (the planted fault of that time) the bench at tt gave 1.114 MHz and 2.18 dB, so loop_bandwidth and loop_peaking both failed. That fault reran the bench at all three corners. The planted filter fault is now the resistor's length typed a decade short (lpf_resistor_decade, 6.87 um for 68.7 um), which the jitter row sees at tt alone: with it the bench at tt (signoff sim on a patched copy of commit ca70ddc) fitted 1.835 kohm and gave 0.810 MHz, 11.27 dB of peaking and 39.65 ps of random jitter against the row's 30 ps (the V-to-I's part 35.3 ps, the ring's 17.9 ps), in 8.93 CPU minutes. Halving the fitted resistance in the parameter file of the CI run of commit 4d49cfe gave 16.5 ps, and a quarter 24.6 ps, so a smaller slip of the resistor is not seen by that row.

Tried with the cut and dropped: a chirp at 45 % a 100 ns instead of 30 %, a chirp time step of 16.7 or 20.8 ps instead of 12.5 ps, and kicks 2.5 periods apart. The faster chirp cut the lock width at 27 C from 9.8 to 8.3 % and nearly doubled code 0's swing. The coarser steps moved the swings of the codes where the tank beats by up to 9 % (16.7 ps) and 15 % (20.8 ps) at -40 C. The closer kicks moved the sensitivity's mean by a third. A pump deck that sweeps the code as a DC source in one run saved nothing, since ngspice repeats the gmin stepping at each step of the outer source.

A third cut runs the tank's AC resonance at codes 0, 8 and 15 only, since each code costs an operating point and the sixteen of them were nearly all of the deck. The other codes come from the line through codes 0 and 15 (1/f^2 linear in the code), and code 8 checks it: the bench prints ``tank_bank_fit_error_pct`` and fails when code 8 is more than 0.3 % off the line. Against all sixteen codes from commit 0871bb2 (``signoff sim`` at tt and slow, every temperature), the line was off by at most 0.18 % at tt (-40 C, code 7) and 0.09 % at slow, and code 8 by at most 0.045 % (0.089 % at fast and -40 C). A rerun of five codes at tt on a 0.5 MHz grid instead of 6.7 MHz showed that about half of that is the coarse grid's own error at each code and the rest a bend of the bank of up to 0.1 % (code 3), which the table now leaves out.

================================ ======================================== ========================================
Deck or figure (tt)              Before (commit 0871bb2)                  After
================================ ======================================== ========================================
Tank AC, three temperatures      16 codes, 31.7 CPU s paired              3 codes, 8.4 CPU s paired
characterise_cpu_s               438                                      476
bench_cpu_minutes                9.12                                     9.64
================================ ======================================== ========================================

The paired figures come from the two decks run side by side at each temperature. Both bench runs had other work on the machine, and in the second one the decks that did not change took 4 to 38 % longer, so the bench's own figures at tt do not show the cut. At slow the bench took 8.25 CPU minutes before and 7.40 after. At fast it took 8.15 with the cut, against 9.01 on commit 9766dd5, and its rows read the same as there (bw_mhz 2.335, peaking_db 0.838, spread_depth_pct 0.5002).

The model's rows did not change at tt or slow (bw_mhz 2.000 and 1.743, peaking_db 0.798 and 0.757, cold_lock_us 25.65, ramps 0 and 0, jitter_ps 11.02 at tt), except spread_depth_pct at tt, 0.50052 to 0.50053. The free-running table moved by at most 0.28 % at tt (-40 C) and 0.09 % at slow. Every code's swing is read from the chirp at that code's detuning, so a swing moves with the table where it changes steeply with detuning. At tt and -40 C, where the tank follows over the narrowest range, code 3 went from 468 to 509 mV (8.7 %) and code 12 from 470 to 438 mV (-6.8 %). Both lie at the edges of the lock range, where the swing falls steeply. Every other swing moved by at most 4.9 % at tt and 3.5 % at slow. The far code sets how far the chirp runs, so at slow the chirp started 0.05 % higher and ended 1 ns sooner, and the lock half-width read 9.60, 13.13 and 15.13 % instead of 9.74, 13.28 and 15.28 % (-40, 27 and 125 C). That is about one tank cycle of the chirp at each end, where the injection moves by 0.19 % a cycle. The lock widths at tt did not change. The fit checks moved as follows. At tt ``tank_free_fit_error_pct`` went from 0.141 to 0.098 and ``tank_swing_fit_error_pct`` from 1.15 to 0.99. At slow they went from 0.123 to 0.080 and from 5.62 to 5.31.

The peak detector already runs its three codes and the beating detector in one transient a temperature, so they share one operating point and there is no run to merge.

Tuning range
------------

The range bench (``benches/range.sh``, bench ``range``) counts every band on the ring alone at both ends of the vctrl window, 0.35 and 0.80 V, in one sweep a window end. The run of bands that holds 1.60 GHz is the band whose centre lies nearest it and its two neighbours. The run's two outer ends are then counted at the tank, because the output covers only what the tank follows, and those tank runs of 65 to 70 ns are most of the bench's time.

Each outer end is searched on a grid of the run's three bands at four vctrl steps of 0.075 V in from the window's end, taken in order of the output that the ring table puts at each point. The end is the outermost point that the tank follows. We take the tank's reach to be the same at every band, so that whether a point follows depends on its output alone and the search can skip points and bisect. Where the ring sets the end, the outermost point follows and is the only run. Where the tank's bank sets it, the search needs the point that follows and its outward neighbour that does not. The search starts at the outermost point when a lock range of 8 % fast and 11 % slow reaches it, a little wider than any that followed on the drawn core (7.6 % fast at tt, 10.0 % slow), and otherwise at the outermost point within the assumed lock range of the free-running prediction. A band whose ring end lies beyond an end takes that end's tank count.

At tt and slow the ring sets both ends. At fast the bank sets the low end: band 23 at 0.425 V follows at 1.4808 GHz, and band 24 at 0.425 V does not at 1.4489 GHz, with code 15's free-running tank 5.4 % above it. Before, each band of the run was counted at the tank on its own and moved in by 0.075 V until the tank followed, which at fast took nine runs and counted bands 24 and 25 at 0.50 V (1.5323 and 1.5008 GHz). Those two bands now take the low end's count, so the smallest overlap, between bands 24 and 25, is 1724 % of a step, while the earlier figure was 1069 % between bands 23 and 25. The range's ends did not move.

The search's figures come from ``signoff sim signoff/amelok.toml range --corner C`` on commit 077f3d9, one run a corner, and the earlier ones from the CI run of commit aa17a2b, whose CPU minutes were taken under CI's load.

=========================== ======================== ======================== ========================
Figure                      tt                       slow                     fast
=========================== ======================== ======================== ========================
range_low (GHz)             1.353 to 1.352619        1.41 to 1.409758         1.481 to 1.480753
range_high (GHz)            1.869 to 1.869486        1.826 to 1.826388        1.887 to 1.886743
band_overlap (% of a step)  833.5 to 833.45          406.8 to 406.83          1069 to 1724.18
Low end (band, vctrl)       17 at 0.35 V             11 at 0.35 V             23 at 0.425 V
High end (band, vctrl)      15 at 0.80 V             9 at 0.80 V              23 at 0.80 V
Tank runs                   2, unchanged             2, unchanged             9 to 3
CPU minutes                 6.2 to 5.35              5.8 to 5.08              17.2 to 6.09
=========================== ======================== ======================== ========================

Tried and dropped: the tank runs of the ends started from the ring's settled state and read from 15 to 50 ns, as the swing bench reads its codes. The ends and codes held at tt and slow (fmin 1.353243 and 1.410732 GHz, fmax 1.869995 and 1.826933 GHz, the settled ring counting up to 0.07 % faster), but at fast band 24 at 0.425 V then followed, code 15's free-running tank 5.4 % above it, and fmin moved to 1.449332 GHz in four tank runs (``signoff sim`` of the range bench at each corner, before commit). That point lies at the lock range's fast edge. Its old verdict rests on the ring's start from its operating point rather than on a slip (CPU shares, below), so the window still opens at 25 ns.

The band sweep takes about 2 CPU minutes of these (2.15, 1.82 and 1.85) and the free-running tank about half a minute, so every tank run that the search saves is worth about 1.2 CPU minutes.

CPU shares
----------

The plan gives the range bench 14 CPU minutes, the spur bench 12, the swing bench 20 over both configurations and the model bench 21. In the CI run of commit a1175fc they took 16.6, 14.3, 26.7 (8.0 in the chip's configuration and 18.7 in the combiner's) and 24.3 (9.1, 7.6 and 7.6 at tt, slow and fast). We read where each bench spends its CPU from the logs of ``signoff sim`` runs of commit 4837ca3, kept the cuts below, and ran the same benches again with them. Each bench ran alone at one corner, on two cores, while the other six cores of the machine were busy. Under that load the same deck takes up to 30 % more CPU from one run to the next (the range bench's band sweep, which no cut touched, took 2.46 CPU minutes at fast in one run and 2.02 in the next), so each table also gives the simulated time, which does not depend on the load.

Swing bench
~~~~~~~~~~~

Four to six tank runs of 50 ns take about 85 % of a run. The verdict window now closes at 40 ns instead of 50 ns, so every tank run is 20 % shorter, and the kept code's swing is read over 15 to 40 ns. Before the change, the records of all eight runs were read again over the shorter window: every code that the searches had run kept its verdict, because the largest drift of a code next to an edge is reached before 38 ns. Over 15 to 40 ns the codes that do not follow read 0.161 cycle or more and those that follow 0.087 at most, as over 15 to 50 ns, and the kept codes' swings moved by at most 0.4 mV. The runs with the cut gave the following.

=========================== ================ ================ ================ ================
Configuration, corner       codes run        tank_code        vdiff_peak_mv    bench_cpu_minutes
and temperature                                               before, after    before, after
=========================== ================ ================ ================ ================
chip, slow, -40 C           0, 12, 13, 6     6                434.6, 434.2     5.02, 3.70
chip, slow, 125 C           0, 15, 7         7                388.2, 387.9     4.04, 3.00
combiner, tt, -40 C         2, 1, 15, 13,    7                860.4, 860.4     5.10, 3.96
                            14, 7
combiner, tt, 125 C         0, 15, 7         7                738.5, 738.5     2.78, 1.65
combiner, slow, -40 C       0, 12, 13, 6     6                438.4, 438.1     3.81, 2.47
combiner, slow, 125 C       0, 15, 7         7                391.0, 391.0     2.66, 1.95
combiner, fast, -40 C       5, 4, 15, 10     10               965.7, 965.5     3.62, 2.46
combiner, fast, 125 C       0, 15, 8         8                854.0, 854.0     2.75, 1.65
=========================== ================ ================ ================ ================

The codes run and kept are the same before and after in every run, and the swings before are those of the CI run of commit a1175fc in the README's table (core_swing 860.4, 738.5, 438.4, 391, 965.7 and 854 mV, tank_swing 434.6 and 388.2 mV). Before the change (commit 4837ca3) each run held both temperature ends side by side on the two cores, and after it (commit 910cd1f) they ran one at a time, so the CPU minutes, 29.8 before and 20.8 after over the eight runs, overstate the cut. A tank run's time points fell by exactly 20 % (4068 to 3256), and with the tank runs at about 85 % of a run the bench should take about 17 % less, about 22 CPU minutes against the CI run's 26.7 and the share's 20.

Opening the window at 12 ns instead was tried on the same records and dropped: code 12 at slow and -40 C in the chip's configuration, which follows, read 0.125 cycle over 12 to 40 ns against 0.070 over 15 to 40 ns.

Range bench
~~~~~~~~~~~

The tank runs at the range's ends take about 60 % of the bench (two at tt and slow, three at fast, of 90 to 101 ns each). They now run to 65 ns, or longer where 20 ring periods need more, and their follow window runs from 25 ns, at least 40 ns long, with 18 ring edges at least. On the records of the runs before the change the shorter window gave every end's verdict and count unchanged (the counts within 0.002 %), and at fast the point that does not follow (band 24 at 0.425 V) read the same largest drift, 0.1004 cycle, from 25 to 60 ns as from 25 to 96 ns. That drift is reached between 25 and 28 ns, while the ring still settles. Read from 28 ns the same record gives 0.090 and from 30 ns 0.051, and the tank never slips, so at fast the tank follows down to about 1.449 GHz where the bench reports 1.4808 GHz. The row holds either way, and the window's start is left as it is.

=========================== ======================== ======================== ========================
Figure                      tt                       slow                     fast
=========================== ======================== ======================== ========================
range_low (GHz)             1.352619 to 1.352598     1.409758 to 1.409712     1.480753 to 1.480741
range_high (GHz)            1.869486 to 1.869454     1.826388 to 1.826315     1.886743 to 1.886735
band_overlap (% of a step)  833.45 to 833.74         406.83 to 407.08         1724.18 to 1724.25
Low end (band, vctrl, code) 17 at 0.35 V, 15         11 at 0.35 V, 14         23 at 0.425 V, 15
High end                    15 at 0.80 V, 0          9 at 0.80 V, 0           23 at 0.80 V, 0
Tank runs, their stops (ns) 2, 101 and 90 to 70      2, 98 and 90 to 68       3, 95, 96 and 90 to 66,
                            and 65                   and 65                   67 and 65
Tank time points            15,524 to 10,978         15,284 to 10,818         22,840 to 16,104
bench_cpu_minutes           4.79 to 4.08             4.33 to 3.67             8.19 to 5.10
=========================== ======================== ======================== ========================

Each column is a ``signoff sim`` run of the range bench at that corner on commit 4837ca3 and one with the cut (commit e3ae40d). The end points and codes are those of the CI run of commit a1175fc, whose figures the README gives to four digits (1.353, 1.41 and 1.481 GHz, 1.869, 1.826 and 1.887 GHz, 833.5, 406.8 and 1724 %). Every count moved by less than 0.005 %, and the overlap by up to 0.06 %, since the ends are now read over a shorter window while the ring still creeps up. The three corners took 12.85 CPU minutes with the cut, against 17.31 before on the same machine and 16.6 in the CI run, so the bench keeps to its share of 14.

A shorter hold of each band in the band sweep (5.5 periods instead of 6) was read on the tt sweep's records and dropped. It moved the counts by at most 0.043 %, but its count window of four expected periods holds exactly the four edges that ``band_counts`` requires, so a band whose period the extrapolation puts short would fail the bench.

Spur bench
~~~~~~~~~~

The band and vctrl search took seven ring runs a sample, about a third of it. The bench now uses the preset's line search (``find_band_vctrl``) on its own short ring runs, which takes four or five (commit 4dc7690). The second AC deck then ran the code that the bank's line puts nearest 1.60 GHz and both its neighbours, and it now runs that code and its neighbour on the target's side (commit e25cde3), since the line lies within 0.2 % of every code's resonance and codes lie 1.3 % apart. The spur run (45.9 ns) is unchanged.

================================ ======================== ======================== ========================
Sample at slow                   Before (commit 4837ca3)  Line search              Two AC codes
================================ ======================== ======================== ========================
1: band, vctrl, code             10, 0.5480 V, 3          10, 0.5483 V, 3          10, 0.5483 V, 3
1: sideband (dBc), fring (MHz)   -54.63, 533.439          -54.64, 533.515          -54.64, 533.515
2: band, vctrl, code             10, 0.5374 V, 3          10, 0.5377 V, 3          10, 0.5377 V, 3
2: sideband (dBc), fring (MHz)   -59.41, 533.429          -59.43, 533.500          -59.43, 533.500
3: band, vctrl, code             10, 0.5462 V, 3          10, 0.5465 V, 3          10, 0.5465 V, 3
3: sideband (dBc), fring (MHz)   -50.80, 533.438          -50.79, 533.507          -50.79, 533.507
Ring runs a sample               7                        4, 5, 4                  4, 5, 4
AC codes a sample                5                        5                        4
bench_cpu_minutes                1.48, 1.61, 1.90         1.22, 1.77, 1.24         1.09, 1.11, 1.04
================================ ======================== ======================== ========================

The three samples took 4.99, 4.23 and 3.24 CPU minutes, but the machine's load fell between the runs, so the last ratio overstates the cut. By the steps' times in the results table of the ring spur document (a ring run about 3.3 s, an AC code about 2.2 s, the spur run 37 s), a sample goes from about 71 to 61 CPU seconds, so ten samples would take about 12.2 CPU minutes against the CI run's 14.3, still a little above the share. The spur run itself is more than half of it.

Model bench
~~~~~~~~~~~

At tt (``signoff sim`` on commit 4837ca3, 9.44 CPU minutes) the characterisation took 459 CPU seconds, the jitter part about 95 and the model 12. Of the characterisation, by each deck's share of the logs' elapsed times, the tank chirps took about 145 s over the three temperatures, the ring staircases 117, the peak detector 56, the pump, filter and buffer deck 46, the PFD 36, the window comparator 27, the ring-downs 26 and the AC resonances 7. Each of these has been cut before (above), and what is left is set by a figure. The chirp's length follows from its rate, which may not rise (45 % a 100 ns narrowed the lock width), and its span of +-15 % with 3 % to spare, which the codes' own detunings (-6.8 to +9.7 % at tt) and the lock range at 125 C need. The middle temperature at slow and fast was kept then, since the model took its entries at exactly one or three temperatures, and no cut was made.

In the CI run of commit 928dec2 the bench took 11.90, 9.74 and 9.41 CPU minutes at tt, slow and fast, 31.1 in all against its share of 21. Slow and fast now characterise at -40 and 125 C alone. Their own temperature is one of the ends, so these are the plan's temperatures there, and 27 C was only there to give the model a parabola. The model now takes a straight line between two temperatures (the model document). At those corners every row is taken at the corner's own temperature, except the ramps, which start cold at -40 C and pass through 27 C on the line. Dropping the 27 C entries from the slow and fast runs' files left every row figure unchanged to the last printed digit, and the cut bench wrote the same -40 and 125 C entries as the full one. At tt all three temperatures stay, since 27 C is the corner's own. The jitter part's edge decks now step by 5 ps instead of 2 ps, which gave the same slope and edge time to five digits.

The runs are ``signoff sim signoff/amelok.toml model --corner C`` on commit 4c62356 and on commit 35c4800, with at most two simulations of the bench at once and other work on the machine.

=============================== ======================= ======================= =======================
Figure                          tt                      slow                    fast
=============================== ======================= ======================= =======================
bench_cpu_minutes               7.97 to 8.55            7.27 to 4.74            6.90 to 4.65
characterise_cpu_s              384 to 425              426 to 274              402 to 268
Temperatures (C)                -40, 27, 125            -40, 27, 125 to         -40, 27, 125 to
                                                        -40, 125                -40, 125
loop_bandwidth (MHz)            2.000022, unchanged     1.742691, unchanged     2.334828, unchanged
loop_peaking (dB)               0.797982, unchanged     0.756629, unchanged     0.837526, unchanged
cold_start (us)                 25.65, unchanged        25.65, unchanged        25.65, unchanged
ramp_lock, ramp_band            0 and 0                 0 and 0                 0 and 0
spread_depth (%)                0.500526, unchanged     0.501049, unchanged     0.500239, unchanged
jitter (ps rms)                 11.0207, unchanged
ramp_trim_moves (not a row)     31, unchanged           34, unchanged           30 to 33
=============================== ======================= ======================= =======================

Of the slow bench's CPU the chirps took 165.5 s before and 108.2 s after, the ring staircases 87.8 and 52.9 s and the peak detector 55.0 and 34.1 s, about two thirds each, as expected for two temperatures out of three. The trim moves of the fast ramp changed because the tank's free-running frequency is now a line in temperature.

The CI run of commit 928dec2 took 1.49, 1.34 and 1.36 times the CPU of the first runs here at tt, slow and fast. At those ratios the cut bench would take about 6.4 CPU minutes at slow and 6.3 at fast in CI, and about 11.9 at tt, whose decks did not change, so about 24.6 in all against the share of 21. This is an estimate, and no CI run has been made with the cut.

At tt the decks are the same as before, and the bench's CPU rose from 7.97 to 8.55 minutes because the run shared the machine with the fault run below. Its characterisation decks took 10 % longer than in the first run, and the edge decks took 3.9 CPU s instead of 6.0. The reference edge's entries moved by 4e-5 of their value, and the jitter figures did not move at the printed digits.

With the filter's resistor a decade short (the planted fault lpf_resistor_decade, applied to a copy of commit 35c4800) the bench at tt fitted 1.835 kohm and gave 39.65 ps of random jitter against the row's 30 ps, so the jitter row still fails. loop_bandwidth (0.810 MHz) and loop_peaking (11.27 dB) failed too, in 8.06 CPU minutes.
