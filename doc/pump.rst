Charge pump
===========

The pump steers two current sources, one up and one down, between vctrl and a dump node that a unity-gain buffer holds at vctrl. Its current is a fixed fraction of the ring's copy current from the V-to-I, so Icp follows the ring's own bias. The trim code icp[2:0] switches three mirror ratios (x1.2, x1.44, x2.07), so the codes step by about 1.2, and code 4 gives 0.41 of the copy current.

Ports
-----

=========== ====== =========================================================================
Port        Dir    Function
=========== ====== =========================================================================
up, upb     in     PFD up pulse and its complement (upb leads by about 40 ps)
dn, dnb     in     PFD down pulse and its complement
iring_copy  in     copy of the ring's supply current from the V-to-I (about 21 uA at tt)
icp[2:0]    in     pump current code
pre         in     1: vctrl is driven to vpre through the buffer, pulses are ignored
vpre        in     preset voltage from the bias block (0.479 of vdd)
vctrl       out    loop filter node
=========== ====== =========================================================================

Up/down match
-------------

The first design mirrored the down source from a diode at about 0.5 V. At the window ends its drain sat 0.15 to 0.3 V away from that diode, so channel-length modulation (fast corner) and dropout at 0.35 V (slow corner) moved the down current by up to 4.5 % against the up current.

The down current is now set by a replica of the output path. A copy of the up source (XPR) and of its switch feeds node nrep, which a copy of the down source (XNR) and its switch drains. An amplifier drives the common gate of XNR and the down source (ngate) so that nrep equals vctrl. XNR then sinks exactly the up source's current with the same drain voltage as the real down source, and the down source copies XNR. The match therefore holds whether the sources are saturated or not, and it depends only on the amplifier's offset (3 to 5 mV).

The amplifier has an NMOS and a PMOS input pair in parallel, because it must work from 0.35 to 0.80 V. Each pair is a symmetrical OTA with mirrored outputs, since ngate sits at only 0.24 to 0.35 V, which a five-transistor OTA with an NMOS pair cannot reach at vctrl 0.80 V. A 1 pF Miller capacitor across XNR compensates the loop, and the tails run at only about 1 uA, so that the crossover (near 6 MHz) stays below the right-half-plane zero that XNR's small transconductance puts at 13 MHz at code 0 and slow. The replica only has to follow vctrl as the loop filter moves it, so a slow loop costs nothing. On runs outside signoff, after a 20 mV step of vctrl in 0.5 ns, nrep reaches its final value in 30 to 80 ns with 4 to 5 mV of overshoot at tt (code 4), slow (code 0) and fast (code 7). With 4 uA tails and 400 fF the same step rang for more than 100 ns. The down source is W/L 8 (8u/1u) so that it keeps about 0.1 V of saturation voltage at code 7 and vctrl 0.35 V.

The dump buffer is unchanged in topology. Its pairs were lengthened to 1u and its mirrors to 2u, which brought its error at the window ends down to about 5 and -8 mV at tt. That error matters because each pulse moves the switch nodes from dump to vctrl, and the charge shows up as static offset.

The preset path is also unchanged. With pre high the buffer takes vpre instead of vctrl and drives vctrl through a transmission gate, while the steering switches keep both sources on the dump node.

Block bench
-----------

The bench (``benches/cp.sp``) feeds each of its four pumps from its own bias block and V-to-I, as in the top level, with the V-to-I's input at 0.575 V. A kit resistor of 600 ohm stands in for the ring on the V-to-I's output, because the copy does not depend on vring and a running ring would dominate the preset run's time. Two pumps are held in opposite states and swept together from 0.35 to 0.80 V in 25 mV steps at every code, and then swept again with their states swapped, so that each pump's up and down currents come from the same instance. Under mismatch samples every pump has its own bias block and V-to-I, and the up current of one pump against the down current of the other would count the difference of their copy currents as pump mismatch. The mismatch is (I_dn - I_up) / I_up of each pump at each step, and the largest magnitude of the two pumps is printed with its sign, per code (``mismatch_pct_codeK``) and overall (``mismatch_worst_pct``). At nominal both pumps give the same figure. At slow the deck's first form (up from one pump, down from the other) and this one gave the same currents and mismatch within 0.0011 points of a percent (``signoff sim`` of the cp bench with each deck, compared on the DC sweeps because both runs were stopped during the preset). A third pump is driven by the PFD with aligned reference and divider edges, and its net charge over one reference cycle is divided by the measured code-4 Icp at the same vctrl to give the static offset (``offset_ps``, the largest magnitude of five vctrl points). The fourth pump presets the loop filter from 0 V towards its own bias block's vpre.

