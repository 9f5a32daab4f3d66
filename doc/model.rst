Event-driven model
==================

The model (``build/bin/amelok-model``, sources in ``model/``) runs the loop at the level of edges. Its events are the reference edges, the divider's and the tank divider's edges, the pump switching and the end of the PFD's reset pulse. Between two events the pump current is constant, so the filter and the ring's phase have exact solutions, and nothing is stepped numerically. The calibration logic is the Verilated RTL (``amelok_logic``), clocked by the same events: ``ref_clk``, ``ckdiv`` and ``cktank`` toggle at their edge times and the logic is evaluated only then. Every block comes from the parameter file that the model bench writes at the run's corner, at -40 C, the corner's own temperature and 125 C. At slow (125 C) and fast (-40 C) the corner's temperature is one of the ends, so those files hold two temperatures.

Equations
---------

The filter is R in series with C1, and C2, both from vctrl to ground, with the pump current i into vctrl. The total charge Q = C1 v1 + C2 v2 grows as i t, and the voltage across R, d = v2 - v1, relaxes as

   d(t) = i R C1 / (C1 + C2) + (d0 - i R C1 / (C1 + C2)) exp(-t / tau),  tau = R C1 C2 / (C1 + C2)

so that vctrl = (Q + C1 d) / (C1 + C2). Its time integral has a closed form too.

The ring runs at f(v, b, T) = ring_f_hz(v, T) ring_band_f_hz(b, T) / ring_band_f_hz(band_ref, T). The table is a monotone cubic in v (straight lines beyond the grid) and a quadratic in T through the three temperatures at tt, so the drift keeps its curvature. With two temperatures it is a straight line between them. Over each span between events we take f as linear in vctrl around the span's start, f0 + Kv (v - v0), and the phase is then exact: f0 t + Kv (integral of vctrl - v0 t). Spans are at most a few nanoseconds long, a fraction of a millivolt of vctrl. The divider's next edge is the time at which the ring's phase reaches the count it loaded, found by Newton's method on that expression.

The divider loads the word that ``p`` shows just before its rising edge and counts that many ring cycles, so a word takes effect one output cycle after the MASH presents it. The PFD is tri-state: the first rising edge of either input sets its output, and both are cleared ``pfd_overlap_s`` after the second. The up current is copy_i_a(vctrl) icp_ratio(code), and the down current is larger by pump_mismatch(vctrl). The pump never takes vctrl outside 0 to vdd.

The tank follows three times the ring when their difference is within ``tank_lock_frac`` of it. Outside that range it beats, and runs on average at the pulled frequency f_inj + sign(df) sqrt(df^2 - df_lock^2) (Adler). The tank divider toggles every eight tank cycles. The peak detector reads ``tank_swing_mv`` of the tank code when the tank follows and ``peakdet_beat_factor`` of it when it beats, through a 50 ns first-order average, and ``amp_ok`` is high when that reading is at least ``peakdet_thr_mv`` of the threshold code. The window comparator compares vctrl with its two thresholds at every reference edge.

The logic starts with every domain clocked once out of reset, because Verilator sets every flop to 0 and a reset synchroniser that is already low never gives the flops behind it their reset edge. A register write is presented at a falling REF edge and taken at the next rising one, because the register block's clock gate latches its enable while REF is low.

What the model takes from the benches
-------------------------------------

=================================== ==========================================================
Entries                             Block and measurement (model bench)
=================================== ==========================================================
ring_f_hz, ring_band_f_hz, band_ref ring with its buffers and wire loads, counted after 20 ns
copy_i_a                            V-to-I copy current over the vctrl grid
icp_ratio, pump_mismatch            pump with the real V-to-I and bias; the sign of icp_ratio is that
                                    of the charge the PFD and pump give a 2 ns reference lead
pfd_overlap_s                       PFD driven through the kit's reference buffer
lpf_r_ohm, lpf_c1_f, lpf_c2_f       loop filter at the corner
vpre_v, vcmon_hi_v, vcmon_lo_v      bias and window comparator
tank_free_hz, tank_lock_frac,       combiner, coil and peak detector
tank_swing_mv, peakdet_*
bias_start_s                        bias and ring start
noise_*                             the jitter part's own bench (tt only)
=================================== ==========================================================

