Ring spur
=========

The tank is driven by three current pulses a ring period. When the ring, its buffers and the combiner's switches are matched, the pulses are equal and evenly spaced, and the tank's voltage holds only harmonics of three times the ring. Mismatch makes one pulse early, late or weak against the others, and the tank then carries tones at fout - fring and fout + fring (twice and four times the ring). The row ``ring_spur`` holds the larger of the two at -35 dBc or below at the slow corner, in each of signoff's ten fixed-seed mismatch samples, with nothing trimmed.

The bench
---------

``benches/spur.sh`` is a command bench. signoff runs it once a sample with ``SIGNOFF_SEED`` set, and the header that it writes for a sample loads the kit's mismatch sections (``mos_ss_mismatch``, ``res_wcs_mismatch``, ``cap_wcs_mismatch``) with ``.option seed`` set to the sample's number. Every deck of a sample draws from that seed, and the ring fixture comes first in the search decks and in the spur run alike. The spur run prints its own ring frequency, which shows that the searches put that ring on 533.33 MHz.

Each sample runs these steps on its own devices:

1. The band and vctrl for 533.33 MHz, by the preset's line search (``find_band_vctrl``, as in the swing bench). Bands 0 and 31 run at 0.575 V, a straight line in the period between them predicts the band, and its neighbour on the target's side runs too unless the line puts it farther from the target by more than a tenth of a step. The nearer count is kept, and vctrl comes from a secant between the kept band's run and a second run 50 mV towards the target. That is four or five ring runs, where the binary search over ``band[4:0]`` and two secant steps took seven. The ring runs are 26 ns long with a 25 ps step and counted from 14 ns (about six periods), a third of the preset's own runs. From its operating point the ring needs about 14 ns to come within 0.02 % of its final count, which moves neither the band nor the spur.
2. The tank code, as the code whose small-signal tank resonance lies nearest 1.60 GHz. AC runs sweep the tank with every phase held high, so that the tail splits evenly over the arms as in the free-running tank. Since 1/f^2 of the resonance is linear in the code (to 0.06 % at tt, against 1.3 % between codes), codes 0 and 15 predict the nearest code, and only that code and its neighbour on the target's side are swept besides (its two neighbours until the CPU shares were cut, the characterisation document). Both AC decks hold the same netlist in the same order under the sample's seed. Sweeping all 16 codes took about a third of a sample's CPU. This stands in for a search of the codes that follow, which would add several tank runs to each sample. At the slow corner and 125 C the drawn core's free-running tank does not start at code 0 (its differential voltage decays to microvolts within 8 ns, with and without mismatch), which first stopped the preset's search there, and the preset scripts now take that code's small-signal resonance in its place. The calibration logic keeps the code of largest swing among those that follow, which lies near resonance. At slow the model's cold start keeps code 5, and this rule gives 4 on the schematic combiner and 3 on the extracted one. At tt it gives 7 on the schematic, where the centre of the codes that follow was 8 (range bench).
3. The spur run, 45.9 ns of the ring (98.4 ns and before that 157.5 ns until the CI time was cut), V-to-I, bias and ring buffers with the combiner, coil, peak detector and disabled output buffer (``tank_side``), untrimmed. The run uses trap with its step held to 12.5 ps (50 steps a tank cycle), and the record is put on a fixed 12.5 ps grid (``linearize``) before it is written. The six phases are kept in the record beside the tank voltage.

The tank must follow three times the ring over the window to within 5e-4, or the bench fails, because a tank that slips spreads its carrier over the sidebands. A slip costs a whole cycle of the window's 48, 2 % of the frequency. From 15 ns the tank's phase still settles by about 0.006 cycle over the window (1.3e-4 in the first two samples), so the 1e-4 that served the window from 30 ns would fail a tank that follows. The combiner comes from ``$SIGNOFF_NETLIST``, so it is the drawn cell extracted with capacitance once its layout is in the configuration, and the schematic before that.

The spectrum
------------