Results
-------

All figures come from ``signoff sim signoff/amelok.toml cp --corner C`` on the schematics, at each corner's own supply and temperature. The tt run is in ``build/signoff/pump-cp``, slow and fast in ``build/signoff/pump-cp-slow`` and ``build/signoff/pump-cp-fast``.

====== ============ ============ ============ ============ ============ ============
Code   Icp tt (uA)  Icp slow     Icp fast     Mismatch tt  Mismatch     Mismatch
                    (uA)         (uA)         (%)          slow (%)     fast (%)
====== ============ ============ ============ ============ ============ ============
0      4.40         3.90         5.21         0.42         0.43         0.42
1      5.20         4.58         6.15         0.43         0.43         0.43
2      6.20         5.49         7.33         0.35         0.34         0.36
3      7.33         6.45         8.66         0.35         0.33         0.37
4      8.89         7.84         10.53        0.27         0.24         0.29
5      10.49        9.19         12.43        0.27         0.23         0.30
6      12.49        10.93        14.80        0.20         0.16         0.23
7      14.69        12.68        17.45        0.20         0.16         0.24
====== ============ ============ ============ ============ ============ ============

Icp is the up current at vctrl 0.575 V, and the mismatch is the largest over 0.35 to 0.80 V.

====================================== ======== ======== ========
Figure                                 tt       slow     fast
====================================== ======== ======== ========
Copy current from the V-to-I (uA)      21.55    20.24    23.79
Largest mismatch, every code (%)       0.43     0.43     0.43
Icp / copy current, code 4             0.413    0.388    0.443
Static offset at 0.35 V (ps)           49.6     27.9     59.1
Static offset at 0.575 V (ps)          7.5      -20.0    23.1
Static offset at 0.80 V (ps)           1.8      -38.3    10.9
Largest static offset (ps)             49.6     -38.3    59.1
Dump node error at 0.35 V (mV)         5.1      5.3      5.3
Dump node error at 0.80 V (mV)         -8.0     -12.1    -5.7
Preset target, bias vpre (V)           0.575    0.547    0.604
Preset error after 8 us (mV)           -3.6     -9.3     -1.2
Preset time to 10 mV below target (us) 6.24     7.85     4.83
====================================== ======== ======== ========

The preset rows, like the rest of the bench, hold the V-to-I's input at 0.575 V.

The limit is 3 % at every corner and code over 0.35 to 0.80 V. The first design, on its own bench with an ideal 20 uA copy, reached 5.8 % at code 0 at tt.

The static offset is largest at the window ends, where the dump node's error is largest. At tt it falls from 50 ps at 0.35 V to 7 ps at the centre. The first design gave 0.80 fC at 0.35 V on that bench at tt, which is about 96 ps on its measured 8.3 uA.

In this bench, with the V-to-I's input held at 0.575 V, the preset from 0 V is slower than in the first design (6.2 us against 4.4 us at tt), and at slow it is still 9 mV short after 8 us. While vctrl is below the window, the replica amplifier drives ngate to the rail, and the down source then sinks most of the buffer's current from the dump node. With 1 uA tails into 1 pF, ngate needs about 2 us to come back, and a run outside signoff at slow shows vctrl held near 50 mV until then. A clamp on ngate while pre is high, or larger tails with a nulling resistor in series with the Miller capacitor, should remove the stall. Neither has been tried.

In the top level the preset is slower still. There the V-to-I's input is vctrl itself, so the copy current that feeds the preset buffer's tails starts near zero and grows only as vctrl rises, and at tt and slow vctrl is still short of vpre when the sequencer's 8 us wait ends (the datasheet, Start-up). No bench runs the preset wired that way.

