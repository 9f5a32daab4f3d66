Calibration and control logic
=============================

The logic runs on two clocks. The reference (REF, 100 MHz) clocks the sequencer, the band search, the tank trim, lock detection and the register block. The divider output (ckdiv) clocks the MASH and its spread profile, which set the modulus ``p[3:0]``. Only the MASH is built so far (``rtl/mash.sv``). The rest of this page is the design that the remaining logic must follow, including the rules that came out of the second review of the plan (see the design review).

MASH
----

The MASH 1-1 has two 24-bit accumulators. The second adds the first one's new residue, so the modulus is ``p = int + c1 + c2 - c2(n-1)``, which stays within ``int - 1`` to ``int + 2``. At 16/3 the moduli run from 4 to 7. An optional dither adds the LSB of a 16-bit LFSR to the first accumulator to break the period-three pattern at 16/3. The output is a register that changes only just after the rising edge of ckdiv. The divider takes a new word one output cycle later.

=========== ========= ===================================================
Port        Width     Function
=========== ========= ===================================================
ckdiv       1         divider output, rising edge
rst_n       1         asynchronous reset, active low (p holds 5)
ratio_int   4         integer part of N, 1 to 13
ratio_frac  24        fractional part of N, in units of 2^-24
dither      1         adds a pseudo-random LSB to the first accumulator
p           4         modulus for the divider
=========== ========= ===================================================

The self-checking test (``tests/rtl/mash_tb.sv``) runs 3 x 2^16 cycles at 16/3 and at the spread's low end (N = 5.307), and with dither. The sum of the moduli must stay within 2 of the ratio times the cycle count, and every modulus within 4 to 7.

Sequencer
---------

========= ================================================================ =======
State     Action                                                           Budget
========= ================================================================ =======
BIAS      bias and ring start                                              1 us
BAND      vctrl preset to 0.575 V, binary search over band[4:0] by         8 us
          counting ckdiv at modulus 4 against REF, then the nearer of
          the last two bands
CLOSE     release vctrl, MASH at 16/3 with spread off
LOCKWAIT  wait for lock                                                    3 us
TANK      closed loop at 1.6 GHz, threshold search for each code, keep     6.5 us
          the centre of the codes at the highest level
LOCKED    output enabled, spread on, lock flag set
ERROR     output disabled, loop held open, cause in the status register
========= ================================================================ =======

The following rules must hold in the design of the remaining logic.

Output frequency check
  The tank clock is divided and its count compared with three times the ring's count over the same REF window. TANK succeeds only for a code at which the counts agree, and the lock flag requires agreement too. In LOCKED, any disagreement is counted as a loss of lock. A tank that is off by 8 % still oscillates at about half its locked swing (its own PMOS pair keeps it going), so the peak detector alone cannot tell that the output is not three times the ring. With no code in agreement, calibration ends in ERROR.

Background tracking
  In LOCKED the trim re-measures the current code every 100 us. When the level has dropped one threshold step, it moves one code at a time, returns at once if the level falls, and continues only in the improving direction. It never visits codes on both sides of the current one. Each move is counted. The logic bench counts output cycles against three times the ring's during a search, and any slip fails the case.

Leaving LOCKWAIT
  LOCKWAIT returns to BAND when vc_hi or vc_lo is held for 10 us, or when its timeout (10 us) expires, and enters ERROR after three attempts. Both exits are tested from LOCKED as well, including a ring that runs out of pump range, where loss of lock by counts alone would otherwise cycle between CLOSE and LOCKWAIT.

ckdiv timing
  ckdiv is constrained at four periods of the fastest ring that BAND can select (band 0 at the window's centre at the fast corner), less the ring's jitter, and the divider's setup time on p[3:0] is taken off that period. A 10 ns constraint, the reference period, would let a 9 ns path through the accumulators pass in the flow and fail in silicon.
