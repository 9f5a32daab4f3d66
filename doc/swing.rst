Tank swing bench
================

The swing bench (``benches/swing.sh``) measures the tank's differential swing at 1.60 GHz with the tank code that the trim keeps, together with the lock range left around that code and the tank's common-mode headroom. The combiner core's phases come through the ring buffers, so the switches always see the buffers' real edges. The bias block, the coil's pi model, the peak detector with its clock and the output buffer are all there as well. The output buffer is disabled as during calibration, and a capacitor stands for the tank divider's input on ckfree.

The bench serves two configurations. In ``signoff/amelok.toml`` (row tank_swing, slow corner at -40 and 125 C) the netlist that signoff passes holds every block, and the buffers are driven by the transistor ring through its V-to-I and band bank, as in the top level. In ``signoff/combiner.toml`` (row core_swing, every corner at -40 and 125 C) the netlist holds only the combiner core, extracted once the layout exists, and the buffers are driven by ideal ring phases at exactly 533.33 MHz. The bench looks for each block's ``.subckt`` in the netlist and in the files that the netlist includes, and takes any block that is missing from its schematic under ``analog/``. A netlist that defines the ring is the chip's. The combiner must come from the netlist, so the bench stops when the netlist does not define it, and it also stops when any other block can be found in neither place.

Operation
---------

1. The ring is set to 533.33 MHz.

   In the chip's configuration the band and vctrl come from ``find_band_vctrl``, on ring runs of 26 ns counted after 14 ns. Bands 0 and 31 run side by side at vctrl 0.575 V, and a straight line in the period between them predicts the band. That band runs at 0.575 V, and so does its neighbour on the target's side unless the line puts the neighbour farther from the target by more than a tenth of a step. The nearer of the two is kept, as ``find_band`` keeps it. vctrl is the secant between the kept band's run and one more run 50 mV towards the target. That is four ring runs where the binary search and ``find_vctrl`` took eight. At slow and -40 C it gave band 10 and 0.5734 V, against band 10 and 0.5733 V from the binary search (CI run of commit aa17a2b), and the neighbour was not run. From its operating point the ring needs about 14 ns to come within 0.02 % of its final count, which is 0.3 MHz at the tank. One more run of the ring alone at that band and vctrl writes its node voltages at 26 ns (``wrnodev``), and every tank deck starts the ring, the V-to-I and the bias from them by ``.ic``, without uic, so that the operating point solves only the devices' internal nodes. The buffers and the phases are left to the operating point, since with them held as well it failed at slow and -40 C. The tank starts from rest. The loop bench's preset runs the preset scripts' own binary band search on the same 26 ns runs and its vctrl search on 80 ns runs counted after 20 ns, because its settling run's lock error follows the preset's residual.

   In the combiner's configuration the ring, the V-to-I and the band bank are left out, and six B sources drive the ring buffers' inputs. Each holds one period of the ring's node a at slow and -40 C (band 10 at 0.5733 V), as its mean and its first seven harmonics, which follow that period within 8 mV. The nodes follow one another by a sixth of a period in the order a, bn, c, an, b, cn, as in the ring. At tt and -40 C the ring's period has the same shape, 3 % smaller, so one shape serves every corner. The bias block stays, since it feeds the tail and the detector, and its V-to-I output goes into a diode. A piecewise-linear source with 32 points a period was tried first and took 178 CPU seconds for a 90 ns run, against about 80 with the transistor ring, because every point is a breakpoint. The sums of sines have none, and the same run took 69 CPU seconds.