Loop-gain calibration
---------------------

The loop gain Icp R Kv / N must stay within 0.8 to 1.2 of typical. We take typical at tt, 27 C, code 4 and the band that the ring runs find there, band 16: Icp 8.80 uA, R 17.72 kohm and Kv 323 MHz/V, so Icp R Kv / N is 9.46 MHz (2 pi x 1.5 MHz) with N = 16/3. Band 17 at code 4 gives the same product within 1 %, so the reference is the same as the plan's band 17.

Kv was measured on short ring runs outside signoff: bias, V-to-I, ring and ring buffers with the top level's 3 fF ring-node loads and 70 fF phase loads, counted from 20 ns over 30 periods. The band at each corner and temperature is the one whose frequency at 0.575 V is nearest 533.33 MHz. Each band was then run at 0.525, 0.575 and 0.625 V, and Kv is the slope of the quadratic through those points at the vctrl where it crosses 533.33 MHz. The copy current and Icp per code come from DC runs of bias, V-to-I and pump at that vctrl, and R from the filter's own resistor at the corner and temperature.

====== ====== ============ ========= ========= ========== ============= ============= ==========
Corner T (C)  Band         Lock (V)  Kv        Copy (uA)  Icp 4 (uA)    Icp 5 (uA)    R (kohm)
                                     (MHz/V)
====== ====== ============ ========= ========= ========== ============= ============= ==========
tt     -40    16 (found)   0.577     365       20.56      8.53          10.08         17.56
tt     -40    17           0.617     351       21.42      8.84          10.45         17.56
tt     27     16 (found)   0.563     323       21.30      8.80          10.38         17.72
tt     27     17           0.608     310       22.23      9.13          10.77         17.72
tt     125    16           0.536     258       22.70      9.35          11.00         18.08
tt     125    17 (found)   0.593     242       23.80      9.73          11.44         18.08
slow   -40    10 (found)   0.573     360       17.63      6.82          8.06          19.30
slow   -40    11           0.627     343       18.60      7.16          8.46          19.30
slow   27     10 (found)   0.557     319       18.28      7.10          8.37          19.49
slow   27     11           0.618     298       19.35      7.46          8.79          19.49
slow   125    10           0.532     242       19.50      7.60          8.92          19.88
slow   125    11 (found)   0.612     213       20.88      8.04          9.41          19.88
fast   -40    24 (found)   0.562     361       23.48      10.41         12.29         15.81
fast   -40    25           0.593     350       24.23      10.70         12.63         15.81
fast   27     24           0.549     320       24.39      10.70         12.61         15.96
fast   27     25 (found)   0.584     309       25.22      11.00         12.97         15.96
fast   125    24           0.527     256       26.27      11.42         13.43         16.27
fast   125    25 (found)   0.570     246       27.23      11.77         13.83         16.27
====== ====== ============ ========= ========= ========== ============= ============= ==========

Two things set the table. Process moves the band a long way (10 and 11 at slow, 16 and 17 at tt, 24 and 25 at fast) and moves Icp R at code 4 by -11 % and +13 %. Kv hardly depends on process: at each temperature the corners agree within 5 %, except slow at 125 C, whose band 11 locks high on its curve (0.612 V) where Kv compresses to 213 MHz/V. Temperature moves the band by one step at most, but Kv falls by 29 to 38 % from -40 to 125 C, and the copy current (+10 to 12 %) and R (+3 %) make up only part of it. At a fixed code the gain therefore falls by 20 to 29 % from cold to hot, and the band cannot see it.

The band search picks the code through one threshold:

============ ==========
Band         icp[2:0]
============ ==========
0 to 13      5
14 to 31     4
============ ==========

The band and code are chosen at power-up and kept, so each corner is given below at its power-up temperature and then at all three temperatures with that band and code.

