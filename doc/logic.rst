Calibration and control logic
=============================

The logic runs on three clocks. The reference (REF, 100 MHz) clocks the registers, the sequencer, the band search, the tank trim and the counting windows that check lock. The divider output (ckdiv) clocks the MASH and its spread profile, which set the modulus ``p[3:0]``, and keeps a running sum of the moduli. The tank clock divided by 16 (cktank) only clocks a counter. The top is ``rtl/amelok_logic.sv`` with one module a file beside it, and every output on REF comes from a flop that reset sets. Most of the logic is only needed during calibration or when the bus writes, so it sits behind the kit's clock gates and in LOCKED the clock reaches little more than the MASH, the spread and the window counters (see Lean structure below).

================== =================================================================== ================================
Clock              Contents                                                            Constraint for the flow
================== =================================================================== ================================
REF, 100 MHz       registers, sequencer, band search, tank trim, counting windows      10 ns
ckdiv              MASH 1-1, spread profile, modulus hold, sum of moduli, answer to    four periods of the fastest ring
                   the windows' sample requests, copy of the ratio and spread          that BAND can select, less jitter,
                   registers                                                           and the divider's setup on p[3:0]
                                                                                       as an output delay on p
cktank             Gray-coded edge counter                                             its own period less jitter
================== =================================================================== ================================

Lean structure
--------------

The logic holds one copy of each word in each clock domain. The ratio and spread registers are the only REF copy of what ckdiv needs (see Clock crossings), and ckdiv keeps one copy beside the spread's running ratio. The trim chooses its code as the codes come in, each window keeps one count of each kind, every counter is as wide as its window, and the threshold search takes its trial bit from ``thr`` itself. The spread's step sign and reload are combinational again, since they were registered only to meet a ckdiv period that also held the divider's setup.

Every group that only calibration, the bus or a rare event uses is clocked through the kit's clock gate ``sg13g2_lgcp_1``. ``rtl/clock_gate.sv`` instantiates the cell when ``SYNTHESIS`` is defined (read_slang defines it, and so does the flow) and a latch-and-AND model of it otherwise, for Verilator and Icarus. Each gate opens only when some flop behind it can change, so a gated group behaves exactly as it would on the free clock. The table gives the flip-flops of ``make logic-flops`` on commit c7cea9e (Yosys, generic synthesis with the kit's typical Liberty for the gate cells) by group.

============================================= ======= ========= =========================================
Group                                         Clock   Flops     Clock in LOCKED
============================================= ======= ========= =========================================
MASH                                          ckdiv   80        free
spread profile (running ratio, half count)    ckdiv   45        free
sum of moduli and the modulus before p        ckdiv   16        free
ckdiv Gray counter                            ckdiv   9         free
cktank Gray counter                           cktank  9         free
window phase, sample handshake, report        REF     13        free
trim's tracking timer                         REF     6         free
synchronisers and reset synchronisers         all     26        free
crossing request and arrival flops            both    2         free
copy of the ratio and spread registers        ckdiv   61        gated, opens when a register arrives
sample of the sum of moduli                   ckdiv   13        gated, opens at each sample request
Gray samples, window counts and checks        REF     73        gated, opens for 3 cycles a window
registers, event counters, crossing slot      REF     131       gated, opens on a write or counted event
sequencer                                     REF     36        gated, opens on a window report or rail
band search                                   REF     25        gated, idle in LOCKED
tank trim and threshold search                REF     44        gated, opens for a tracking search
outputs and mode bits                         REF     9         gated, opens when one of them changes
total                                                 598       206 on a free clock
============================================= ======= ========= =========================================

So in LOCKED the clock runs all the time only into the MASH, the spread, the lock windows' counters and handshake, the trim's timer and the synchronisers: 206 flip-flops (32 on REF, 163 on ckdiv, 11 on cktank). The gated groups in the table take a few clock edges in every 256-cycle window. The logic's power in LOCKED with the spread on is the flow bench's figure from a gate-level activity file after clock-tree synthesis (row logic_power), not a count of flip-flops.

Ports
-----

