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

1.6 GHz side
------------

Tail current short
  A 1:60 tail mirror gave 0.96 mA instead of 1.2 mA, because the tail's drain sits at about 0.17 V. The mirror is now 1:75.

Tank too fast at first
  Code 0 first ran at 1.95 GHz, because the devices' parasitic capacitance was smaller than estimated. The fixed tank capacitor was resized.

Peak detector input too weak
  A 100 kohm rppd bias resistor's own capacitance left only 0.4 of the swing at the follower gates. A 20 kohm resistor and a 15 fF coupling capacitor pass 0.8.

Lock flags in the combiner bench
  In ngspice, ``vector(16)`` holds 0 to 15, not zeros, so the first lock flags were wrong. The bench uses ``0*vector(16)``.

Peak detector ramp too short
  The test ramp's top amplitude was below the code 15 threshold plus the detector's lag, so no trip was found. The ramp now goes to 0.95 V.

Loop blocks
-----------

Pump mirrors 42 % high
  With L = 1 um diodes near 0.37 V, each pump mirror output ran 16 % high, because its drain sat 0.4 V above its diode. The diodes were resized to 0.5 to 0.65 V with L = 2 um, so each output sits near its diode's voltage.

Pump current for the measured oscillator gain
  The pump was designed for the plan's 190 MHz/V, but the ring has 324 MHz/V at tt. At 15.5 uA the loop's crossover would have been 1.7 times the plan's. The output mirror was cut from 13/9 to 7/9 of its reference.

Control code in the benches
  A bare ``>`` inside ``let`` is taken as output redirection and writes a file, so the benches use ``gt``. Values made by ``let`` do not carry from one analysis to the next, so they are recomputed after each run.

Logic in the loop decks
-----------------------

MASH never left reset
  The reset of the MASH is asynchronous on the falling edge of rst_n. The first loop decks started rst_n low, so no falling edge ever reached the Verilog, the modulus stayed unknown and the divider never toggled. The decks then started rst_n high, pulled it low for 0.75 ns and released it at 1 ns. They no longer pulse the reset at all, because every closed-loop deck now loads the MASH inside its cycle (the closed loop document).

d_cosim vector order
  d_cosim maps the first node of a vector to the Verilog port's most significant bit. A first behavioural divider took its clock and reset in one two-bit vector in the wrong order and never counted. The wrapper's input vector is listed as [clk rst_n] and its output as [p3 p2 p1 p0], and the behavioural divider takes separate ports. The loop decks' loaded wrapper takes ckdiv alone.

Icarus running ahead of the circuit
  When ngspice rejects a time step after Icarus has advanced, Icarus cannot step back, and its shim prints "time reversal" as an error. The lags seen were 2 to 6 ps, against the 5 ns that the divider gives the modulus word to settle. The benches now accept these lines and fail on any lag over 20 ps, instead of failing on the word "Error".

Whole-loop simulation
---------------------

Whole transistor loop too slow for CI
  Timed on the first nanoseconds at tt, the whole transistor deck (about 700 MOSFETs, most in kit flip-flops and the divider) takes about 5 CPU seconds a nanosecond, so 1.5 us takes about two hours. Device evaluation takes 90 % of the time, so a faster matrix solver gains little. The loop bench therefore runs the specification's two runs at every corner, and the whole run is the make target ``loop-full``.

KLU and initial conditions
  KLU found no operating point for the loop deck with the filter's initial conditions (NaN on every node), and a start from initial conditions without an operating point (``uic``) left vctrl near 0 V, so the ring never started. The loop decks use the default solver from an operating point.

Reference delay from a run with the pump free
  The loop bench finds the divider's own edges in a short run with the reference held off, and places the reference 1.2 ns ahead of them. With the reference off, the PFD holds dn, the pump pulled vctrl down by about 100 mV in 20 ns, and the edges moved, so the real start error was 0.89 ns instead of at least 1 ns. The short run then pinned vctrl with a bench source, and the start error read at the first edge came to 1.04 to 1.05 ns at the three corners. The settling run's reference is now placed against the mean phase of the short run's first three divider edges, and the start is judged by its three-cycle mean (design review X1).