``amelok-meas sideband`` reads the record from 15 ns on, when the bias and the tank have settled. It takes the largest whole number of ring periods that fit (16 here) and refuses fewer than 16. With carrier and sidebands on whole multiples of the ring, all three fall on DFT bins, 16 bins apart. The record is resampled linearly at its own step and a Hann window is applied. Its sidelobes fall at 18 dB an octave, so the carrier leaks about -82 dB into a bin 16 bins away even half a bin off its own bin (1 / (pi 16^3)), and nothing on a whole bin, while its main lobe is only two bins wide. On 160 ns records of samples 5 and 9 at slow, 16 periods from 15 ns gave both sidebands within 0.02 dB of 68 periods from 30 ns (-47.21 against -47.22 dBc, and -48.29 against -48.31 dBc), and 16 periods from 12 ns within 0.04 dB. Until the CI time was cut the record held 36 periods from 30 ns and the measure refused fewer than 32, and before that 68 and 64. Each tone is the DFT's peak amplitude within half a bin of its frequency, which tolerates a ring count that is slightly off.

On the 68-period tt record without mismatch the spectrum within 30 bins of the sidebands lay at -90 to -94 dBc, so the measurement's floor was more than 50 dB below the limit. A separate Hann FFT (numpy) of the first slow sample's record gave the same sidebands to 0.01 dB. Sample 5 run again outside signoff with the time step halved to 6.25 ps, from the same header, gave -47.25 dBc against -47.22 dBc, so 50 steps a tank cycle are enough.

Results
-------

Slow corner (ss, 1.14 V, 125 C, worst passives), extracted combiner, with the short searches, the three-code AC sweep and the 45.9 ns spur run, ``signoff sim -j 2 signoff/amelok.toml spur --corner slow --out build/signoff/spur-new``:

====== ========== ========== ========== ====== ===== ====== ==== =========
Sample Larger     Low side   High side  fring  Band  vctrl  Code CPU
       (dBc)      (dBc)      (dBc)      (MHz)        (V)         (minutes)
====== ========== ========== ========== ====== ===== ====== ==== =========
1      -54.6      -57.5      -54.6      533.44 10    0.5480 3    1.17
2      -59.4      -59.4      -65.5      533.43 10    0.5374 3    1.16
3      -50.8      -50.8      -52.1      533.44 10    0.5462 3    1.16
4      -59.0      -59.0      -66.7      533.46 11    0.6048 3    1.17
5      -47.2      -47.2      -48.0      533.44 10    0.5449 3    1.19
6      -52.2      -59.5      -52.2      533.45 11    0.6154 3    1.17
7      -48.6      -56.3      -48.6      533.45 11    0.6045 3    1.17
8      -57.8      -58.0      -57.8      533.43 11    0.5969 3    1.15
9      -48.3      -49.7      -48.3      533.47 11    0.6014 3    1.16
10     -53.5      -56.3      -53.5      533.44 11    0.6071 3    1.15
====== ========== ========== ========== ====== ===== ====== ==== =========

Every sample holds the row, the worst (sample 5) by 12.2 dB, and the bench took 1.15 to 1.19 CPU minutes a sample (11.7 for the row) with two samples side by side. Every sample kept the band and code of the earlier run below, vctrl moved by 0.3 to 0.4 mV, and every sideband is within 0.1 dB of that run's. In sample 5, 23 s went to the seven ring runs of the band and vctrl searches, 11 s to the two AC decks and 37 s to the spur run (wall time of each step, two samples side by side).

The earlier run of the same seeds recorded 68 ring periods (157.5 ns) with 40 ns search runs and the AC sweep over all 16 codes, ``signoff sim signoff/amelok.toml spur --corner slow -j 2 --out build/signoff/spur-10``:

====== ========== ========== ========== ====== ===== ====== ==== =========== =========
Sample Larger     Low side   High side  fring  Band  vctrl  Code Pulse       CPU
       (dBc)      (dBc)      (dBc)      (MHz)        (V)         skew (ps)   (minutes)