============ ===== ====== ======================================================================
Port         Dir   Width  Function
============ ===== ====== ======================================================================
ref_clk      in    1      100 MHz reference
rst_n        in    1      asynchronous reset, active low, released on each domain's own clock
ckdiv        in    1      divider output
cktank       in    1      tank clock divided by 16 (100 MHz at lock), may stop
amp_ok       in    1      peak detector comparator, synchronised into REF
vc_hi        in    1      vctrl above 0.75 V, synchronised into REF
vc_lo        in    1      vctrl below 0.40 V, synchronised into REF
reg_addr     in    5      register address
reg_wdata    in    16     write data
reg_we       in    1      write enable, taken at the REF edge
reg_rdata    out   16     read data, combinational from reg_addr and the registers
p            out   4      divider modulus, changes just after the rising edge of ckdiv
band         out   5      ring band
tank         out   4      tank code
icp          out   3      pump current code
thr          out   4      peak detector threshold code
pre          out   1      1 presets vctrl to 0.575 V with the loop open
bias_en      out   1      bias and ring enable, low only in reset
out_en       out   1      output clock enable
locked       out   1      state LOCKED
error        out   1      state ERROR
============ ===== ====== ======================================================================

Sequencer
---------

Reset leaves the logic in BIAS with ``pre`` high, the output off and ``p`` held at 4. The sequencer then walks through the states below. The times in the last column are from the behavioural test (``tests/rtl/logic_tb.sv`` on commit c7cea9e), whose ideal loop locks as soon as ``pre`` falls, so LOCKWAIT's figure there is the logic's own minimum and the real loop adds its settling time.

========= ==== ============================================================= ============================================ ==========
State     Code Action                                                        Exit                                         Time
========= ==== ============================================================= ============================================ ==========
BIAS      0    bias and ring start, vctrl preset                             after 100 REF cycles                         1.0 us
BAND      1    vctrl preset, p = 4, band search                              CLOSE, or ERROR when the ring does not run   15.4 us
CLOSE     2    vctrl released, MASH at the ratio, spread off                 LOCKWAIT after 16 cycles                     0.16 us
LOCKWAIT  3    64-cycle windows, 256-cycle windows with a tank code held     TANK (first lock) or LOCKED (relock),        2.1 us
                                                                             BAND, or ERROR on the third failure
TANK      4    one 39-cycle window a code, threshold search on each          LOCKED, or ERROR when no code passes         6.4 us
LOCKED    5    output on, spread on, 256-cycle windows, tank tracking        CLOSE on a failed window, BAND on a rail,
                                                                             ERROR on the third failed attempt
ERROR     6    output off, vctrl preset, p = 4, cause in STATUS              restart bit or manual mode
MANUAL    7    overrides drive band, tank and icp, loop closed, MASH on      manual bit cleared (then BIAS)
========= ==== ============================================================= ============================================ ==========

A cold start therefore takes about 25.1 us plus the loop's settling in LOCKWAIT, against the specification's 30 us. The logic bench around the model locks at 25.10 us at all three corners, and so does the model's cold start on the logic bench's tt parameters (``amelok-model rows tests/cases/logic/tt.txt --no-ramp``, both on commit c7cea9e).

The outputs follow the state. ``pre`` is high in BIAS, BAND and ERROR, and ``p`` is held at 4 in the same states. ``locked`` is high in LOCKED only. ``out_en`` is high in LOCKED, in MANUAL when the manual enable bit is set, and in CLOSE and LOCKWAIT after a loss of lock when gating is off. The spread runs in LOCKED and MANUAL when its control bit is set.

Band search
-----------

