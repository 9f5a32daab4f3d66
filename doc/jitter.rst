Jitter
======

The specification holds the random jitter of the 1.6 GHz output, integrated from 10 kHz to 40 MHz, at or below 30 ps rms at the typical corner. ngspice has no periodic noise analysis and its devices are silent in transient, so this figure is an estimate in two steps. The noise bench (``benches/noise.sh``) runs at the corner, takes every source's noise density from ``.noise`` at its bias point and turns it into phase, frequency or timing noise through a simulated sensitivity. It writes the results as ``noise_*`` entries into the model's parameter file. The model (``estimate_jitter`` in ``model/jitter.cpp``) then shapes each source through the locked loop and integrates it. The MASH's quantisation jitter is deterministic. It comes from the model's event-driven run, is printed beside the random figure and is never counted in it.

Method
------

Ring
~~~~

The ring is characterised by its impulse sensitivity and the noise of its devices over the cycle, and the two are combined as in "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee).

For the sensitivity, one transient runs two copies of the ring with its buffers, V-to-I and bias, each with the top level's ring-node wire loads and the combiner's and divider's gate loads. Node a of one copy takes 16 charge kicks of 1 fC (20 ps triangles), about three periods apart, and the other copy runs unkicked. Each kick is offset within its period by a van der Corput sequence, so the kicks land at well spread phases even when the ring runs a few percent off the frequency that the bench expects. Both copies see the same time steps, so the difference of their edge times at node a is the kicks' effect alone, free of the phase error that the integration leaves in a free-running ring. A kick's shift is the change of that difference across the kick, leaving out one period after it while the amplitude settles. Divided by the charge this gives the impulse sensitivity h(x) in seconds per coulomb at the kick's phase x (0 at node a's rising mid-swing crossing). The largest shift at tt is about 0.9 ps, and a run with 2 fC kicks at tt gave the same sensitivity within 1 % rms, so the kicks stay inside the linear range. The six main nodes are alike, and we use node a's h for all of them. After the kicks, a 2 uA step into the kicked copy's rail, held for 13 periods, gives the rail's sensitivity as a fractional frequency change per ampere.

For the sources, the transient's waveforms at 24 phases of one cycle give the bias points. At each point the ring alone is frozen (every main node and the rail held by sources at their values at that phase) and ``.noise`` gives the current density into node a through a meter. Each density is fitted as white plus flicker, S(f) = W + K/f, from its values at 10 kHz and 100 MHz.

The free-running ring's fractional frequency noise is then

.. math::

   S_y(f) = 6 \langle h^2 W \rangle + \frac{6 \langle |h| \sqrt{K} \rangle^2}{f}

where the averages run over the cycle. The first term is Hajimiri's white term with the noise's variation over the cycle folded into the sensitivity, and the second is the flicker up-conversion through the sensitivity's mean. We take \|h\| in the flicker term because the node's NMOS and PMOS flicker are independent sources that the node's total current cannot separate, and a signed mean would let them cancel. This makes the flicker term an upper estimate. The signed version is written beside it (``noise_ring_fm_flicker_signed``) and is 0.56 of it at tt. The ring's phase noise follows as S_phi(f) = (f_ring/f)^2 S_y(f).

As a check, the rail sensitivity (426 per ampere at tt) times the V-to-I's transconductance into the ring (114 uA/V into its mirror, times 71/6) gives 301 MHz/V at 524 MHz, against the 317 MHz/V that the preset runs measure for Kv.

V-to-I
~~~~~~

The bias and the V-to-I run with vctrl held at 0.575 V by a noiseless source and the rail held at the ring's mean rail voltage from the transient. ``.noise`` gives the current density into the rail, which acts as ring frequency noise through the rail sensitivity, S_y = sens^2 S_i.

Pump and filter
~~~~~~~~~~~~~~~

The pump runs at code 4 with up and dn both on, as during the PFD's overlap at lock, fed by the V-to-I's copy current, and ``.noise`` gives the current density into vctrl held at 0.575 V. At lock the pump is on only for the overlap (``pfd_overlap_s``) of every 10 ns reference period, a share d of about 4.5 %. Its white noise is wideband, so the gated noise keeps d of it. Its flicker is slow against the reference, so the gated flicker keeps d^2.

The filter's noise is its short-circuit current into a held vctrl. With R and C1 from the parameter file we turn it back into the resistor's series voltage, S_v = S_i \|R + 1/(j 2 pi f C1)\|^2, which at tt is 4kTR within 0.1 %.

Reference and divider
~~~~~~~~~~~~~~~~~~~~~

Both are edges at the PFD. The input of each path is held at its switching point (output at mid-rail), and ``.noise`` gives the input-referred density. A transient gives the input's slope and 20 to 80 % edge time at the edge that makes the output rise. The white part, averaged over the edge time, gives a timing error of variance S_w / (2 t_edge) / slope^2 on every edge, and the edges' errors are independent at 100 MHz. The flicker part is slow, so it shifts the switching threshold, and its timing density is K / slope^2 over f.

The reference path is the kit buffer (``sg13g2_buf_4``) into the PFD, driven from a 50 ohm source with 50 ps edges. The divider path is the first 2/3 cell's mod output stage and the kit buffer (``sg13g2_buf_2``) that drives ckdiv into the PFD. The bench drives the cell's internal node mb, which floats while the cell's clock is low.

Loop shaping
------------

The model takes the loop point (Icp, Kv at the ring, N, R, C1, C2 and the ring frequency) from the locked loop and forms

.. math::

   Z(s) = \frac{1 + s R C_1}{s (C_1 + C_2)(1 + s R C_1 C_2 / (C_1 + C_2))}, \quad
   G(s) = \frac{I_{cp} K_v Z(s)}{N s}, \quad H = \frac{G}{1 + G}

with Kv in Hz/V. The output runs at three times the ring, f_out = 3 f_ring, and each source reaches the output phase as follows.

============== ======================================= ====================================================
Source         Noise                                   Output phase density (rad^2/Hz)
============== ======================================= ====================================================
reference      edge timing S_t (s^2/Hz)                (2 pi f_out)^2 \|H\|^2 S_t
divider        edge timing S_t (s^2/Hz)                (2 pi f_out)^2 \|H\|^2 S_t
pump           current into vctrl S_i (A^2/Hz)         \|3 x 2 pi Kv Z / (s (1 + G))\|^2 S_i
filter         series voltage of R, S_v (V^2/Hz)       as the pump, with S_i = S_v / \|R + 1/(s C1)\|^2
ring           fractional frequency S_y (1/Hz)         9 \|1 - H\|^2 (f_ring / f)^2 S_y
vtoi           current into the rail S_i (A^2/Hz)      as the ring, with S_y = sens^2 S_i
============== ======================================= ====================================================

The sources are taken as independent and summed in power. Each one's rms share is the square root of its density integrated from 10 kHz to 40 MHz (trapezoids on a log grid of 400 points a decade), divided by 2 pi f_out. The spectra file that the model writes has the offset and one column a source in dBc/Hz (half the single-sided phase density), and ``python doc/plots.py noise SPECTRA "RUN"`` plots it as ``doc/phase_noise.png``.

Parameter entries
-----------------

Every density is single-sided and of the form white + flicker/f, given as the two values ``white flicker``. The entries are taken at the corner's own temperature only, so they carry no ``@T``.

=============================== ======== =========================================================================
Key                             Values   Meaning
=============================== ======== =========================================================================
noise_ring_fm_white             1        ring fractional frequency noise, white (1/Hz)
noise_ring_fm_flicker           1        ring fractional frequency noise, flicker coefficient (S_y = value / f)
noise_rail_sens_per_a           1        fractional ring frequency per ampere into the rail
noise_vtoi_a2                   2        V-to-I current into the rail (A^2/Hz, A^2)
noise_cp_a2                     2        pump current into vctrl at lock, averaged over its on-time (A^2/Hz, A^2)
noise_lpf_v2                    2        series voltage of the filter resistor (V^2/Hz, V^2)
noise_ref_s2                    2        reference edge timing at the PFD (s^2/Hz, s^2)
noise_div_s2                    2        divider edge timing at the PFD (s^2/Hz, s^2)
noise_temp_c, noise_band        1 each   temperature and band of the runs
noise_ring_f_hz                 1        ring frequency in the kick run
noise_ring_fm_flicker_signed    1        the flicker term with the signed sensitivity, for comparison
noise_ring_isf_rms_s_per_c      1        rms of the impulse sensitivity h (s/C)
noise_ring_isf_dc_s_per_c       1        mean of h (s/C)
noise_cp_on_share               1        the pump's on-time share d
noise_ref_sigma_s               1        rms timing error of one reference edge (s)
noise_div_sigma_s               1        rms timing error of one divider edge (s)
=============================== ======== =========================================================================

The model needs the first eight and throws when one of them is missing, has the wrong number of values or holds a negative or non-finite value. The others are for reading.

The bench reads ``ring_band_f_hz@T`` (to pick the lock band, the one nearest 533.3 MHz at 0.575 V), ``pfd_overlap_s@T``, ``lpf_r_ohm@T`` and ``lpf_c1_f@T`` from the parameter file at the corner's temperature, and refuses a file that holds noise entries already. It is called as ``bash benches/noise.sh PARAMS`` from a command bench that has the signoff environment, and it exits non-zero when a simulation, a measurement or a fit fails.

Results at tt
-------------

The model bench ran at tt under signoff (schematic, 1.2 V, 27 C). It characterised the blocks, ran the noise bench and wrote the parameter file, but stopped on a shell error of its own before the model's rows, so ``amelok-model rows`` was then run on that parameter file outside the bench. The model locked in band 16 with Icp 8.8 uA and Kv 322 MHz/V at the ring, for a 2.0 MHz bandwidth. A second column gives the noise bench run outside signoff at tt with a parameter file written for it (band 17, the filter of the lpf bench) and the estimate at the plan's typical loop point (Icp 9 uA, Kv 317 MHz/V, N 16/3, R 17.7 kohm, C1 50 pF, C2 1.27 pF).

================================ ============ ============ ======================================================
Source                           Model (ps)   Direct (ps)  Noise at the source (model bench)
================================ ============ ============ ======================================================
V-to-I (rail current)            9.65         9.64         55 pA/sqrt(Hz) white, flicker corner 4.2 MHz, sensitivity 425 per ampere
ring devices                     4.91         4.81         free-running -100 dBc/Hz at 1 MHz from 538 MHz, flicker corner 4.6 MHz
filter resistor                  1.69         1.65         4kTR (2.94e-16 V^2/Hz)
pump                             1.14         1.11         on for 4.5 % of each reference period
divider edge                     0.01         0.01         51 fs rms an edge
reference edge                   0.01         0.01         40 fs rms an edge
random total                     11.02        10.95        the specification's limit is 30
================================ ============ ============ ======================================================

With the MASH's quantisation jitter of 9.1 ps the model prints a total of 14.3 ps. At the output the random phase noise is -83.5 dBc/Hz at 100 kHz and -86.8 dBc/Hz at 1 MHz (``doc/phase_noise.png``, from the model's spectra). The noise bench alone took 2.9 CPU minutes at tt in the hand run, on a machine with six other simulations running, most of it in the kick run.