Errors passed by the bench's own check
  The benches look for ngspice's error lines with ``grep -q`` in a pipe under ``pipefail``. grep's early exit broke the pipe, which pipefail reported as no match, so failed measurements passed this check and were caught only when their value was missing. The check no longer uses ``-q``.

Measurement window too short at the slow corner
  The range bench counted the ring from its 4th to its 10th edge in 30 ns. The slowest bands at 0.35 V run near 300 MHz at the slow corner and never reached the 10th edge. The ring runs now last 36 ns and count from the 3rd to the 9th edge.

Repeated time in the waveform files
  ngspice writes times to nine digits, so two time points less than 1e-17 s apart print the same, and the measurement tool rejected the settling run's file at tt as not increasing in time. A repeated time now keeps the later sample, and a time that goes backwards still fails.

Preset vctrl off in the whole deck
  The first loop's preset came from short ring runs that read the ring about 1.1 % fast, and a 600 ns run of the whole loop still had 655 ps of 12-cycle mean error at its end. We first put this down to the capacitors that stand in for the combiner, divider and pump in those runs. The cause was the fixture itself. It lacked the top level's six 3 fF ring-node wire loads (0.70 %), and it counted edges 3 to 9 while the ring was still settling (0.37 %). The fixture now carries the loads and counts every rising edge between 20 and 80 ns. The loop bench also counts the ring in a 50 ns run of the whole deck with vctrl pinned and corrects the preset from that count, and at tt the first count was already within 0.014 % of 533.33 MHz.

PFD started with dn on in the whole deck
  Setting both PFD flip-flops' Q low at t = 0 was not enough. The divider's output sits high at the operating point of the whole deck, so the down flip-flop's slave latch is open and passes its master, which holds D (high). The PFD then paired each divider edge with the next reference edge, the pump pulled vctrl down by 110 mV in the first 35 ns, and the 1.5 us run at tt ended at 385 ps. Found by metering the current into vctrl in a pinned run. Forcing the master to hold 0 as well left the step run with no operating point (at tt, with either reltol), so the master kept its natural state, and where the pinned run showed the divider's output high at t = 0 the bench's reference gave one pulse at 0.3 ns that cleared the PFD before its regular edges. The pinned run now runs its reference against the divider, and every other deck loads a state written between PFD events (the closed loop document).

Band search before the preset had settled
  In the pump bench, with the V-to-I's input held at 0.575 V, the preset takes vctrl from 0 V to vpre in 4.8 to 7.9 us at the corners, and 6.2 us at tt once the down source got its replica amplifier. The band search waited 0.5 us before its first count, so in silicon it would have counted the ring with vctrl far below 0.575 V. The search now waits 8 us whenever it starts, which moves the cold start from 16.2 to 25.3 us in the model. In the top level the V-to-I follows vctrl, so the preset is slower than in the bench, and at tt and slow the wait still ends before vctrl reaches vpre (design review T7, open).

Band search could not tell the nearer band
  One ckdiv count over 64 reference cycles is 1.2 % of the ring frequency, and the two bands left at the end of the search differ by 2 to 4 % in their distance from the target. Near a tie the search kept the farther band, and the model's half-step ramp cases at the slow corner could not be set up at all. The last two bands are now counted over two windows each (0.6 %). The model's half-step cases also placed the band at 0.575 V, while the search runs at vpre, which follows the supply (0.55 V at 1.14 V).

Lock declared with the ring 2 % off
  A ckdiv count that agrees with REF to one edge in 64 reference cycles passes a ring 2 % off target, and the logic bench's railed-vctrl case locked at vctrl 0.15 V. LOCKWAIT now needs three windows in a row, with the count summed over them within one edge.

