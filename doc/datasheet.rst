Amelok datasheet
================

Amelok multiplies a 100 MHz reference to 1.6 GHz and spreads it 0.5 % downwards at 31.5 kHz, for the clock tree of a system-on-chip on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). The loop locks a coupled differential three-stage ring to 533.3 MHz, and an edge combiner injection-locks an LC tank at three times the ring. Only the combiner's switches, the tank and the output buffer run at 1.6 GHz.

Every figure below names the run that made it. The combiner core is drawn, and every bench that holds it simulates its extracted netlist (capacitance only). The other blocks are schematics. Figures from the model fitted at each corner, and from the behavioural settling run, say so.

Operation
---------

The ring's six phases drive six arms of two series NMOS switches. The arms (ph0, ph2), (ph2, ph4) and (ph4, ph0) steer the tail current into n1 for 60 degrees each, and their complements steer it into n2, so the tank is driven at three times the ring (Low Power LO Generation Based on Frequency Multiplication Technique, section 3.3.1). A wide cross-coupled PMOS pair commutates the same current. With the phases held the tank rings down rather than oscillating on its own, and driven it follows three times the ring over about 7 to 13 % either side of its natural frequency (model bench's tank runs), far more than the plan's 5 %. A 4-bit bank keeps the tank's natural frequency near three times the ring at every corner, and the trim keeps the centre of the codes that follow.

The loop is a tri-state PFD of kit flip-flops, a current-steering pump whose current is a fixed fraction of the ring's supply current, and a passive second-order filter. The V-to-I converter feeds the ring's rail from vctrl through an rppd-degenerated transconductor, and gives the pump a copy of the ring's current. The divider is a Vaucher chain of three TSPC 2/3 cells with range extension (moduli 4 to 15). The MASH 1-1 sets the modulus once per output cycle, and the divider takes a new word one output cycle later.

Blocks
------

============ ============================================================ =====================
Block        Function                                                     Power at tt
============ ============================================================ =====================
bias         beta multiplier with rppd, start-up leg, 20 uA outputs, vpre  0.17 mW
vtoi         rppd-degenerated transconductor, PMOS mirror into the ring    with the ring
ring         coupled differential three-stage ring, 5-bit band bank        1.94 mW with vtoi
ringbuf      level-restoring buffers, six phases and ckring                0.64 mW
combiner     tail (1.2 mA), six arms, PMOS pair, 4-bit tank bank, drawn    1.40 mW
coil         6 nH differential pi model, Q 10 at 1.6 GHz and 27 C          (passive)
outbuf       AC-coupled self-biased pair, retimed enable, 300 fF taper      1.39 mW
peakdet      averaging rectifier against a replica, clocked comparator     0.04 mW
vcmon        clocked window comparator at 0.40 and 0.75 V                  0.04 mW
div23, mmd   TSPC 2/3 cells in a Vaucher chain                             0.04 mW
pfd, cp, lpf PFD, self-biased pump, R 17.7 kohm, C1 50 pF, C2 1.27 pF      see the loop bench
============ ============================================================ =====================

The powers in this table come from each block's own bench at tt, the combiner's from its drawn and extracted core. The loop bench measures the whole (see Results).

Loop values
-----------

================================ ==========================================================
Quantity                         Value (tt, 27 C, model bench characterisation)
================================ ==========================================================
Oscillator gain at the ring      327 MHz/V at the lock point (band 16, 0.564 V)
Pump current                     0.41 of the ring's copy current at code 4, 8.8 uA
Pump code                        from the band found: bands 0 to 13 take code 5, the rest code 4
Filter                           R 17.72 kohm, C1 50.0 pF, C2 1.27 pF (zero 180 kHz, pole 7.3 MHz)
Division ratio                   16/3, moduli 4 to 7
Bandwidth, peaking               2.01 MHz, 0.79 dB (model)
================================ ==========================================================

The first plan assumed 190 MHz/V. The ring as built has about 320 MHz/V at tt, so the pump's output mirror was cut from 13/9 to 7/9 of its reference to keep Icp R Kv / N at the plan's crossover. The down source copies a replica of the output path whose drain an amplifier holds at vctrl, so up and down match within 0.43 % over 0.35 to 0.80 V at every corner and code (pump bench, doc/pump.rst).

Calibration
-----------

After reset the logic presets vctrl, waits 8 us for the preset, searches the ring band by counting ckdiv at modulus 4 against REF, takes the pump code from the band, closes the loop with the spread off, waits for lock, trims the tank with the loop closed and then enables the output and the spread. The model locks 25.3 us after reset at tt with the Verilated logic (model bench). doc/logic.rst gives the states, the register map and the crossings, and doc/model.rst the model.

Jitter
------

The random jitter is an estimate, since ngspice has no periodic noise analysis and its devices are silent in a transient. The ring's impulse sensitivity comes from 24 charge kicks in one transient, and every block's noise from .noise at its bias points, flicker included. The model shapes each source through the loop and integrates from 10 kHz to 40 MHz: 11.0 ps rms at tt, most of it from the V-to-I (9.6 ps) and the ring's devices (4.9 ps). The MASH's quantisation adds 9.1 ps (14.3 ps in all), and it is never counted as random. doc/jitter.rst gives the method and what it leaves out, and doc/phase_noise.png the phase noise by source.

Results
-------

The results at the three corners, each with the run that made it, are in the table at the top of the README, and CI's run of ``signoff run signoff/amelok.toml`` prints them again. The rows that are not met or not built yet are in ``signoff/pending``.

Each move of the tank code steps the output phase, which the loop never corrects. By the estimate atan(2 Q x 1.24 %) with the bank's measured step, that is about 13 degrees (23 ps) a code at Q 10. This has not been simulated. The background trim moves 20 to 37 times over the model's 10 ms ramp from -40 to 125 C (model bench), since the swing falls with temperature at every code.

Layout
------

The combiner core is drawn (doc/layout.rst): 173.6 by 70.4 um, 12,227 um2, with 349 fF of wiring, of which 79 fF sits on each tank node and 18.6 fF on each phase. Its extraction lowers the free-running tank by 1.3 to 2.4 %, which the bank takes up with one to two codes, and the locked swing at tt is unchanged (combiner bench, 829 and 828 mV). At the slow corner and 125 C the drawn core's tank no longer starts on its own at code 0 and its swing at the kept code is 390 mV against 473 mV on the schematic (swing bench, doc/swing.rst). The coil and the routing between blocks stay outside the cell, as the coil's pi model and the top level's wire loads.

.. image:: combiner_layout.png

Changes from the 0.13 um original
---------------------------------

The original multiplies a ring to 2.4 GHz in 0.13 um RF-CMOS. Its 2.4 GHz and 550 uW figures are context only.

- The output moves from 2.4 to 1.6 GHz, so the ring runs at 533 MHz instead of 800 MHz and keeps its speed at the slow corner of this kit.
- The tank has a 4-bit bank, because the corners move its resonance beyond its injection-lock range.
- The divider is fractional-N, with a MASH, to carry the spread.