The kicks' phases cover the cycle with gaps of up to 0.10 of a period in the model bench's run, where the table's frequency was 0.3 % below the kick run's. The hand run's parameter file put band 17 at 533 MHz against 524 MHz in the kick run, and its gaps reach 0.15 of a period.

The V-to-I dominates. Its transconductor's noise reaches the ring through a mirror gain of 71/6, and its flicker corner is near 4 MHz. The ring's own noise comes second, mostly flicker up-converted through the mean of the sensitivity. Both are high-passed by the loop, and their output phase noise peaks near the filter zero (180 kHz), where the loop's suppression changes from 40 to 20 dB a decade. The pump and the filter resistor add about 2.0 ps in quadrature, while the reference and divider edges are negligible.

What the estimate leaves out
----------------------------

- The pump's current is a copy of the ring's, so the noise of the bias and of the V-to-I's mirror reaches both the rail and the pump. The two are summed as independent.
- The ring's devices are counted at the main nodes only. Their noise into the rail, the ring buffers' input noise and the combiner's kickback are not.
- The tank, the output buffer, the peak detector, supply noise and the reference source itself are not included. The injection-locked tank is taken to follow three times the ring's phase.
- Of the divider, only the first cell's mod output stage and the output buffer are counted. The ring clock's path from the ring buffer to the divider and the PFD's flip-flops and reset path are not.
- The edge paths' white noise is averaged over the input's edge time, which is an approximation of the sampled process.
- Every entry is taken at the corner's temperature. The bench is called at tt only, as the specification's row is at typical.

Tests
-----

``make -f model/jitter.mk jitter-test`` builds and runs ``model/tests/jitter_test.cpp`` and the bench's processing tests (``benches/noise/test_ring.py``). The model test checks each transfer against the closed form integrated apart (a white reference through the typical loop, and through a loop far wider than 40 MHz, where the jitter is the square root of the density times the band), the pump, resistor and ring transfers, that twice a source's density gives the square root of two times its jitter, that a wider loop passes less ring and more reference jitter, the spectra file's header and a column's level, and that a missing, short, long, negative or non-numeric entry throws. The processing tests check the kick shifts and phases on sine waves with known delays, the rail sensitivity in both signs, the white and flicker fit, the resistor's 4kTR, the edge timing, and that a garbled or missing spectrum fails.