Pump up/down mismatch at the window ends
  The down source dropped out at 0.35 V at the slow corner (4.1 %) and lost current to channel-length modulation at the fast corner (4.5 %), and the old bench divided by an ideal copy current and could not see it. The down source now copies a replica of the output path whose drain an amplifier holds at vctrl, and the bench takes the copy current from the V-to-I. The worst mismatch is 0.43 % at every corner and code.

PFD deck stopped at its last point
  The characterisation's PFD deck was lengthened from 45 to 85 ns for four cycles with a 2 ns reference lead. At the slow corner and -40 C ngspice ended it with a time step too small at exactly 85 ns (and at 90 ns in a trial), on the branch of the source that holds vctrl, and the bench rightly failed. The deck now stops at 84 ns, which ran at all three corners and all three temperatures, with and without the pump_polarity fault.

No operating point for the step run at the fast corner
  With the new pump, tank divider and tank code, the whole deck's closed-loop start (vctrl set by .ic) found no operating point at the fast corner, with or without the relaxed reltol and with a 1e12 ohm shunt on every node, while the pinned runs (vctrl held by a bench source) found one at every corner. Holding vctrl through the operating point and releasing it 2 ps into the run found one at fast but not at tt. The closed-loop decks then started with .ic and fell back to the held start only when ngspice reported no operating point, and the bench printed which start each run took. Since the decks load the pinned run's end state (design review T8), they need neither start.

Reset under Verilator
  Verilator starts every flip-flop at 0, so the logic's reset synchronisers never saw a falling edge and the flip-flops behind them missed their reset. The model's wrapper clocks each domain once before it asserts reset.

Combiner bench printed a frequency for a tank that made no count
  With the drawn core the free-running tank at code 15 made fewer than 15 cycles in the combiner bench's 10 ns window. The bench zeroes each measure before it runs, so the failed measure left 0 in place and the bench printed -458.8 MHz. It now prints a frequency only when both crossings were found, and says which code gave no count.

Preset's tank prediction with a tank that does not start
  The preset predicts each code's free-running tank from runs at codes 0 and 15. With the drawn core at the slow corner and 125 C the tank at code 0 no longer starts on its own PMOS pair (its differential voltage decays within 8 ns), so the prediction failed and every bench that chooses a tank code would have stopped at slow. The same deck now also takes each code's small-signal resonance, and a code that does not start is given its resonance, scaled by the other code's ratio of free-running frequency to resonance. The prediction only sets where the search for the codes that follow begins.

Tank chirp too narrow for the drawn core at the slow corner
  The model's characterisation chirps the injection through +-15 % of the centre code's frequency and reads each code's swing at 1.6 GHz from the chirp. With the drawn core the bank's last code puts 1.6 GHz 15.0 % above the centre code's own frequency at the slow corner and 125 C, at the chirp's very end, where its last cycles are not measured, and the model bench stopped there. The chirp now widens to the bank's farthest code with 3 % to spare and runs longer at the same rate, so the other corners run exactly the chirp they ran before.

No operating point for the step run at tt with the drawn combiner
  With the extracted combiner in the whole deck, the tt step run found no operating point with vctrl set by .ic, nor with vctrl held through a switch released at 2 ps (source stepping failed, then the transient operating point). The pinned run of the same deck, with vctrl on a plain source, found one. Trials on the failing deck showed no single cause: the switch's hold on a plain source, or the reference without its clearing source in series, each found an operating point alone. The closed-loop decks then tried a third start, a behavioural 1 S conductance that held vctrl only while time was below 1 ps, which found one at tt. It went with the other starts once the decks loaded the pinned state.

