Tank swing bench
================

The swing bench (``benches/swing.sh``) measures the tank's differential swing at 1.60 GHz with the tank code that the trim keeps, together with the lock range left around that code and the tank's common-mode headroom. It drives the combiner core from the transistor ring through the ring buffers, as in the top level, so the switches see the buffers' real edges and the ring sees the switches' gates. The bias block, the V-to-I, the coil's pi model, the peak detector with its clock and the output buffer are all there as well. The output buffer is disabled as during calibration, and a capacitor stands for the tank divider's input on ckfree.

The bench serves two configurations. In ``signoff/amelok.toml`` (row tank_swing, slow corner at -40 and 125 C) the netlist that signoff passes holds every block. In ``signoff/combiner.toml`` (row core_swing, every corner at -40 and 125 C) it holds only the combiner core, extracted once the layout exists. The bench looks for each block's ``.subckt`` in the netlist and in the files that the netlist includes, and takes any block that is missing from its schematic under ``analog/``. The combiner must come from the netlist, so the bench stops when the netlist does not define it, and it also stops when any other block can be found in neither place.

Operation
---------

The run follows the calibration:

1. The band is found by a binary search at vctrl 0.575 V, and vctrl by two ring runs and a secant step, so that the ring runs at 533.33 MHz. These are the preset scripts' ``find_band`` and ``find_vctrl``, on ring runs cut to 26 ns and counted after 14 ns (about six periods). From its operating point the ring needs about 14 ns to come within 0.02 % of its final count, which is 0.3 MHz at the tank. The loop bench's preset uses the same runs for its band and counts 80 ns runs after 20 ns for its vctrl, and until this cut the swing bench counted 40 ns runs after 12 ns.
2. The tank codes are run at that band and vctrl by ``choose_tank``, the preset scripts' search for the codes that follow. Each code is one 90 ns run, and it follows when the tank's phase stays within 0.1 cycle of three times the ring from 25 to 90 ns (34 ring periods). A window from 20 ns judged code 12 at slow and -40 C as slow, because near the lock range's edge the tank is still pulling in at 20 ns. Past the lock range's edge the tank slips a whole cycle once a beat, and the beat is the square root of twice the lock range's half-width times the excess, so only a code whose free-running tank lies within about 0.9 MHz of the edge (codes lie about 20 MHz apart) beats too slowly to slip inside this window. The window was 25 to 125 ns until the CI time was cut, where that margin was 0.4 MHz. The kept code is the centre of the codes that follow, and where the run has two middles the one whose free-running tank is nearer 1.60 GHz. The logic itself first ranks the passing codes by the peak detector's level (the logic document, section Tank trim), so the two choices can differ when the swing peaks away from the middle of the followed codes.

   The search starts from the free-running tank's frequency for each code (``tank_free``, with every phase held high). At the slow corner and 125 C that tank does not run on its own, even on the schematic, and tank_free counts a ring that is dying out. On the extracted core the ring has died out before the count starts at 8 ns, so there the preset takes that code's small-signal resonance, scaled by the other code's ratio of free-running frequency to resonance. Only the search's start and the choice between two middles depend on it, never the verdicts.
3. Every code's run writes both tank nodes, the tail node and the tail transistor's gate, and the search always runs the kept code itself (where it skipped the centre, it runs it at the end). The bench reads the kept code's own run: its follow verdict over the window, and the swing and common mode from its whole tank cycles between 50 and 90 ns. Until the CI time was cut, the kept code was run a second time for 125 ns and read between 75 and 125 ns.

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

It also prints the band, vctrl, the output frequency (three times the ring's count), the largest phase drift in cycles and ``trim_swing_mv``, the swing that the search itself read in the same run's last 10 ns.

The lock range can reach past the bank. When code 0 or code 15 still follows, codes_below or codes_above counts only to the bank's end.

Headroom
--------

The tank's lowest point is shared between the two switches of the conducting arm and the tail transistor. We print both parts: headroom_mv is what the two switches get at the trough, and tail_mv is what is left for the tail's drain. Both are node voltages of nets that the drawn core keeps (n1, n2 and tail), so they read the same on the schematic and on the extracted core. The drawn core must keep a net labelled ``tail``, and the bench stops when it has none.

The tail's saturation margin needs the tail transistor's saturation voltage, and extraction renames and splits the core's devices, so the bench takes it from a replica. It finds the tail transistor in the netlist's combiner (drain or source on ``tail``, gate on ``ib``), copies its width, length and fingers, and solves one operating point of that device alone with its gate at the run's mean ``ib_tail`` and its drain at tail_mv. The model's ``vdss`` there is tail_vdsat_mv, and tail_margin_mv is what the mean tail voltage has above it. The tail node ripples at twice the tank frequency, so the margin is a mean, and the trough of each cycle sits lower. The tail mirror is sized for a drain near 0.18 V (1:75 instead of 1:60), so a tail_mv of 0.1 to 0.2 V is expected and means that the tail current already depends on the tank's common mode. A falling common mode should show up mostly in tail_mv, because the switches' drop only follows the arm current.

Running it
----------

``signoff sim signoff/amelok.toml swing --corner slow --at temp=125`` runs one temperature, and ``signoff sim signoff/combiner.toml swing --corner tt --at temp=125`` runs the core's own configuration. ``bash benches/swing.sh test`` checks the swing and common-mode measurement on a signal with a known answer and on broken inputs.

Results
-------

The runs in this first table were made with the 26 ns ring runs and the tail's margin, by ``signoff sim -j 2 signoff/amelok.toml swing --corner slow`` (the drawn core extracted, every other block a schematic) and ``signoff sim -j 2 signoff/combiner.toml swing --corner tt`` (the core's own configuration). Two runs shared the cores with the other work on the machine.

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
