Combiner layout
===============

The combiner core is the one drawn block. ``layout/combiner.py`` draws every device of ``analog/combiner.spice`` with the kit's own PCells and wires them with straight metal, so that the schematic's sizes hold exactly. The PCells are made in one ``klayout -zz`` step (``layout/pcells.py``, library SG13_dev, technology sg13g2) and written as flat cells. gdstk then places them, draws the wiring and writes ``build/gds/combiner.gds`` and the plot below. ``make layout`` runs both steps and installs gdstk into ``build/venv`` when it is missing. ``make layout-test`` checks that the kit LVS wrapper below fails without a layout and on the layout fault, and passes the drawn cell.

.. image:: combiner_layout.png

Floor plan
----------

The cell is drawn about the tank's axis (x = 0). From the bottom up it holds these rows:

=============== ==========================================================================================
Row             Contents
=============== ==========================================================================================
Substrate taps  15 ptap1 on one Metal1 bar, the vss port
Mirror and tail the 2u diode on the axis, below the 150u tail (75 fingers), gates on one poly bar
Switch row      the 24 switches of the 12 stacks, with a tail strap on Metal2 over the row
Phase trunks    ph0 to ph5 on Metal2, with a grounded track above and below
Tank trunks     n1 and n2 on Metal4
PMOS pair       12 pieces of 8u in the order ABBA ABBA ABBA, with the vdd taps above them
Bank slices     each bit's series switch, with an inverter-shaped pull-down and pull-up on either side
Cap row         the bank's MIM pairs and the fixed pair, between the n2 bus (below) and the n1 bus (above)
=============== ==========================================================================================

The six arms of n1 and the six of n2 alternate along the switch row, and the right half of the row is the mirror image of the left half, holding the other stack of each arm. Each arm therefore has one stack at each end of the row, at the same distance from the axis, and every stack reaches the tail strap with its own Metal2 drop of the same length. Every phase enters from the left edge on its own trunk and drives four gates. Every gate's Metal1 stub climbs past all six trunks, whichever trunk it lands on, so each phase sees the same wire and the same neighbours. The two grounded tracks give ph0 and ph5 the same neighbours as the inner phases.

Each PMOS of the cross-coupled pair is drawn as six pieces of 8u (ng=2) in the order ABBA ABBA ABBA, where A is the n1 device and B the n2 device. LVS compares the schematic's 48u, ng=12 with the merged pieces. The tail is one 75-finger device centred on the axis instead of two halves, because 75 fingers do not split into equal halves and the single device is already symmetric. The mirror diode sits below it on the axis and shares its gate bar.

Each bank bit has its pair of caps side by side, the n1 plate on the left, with the bit's switch centred under them. The pull-down and pull-up of each plate form an inverter beside the switch (input tankK, output xK or yK), with its own well and taps. The fixed caps sit on the axis as an antiparallel pair. Cfix1 (left) has its top plate on n1 and its bottom plate led down to the n2 bus, and Cfix2 mirrors it. The bits are placed from the left as 2, 1, fixed, 0, 3, which makes the two halves of the cap row 83 and 89 um wide.

n1 and n2 run on TopMetal2 from their trunks, past both buses, to the top edge, where their labels sit. The coil connects there, and it stays outside the cell as its pi model. Both lines have the same length, and each crosses the other's bus once.

Ports
-----

Every port of the schematic is labelled in the top cell.

============== ========= =================================================
Port           Layer     Place
============== ========= =================================================
ph0 to ph5     Metal2    left edge, one trunk each
n1, n2         TopMetal2 top edge, 6 um apart about the axis
tank0 to tank3 Metal1    gate bar of the bit's series switch, in its slice
ib             Metal1    gate bar of the tail and the mirror diode
vdd            Metal1    well-tap bar above the PMOS pair
vss            Metal1    substrate-tap bar along the bottom
============== ========= =================================================

The bank slices have their own taps and reach the vdd and vss bars through Metal3 risers, so the cell has one supply and one ground.

Checks
------

Every figure here comes from the layout that the present ``layout/combiner.py`` draws (``build/gds/combiner.gds``).

``signoff run signoff/combiner.toml --only lock,drc,lvs,pex,lef,faults --out build/signoff/layout-checks`` passed lock, drc, lvs, pex and faults, with lef not applicable:

- drc: the kit's KLayout deck finds no violation. Density rules are not run on a cell without ``density = true``, and antenna rules are not run.
- lvs: Magic's extraction matches the schematic in ports, wiring, device kinds and sizes.
- pex: capacitance only (``parasitics = "c"``).
- faults: the layout fault below is caught by lvs.

``make layout-lvs`` runs the kit's own LVS deck (``run_lvs.py`` in the kit's KLayout LVS folder, with ``$PYTHON_EXE``) on the same GDS and writes its verdict to ``build/lvs/combiner/result.txt``. It reported ``Comparison mode: PASS (netlists match)``. The deck reads an X line as a call to a subcircuit that it does not have, so the script hands it a copy of the schematic in which the MOSFET and MIM instances become M and C elements (``build/lvs/combiner/combiner.cdl``). Given the schematic as it stands, the deck's reference netlist comes out empty and the comparison fails. ``run_lvs.py`` exits with 0 on a mismatch too, so the script reads the verdict from the deck's summary and exits non-zero on anything but a match, or when the deck, the GDS or the schematic is missing.