CI ran past its 120 minutes
  With the drawn core in every bench, CI's sign-off held about 650 CPU minutes, most of them in 125 ns tank runs: each swing run spent five of them on the search for the codes that follow and one more on the kept code, and each range run a dozen. Starting all 24 of the chip's runs at once, to let the loop bench start early, made the rows slower, not faster (113 minutes for the rows, against 93 in the run before, which started them eight at a time), and CI was stopped at 120 minutes. The tank verdicts now run to 90 ns (34 ring periods after 25 ns, longer in the range bench for a slower ring), the swing bench reads the kept code's own verdict run instead of a second run, the code search starts from a lock range guessed from those runs (5 % on the fast side, 9.5 % on the slow) and tries the bank's end code before it steps past it, the swing bench's band and vctrl search uses the spur bench's 40 ns ring runs, the preset's two vctrl runs go side by side, the range bench counts 15 ring periods a band in four decks side by side, the spur record holds 36 ring periods instead of 68, and the chip's runs start 13 at a time, the combiner's two at a time beside them. The figures of every row moved by less than 1 mV of swing and 0.1 dB of spur, and no kept code moved (CI run of commit fddc18d, doc/swing.rst, doc/spur.rst).

The whole transistor run stopped on a missing layout
  ``make loop-full`` on a fresh clone stopped before its first deck, because the chip's benches read the drawn combiner's GDS and the target did not draw it (CI draws it with ``make layout`` before the sign-off, so CI never saw this). The chip's bench targets (loop, loop-full, loop-lag, model, range, signoff) now depend on ``layout``.

CI on the landing machine took 85 minutes
  The 74-minute rehearsal of the cut benches took 85 minutes on the machine that runs CI on a landing. The loop bench's own characterisation now takes only the corner's temperature (its comparison with the model runs there alone), which saves about 10 CPU minutes a corner, the loop's band search uses the short ring runs, and ``make test`` runs beside the sign-off instead of ahead of it.

Logic flow
----------

The adders came out ripple-like
  The first routed logic missed setup by 7.4 ns at the slow corner. The MASH's two accumulators were chained three-operand sums, and ABC's speed script turned every adder, Kogge-Stone after Yosys, into about 20 levels of ripple carry, because it met its delay target at the typical Liberty it maps with, while the slow corner runs about 1.7 times slower. The MASH now has two-operand adders on registered stages, the flow keeps the adders as wrapped Kogge-Stone modules, the spread counts its half periods down and registers its step's sign, and the tank trim chooses its code in two scans. The miss is down to 0.22 ns, in the spread's offset update (signoff/pending).

A negated step ahead of the spread's adder
  An early state of the lean logic missed setup at slow by 1.136 ns in the spread profile's ratio update (``signoff sim`` of the flow bench on commit d1f103e), and a synthesis before repair timed the same path at -1.54 ns. The step was negated before the adder, which put a carry chain in front of the adder's own. The spread now adds or subtracts the step with one adder and a carry in (commit 732b0ac), and the merged logic meets setup at +0.145 ns (commit a2c6fbf).

Relock that did not see a beating tank
  With the relock rules of the first logic, the logic bench's three cases of a tank beating 1, 2 and 3 % off three times the ring raised ``locked`` 60, 53 and 4 times without a TANK run. Relock checked the tank over windows shorter than LOCKED's, and the attempts cleared on every entry to LOCKED. Relock now checks over LOCKED's own window, a loss of lock in the first LOCKED windows drops the tank code, and the attempts clear only after a full tracking period. All three cases pass.

Loop and divider
----------------

A divider cell that the whole deck could not start
  The divider cell reordered for the crossing at ff, 1.14 V and 125 C divided at every corner in its own bench, but in the CI rehearsal of commit 5c6a122 the loop bench's pinned run of the whole deck at tt found no operating point with it, and the old cell went back for a while. The operating point had to find the dynamic state of every TSPC flop on its own, which failed at tt with the new cell and at fast with either cell. The pinned run now sets every divider flop to one consistent state by .ic, and the cell is in the design (commit f2f8243). The pinned run finds its start at tt, slow and fast (``signoff sim`` of the loop bench on commits 6ccedd6 and 8e6d224).