2. The free-running tank's frequency for each code (``tank_free``, with every phase held high) predicts the codes at both edges of the lock range (``tank_predict``). At the slow corner and 125 C that tank does not run on its own, even on the schematic, and on the extracted core the preset takes that code's small-signal resonance, scaled by the other code's ratio of free-running frequency to resonance. Only the search's start and the choice between two middles depend on it, never the verdicts. The prediction takes the tank's lock range as 5.5 % on the fast side and 9.5 % on the slow side at -40 C and 27 C, and as 12 % and 13 % at 125 C. In the CI run of commit 4d49cfe every code of the bank followed at tt and slow at 125 C, and at fast every code from 11.3 % fast to 5.1 % slow, so at the hot end both searches start at the bank's ends and the search costs two runs.

   A code follows when the tank's phase stays within 0.1 cycle of three times the ring over the verdict window. The lowest following code is the first code that is not fast, and the code past the highest is the first that is slow. Each of the two searches starts at its predicted code, steps out by 1, 2 and 4 codes and then bisects, and the two step side by side, so each round runs one code of each at once. A code that both searches want is run once.

   The window runs from 15 to 40 ns (13 ring periods), and each code's run ends there. The loop's preset also starts from the settled ring and reads 15 to 50 ns. The range bench reads from 25 ns for at least 40 ns (``tank_end``), because its ring starts from its operating point and is still settling at 20 ns, and a window from 20 ns judged code 12 at slow and -40 C as slow there. The settled ring and the ideal phases run at 533.33 MHz from the start. Past the lock range's edge the tank slips a whole cycle once a beat, and the beat is the square root of twice the lock range's half-width times the excess. A 25 ns window therefore misses a slip only for a code whose free-running tank lies within about 6 MHz of the edge (3 MHz for a 35 ns window and 0.9 MHz for a 65 ns window), where codes lie about 20 MHz apart.

   Near the edge a code that follows can still ring by several hundredths of a cycle while it pulls in, and one just past it can wobble by a tenth or more for many beats, so the window was checked against 90 ns runs read from 25 ns on the codes next to both edges. The figures are the largest drift in cycles.

   ============ ======= ====== ============ ============ ===========
   Drive        Corner  Code   15 to 50 ns  25 to 90 ns  Verdict
   ============ ======= ====== ============ ============ ===========
   ideal        slow    12     0.087        0.093        follows
   ideal        slow    13     0.163        0.150        slow
   ideal        tt      1      0.219        0.209        fast
   ideal        tt      2      0.048        0.025        follows
   ideal        tt      13     0.069        0.035        follows
   ideal        tt      14     0.216        0.168        slow
   settled ring slow    12     0.070        0.053        follows
   settled ring slow    13     0.172        0.107        slow
   ============ ======= ====== ============ ============ ===========

   All at -40 C. The transistor ring started from its operating point gave the same verdicts from 25 to 90 ns (0.069 and 0.140 for codes 12 and 13 at slow, 0.160, 0.031, 0.045 and 0.141 for codes 1, 2, 13 and 14 at tt).

   At fast and -40 C, however, code 5 follows on ideal phases (0.044 from 25 to 90 ns, and 0.045 with the ring's own period at that corner in place of the slow one), while the transistor ring's 90 ns run from its operating point reads 0.102 and calls it fast. Its phase there rings down from 0.10 at 33 ns to a steady 0.06 cycle and never slips, so the tank follows, and the old verdict came from the ring still settling at 25 ns. The kept code stays 10 either way (the centre of 5 to 15, or the nearer of 10 and 11 for 6 to 15), and codes_below moves from 4 to 5.

   The kept code is the centre of the codes that follow, and where the run has two middles the one whose free-running tank is nearer 1.60 GHz. The logic itself first ranks the passing codes by the peak detector's level (the logic document, section Tank trim), so the two choices can differ when the swing peaks away from the middle of the followed codes.

3. The kept code's own 40 ns run gives its verdict, swing and common mode, all over the window from 15 to 40 ns. A kept code that an edge search has run is not run again. Before, the kept code got a run of its own to 65 ns, read over 25 to 65 ns. On the eight kept codes' records of the CI run of commit 4d49cfe, the window from 15 to 50 ns read the swing within 1.2 mV of that, the lowest tank voltage within 0.1 mV and the headroom within 0.5 mV. At slow and -40 C code 6 gave 439.0 mV over 25 to 65 ns and over 50 to 90 ns on ideal phases, and 435.8 and 436.2 mV from the settled ring, where the ring started from its operating point gave 437.0 mV over 50 to 90 ns at the same band and vctrl.

The bench prints these figures:

====================== ==============================================================================
Figure                 Meaning
====================== ==============================================================================
vdiff_peak_mv          differential peak swing, (max - min) / 2 of v(n1) - v(n2) in each cycle, mean over the cycles
vdiff_peak_low_mv      the smallest cycle's peak, which shows a beating tank
tank_code              the kept code
codes_below            codes from the lowest following code up to the kept one
codes_above            codes from the kept one up to the highest following code
follows                1 when the kept code's tank follows three times the ring, else 0
tank_cm_mv             time average of (v(n1) + v(n2)) / 2
tank_low_mv            lowest single-ended tank voltage
tail_mv                time average of the tail node (the tail transistor's drain)
headroom_mv            tank_low_mv less tail_mv
tail_gate_mv           time average of the tail transistor's gate (ib_tail)
tail_vdsat_mv          saturation voltage of a replica of the tail transistor at those mean voltages
tail_margin_mv         tail_mv less tail_vdsat_mv
bench_cpu_minutes      CPU minutes of the whole run, ngspice included
====================== ==============================================================================

It also prints the band and vctrl (in the chip's configuration), the output frequency (three times the ring's count), the largest phase drift in cycles and ``trim_swing_mv``, the swing that the search itself read in the same run's last 10 ns.

The lock range can reach past the bank. When code 0 or code 15 still follows, codes_below or codes_above counts only to the bank's end.

Headroom
--------

The tank's lowest point is shared between the two switches of the conducting arm and the tail transistor. We print both parts: headroom_mv is what the two switches get at the trough, and tail_mv is what is left for the tail's drain. Both are node voltages of nets that the drawn core keeps (n1, n2 and tail), so they read the same on the schematic and on the extracted core. The drawn core must keep a net labelled ``tail``, and the bench stops when it has none.

The tail's saturation margin needs the tail transistor's saturation voltage, and extraction renames and splits the core's devices, so the bench takes it from a replica. It finds the tail transistor in the netlist's combiner (drain or source on ``tail``, gate on ``ib``), copies its width, length and fingers, and solves one operating point of that device alone with its gate at the run's mean ``ib_tail`` and its drain at tail_mv. The model's ``vdss`` there is tail_vdsat_mv, and tail_margin_mv is what the mean tail voltage has above it. The tail node ripples at twice the tank frequency, so the margin is a mean, and the trough of each cycle sits lower. The tail mirror is sized for a drain near 0.18 V (1:75 instead of 1:60), so a tail_mv of 0.1 to 0.2 V is expected and means that the tail current already depends on the tank's common mode. A falling common mode should show up mostly in tail_mv, because the switches' drop only follows the arm current.

Running it
----------

``signoff sim signoff/amelok.toml swing --corner slow --at temp=125`` runs one temperature, and ``signoff sim signoff/combiner.toml swing --corner tt --at temp=125`` runs the core's own configuration. ``bash benches/swing.sh test`` checks the swing and common-mode measurement on a signal with a known answer and on broken inputs. It also runs ``find_band_vctrl`` on a stand-in ring whose band line is straight or bowed, and the side-by-side tank search against ``find_tank`` on every lock range that the bank can hold, with stand-ins for the runs, and checks that both stop on a garbled count or verdict and on a failed run.

Results
-------

The runs in the first table were made with the bench as described above, by ``signoff sim signoff/combiner.toml swing`` at each corner and temperature end on commit 81865ac (slow and -40 C just before it, with the same decks), one run at a time beside the other work on the machine. The figures before are those of the CI run of commit aa17a2b, with the transistor ring and 90 ns verdicts.

=========================== ========= ========= ========= ========= ========= =========
Figure                      tt -40 C  tt 125 C  slow -40  slow 125  fast -40  fast 125
=========================== ========= ========= ========= ========= ========= =========
tank_code                   7         7         6         7         10        8
codes_below, above          5, 6      7, 8      6, 6      7, 8      5, 5      8, 7
before                      5, 6      7, 8      6, 6      7, 8      4, 5      8, 7
vdiff_peak_mv               860.5     738.5     439.0     391.0     965.9     854.0
before                      859.9     738.0     437.6     391.2     963.8     855.2
tank_cm_mv                  710.9     694.9     569.6     571.6     764.6     757.1
tail_mv                     214.0     135.1     188.6     111.2     246.7     160.6
headroom_mv                 80.6      206.5     178.1     267.2     25.9      167.8
tail_margin_mv              83.1      -84.8     67.3      -95.7     108.1     -71.3
before                      85.3      -89.0     67.1      -101.5    112.5     -74.9
tank codes run              6         5         4         5         6         6
bench_cpu_minutes           5.99      4.71      4.17      5.07      5.55      5.58
=========================== ========= ========= ========= ========= ========= =========

Every kept code is the one it was, and the swing moved by 2.1 mV at most (fast, -40 C). The six runs took 31.1 CPU minutes, against 56 in the CI run of commit aa17a2b, and the same bench before this change took 9.58 minutes at tt and -40 C and 7.18 at slow and -40 C on this machine. codes_below at fast and -40 C is the code 5 of the Operation section. The tail's figures move more than the swing, by up to 5.8 mV of margin at 125 C, since the ideal phases keep the ring's shape at slow and -40 C (up to 0.89 V), while the ring's own node a reaches 0.91 V at tt and 125 C and 0.84 V at fast and -40 C. The row reads only the swing.

The runs still take more than the plan's 2 CPU minutes. The free-running tank takes about half a minute. The trim's rule needs, at each edge of the lock range that lies inside the bank, the last code that follows and the first that does not, and then the kept code's own run, so four to six tank runs of 50 to 65 ns. The CPU minutes also depend on the other work on the machine: the 90 ns runs on ideal phases of the Operation section took 69 to 80 CPU seconds each.

With the search started at the bank's ends at 125 C, the fast side's 5.5 % at -40 C and the kept code read from its 50 ns run, four ``signoff sim`` runs (before commit, beside two other benches) kept the codes of the CI run of commit 4d49cfe:

=========================== ================ ================ ================ ================
Figure                      combiner fast    combiner tt      chip slow        chip slow
                            -40 C            125 C            -40 C            125 C
=========================== ================ ================ ================ ================
codes run                   5, 4, 15, 10     0, 15, 7         0, 12, 13, 6     0, 15, 7
tank_code                   10               7                6                7
vdiff_peak_mv               965.7            738.5            434.6            388.2
in the CI run               965.9            738.5            435.8            388.5
bench_cpu_minutes           3.48             2.87             4.23             3.42
in the CI run               6.53 (6 codes)   4.76 (5 codes)   5.77 (4 codes)   6.63 (5 codes)
=========================== ================ ================ ================ ================

The swings differ from the CI run's by the window alone (15 to 50 ns against 25 to 65 ns), and the CI run's records read the same figures over 15 to 50 ns. The free-running table that starts the searches then became the bank's small-signal resonances alone, without the two 18 ns transients (35 CPU seconds a run for that deck before). With it the chip's configuration at slow and -40 C ran the same four codes and kept code 6 at 434.6 mV in 3.43 CPU minutes, and the combiner's at tt and -40 C ran codes 2, 1, 15, 13 and 14, kept code 7 at 860.4 mV (860.5 mV in the CI run) in 3.86 CPU minutes against 6.63 (``signoff sim``, before commit).

The chip's configuration was run the same way with the bench of commit a71e0a0 (``signoff sim signoff/amelok.toml swing --corner slow``, one temperature at a time). The third column is the same bench with the ring started from its operating point and 90 ns verdicts, as before, but with ``find_band_vctrl`` and the two searches side by side (commit 81865ac).

=========================== ============ ============ ============ ============
Figure                      slow -40 C   slow 125 C   slow -40 C   CI, -40 C
                                                      ring from    and 125 C
                                                      op, 90 ns    (aa17a2b)
=========================== ============ ============ ============ ============
band, vctrl (V)             10, 0.5734   11, 0.6123   10, 0.5734   10, 0.5733
                                                                   11, 0.6113
tank_code                   6            7            6            6, 7
codes_below, above          6, 6         7, 8         6, 6         6, 6 and 7, 8
fout_hz (GHz)               1.6007       1.6010       1.6003       1.6002 at -40 C
vdiff_peak_mv               435.8        388.5        437.0        437.6, 391.2
tail_margin_mv              67.0         -101.7       67.1         67.1, -101.5
ring runs                   5            6            4            8 or 9
tank codes run              4            5            4            4, 5
bench_cpu_minutes           5.28         6.49         7.54         7.5, 8.3
=========================== ============ ============ ============ ============

The kept codes and the codes of lock range are those of the CI run. The swing is 1.8 and 2.7 mV lower. At -40 C 1.2 mV of it comes from the settled ring and the earlier reading (the runs of the Operation section, 435.8 mV against 437.0 at the same band and vctrl), and 0.6 mV from vctrl, which the secant puts 0.1 mV above ``find_vctrl`` (third column). At 125 C the secant puts vctrl 1.0 mV higher, and that share was not measured apart. Over the window the settled ring runs 0.04 and 0.06 % faster than 533.33 MHz, 0.7 and 1.0 MHz at the tank, against codes about 20 MHz apart. The planted fault coil_resistance_double reruns these two runs.

With that fault applied to a copy of the tree (the coil's series resistance doubled), the bench of commit a71e0a0 followed every code and kept code 7 at both ends, and read 248.9 mV at -40 C and 209.6 mV at 125 C, so the row fails at both, in 5.46 and 5.47 CPU minutes.

The runs in the next table were made with the 26 ns ring runs and the tail's margin, before the ideal phases, the settled ring and the shorter window, by ``signoff sim -j 2 signoff/amelok.toml swing --corner slow`` (the drawn core extracted, every other block a schematic) and ``signoff sim -j 2 signoff/combiner.toml swing --corner tt`` (the core's own configuration). Two runs shared the cores with the other work on the machine.

====================== =========== =========== =========== ===========
Figure                 slow -40 C  slow 125 C  tt -40 C    tt 125 C
====================== =========== =========== =========== ===========
Configuration          amelok      amelok      combiner    combiner
band, vctrl (V)        10, 0.5733  11, 0.6113  16, 0.5766  17, 0.5921
tank_code              6           7           7           7
codes_below, above     6, 6        7, 8        5, 6        7, 8
follows                1           1           1           1
vdiff_peak_mv          437.6       391.2       859.9       738.0
tank_cm_mv             569.4       576.2       710.6       697.2
tail_mv                188.4       105.3       216.2       130.9
headroom_mv            178.1       272.4       79.6        210.6
tail_gate_mv           512.4       485.9       473.3       451.2
tail_vdsat_mv          121.3       206.8       130.9       219.9
tail_margin_mv         67.1        -101.5      85.3        -89.0
tank codes run         4           5           6           5
bench_cpu_minutes      7.62        8.32        10.40       9.16
====================== =========== =========== =========== ===========

The band, vctrl, kept code and codes of lock range agree with the CI run of commit fddc18d below, vctrl within 0.4 mV and the swing within 0.4 mV. The tank runs take most of a run. In the slow run at -40 C each 90 ns run of a code took 1.3 to 1.6 minutes of wall time, the free-running tank half a minute and the eight ring runs of the band and vctrl searches one minute together. The bench cannot keep to the plan's 2 CPU minutes a run: the trim's rule needs the codes at both edges of the lock range and the kept code, three to six 90 ns tank runs.

The tail sits below its saturation voltage at 125 C, by 101.5 mV at the slow corner and 89.0 mV at tt, so there the tail current depends on the tank's common mode. At -40 C it keeps 67.1 mV at slow and 85.3 mV at tt.

The runs below come from earlier versions of the bench.

Each column of the next table is one ``signoff sim`` run of the bench, named by its output folder under ``build/signoff``, made with the 125 ns verdict runs and the kept code's second run that the bench used before the CI time was cut. The amelok runs used the schematics of every block. The combiner runs used the combiner core as signoff extracted it from its layout (capacitance only) and the schematics of every other block.

====================== ============ ============ ============== ==============
Figure                 slow, 125 C  slow, -40 C  tt, 125 C      slow, 125 C
====================== ============ ============ ============== ==============
Core                   schematic    schematic    extracted      extracted
Run                    swing-a      swing-a40    swing-c        swing-c-slow2
band, vctrl (V)        11, 0.6117   10, 0.5732   17, 0.5924     11, 0.6117
tank_code              7            6            7              7
codes_below, above     7, 8         6, 6         7, 8           7, 8
follows                1            1            1              1
vdiff_peak_mv          473.0        602.1        738.0          390.4
tank_cm_mv             588.6        611.3        697.3          576.0
tank_low_mv            363.6        344.9        341.5          377.9
tail_mv                109.8        191.2        131.0          105.3
headroom_mv            253.8        153.8        210.6          272.5
bench_cpu_minutes      22.2         22.3         16.7           28.9
====================== ============ ============ ============== ==============

At the slow corner and 125 C every code of the bank follows, so the kept code sits in the bank's middle and codes_below and codes_above end at the bank. At -40 C codes 0 to 12 follow. The swing is highest at -40 C and lowest at 125 C, where the coil's Q falls, and the limit of 300 mV holds with 173 mV to spare on the schematic. The extracted core at the same corner gives 390.4 mV with the same band, vctrl and code, 83 mV below the schematic. Its ring-down puts code 0 at 1.647 GHz, where the schematic's tank_free read 1.671 GHz, so the layout lowers the tank's resonance by about 1.5 %. The cause of the lower swing has not been traced further. The extracted run at tt and 125 C has no schematic run beside it.

The CPU minutes were taken with about six other simulations on the eight cores. The slow run at 125 C spent about 6 minutes on the ten ring runs of the band and vctrl search, 12 minutes on five 125 ns tank runs, half a minute on the search's 50 ns run of the centre and 2 minutes on the kept code's rerun. That is about three times the plan's 8 minutes a corner, and the extracted run at the slow corner took 28.9 minutes against the configuration's limit of 30 at the time. The bench as it is now takes 10 to 14 CPU minutes a run (the CI table below), still above the plan's 8.

The last CI run of this work (``.ci/run`` on a clean clone of commit fddc18d, with the shorter verdict runs and the kept code read from its own run) ran the bench on the drawn and extracted core at every corner and temperature end of the combiner's configuration, and at the slow corner's two ends of the chip's configuration, which gave the same figures:

=========================== ========= ========= ========= ========= ========= =========
Figure                      tt -40 C  tt 125 C  slow -40  slow 125  fast -40  fast 125
=========================== ========= ========= ========= ========= ========= =========
band, vctrl (V)             16, 0.577 17, 0.592 10, 0.573 11, 0.611 24, 0.562 25, 0.570
tank_code                   7         7         6         7         10        8
codes_below, above          5, 6      7, 8      6, 6      7, 8      4, 5      8, 7
follows                     1         1         1         1         1         1
vdiff_peak_mv               859.9     738.3     437.6     390.9     963.8     855.2
tank_cm_mv                  710.6     697.3     569.4     576.2     764.5     758.3
tail_mv                     216.2     130.9     188.4     105.3     251.0     157.0
headroom_mv                 79.6      211.1     178.1     272.5     23.7      171.2
tank codes run              6         5         4         5         4         6
bench_cpu_minutes           14.0      12.1      10.9      12.0      9.6       13.5
=========================== ========= ========= ========= ========= ========= =========

Every run holds the 300 mV limit, the least by 91 mV at the slow corner and 125 C. At -40 C the slow corner's swing on the drawn core is 438 mV against 602 mV on the schematic (swing-a40), so the layout costs more at the cold end than at the hot end. At the fast corner and -40 C the trough of the tank comes within 24 mV of the tail node, so there the two conducting switches are deep in triode and the swing is near its limit.

The CI run before it (commit 6a2243f) ran 125 ns verdicts from 25 ns, a 50 ns run of a skipped centre and a second 125 ns run of the kept code, with the lock-range guess at 8 % on either side. It kept the same code at every corner and end, and its figures differ from the table above by at most 0.7 mV of swing and 0.5 mV of headroom; its runs took 17.7 to 27.3 CPU minutes with fifteen to twenty simulations on the eight cores, against 9.6 to 14.0 here with twelve to twenty.