====== ================ ====== ====== ============ ============ ============
Corner Power-up T (C)   Band   Code   Gain, -40 C  Gain, 27 C   Gain, 125 C
====== ================ ====== ====== ============ ============ ============
tt     -40              16     4      1.083        1.000        0.863
tt     27               16     4      1.083        1.000        0.863
tt     125              17     4      1.081        0.994        0.844
slow   -40              10     5      1.113        1.032        0.853
slow   27               10     5      1.113        1.032        0.853
slow   125              11     5      1.109        1.014        0.788
fast   -40              24     4      1.179        1.082        0.943
fast   27               25     4      1.175        1.077        0.934
fast   125              25     4      1.175        1.077        0.934
====== ================ ====== ====== ============ ============ ============

Every case holds 0.8 to 1.2 except slow at 125 C, which powers up in band 11 and runs at 0.788, 1.5 % below the window. This table was searched over every code for each of the six bands found, and no fixed table does better over the power-up cases and the moves together: its worst case is 0.212 from 1. Giving band 11 code 6 brings slow at 125 C to 0.936, but the same part cooled to -40 C then runs at 1.32. Chosen for the power-up cases alone (bands 10, 11, 16, 17, 24 and 25 to codes 5, 6, 4, 5, 3 and 4) a table holds 0.936 to 1.113, but the moves then reach 0.77 and 1.32, and the table leans on which of two neighbouring bands each corner happens to find.

The remaining spread is Kv's temperature slope, which neither the band nor a count at power-up can correct once the temperature moves. Holding it needs a pump current that rises by roughly another 0.1 to 0.15 %/K, for example a share of the bias block's current added to the pump's reference.

These factors are from the schematics and from ring runs outside signoff. They have not been checked in a closed loop or in the model.

Reference spur bench
--------------------

The reference spur comes from the ripple that the PFD and pump leave on vctrl once the loop is locked. The bench (``benches/pump.sh``, bench ``pump``) measures that ripple on the transistor PFD, pump and filter and turns it into an output spur through the ring's measured gain, at every corner.

The first part finds the operating point on short ring runs of the same fixture as the loop bench's presets (bias, V-to-I, ring and ring buffers with the top level's ring-node loads). One stepped run counts four anchor bands (0, 10, 21 and 31) at 0.575 V, and since the ring's period is nearly linear in the bank's code, interpolating it gives a guess. Single 24 ns runs of the guess and its two neighbours then give the band the calibration would pick, the one nearer 533.33 MHz of the two that bracket it, and the logic's own table gives its pump code. A band counted after another in a stepped run read 0.08 % slow at tt, so only the single runs take part in that choice. Two more single runs, 40 mV apart about the lock vctrl that a typical 320 MHz/V predicts, give the ring's gain (their secant) and the lock vctrl (its crossing of 533.33 MHz). The output follows three times the ring, so its gain is three times the ring's.

The pump deck holds the PFD, pump, filter, window comparator, bias block and V-to-I as in the top level, with the top level's wire loads. The V-to-I takes its input from vctrl, so the pump runs on the corner's own copy current, and a 600 ohm kit resistor stands in for the ring on its output, as in the block bench. The reference comes from a source through 50 ohm and a kit buffer (``sg13g2_buf_4``), and the divider edge through 50 ohm and the buffer that drives ckdiv in the divider (``sg13g2_buf_2``). Both filter nodes start at the lock vctrl, and both PFD flip-flops start low. A 0 V source between the pump and vctrl meters the pump's current.

In lock the pump's net charge over a reference period is zero. The divider phase that gives zero is the static phase offset, which cancels the pump's up/down mismatch and switch charge. A search run keeps the divider edge on the reference edge for five periods and 40 ps late for five more, and the charge a period in the last two periods of each half gives a secant whose zero is the locked phase. The final run lasts eight periods at that phase. Its net charge is divided by the secant's slope and must stay within 5 ps (``residual_offset_ps``), and its last two periods (6 and 7) give the ripple. In sixteen-period runs at the locked phase the fundamental over any two periods from period 6 on agreed within 0.2 % at tt and fast and within 2.3 % at slow.

``amelok-meas ripple`` removes the drift (the least-squares slope of the period means) and prints the peak-to-peak and the fundamental at 100 MHz, from a DFT that is exact for the record taken as linear between its samples. For narrowband FM by a sinusoid of amplitude A at fref, each sideband at fout +- 100 MHz is

.. code-block:: text

   ref_spur_dbc = 20 log10( Kv_out A / (2 fref) )