The step run's correction changed sign
  With the pipelined MASH, the whole transistor step run's zero-node correction came out negative at every corner for the same 1 ns reference lead (-0.67, -0.84 and -0.71 mV at tt, slow and fast, ``signoff sim`` of the loop bench on commit ab57c0c, against +1.31, +1.45 and +1.51 mV in the CI run of commit 7234187). A single lead run against one divider edge carries a start effect of about -2.3 mV, which both runs now show, on top of the MASH's phase. The loop bench then made a lead and a lag run from one loaded state with the same MASH sequence, and the correction was their difference (+2.47, +2.50 and +3.01 mV at tt, slow and fast, ``signoff sim`` of the loop bench on commits 6ccedd6 and 8e6d224). Both runs still started about 1.7 ns from lock, because the decks reset the MASH (design review W1). With the MASH loaded inside its cycle the lead run's zero node rises and the lag run's falls at every corner (the closed loop document).

Divider stopped at slow ring clocks
  With the old cell at ff, 1.14 V, 125 C and best passives, the mmd bench's slow-clock case gave at most one output edge in 11 of its 15 cases (every modulus from 4 to 8 at ring periods of 3 and 4 ns, and modulus 8 at 1.875 ns). In flops A and M the clocked PMOS sat on the far side of the input pair, so charge sharing lifted the held-low node at each clock edge, and over a long high phase the next node bled away until the flop fell back and the cell divided by 1. The clocked PMOS of flops A and M now sits next to the latch node (the cell in the design), and the mmd bench keeps the slow-clock case at every corner and crossing (doc/crossings.rst).

CI at 842 CPU minutes
  ``.ci/run`` on a clean clone of commit 21a484a took 842 CPU minutes and 120 minutes on eight cores. Every bench ran longer than its figure needed: the range bench ran each of its 64 band ends as a deck of its own and counted the tank at every band near 1.6 GHz, the model bench counted 31 ring edges a window, the spur bench recorded 36 ring periods after 30 ns, the pump bench ran 16 locked periods, the loop bench counted its pinned run for 50 ns, and two circuit faults each reran the model bench at three corners. Each of these is now cut to what its figure needs, and every cut was measured once against the longer run (the characterisation, tank swing bench, spur, pump and model documents). After that cut CI still took 319 CPU minutes against 200 (the CI run of commit aa17a2b), most of it in the 90 ns tank verdict runs of the swing bench and the loop's preset. Two more cuts of the tank searches, the model's characterisation and the faults brought it to 243 (commit 4d49cfe) and then 186 CPU minutes (commit a1175fc).

Loaded state moved by uic
  The first closed-loop decks loaded the pinned run's end state with .ic and ``uic``. ``wrnodev`` writes only the circuit's nodes, so with ``uic`` the kit's transistors started from internal nodes at zero: in the probe deck at tt vctrl moved by 57 mV and the supply drew 1.6 A within 50 fs, and a two-inverter test lost 0.44 V on a node that should have held. The decks now load the state without ``uic``, so the operating point holds every written node and solves only the devices' internal nodes. The coil's nodes are left out, since no operating point has both ends of an inductor held apart, and the tank starts from rest.

Output buffer admittance set by the previous sweep
  Dropping the pump deck's down sweeps that no table reads changed the disabled output buffer's input admittance at fast and 125 C from 66.2 + j97.8 uS to 79.4 + j51.0 uS. The buffer's latch has two DC states, and the AC analysis starts from the solution of whichever sweep ran last. Code 7's down sweep therefore stays, last before the AC analysis, and with it the deck gives the same admittance, filter impedance and pump tables as before at every corner and temperature (the characterisation document). A deterministic start for that analysis is still to be made.

Tank decks held too far from a settled ring
  Starting the swing bench's tank decks from the ring's settled state with every node held, the ring buffers and the phases included, made the operating point fail at slow and -40 C (code 12). The decks now hold only the ring, the V-to-I and the bias, without uic, and leave the buffers and phases to the operating point (the tank swing bench document).

Hot-end search start never taken
  The swing bench's wider lock range at 125 C was first tested with bash arithmetic on the run's temperature. signoff gives that temperature as a decimal (125.0), which bash arithmetic cannot read, and inside an ``if`` the error only took the other branch, so a run at tt and 125 C searched from the old start (codes 2, 1, 15 and 0 before the kept code 7, ``signoff sim`` before commit fbff71d). The comparison is now made by awk, and the same run took codes 0 and 15 and kept code 7.