Rows
----

``amelok-model rows PARAMS`` runs these cases at the corner's temperature (``--temp``, else ``SIGNOFF_TEMP``, else the middle of ``temps_c``). A figure is printed only when every case has run, and a case that should lock and does not stops the program with an error.

======================== ===========================================================================
Figure                   How it is taken
======================== ===========================================================================
cold_lock_us             from the release of reset to the lock flag, logic and loop together
bw_mhz, peaking_db       sinusoidal reference phase modulation of 100 ps at the band and icp code
                         that the cold start found, spread off, at least 10 us of settling and 20 us
                         (and four periods) of fitting, on a log grid refined by bisection and a
                         golden-section search; the low-frequency value is taken at 10 kHz
loop_gain_factor         Icp R Kv / N at lock over the typical corner's value at 27 C
                         (``--nominal-gain``, default 8.3 uA x 17.7 kohm x 317 MHz/V / (16/3))
loop_gain_factor_cold,   the same with the band and icp code of the ramp's cold start, at -40 C and
loop_gain_factor_hot     at 125 C
ramp_unlocks,            cold start at -40 C, then 10 ms to 125 C with the spread on: falls of the
ramp_band_changes,       lock flag, band changes and tank code changes, the worst of three runs
ramp_trim_moves          (ring as characterised, and scaled so that the band found sits 0.45 of a
                         step above and below the target; the search decides which neighbour it
                         keeps, so the runs are labelled by the side found)
spread_depth_pct         peak-to-peak depth over 327 us (ten spread periods): the output frequency
                         comes from lines fitted to the ring's phase over 0.48 us windows, straight
                         lines are fitted to each ramp away from its turns, and each turn is taken
                         where its two lines meet. It is negative when the sweep's middle lies
                         above the carrier, as an up-spread's does
emi_reduction_db         largest power in 100 kHz with the spread on against the unspread carrier,
                         from the spectrum of the output phase over 327 us
jitter_mash_ps           rms output jitter from 10 kHz to 40 MHz, spread off, no device noise, from
                         the output phase sampled at 400 MHz
spur_33mhz_dbc,          power within 500 kHz of fout +- 33.3 MHz against the carrier's within
spur_33mhz_dither_dbc    500 kHz in the worst 5.12 us window of the 327 us record, dither off and
                         on. The windows hold 2048 samples (Hann) and step by 512, and one more
                         ends at the record's end. The second MASH stage drifts, so the spur is a
                         cluster of lines and its power is summed
jitter_ps,               from the jitter part's estimate at the lock point, and its root sum of
jitter_total_ps          squares with jitter_mash_ps; only when the file has noise_* entries
======================== ===========================================================================

Each spur is also printed over the whole record (spur_33mhz_average_dbc, spur_33mhz_dither_average_dbc). That is the figure the model gave before it took windows, and without the dither it reads about 3 dB below the worst window because the MASH holds its worst pattern for only part of the record.