With vctrl preset to 0.575 V and ``p`` held at 4, the search counts ckdiv edges in 64-cycle windows of REF. The sequencer first waits 800 cycles (8 us) in BAND on its own timer for the pump's preset, and then starts the search. The pump bench, which holds the V-to-I's input at 0.575 V, takes vctrl from 0 V to vpre in 4.8 to 7.9 us at the corners. In the top level the V-to-I follows vctrl, so the preset is slower and at tt and slow the wait ends before vctrl reaches vpre (the datasheet, Start-up). It runs a binary search over ``band[4:0]`` from the top bit down. A trial band whose ring runs at or above N times REF keeps its bit, because a higher code adds capacitance and slows the ring. The result is the highest band that is still fast enough. That band and the next one up are counted again, each over one 128-cycle window, and the nearer of the two to the target is kept (the lower one on a tie). One ckdiv count in a 64-cycle window is 1.2 % of the ring frequency, and the longer window halves that, so the choice holds where the two bands lie 2 to 4 % from the target on either side. A ring that gives no ckdiv edges at the band kept ends in ERROR with cause 1.

Counts and target are compared in 1/256 of a ring cycle. A window of 64 cycles holds 64 N ring cycles, so at 16/3 the target is 85.3 ckdiv edges. Each count is good to one edge (1.2 %), well inside the band step of at most 5 %. The search makes five counts of about 80 cycles and two of about 144.