At tt, for example, 13.1 uV through 970 MHz/V gives 20 log10(970e6 x 13.1e-6 / 2e8) = -83.9 dBc.

The pump decks use reltol 1e-4 with a 50 ps step limit. At the default reltol, trap rang through the switching and read a third of the fundamental and a quarter of the net charge. On a 16-period run at tt with aligned edges, reltol 1e-4 gave 36.1 uV and -0.172 fC a period, against 35.3 uV and -0.169 fC with a 5 ps step limit, at half the cost of a 10 ps limit.

============================ =========================================================================
Figure                       Meaning
============================ =========================================================================
ref_spur_dbc                 spur at fout +- 100 MHz, the row's figure
ripple_fundamental_mv        peak amplitude of vctrl at 100 MHz, drift removed
ripple_pp_mv                 peak-to-peak of vctrl over the two periods, drift removed
ripple_drift_uv              drift of vctrl a period in the final run
kv_ring_mhz_per_v            ring gain at the lock band and vctrl
kv_out_mhz_per_v             output gain, three times the ring's
band, icp_code, lock_vctrl   operating point from the ring runs
copy_ua                      V-to-I copy current into the pump in the final run
ring_copy_ua                 copy current of the ring runs at the lock vctrl, into a diode
lock_delay_ps                divider edge after the reference edge at the sources, in lock
aligned_charge_fc            net charge a period with both edges aligned
pump_gain_ua                 slope of the charge a period against the phase, from the search run
residual_offset_ps           final run's net charge a period over that slope
static_offset_ps             divider edge after the reference edge at the PFD's inputs, in lock
bench_cpu_minutes            CPU time of the whole bench, ngspice included
============================ =========================================================================

Spur results
------------

All figures come from ``signoff sim signoff/amelok.toml pump --corner C`` on the schematics, at each corner's own supply and temperature. The tt run is in ``build/signoff/pump-pump``, slow and fast in ``build/signoff/pump-pump-slow`` and ``build/signoff/pump-pump-fast``.

====================================== ======== ======== ========
Figure                                 tt       slow     fast
====================================== ======== ======== ========
Band, pump code                        16, 4    11, 5    24, 4
Lock vctrl (V)                         0.563    0.612    0.562
Ring gain (MHz/V)                      323.3    215.1    361.9
Output gain (MHz/V)                    969.9    645.4    1085.6
Copy current into the pump (uA)        21.30    20.87    23.48
Charge a period, edges aligned (fC)    -0.174   -0.668   0.028
Pump gain from the search (uA)         8.67     9.81     10.79
Divider delay at the sources (ps)      20.1     68.1     -2.6
Static offset at the PFD (ps)          4.3      46.2     -14.7
Residual of the final run (ps)         -2.5     -1.2     0.7
Ripple peak-to-peak (mV)               0.956    0.986    0.962
Ripple fundamental (uV)                13.1     33.3     6.0
Reference spur (dBc)                   -83.9    -79.4    -89.7
CPU minutes                            1.72     1.67     1.52
====================================== ======== ======== ========

The limit is -45 dBc, and every corner is more than 30 dB below it. The ripple is a spike of about 1 mV that lasts about 0.6 ns from the reference edge, and the rest of the period stays within 12 uV (tt). Most of the spike's area cancels, so its fundamental is 30 to 160 times smaller than its peak-to-peak. Even a sinusoid of the same peak-to-peak would give -52.7, -56.0 and -51.7 dBc.

Slow has both the largest fundamental and the largest locked phase. There the pump's net charge with aligned edges is -0.67 fC, so the loop holds the divider 46 ps behind the reference at the PFD, and the up source runs alone for that long in every period. The block bench's static offsets, taken as the phase that cancels them (-7.5, 20.0 and -23.1 ps at 0.575 V), differ from these by 8 to 26 ps. That bench holds vctrl with a source at 0.575 V, runs code 4 at every corner, and drives both clocks through equal kit buffers. Here the delay at the sources and the offset at the PFD differ by the skew between the reference's buffer (``sg13g2_buf_4``, which also clocks the window comparator) and the divider's (``sg13g2_buf_2``), which is 16, 22 and 12 ps at tt, slow and fast.