Bandwidth, jitter and the spurs use the C++ copy of the MASH (bit-exact with ``rtl/mash.sv``, which the logic bench checks with the dither off and the model's tests with it off and on) so that a case can start from lock without the sequencer. The cold start, the ramps and the spread use the Verilated logic. Every cold start checks the pump code that the logic chose against the charge pump document's table (bands 0 to 13 take code 5, the rest code 4) and stops the run with an error when they differ, so the model bench checks the table at the band that each corner finds.

As an example, the plausible typical parameters of the logic bench (``tests/cases/logic/tt.txt``) give a cold start of 16.2 us, 1.84 MHz of bandwidth against 1.82 MHz from the closed form at the same Icp and Kv, and a 0.500 % spread. The whole set of rows takes about 20 CPU seconds, of which each 10 ms ramp (5.3 million ring cycles) takes about 5 s.

Step comparison
---------------

The loop bench compares the model with the whole transistor deck on a phase step. Both transistor runs start in lock from the state that the pinned run leaves behind, with the MASH inside its cycle and the reference 1 ns either side of the divider's mean phase. The closed loop document describes that start. Each run lasts until 14 reference edges have passed, so that a whole 12-cycle mean exists after the step and the model's divider, which runs two periods ahead of its reference, still has every modulus it needs.

``amelok-model step`` runs the loop from each run's own start: the earlier of its first reference and divider edges, the zero node's voltage there on both capacitors, the ring at the whole deck's pinned count moved by Kv to that voltage, the reference's delay after the divider's first edge, and the moduli that the deck's divider loaded. It writes one line per reference edge, ``time_s error_ps mean_ps zero_v``, as ``amelok-meas lock --out --zero`` does for the transistor run. A leading reference starts the model at its own first edge, with the divider's first edge still due at time zero. The step run reads the ring, pump, filter and PFD alone and leaves the tank, detector and window comparator out, whatever the parameter file holds. The tank's edges are events too, and each event starts a new span over which the ring and pump are taken as linear, so with the tank modelled the step figures depended on its tables. Leaving it out moved ``model_error_pct`` at tt from 5.094 to 4.974 and the model's correction from 2.328 to 2.332 mV (``signoff sim`` of the loop bench on commits ca70ddc and 514255d).

``amelok-meas compare --zero`` pairs the two tables row by row and gives two scores. The first is the largest difference of the 12-cycle mean errors as a share of the 1 ns step. The second is the largest difference of the zero node's trajectories, each taken from its own first row, as a share of the transistor run's own change over the rows both have. ``model_error_pct`` is the worst of the four scores from the two runs. The zero node is what sees C1. Within 12 cycles of the step the error is set by the pump and R, and C1 has barely begun to act on it, so a model with C1 halved scores 94 % on the trajectory and only 1 % on the means (test ``c1_on_zero_node``).

The correction is read on the zero node 110 ns after the step (the 12th reference edge). ``correction_mv`` is the lead run's change less the lag run's, and it must be positive. Since both runs start in lock, each must also move the right way on its own: the lead run's zero node rises (``lead_rise_mv``) and the lag run's falls (``lag_fall_mv``). The model's changes and their difference are printed beside them. Each reference cycle's net charge into the filter comes from its capacitor voltages, as the closed loop document describes. A cycle with more than 100 ps of phase error whose charge has the wrong sign counts in ``charge_sign_misses``, which must be 0.

The closed loop document gives the step figures at the three corners.

Tests
-----

``make model-test`` runs the known-answer tests and the command-line tests, in about 10 s.

=========================== ===================================================================
Test                        Known answer
=========================== ===================================================================
transfer_closed_form        bandwidth within 3 % and peaking within 0.15 dB of the type II third-order
                            closed form, phase within 3 degrees at 0.3, 2 and 5 MHz
step_closed_form            a 1 ns reference step follows the closed form's inverse transform
                            within 5 % of the step at every edge, and a leading step is its mirror
frequency_ramp              a reference ramping at 1000 /s is tracked with the error
                            alpha N (C1 + C2) / (Icp Kv (1 + alpha t)) within 2 %
pump_sign_swapped           a pump of the wrong sign does not settle to 200 ps
gain_on_step                twice and half the loop gain score above 20 % against the nominal model
                            on the step comparison (24 cycles after a 1 ns step)
c1_on_zero_node             half of C1 scores above 40 % on the zero node's trajectory over 13
                            reference edges, after a leading and a lagging step, and the nominal
                            model scores 0 against itself
filter_exact                the filter's closed form against fine Runge-Kutta steps
tables_interpolate          quadratic in temperature, monotone cubic in vctrl, band scaling
tables_two_temperatures     a file of -40 and 125 C gives each end's own value and a straight line
                            between them. Descending or four temperatures are refused.
params_*                    missing file, no '=', duplicate key, non-number, empty value, wrong count,
                            a loop-only set refused outside the step run
step_loop_only_same         a whole set and its loop-only subset give the same step table to the
                            last printed digit, on a bent ring curve
sideband, jitter, spread,   tones and sweeps of known level, depth and rms. A down-spread of
band power                  0.5 % reads +0.5 % and the same sweep upwards -0.5 %
=========================== ===================================================================

With the test file ``tests/cases/model/nominal.txt`` (Icp 9 uA, Kv 317 MHz/V, N 5) the closed form gives 2.151 MHz and 0.755 dB, and the model 2.165 MHz and 0.756 dB.

Logic bench
-----------

The logic bench (``benches/logic.sh``, bench ``logic``) closes the Verilated logic around the model and runs the cases below, then passes through the Icarus reset test's ``reset_unknowns``. It prints ``failures`` and ``cases``, and writes each case's result to ``logic_cases.txt`` in its run folder. A case that fails stays in the count. ``AMELOK_TRACE=CASE build/bin/amelok-logic-bench tests/cases/logic`` prints that case's state changes.

Its parameter sets (``tests/cases/logic/tt.txt``, ``slow.txt``, ``fast.txt``) are written by ``plausible.py`` from the first loop's figures and the plan's budgets. They are not characterised, and are to be replaced by the model bench's files at each corner once those exist.

======================== ==========================================================================
Case                     Expected result
======================== ==========================================================================
cold_start_tt,           lock within 30 us at the corner's temperature, the band nearest the target
cold_start_slow,         at 0.575 V, the pump code that the table gives that band, the tank code at
cold_start_fast          the centre of the following codes at the highest level, output on and the
                         tank following
band_search_fast,        the ring scaled so that the nearest band is 0.35 of a step fast (or slow):
band_search_slow         that band is kept
tank_flat_top            codes 5 to 9 at the same swing: code 7 is kept
tracking                 in LOCKED the tank moves by two codes' worth: the trim moves up, its
                         counter equals the moves seen, no loss of lock, and no output cycle slips
                         against three times the ring
lockwait_vc_hi,          fine range cut to about 1 % and the nearest band 2 % slow (or fast): vctrl
lockwait_vc_lo           rails high (or low), the lock flag never rises, and ERROR with cause 2
                         follows three band searches with the output off and the loop open
lockwait_timeout         no band within 8 % and almost no pump: vctrl stays inside the window, the
                         lock flag never rises, and ERROR with cause 2 follows three band searches
locked_ring_slow,        the ring slows (or speeds up) by 16 % in LOCKED: vctrl rails, the lock flag
locked_ring_fast         falls, a slower (or faster) band is found and the loop locks again
spread_on_off            spread depth 0.47 to 0.53 % by default in LOCKED (an up-spread reads
                         negative), and a frequency swing below 0.05 % over 0.48 us windows after
                         its bit is cleared, lock held throughout. RING_WINDOW at every reference
                         edge from LOCKED's second window on within (N - D) W - 2 to N W + 2, and its
                         lowest below (N - D/2) W (the logic document, Tests)
tank_out_of_reach        every tank code 20 % high: ERROR with cause 3 in all three bits of the
                         field, output off, never locked
mash_matches_rtl         in manual mode at 16/3 the divider's moduli equal the model's C++ MASH
tank_beats_1pct,         20 us after lock every tank code beats 1 % (2 %, 3 %) off three times the
tank_beats_2pct_ungated, ring: the lock flag falls and rises only after a TANK run, ERROR with cause
tank_beats_3pct          2 follows, and out_en follows the gate bit at every REF edge (cleared in the
                         2 % case)
======================== ==========================================================================

What it leaves out
------------------

- Device noise. The random jitter is the jitter part's estimate from the block's own noise, and the model adds only the MASH's quantisation.
- The tank's own filtering of the injected phase: the output phase is three times the ring's while the tank follows. The swing of a tank that follows away from 1.60 GHz is its table value at 1.60 GHz.
- The static phase of the injection lock, and delays through the PFD, the divider and the buffers (they shift every edge alike).
- The pump current's change during one pulse: it is taken at the pulse's start.
- Outside the vctrl grid the ring follows the straight extension of its table, and vctrl stops at the rails.