The pump current code follows the band through a table in ``rtl/icp_table.sv``, since the loop gain is calibrated by band (see the architecture's Loop section). Bands 0 to 13 take code 5 and the rest code 4. From ring and pump runs at every corner and at -40, 27 and 125 C, this holds Icp R Kv / N within 0.79 to 1.18 of typical with the band fixed at power-up (doc/pump.rst).

========= ====
Band      icp
========= ====
0 to 13   5
14 to 31  4
========= ====

Lock detection
--------------

Lock is checked over counting windows on REF. At each window boundary the logic samples the cktank and ckdiv Gray counters and asks the ckdiv domain for its sum of moduli since the last boundary. The three counts are reported 12 cycles later.

================ ============ ==========================================================
State            Window       Pass
================ ============ ==========================================================
BAND             64, 128      (counts only, for the search)
LOCKWAIT         64 cycles    ckdiv count without a slip and vctrl inside the window; three passing windows in a row declare lock
LOCKWAIT, relock 256 cycles   the same and the tank count, with a tank code held; two passing windows in a row declare lock
TANK             39 cycles    ckdiv count and tank count, for the code under test
LOCKED           256 cycles   ckdiv count and tank count, and one failure is a loss of lock
================ ============ ==========================================================

The ckdiv count passes when it is within one edge of the window's length. In LOCKWAIT the ckdiv count summed over the run of passing windows must also stay within one edge of REF's, because a locked loop never slips a cycle. A ring 2 % off gives 65 edges in 64 cycles and would pass window by window, but it slips four edges in three windows. The tank count passes when ``|16 T - 3 R| <= 16 tol``, where T is the cktank count, R the sum of the moduli over the window and tol the TOLERANCE register (2 after reset). R is the ring's cycle count. The divider loads a word one output cycle after it is presented, so the period that ends at an edge used the word before the one on ``p``, and the sum adds that word. We need at least two counts of tolerance because the ring count and the REF window differ by the divider's edge wander (up to two ring cycles) and the modulus latency (up to three). With a tolerance of one count, 2 to 3 % of locked windows fail once the spread is on (the design review, P3). A tank just outside its lock range beats as slowly as 1 %, so the windows in LOCKED are 256 cycles long.

The output frequency check rests on the tank count alone. A tank that is off by 8 % still oscillates at about half its locked swing, so the peak detector cannot tell that the output is not three times the ring.

Tank trim
---------

TANK runs with the loop closed at 1.6 GHz and the spread off. Each of the 16 codes gets one 39-cycle window. During the window the threshold search sets ``thr[3:0]`` bit by bit and keeps a bit when ``amp_ok`` is high, so the level is the highest threshold the swing reaches. The first step waits 13 cycles for the new code to settle through the detector's 50 ns average, and the other three wait 8 cycles each. The choice is made as the codes come in, so no table of levels is kept. The trim holds the highest level among codes that pass the tank count and the first and last code of the first run of passing codes at that level. A passing code at a higher level starts a new run, and any code that fails or lies lower ends the run. The centre of the run (the lower of the two middle codes for an even run) is kept. For example, with codes 3 to 9 passing and levels 9, 10, 11, 11, 11, 10, 9, the run is 5 to 7 and the kept code is 6. When the codes at the highest level are split, the centre of the first run is kept. No passing code ends in ERROR with cause 3.

In LOCKED the trim measures the current code again every 39 of LOCKED's windows (9,984 cycles, 99.8 us). Its timer counts window marks in LOCKED only and holds its count through a loss of lock, so a loop that loses lock now and then is still tracked. If the level has dropped below the reference (the level kept at the last search), the code moves one step at a time in one direction. The trim keeps going while the level improves, at most three codes out. When a step does not improve the level, the code returns at once and the search ends, so a search never visits codes on both sides of its start. When the very first step fails, the next search starts on the other side, and only a second failure makes the lower level the new reference. A search that improved goes the same way next time, since drift tends to continue. Every move is counted in MOVE_COUNT. Each move steps the output phase, so moves are made only after a drop.

Leaving LOCKWAIT and LOCKED
---------------------------

LOCKWAIT returns to BAND when 1,000 cycles (10 us) pass without lock. A vctrl held at a rail keeps every window from passing, so it ends the same way, and LOCKWAIT needs no rail count of its own. Each such return is a failed attempt.

In LOCKED a failed window is a loss of lock and returns to CLOSE, keeping band and tank code. The relock in LOCKWAIT then checks the tank over LOCKED's own 256-cycle window, because a tank just outside its lock range beats as slowly as 1 % and passes a 64-cycle window up to about 3 %. Two passing windows in a row return to LOCKED. A loss of lock in the first three windows after entering LOCKED means that the code itself is suspect, so it clears the tank's validity, the next lock runs TANK again, and the loss counts as a failed attempt. The attempts clear only after a whole tracking period in LOCKED with no loss of lock, never on entering LOCKED. The third failed attempt ends in ERROR with cause 2. For example, when every code beats 1 % off three times the ring, LOCKED fails its next window, the relock fails for 10 us, BAND and TANK run, the new code fails in its first window twice more, and the logic is in ERROR about 50 us after the tank moved (logic bench, case tank_beats_1pct).

A vctrl held at a rail for 1,000 cycles in LOCKED means that the ring has run out of pump range, which a relock cannot mend, so it returns to BAND and TANK runs again. The sequencer's timer counts those cycles, since LOCKED has no other use for it. Every exit counts as a loss of lock. Whether a loss of lock turns the output off is the gate bit in CONTROL. The output is always off in BAND, TANK and ERROR.

Manual mode
-----------

The manual bit skips calibration. ``band``, ``tank`` and ``icp`` come from OVERRIDE, ``pre`` is low, the MASH runs at the ratio (with the spread when its bit is set), and ``out_en`` follows the manual enable bit. Clearing the manual bit restarts from BIAS.

Spread profile
--------------

The spread subtracts a triangular offset from N on ckdiv. The ratio that the MASH takes falls by SPREAD_STEP (in units of 2^-24) every ckdiv cycle for SPREAD_HALF cycles, then rises back to N, so the depth is SPREAD_STEP times SPREAD_HALF and the rate is the ckdiv rate over twice SPREAD_HALF. After reset, 282 times 1587 gives 447,534 / 2^24 = 0.02668 off N = 16/3 (0.500 %) at 100 MHz / 3174 = 31.5 kHz, so the mean ratio runs from 5.307 to 5.333. The profile keeps only the ratio itself, not the offset, so every sweep must end exactly at N. For this reason any ratio or spread register that arrives in ckdiv restarts the profile from N, and the depth must stay below 2^24 (one unit of N), which the reset values do by far.

MASH
----

The MASH 1-1 (``rtl/mash.sv``) has two 24-bit accumulators. The second adds the first one's registered residue, a cycle late, so c1 is delayed once to line up with c2, and the modulus ``p = int + c1 + c2 - c2(n-1)`` is registered from the carries two cycles after them. It stays within ``int - 1`` to ``int + 2``. Every adder in it has two operands, so that each one maps to a fast adder within one period of the fastest ckdiv. At 16/3 the moduli run from 4 to 7. The MASH's output is a register that changes only just after the rising edge of ckdiv. In the logic its ratio is the spread profile's own register, and a multiplexer after the MASH holds ``p`` at 4 during calibration.

At 16/3 the first stage repeats every three cycles, and the second stage's residue drifts so slowly that it holds one of three period-three patterns for microseconds at a time. The optional dither breaks that up. We XOR bits 3:0 of a 16-bit LFSR into bits 19:16 of the residue that the second stage adds, a change of up to 15 x 2^16 / 2^24, nearly a sixteenth of a modulus. The second stage adds only c2 - c2(n-1) to ``p``, so the dither moves no mean, and over any stretch the moduli still sum to within one of the first stage's carries. What it costs is jitter, because the MASH's noise is no longer a tone near 33.3 MHz but spreads into the loop's band. The spur document gives both figures. The LFSR runs whether or not the dither is on, and the XOR adds one gate ahead of the second adder.

=========== ========= ===================================================
Port        Width     Function
=========== ========= ===================================================
ckdiv       1         divider output, rising edge
rst_n       1         asynchronous reset, active low (p holds 5)
ratio_int   4         integer part of N, 1 to 13
ratio_frac  24        fractional part of N, in units of 2^-24
dither      1         XORs four LFSR bits into the second stage's input
p           4         modulus for the divider
=========== ========= ===================================================

Clock crossings
---------------

================================= ============= =====================================================================
Signal                            Direction     Crossing
================================= ============= =====================================================================
rst_n                             into each     asserted at once, released through two flops on the domain's clock
amp_ok, vc_hi, vc_lo              into REF      two-flop synchronisers
hold, spread on, dither           REF to ckdiv  REF flops, then two-flop synchronisers
ratio and spread settings         REF to ckdiv  one register at a time, with a toggle request and a toggle acknowledge
cktank edge count                 to REF        9-bit Gray counter, two flops sampled at the boundary, decoded on REF
ckdiv edge count                  to REF        9-bit Gray counter, two flops sampled at the boundary, decoded on REF
sum of moduli                     ckdiv to REF  toggle request from REF, held 12-bit word and toggle acknowledge
================================= ============= =====================================================================

The ratio and spread registers have one copy on REF, the bus registers, and one on ckdiv. Because the bus cannot be made to wait, the register block keeps the register in flight still instead. A write marks its register for the crossing, and when no request is open the lowest marked register is sent. A write to the register in flight goes into a 16-bit slot, and a later write to it replaces the slot, since the last write is the one that counts. The slot reads back as written and goes into its register once ckdiv has acknowledged, which marks that register again. So ckdiv never captures a register in motion, and a ckdiv that has stopped just leaves the request pending while the bus goes on writing. The Gray synchronisers take their two samples only in the two cycles after a window boundary, one cycle apart, and hold them until the next boundary. The sum's request leaves REF on a falling edge a cycle ahead of the boundary, and ckdiv answers with the sum as it stood at the edge before the one that took the request. In lock that is the ckdiv edge beside the REF rising edge after the boundary, where the Gray counters are sampled, so the ring count and the tank count cover the same window. The sum restarts at each sample, so the sample is the window's ring count. If the answer has not arrived when the window is reported (a stopped or very slow ckdiv), the window has no ring count and fails. The checks are registered with the report from the Gray counts and the ckdiv sample, which have been still for several cycles by then.

Registers
---------

The bus is synchronous on REF. A write takes effect at the REF edge with ``reg_we`` high, and ``reg_rdata`` is combinational from ``reg_addr``. ``reg_we`` must be set up before that edge like any synchronous input, because it also opens the register block's clock gate. Writing any value to a counter clears it. The counters saturate at 255. Unused addresses read 0.

======= ================ ==== ======================================================================= ==========
Address Register         Type Fields                                                                  Reset
======= ================ ==== ======================================================================= ==========
0x00    CONTROL          rw   [0] manual, [1] spread on, [2] dither, [3] gate the output on loss of    0x000a
                              lock, [4] output enable in manual mode, [5] restart (write 1, reads 0)
0x01    RATIO_INT        rw   [3:0] integer part of N                                                 5
0x02    RATIO_FRAC_LOW   rw   [15:0] fractional part of N, low bits                                   0x5555
0x03    RATIO_FRAC_HIGH  rw   [7:0] fractional part of N, high bits                                   0x55
0x04    SPREAD_STEP      rw   [15:0] offset step a ckdiv cycle, 2^-24                                 282
0x05    SPREAD_HALF      rw   [15:0] ckdiv cycles in half a sweep                                     1587
0x06    OVERRIDE         rw   [4:0] band, [8:5] tank, [11:9] icp, for manual mode                     0x0910
0x07    TOLERANCE        rw   [3:0] tank-count tolerance in cktank counts                             2
0x08    STATUS           ro   [2:0] state, [3] locked, [4] error, [7:5] cause, [9:8] attempts
0x09    RESULT           ro   [4:0] band, [8:5] tank, [11:9] icp, [15:12] tank level
0x0a    LOSS_COUNT       rc   [7:0] losses of lock
0x0b    MOVE_COUNT       rc   [7:0] tank code moves in LOCKED
0x0c    BAND_COUNT       rc   [7:0] band searches that changed the band
0x0d    TANK_WINDOW      ro   [8:0] cktank count of the last window
0x0e    RING_WINDOW      ro   [11:0] sum of moduli of the last window
0x0f    DIV_WINDOW       ro   [8:0] ckdiv count of the last window
======= ================ ==== ======================================================================= ==========

Error causes in STATUS are 0 for none, 1 for a ring that does not run in BAND, 2 for three failed attempts to lock and 3 for no tank code that passes. The ratio and spread settings reach ckdiv a few ckdiv cycles after a write, one register after the other. The fraction takes two writes, and the MASH runs at the value in between until the second one has crossed. Each register that arrives restarts the spread profile.

The window counts are as wide as a 256-cycle window needs: 9 bits for the cktank and ckdiv counts (at most about 350, ckdiv at band 0 of the fast corner in BAND's 128-cycle window) and 12 bits for the ring count (at most about 2,790 at band 0 of the fast corner at -40 C), read with zeros above. The event counters are 8 bits.

Flow
----

The flow bench (``flow/run.sh``) takes the logic through the kit's stock OpenROAD flow once and reads the routed block at the slow and fast corners with a fresh extraction and a 5 % derate. REF is constrained at 10 ns and cktank at 8.265 ns, the fastest tank code pulled to the top of its lock range, divided by 16, less jitter.

ckdiv is constrained at 3.602 ns. That is four periods of the fastest ring that BAND can select, band 0 at vctrl = 0.575 V at the fast corner and -40 C (1.0904 GHz, 0.9171 ns), less a jitter bound of 66 ps. The divider must see ``p[3:0]`` 1.006 ns before the ckdiv edge that loads it (p1 at modulus 4, from a hand transient of ``analog/mmd.spice`` at fast), so ``p`` has an output delay of 1.006 ns against ckdiv. The plan first worded this rule with the setup taken off the period, and the flow used 2.596 ns until the design review's T3. That was wrong, because only ``p`` goes to the divider: every register path on ckdiv was timed 1.006 ns too tight, and setup at slow was missed by 0.22 ns in the spread's offset update, a path that never reaches ``p``. ABC's delay target follows the period (3600 ps).

Power
~~~~~

The logic's power (row logic_power) comes from a gate-level run of the routed netlist. ``flow/locked_tb.sv`` wraps the flow's final netlist, with the kit's Icarus models of the cells, in the behavioural environment of ``tests/rtl/logic_tb.sv``: an ideal loop that holds ckdiv on REF once ``pre`` falls, a ring whose period follows the band, and a tank that follows three times the ring within a lock range of codes. Every clock runs at its locked rate. REF is 100 MHz, ckdiv gives one edge a REF cycle with ``p`` ring cycles in it, and cktank is the tank over 16. The run goes from reset through calibration to LOCKED, waits 100 REF cycles so that the spread's enable has crossed into ckdiv, and then dumps every net of the logic for 2,000 REF cycles (20 us). OpenSTA reads the dump (``read_vcd``) on the routed block with the typical Liberty and extraction, and its ``report_power`` total is ``power_mw``. The flow's vectorless estimate, with every clock at 100 MHz and inputs toggling at 10 % of REF, is printed beside it as ``power_vectorless_mw``.

The bench fails when the netlist does not reach LOCKED within 4,000 REF cycles, when ``locked`` falls in the window, when the window's mean modulus is not at least 0.1 % below 16/3 (no down-spread), when the dump is missing, empty or shorter than 20 us, when any cell pin of the netlist gets no activity from the dump, or when the power report has no total.

The cells run without delays. Icarus 13 splits the escaped instance names of the flow's SDF at their dots and places almost none of its delays, so glitches are not counted. We compared the netlists of commits 735c2ee and d1f103e with the same testbench run on their RTL. Each pair locked at the same time (25.695 and 25.055 us), and ``p`` made the same changes at the same times over the window (1,437 and 1,417 changes).

Results
~~~~~~~

The runs below are ``signoff sim signoff/amelok.toml flow --corner tt``, on the logic before the lean rework (commit 739e337), on an early state of the lean logic (commit d1f103e), on the lean logic as merged (commit a2c6fbf) and with the MASH's dither moved to the second stage (commit 840e68b). The bench's CPU minutes were taken beside other work on the machine.

=============================== ============= ============= ============= ============= =========================================
Figure                          739e337       d1f103e       a2c6fbf       840e68b       Limit
=============================== ============= ============= ============= ============= =========================================
violations after routing        0             0             0             0             0 (flow_drc)
setup slack, slow (ns)          +0.394        -1.136        +0.145        +0.189        at least 0 (flow_setup)
setup slack, fast (ns)          +1.862        +1.681        +1.761        +1.817        at least 0 (flow_setup)
hold slack, slow (ns)           +0.154        +0.125        +0.138        +0.118        at least 0 (flow_hold)
hold slack, fast (ns)           +0.065        +0.083        +0.075        +0.060        at least 0 (flow_hold)
cells (fillers left out)        8,366         6,947         6,461         6,469
flip-flops                      1,046         599           600           600
core area (um2)                 297,591       206,842       202,740       202,740
power in LOCKED (mW)            9.54          2.71          2.72          2.67          at most 3 (logic_power)
vectorless power (mW)           20.5          10.7          11.0          9.78
LOCKED after reset (us)         25.695        25.055        25.145        25.145
bench CPU (minutes)             22.26         19.56         24.45         19.98
=============================== ============= ============= ============= ============= =========================================

The early lean state missed setup at slow by 1.136 ns in the spread profile's ratio update, where the step was negated ahead of the adder. The merged logic forms the update in one adder with a carry in (``rtl/spread.sv``) and meets setup at both corners. Synthesis prints an ABC failure (return code 134) for the top module with either logic. ABC writes its mapped result and then stops on an assertion in the ``&verify`` step that follows, so the top module's mapping is used but not checked by ABC.

Tests
-----

The tests run under ``make rtl-test``, which ``make test`` runs, together with the lint (``verilator --lint-only -Wall``) of the MASH, its wrapper and the whole logic, and the synthesis of ``mash`` and ``amelok_logic`` in Yosys with ``check -assert``. The logic's synthesis reads the kit's typical Liberty, so its clock gates are the kit's cell.

``tests/rtl/mash_tb.sv`` runs the MASH for 3 x 2^16 cycles at 16/3, at the spread's low end (N = 5.307) and with dither. The sum of the moduli must stay within 2 of the ratio times the cycle count, and every modulus within 4 to 7. ``tests/rtl/mash_words.sv`` writes the first 20,000 moduli from reset with the dither off and on, and the model's tests (``make model-test``) require its C++ copy of the MASH to give the same words.

``tests/rtl/count_check_tb.sv`` checks the window tests on both sides of their limits. A tank count 2 counts off either way passes and 3 fails, and so does a ring count just inside and just outside the tolerance. A window without a ring count fails, and the ckdiv count passes at one edge off and fails at two.

``tests/rtl/logic_tb.sv`` runs the whole logic in a behavioural environment. Its ideal loop holds ckdiv on REF as soon as ``pre`` falls, its ring's period follows the band, and its tank follows three times the ring only within a lock range of codes, with a flat-topped level. It checks the cold start (band, icp, tank and outputs), the spread's depth and rate and no loss of lock with it on, tracking in both directions, a railed vctrl, the relock, manual mode, a tank out of reach, a loop that never locks, the band choice in both orders, the output gating on a loss of lock and a restart during the band search. It then runs the band search once for each band from 0 to 31, with the ring placed so that band is the nearer, and requires that band and the pump code that the table above gives it. This environment has no loop dynamics. The closed-loop logic bench around the model is the test of the logic with the loop.

The ring count in LOCKED must show a down-spread of the programmed depth. With N and the depth D read from the registers (both as ratios) and the window W = 256, every count must lie above (N - D) W - 2 and below N W + 2, because the MASH 1-1 moves a window's sum of moduli by less than two cycles either way. At the reset values that is 1356.5 to 1367.3, and an up-spread of the same depth reaches 1373. The Icarus test reads RING_WINDOW at every REF cycle of its 4,000-cycle spread run, from LOCKED's second window on, since the first report after a window restart covers only part of a window. The lowest count read must also fall below (N - D/2) W. Its environment also counts the ring's own cycles in every 256-cycle window while ``locked`` is high (145 windows over the whole test). The logic bench's ``spread_on_off`` case reads RING_WINDOW at every reference edge against the same bounds, and its spread depth is signed, so an up-spread reads negative.

``make mutation-test``, part of ``make test``, plants bugs that these checks must see. It applies each patch in ``tests/mutations`` to a copy of the tree in a temporary folder, builds the copy, and runs the Icarus test and the logic bench there. Each mutation must fail both. The target also fails when a patch does not apply with its exact context, when the copy does not build, or when a test prints no result. It takes about one CPU minute. On commit f3c180b it gave:

=============== ================================================== ==================================================
Mutation        Change                                             Failed checks
=============== ================================================== ==================================================
icp_all_four    every band takes pump code 4 (``icp_table.sv``)    icp at every band (Icarus), cold_start_slow
spread_upward   the step is added where it should be subtracted    spread depth, ring count, ring count low, ring
                and the other way round (``spread.sv``)            in LOCKED (Icarus), spread_on_off (depth
                                                                   -0.501 %)
=============== ================================================== ==================================================

The up-spread is planted where the spread chooses the sign of its step, since the profile forms the ratio itself.

``tests/rtl/crossing_tb.sv`` writes the ratio and spread registers 3,000 times at random, in back-to-back bursts and after gaps, with ckdiv stopped for up to 40 REF cycles now and then. Every hundredth write is followed by three writes in a row to one register, so that the last waits in the slot, and by a quiet spell after which ckdiv's copy must equal the registers. Every register must read back its last write at once, and every value that ckdiv's copy takes must be made of values written to each register.

The logic bench (``benches/logic.sh``, ``model/logic_bench.cpp``) closes the Verilated logic around the model. Besides the cold start, band search, trim, tracking, lock exits, spread and MASH cases, three cases move every tank code to beat 1, 2 and 3 % off three times the ring 20 us after lock (tank_beats_1pct, tank_beats_2pct_ungated with the gate bit cleared, and tank_beats_3pct). In each one ``locked`` must fall, every rise of ``locked`` must follow a TANK run, the logic must end in ERROR with cause 2, and ``out_en`` must follow the gate bit at every REF edge. All three pass on commit c7cea9e (ERROR about 50 us after the change, two TANK runs), and with the RTL of commit 4c62356 they fail with 60, 53 and 4 rises of ``locked`` without TANK.

The reset test (``tests/rtl/reset_tb.sv``, ``make logic-reset``) runs REF, ckdiv and cktank at unrelated periods with random inputs, applies reset and counts the output bits that are x or z at every REF cycle for 8,000 cycles. In the second half the register bus writes random data at random addresses. It prints one line, ``reset_unknowns = N``, and exits non-zero only when it could not run. ``make rtl-test`` requires N = 0.