====== ========== ========== ========== ====== ===== ====== ==== =========== =========
1      -54.7      -57.6      -54.7      533.42 10    0.5477 3    2.08        6.12
2      -59.5      -59.5      -65.6      533.41 10    0.5371 3    2.52        5.87
3      -50.8      -50.8      -52.1      533.42 10    0.5459 3    4.36        4.80
4      -59.1      -59.1      -67.0      533.43 11    0.6044 3    3.05        4.69
5      -47.2      -47.2      -48.0      533.41 10    0.5446 3    6.86        4.89
6      -52.3      -59.6      -52.3      533.42 11    0.6150 3    5.38        5.01
7      -48.6      -56.3      -48.6      533.42 11    0.6041 3    7.16        4.33
8      -57.8      -58.1      -57.8      533.39 11    0.5965 3    3.33        4.44
9      -48.3      -49.8      -48.3      533.41 11    0.6009 3    7.84        5.51
10     -53.5      -56.4      -53.5      533.40 11    0.6067 3    2.72        5.66
====== ========== ========== ========== ====== ===== ====== ==== =========== =========

The combiner was the drawn cell, extracted with capacitance, and the other blocks were schematics. The search found band 10 in four samples and band 11 in six. At 0.575 V band 10 ran at 540.0 to 547.1 MHz and band 11 at 521.7 to 528.6 MHz, so 533.33 MHz lies near the middle between them and the mismatch decides. Every sample kept code 3. The spur run's own ring stayed within 0.02 % of the target. The pulse skew column is read afterwards from each record, outside the bench: for each of the six arms (both phases of a switch stack above half the supply) the mean pulse centre is taken, and the column gives the largest distance of a centre from an even sixth-of-a-period grid. It leaves out the switches' own threshold mismatch, which the spur includes. The bench took 4.3 to 6.1 CPU minutes a sample, about 50 for the row.

The CI run on a clean clone of commit fddc18d ran the same seeds with the record cut to 36 periods (98.4 ns): every sample kept the same band and code, and every sideband came out within 0.1 dB of the table's (the worst again sample 5, -47.2 dBc), in 3.0 to 3.2 CPU minutes a sample, about 31 for the row.

An earlier run of the same seeds on the schematic combiner gave -47.1 to -63.2 dBc on eight samples (the other two did not complete), with tank code 4.

Without mismatch at tt (``signoff sim signoff/amelok.toml spur --corner tt --samples 0 --out build/signoff/spur-tt``, extracted combiner) the bench found band 16, vctrl 0.5628 V and code 6, with sidebands of -73.8 dBc (low) and -73.5 dBc (high) in 5.2 CPU minutes. The same run on the schematic combiner gave -85.3 and -82.1 dBc with code 7, so the drawn cell's own asymmetry adds a fixed part near -74 dBc, 39 dB below the limit.

Against the budget
------------------

The architecture's section on the tank and combiner budgets 6 ps (3 sigma at slow) of pulse timing error for the ring, buffers and switches together, on the rule that -35 dBc corresponds to about 10 ps on one of the three pulses. Since a sideband grows with the timing error, 20 dB a decade, 6 ps corresponds to about -39 dBc on that rule. The worst sample (-47.2 dBc) would then stand for about 2.5 ps, well inside the budget.

Read at the switch gates, the pulses are less even than that. Over the ten samples the 60 pulse centres scatter by 2.7 ps rms about their even grids (3 sigma about 8 ps), and samples 5, 7 and 9 have one pulse 6.9 to 7.8 ps off. Those three samples give -47 to -49 dBc, where the rule expects about -37 dBc. The difference is about what the tank's selectivity takes off at twice and four times the ring (12 to 15 dB at a Q of 7), so the rule overstates this tank's spur by about 10 dB. The row holds with 12 dB of margin, while the 6 ps budget read as timing at the gates is exceeded by the ring and buffers alone.

MASH spur near fout +- 33.3 MHz
===============================