Step runs started in lock
-------------------------

The loaded MASH lost the pinned run's first divider edge
  The wrapper clocked the MASH only after it had seen ckdiv low on a change. A deck whose ckdiv starts low at the operating point gives Icarus no change at time 0, so the first rising edge only armed the clock, and the MASH ended one word behind the edge count. A hand step run at tt then loaded a state one edge ahead: moduli 6, 6, 6, a first divider edge 3.75 ns late and errors of +3.5 ns. The wrapper now also arms at 1 ps when ckdiv is low. The Icarus test of the loaded MASH runs a copy whose clock starts low, which gave 20 misses in 30 words with the old wrapper and none with the new.

Reference placed short by its buffer
  The reference's kit buffer delays it by about 0.11 ns at tt, so a source delay set to the divider's mean phase less 1 ns gave a three-cycle mean near 0.89 ns. The bench now measures the buffer's delay on the first pinned run (its first reference edge less the source's delay) and on the settling run's short first run, and subtracts it from every placement.

Bench script edited while it ran
  A ``signoff sim`` of the old loop bench at tt, the baseline for the charge meter, ended in a shell syntax error after its step run, because ``benches/loop.sh`` was rewritten while the bench ran and bash reads a script as it goes. Its records up to the lead run were complete and served only the meter comparison. The bench script is no longer edited while a run of it is under way.

No operating point for the pinned run at fast with the logic's input cells
  Once ckdiv's clock root and the kit flip-flops on amp_ok, vc_hi and vc_lo were added, the pinned run at fast found no operating point: dynamic and true gmin stepping and source stepping all failed, in 71 s. A copy of that deck without the new cells, and one with .ic on the new flip-flops' Q and latch nodes (Q low, as pfd_ic sets the PFD's), both converged by source stepping. The pinned deck now sets the three flip-flops' nodes by .ic (logic_ic), and the loaded decks take them from the pinned state.

Pinned run without gmin stepping at fast
  With gmin stepping turned off in the loop decks (``gminsteps=0``), the pinned run at tt reached the same end state in 8,443 Newton iterations against 11,559, but at fast it found no operating point, since source stepping alone failed (``signoff sim`` of the loop bench at fast on commit 5c8fb0e). Source stepping succeeds there only after the two failed gmin attempts, so the order of ngspice's operating-point methods matters for this deck. The decks keep gmin stepping (commit f97cd0e).

Range and swing benches
-----------------------

Range bench's low end at fast rests on a start transient
  At fast, band 24 at 0.425 V (code 15) is judged not to follow with a largest drift of 0.1004 cycle against the 0.1 limit, and that drift is reached between 25 and 28 ns, while the ring still settles from its operating point. Read from 28 ns the same record gives 0.090, from 30 ns 0.051 and from 40 ns 0.061, with no slip to the end of the 96 ns run (``signoff sim`` of the range bench at fast on commit 4837ca3, ``tank_end0/tank_b24_v0425_code15.txt``). So range_low at fast is 1.4808 GHz (band 23 at 0.425 V), where the tank in fact follows down to about 1.4489 GHz (band 24), as the settled-ring trial in the characterisation document also found. The row holds either way (at most 1.56 GHz). This finding is open. The fix would open the end runs' follow window at 30 ns, or start them from the settled ring with a window of at least 45 ns, and record the new range_low and band_overlap at fast. It is not made, because it moves a row's figure.

Swing bench window opened too early
  Opening the verdict window earlier than 15 ns reads pull-in as slip. On the chip configuration's record at slow and -40 C, code 12, which follows, shows a largest drift of 0.125 cycle over 12 to 40 ns against 0.070 over 15 to 40 ns, so a window from 12 ns would call it slow and move the kept code. The window keeps its 15 ns start, and only its end moved (15 to 40 ns).