Area and wiring capacitance
---------------------------

The cell is 173.6 um by 70.4 um, 12,227 um2 (``combiner.area_um2``). The ten MIM caps take about 2,400 um2 of it, and the cap row sets the width. ``signoff extract signoff/combiner.toml combiner`` writes ``build/extracted/combiner.spice``. Its wiring capacitance is 349 fF in all (``combiner.wiring_fF``), and per net:

============== ================== ============================================================
Net            Total (fF)         Largest parts (fF)
============== ================== ============================================================
n1, n2         79.4, 78.5         26.9 between them, 29.4 and 24.0 to vss, 9.6 and 10.8 to vdd
ph0 to ph5     18.6 each          about 6.3 to each neighbouring trunk, 9.1 to vss (ph0, ph5)
tail           40.2               21.2 to vss
ib             21.7               17.4 to vss
x0, y0         5.8, 5.5
x1, y1         8.2, 8.0
x2, y2         11.3, 11.7
x3, y3         19.6, 19.0         8.4 between them
tank0 to tank3 2.4, 2.9, 3.9, 6.0
============== ================== ============================================================

The capacitance between n1 and n2 adds to the tank's differential capacitance, and the rest loads each node on its own. Together they come to about 3 % of the 1.65 pF that the tank needs, so the free-running tank runs about 1.6 % lower than with the schematic (below).

The drawn core in the combiner bench
------------------------------------

A configuration of kind models takes the drawn core in place of its schematic when its ``[[cell]]`` entry for the combiner gives ``layout = "build/gds/combiner.gds"`` and ``parasitics = "c"``. The combiner bench was run at tt with a copy of ``signoff/amelok.toml`` that adds that entry (``signoff sim COPY combiner --corner tt --out build/signoff/layout-combiner``) and with ``signoff/amelok.toml`` itself (``--out build/signoff/layout-combiner-sch``). The first run's deck includes the netlist that Magic extracted, the same as ``build/extracted/combiner.spice``, and the second includes the schematic.

============================================ ========================= =========================
Figure                                       Schematic                 Drawn
============================================ ========================= =========================
free-running tank, code 0 / 4 / 8 / 12 (MHz) 1779 / 1683 / 1600 / 1529 1736 / 1650 / 1575 / 1509
code chosen, swing there (mV)                7, 829                    7, 828
codes of lock range below / above            5 / 8                     7 / 8
tank common mode, lowest n1 (V)              0.695, 0.300              0.702, 0.300
tail node, mean (V)                          0.178                     0.161
combiner power (mW)                          1.44                      1.40
phase drive (uW)                             236                       319
============================================ ========================= =========================

The wiring lowers the free-running tank by 1.3 to 2.4 %, which the bank takes up with about 1.3 codes near its middle, and the phases drive the switches' gates through 18.6 fF of wire each. With the code that the bench chooses, the locked tank's swing is the same. At code 15 the free-running tank of the drawn core made fewer than 15 cycles in the bench's 10 ns window, so its measure failed. The bench printed -458.8 MHz for it in that run, and it now prints no figure for a code without a count.

Layout fault
------------

``tests/faults/bank_cap_size.patch`` draws both MIM caps of bank bit 2 at bit 1's side (10.3 um for 14.6 um). The layout stays DRC-clean, but signoff's lvs reports ``XC2p is cap_cmim area=213.16 in the schematic and area=106.09 in the layout`` and the same for XC2n, so the fault entry in ``signoff/combiner.toml`` (``fails = "lvs"``) is caught. The kit's deck, run on the patched layout with ``make layout-lvs``'s wrapper, also reported a mismatch.

Effect on the chip's figures
----------------------------

In the CI run of commit 7234187, which held the drawn core, the chip's figures moved against the schematic CI run as follows. The tank codes found by the model's cold start fell by one to two codes (8, 5 and 11 to 7, 3 and 9 at tt, slow and fast) and the preset's by one (8 to 7 at tt, 11 to 10 at fast), since the layout's 79 fF on each tank node lowers the free-running tank by 1.3 to 2.4 %. The swing at the preset fell from 474 to 394 mV at slow and rose from 778 to 820 mV at tt. The ring's range, the band overlap and the model's loop rows did not move beyond the fourth digit, and the loop's lock error, power and model agreement at slow moved by under 1 % (71 ps, 5.23 to 5.25 mW, 5.3 %). The oscillator gain at lock moved by 1 to 5 % (322 to 326 MHz/V at tt, 245 to 248 at slow, 346 to 362 at fast), while the loop-gain factors stayed at 1.00, 0.86 and 1.16 of typical, so the loop filter and the pump table were kept as designed.