With the spread off the ratio is 5 + 0x555555 / 2^24, a hair below 16/3. The first stage of the MASH then repeats every three ckdiv cycles, and the second stage's residue moves so slowly that it holds one period-three pattern of moduli (6, 4, 6 or one of its neighbours) for 1.5 to 58 us at a time before it slips to the next (design review T11). Each pattern is a ripple of about a ring period at 33.3 MHz on the divider's phase, and the loop passes a little of it to the output as a cluster of lines at fout +- 33.3 MHz. The specification has no row for this spur, and the spread moves the ratio away from 16/3 in normal operation, so it matters only when the spread is turned off.

How the model takes it
----------------------

The model bench runs the loop from lock with the spread off at the cold start's codes and records the output phase every 2.5 ns for 327 us (2^17 samples). The spur is the power within 500 kHz of fout +- 33.3 MHz against the carrier's within 500 kHz, the larger side. Because the pattern changes over the record, we take it in windows of 2048 samples (5.12 us, Hann), stepped by 512 samples, with one more window ending at the record's end, and ``spur_33mhz_dbc`` is the worst window. The same figure over the whole record is printed as ``spur_33mhz_average_dbc``. It reads about 3 dB lower, because the worst pattern fills only part of the record.

The model's tests (``window_sideband_known``) put a 33.3 MHz phase tone into one window of a clean record and require the worst window to find it within 0.2 dB of its Bessel level, and at the right place. They do the same for two tones of different size in both orders, for a tone that only the last window at the record's end reaches, and for twice the amplitude (6 dB higher). A record shorter than one window, a record with a NaN, a window that is not a power of two and an offset above half the sample rate must all fail.

The dither
----------

CONTROL[2] turns on the MASH's dither. Bits 3:0 of the MASH's LFSR are XORed into bits 19:16 of the residue that the second stage adds, so the second stage no longer holds one pattern for long. The second stage only adds c2 - c2(n-1) to the modulus, so the dither moves no mean. It adds no flip-flop, and with the dither off the MASH gives the same words as before (the loop decks still load their in-cycle state from ``benches/mash/``). The logic document describes the RTL.

The cost is jitter. Without the dither the MASH's error is a tone at 33.3 MHz, well outside the loop's 2 MHz band. With it the error is spread over all frequencies and the part inside the loop's band reaches the output, so the MASH's jitter (10 kHz to 40 MHz, spread off) rises 2.6 to 2.9 times. We chose the four bits at 19:16 on the plausible typical parameters of the logic bench (``tests/cases/logic/tt.txt``), with the model's copy of the MASH changed by hand for each trial. An LSB at the first stage, as the dither was first built, left the worst window where it was. One bit at 16 or 17 took off less than 0.3 dB, two bits at 17:16 took off 1.0 dB, two bits at 19:18 took off 5.3 dB with 24 ps of MASH jitter, and four bits at 19:16 took off 8.9 dB with 26 ps. Four bits at 20:17 or 21:18 took off at most 0.6 dB more, at 32 to 34 ps.

Results
-------

The runs are ``signoff sim signoff/amelok.toml model --corner tt`` on commit 840e68b and ``signoff sim signoff/amelok.toml model --corner fast`` on commit d7c3863. The two commits have the same model and RTL.

============================================ ============ ============
Figure                                       tt           fast
============================================ ============ ============
Worst 5.12 us window, dither off (dBc)       -23.92       -20.62
Worst 5.12 us window, dither on (dBc)        -32.88       -29.65
Record's average, dither off (dBc)           -26.74       -23.49
Record's average, dither on (dBc)            -38.10       -34.65
MASH jitter, dither off (ps rms)             9.13         11.71
MASH jitter, dither on (ps rms)              26.79        30.71
Random jitter, jitter_ps (ps rms)            11.02        not run
============================================ ============ ============

Design review T11 found -23.8 dBc at tt and -20.7 dBc at fast in the worst window, and the windowed figure agrees with that. The dither takes 9.0 dB off the worst window at both corners, and the MASH's jitter goes from 9.13 to 26.79 ps at tt and from 11.71 to 30.71 ps at fast. The bench took 9.08 CPU minutes at tt and 5.41 at fast, the noise part running at tt only. Every model row was met at tt. At fast every row was met except jitter, which holds at tt alone and which ``signoff sim`` with ``--corner fast`` reports as not measured.
