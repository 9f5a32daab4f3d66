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

The bench (``benches/cp.sp``) feeds each of its four pumps from its own bias block and V-to-I, as in the top level, with the V-to-I's input at 0.575 V. A kit resistor of 600 ohm stands in for the ring on the V-to-I's output, because the copy does not depend on vring and a running ring would dominate the preset run's time. Two pumps are held in up and in down and swept together from 0.35 to 0.80 V in 25 mV steps at every code. The mismatch is (I_dn - I_up) / I_up at each step, and the largest magnitude is printed with its sign, per code (``mismatch_pct_codeK``) and overall (``mismatch_worst_pct``). A third pump is driven by the PFD with aligned reference and divider edges, and its net charge over one reference cycle is divided by the measured code-4 Icp at the same vctrl to give the static offset (``offset_ps``, the largest magnitude of five vctrl points). The fourth pump presets the loop filter from 0 V towards its own bias block's vpre.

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

The limit is 3 % at every corner and code over 0.35 to 0.80 V. The first design, on its own bench with an ideal 20 uA copy, reached 5.8 % at code 0 at tt.

The static offset is largest at the window ends, where the dump node's error is largest. At tt it falls from 50 ps at 0.35 V to 7 ps at the centre. The first design gave 0.80 fC at 0.35 V on that bench at tt, which is about 96 ps on its measured 8.3 uA.

The preset from 0 V is slower than in the first design (6.2 us against 4.4 us at tt), and at slow it is still 9 mV short after 8 us. While vctrl is below the window, the replica amplifier drives ngate to the rail, and the down source then sinks most of the buffer's current from the dump node. With 1 uA tails into 1 pF, ngate needs about 2 us to come back, and a run outside signoff at slow shows vctrl held near 50 mV until then. A clamp on ngate while pre is high, or larger tails with a nulling resistor in series with the Miller capacitor, should remove the stall. Neither has been tried.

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