With vctrl held by a source at the lock vctrl instead of the filter (tt, outside signoff), the charge with aligned edges was -0.170 fC against -0.174 fC on the filter, so the ripple itself hardly moves the static offset.

The ring runs at slow found band 11 and 215 MHz/V at 0.612 V, and at fast band 24 and 362 MHz/V at 0.562 V, as in the loop-gain table above (213 and 361 MHz/V). The bench took 1.52 to 1.72 CPU minutes a corner, beside the other work on the machine.

The final run now lasts eight periods instead of sixteen. At tt (``signoff sim signoff/amelok.toml pump --corner tt`` on commit 7ec2872 and on the commit that shortened it) the table's figures stayed as above except these.

=============================== ============== ==============
Figure                          16 periods     8 periods
=============================== ============== ==============
Ripple fundamental (uV)         13.105         13.125
Reference spur (dBc)            -83.94         -83.92
Residual of the final run (ps)  -2.500         -2.533
Ripple drift a period (uV)      -0.50          -1.71
CPU minutes                     1.25           1.03
=============================== ============== ==============

Mismatch samples
----------------

``make mismatch`` runs the cp and pump benches at the slow corner under ten fixed-seed mismatch samples through ``signoff sim`` with ``--samples 10``, and ``benches/mismatch.py`` prints each sample's worst up/down mismatch and reference spur and the worst of each. The seeds are signoff's first draw, 1 to 10, the same seeds as the ring_spur row's, and they are listed once in the Makefile. The reader fails unless every run carries its listed seed and the kit's mismatch models and prints its figure exactly once. The target fails whenever signoff refuses a run or the reader misses a figure. It is a recorded target and is not part of CI.

The table comes from ``make mismatch`` on commit 3f11d1f at slow, on the schematics. It took 37.6 minutes and 74.0 CPU minutes with two runs at once. The mismatch is the largest magnitude over 0.35 to 0.80 V and every code, of either of the cp bench's two measuring pumps. The same run's plain pump run gave -79.38 dBc, and the cp bench at slow gives 0.44 % without mismatch.

====== ====== ============== ============== ==========================================
Sample Seed   Mismatch (%)   ref_spur (dBc) Run
====== ====== ============== ============== ==========================================
1      1      7.684          -78.69         cp refused (preset -10.9 mV)
2      2      3.856          -77.86
3      3      -6.195         -83.25         cp refused (preset -11.0 mV)
4      4      4.832          -76.39
5      5      -4.799         -82.67         cp refused (preset -10.4 mV)
6      6      3.567          -81.59         cp refused (preset -11.6 mV)
7      7      5.139          none           cp refused (preset -10.3 mV), pump failed
8      8      -5.413         -82.21
9      9      6.322          -77.84         cp refused (preset -10.6 mV)
10     10     -1.717         -77.49         cp refused (preset -10.6 mV)
====== ====== ============== ============== ==========================================

The worst mismatch is 7.68 % (sample 1) and the worst spur -76.39 dBc (sample 4). Nine of the ten samples miss the plan's 3 % limit on the up/down mismatch, so the pump does not meet it under mismatch. The mismatch in a sample hardly moves over the window (sample 1 at code 4: 5.4 to 6.2 %), and it falls from code 0 to code 7 as the current rises (sample 1: 7.68 to 5.08 %), which points at the mirrors that set the up and down currents rather than at the window's ends. The pairs that carry it have not been separated.

The reference spur stays at least 31 dB below the specification's -45 dBc in all nine samples that ran. The mismatch shows up as static offset instead (6 to 71 ps at the PFD against 46 ps nominal), which the spur tolerates.

Two other results are failures of the run and are listed as such. In seven samples signoff refused the cp bench's run because its preset from 0 V came within 10 mV of vpre nowhere in 8 us (it ended 10.3 to 11.6 mV short, against 9.3 mV without mismatch), so the settling measure found nothing. The mismatch figures of those runs come from the same run's DC sweeps, which completed without error. In sample 7 the pump bench stopped because its locked phase left 5.87 ps of net charge a period against the bench's 5 ps bound, so that sample has no spur.
