Design failures
===============

Each failure met while designing Amelok, with its cause and its fix.

Oscillator core
---------------

Ring held at its metastable point in the V-to-I bench
  Loading the V-to-I with the ring at DC leaves the ring at its metastable point, which needs vring at 1.02 V. The mirror went into triode and read 0.65 mA instead of 0.81 mA. The vtoi bench now runs the ring in a transient.

No fine range at the slow corner
  The first ring (6u/12u) sat at vring 0.93 to 0.97 V at ss and 1.14 V, which left the V-to-I's PMOS mirror in triode and the fine range at the slow corner at 6.5 %. The ring widths were doubled and the mirror units made three times wider, which gives 14.8 %.

Temperature drift after the resize
  The resize raised the drift at fixed vctrl to 5.6 %, because the ring current rose too much with temperature. The ib copy was reweighted against the gate-voltage-over-resistor branch of the V-to-I, which brought it back to 1.9 % at the window's centre.

Fast-end band step over 5 %
  The resize also pushed the step from code 0 to code 1 to 5.3 %. The LSB was cut by 8.6 %, and the ring mirror trimmed from 75 to 71 units to re-centre band 16.

Phase lag wrapped with integer modulo
  The ring buffer bench wrapped measured phase lags with ngspice's ``%``, which is an integer modulo, and truncated them. The lag is now wrapped with an ``if``.

Logic in the loop decks
-----------------------

MASH never left reset
  The reset of the MASH is asynchronous on the falling edge of rst_n. The first loop decks started rst_n low, so no falling edge ever reached the Verilog, the modulus stayed unknown and the divider never toggled. The decks now start rst_n high, pull it low for 0.75 ns and release it at 1 ns.

d_cosim vector order
  d_cosim maps the first node of a vector to the Verilog port's most significant bit. A first behavioural divider took its clock and reset in one two-bit vector in the wrong order and never counted. The wrapper's input vector is listed as [clk rst_n] and its output as [p3 p2 p1 p0], and the behavioural divider takes separate ports.

Icarus running ahead of the circuit
  When ngspice rejects a time step after Icarus has advanced, Icarus cannot step back, and its shim prints "time reversal" as an error. The lags seen were 2 to 6 ps, against the 5 ns that the divider gives the modulus word to settle. The benches now accept these lines and fail on any lag over 20 ps, instead of failing on the word "Error".
