Amelok datasheet
================

Amelok multiplies a 100 MHz reference to 1.6 GHz and spreads it 0.5 % downwards at 31.5 kHz, for the clock tree of a system-on-chip on IHP SG13G2 (1.2 V +-5 %, -40 to 125 C). A fractional-N loop locks a coupled differential three-stage ring to 533.3 MHz. The ring's six phases drive an edge combiner that injection-locks an LC tank at three times the ring, and a CML-to-CMOS buffer drives the clock tree from the tank. Calibration logic picks the ring band, the pump code and the tank code after reset, keeps the loop locked while the spread runs, and is programmed over a small register bus. Only the combiner's switches, the tank and the output buffer run at 1.6 GHz.

::

   REF ─► PFD ─up/dn─► CP ─► LPF ─vctrl─┬─► VtoI ─iring─► RING (band[4:0]) ─6 phases─► RINGBUF ─ph0..5─► COMBINER (tank[3:0]) ─n1,n2─► OUTBUF (en) ─► CLKOUT, 300 fF
           ▲            ▲ icp = k·iring │                                                  │ ckring             │                 │ ckfree
           │            └───────────────┼── (mirror from VtoI) ◄───────────────────────────┼────────────────────│── COIL (pi, Q 10)├─► TANKDIV ÷16 ─cktank─┐
           │                            └─► VCMON ─ vc_hi, vc_lo ─┐                        │                    │                                        │
           └──── ckdiv ◄── MMD 4..15 ◄── p[3:0] ◄── LOGIC ◄───────┴── amp_ok ◄── PEAKDET ◄──┼────────────────────┘                                        │
                                                    ▲ (MASH, spread, sequencer, band search, icp table, tank trim, lock detect, registers)              │
                                                    └────────────────────────────────────────────────────────────────────────────────────────────────────┘
   BIAS (beta multiplier) ─► VtoI, tail, CP, PEAKDET, VCMON

The combiner core is the one drawn block, and every bench that holds it simulates its extracted netlist (capacitance only). Every other block is a schematic with estimated wire loads, and the model is fitted to the blocks at each corner. Each figure below names its run and says whether it comes from the model, the schematics or the extracted core.

Operation
---------

The ring's six phases drive six arms of two series NMOS switches. The arms (ph0, ph2), (ph2, ph4) and (ph4, ph0) steer the tail current into n1 for 60 degrees each, and their complements steer it into n2, so the tank sees a current at three times the ring. A wide cross-coupled PMOS pair commutates the same current. The tank follows three times the ring over 7 to 15 % either side of its natural frequency (CI run of commit 7234187, model bench characterisation, extracted core), and a 4-bit bank keeps that natural frequency near 1.6 GHz at every corner.

The loop is a tri-state PFD of kit flip-flops, a current-steering pump whose current is a fixed fraction of the ring's supply current, and a passive second-order filter of rppd and cap_cmim with its zero at 180 kHz and its C2 pole at 7.3 MHz at tt. The V-to-I converter feeds the ring's rail from vctrl and gives the pump a copy of the ring's current. The divider is a chain of three TSPC 2/3 cells with range extension (moduli 4 to 15). A MASH 1-1 on ckdiv sets the modulus once per divider cycle, and the spread subtracts a triangle from the ratio ahead of it. With the spread off at N = 16/3 the moduli run 6, 4, 6, and with the spread on they stay within 4 to 7.

The tank is divided by 16 (cktank) so that the logic can count it against three times the ring. The peak detector tells the logic whether the swing reaches a 4-bit threshold, and a clocked window comparator tells it when vctrl leaves 0.40 to 0.75 V.

============ ================================================================
Block        Function
============ ================================================================
bias         beta multiplier with rppd and a start-up leg, vpre at 0.479 vdd
vtoi         rppd-degenerated transconductor, PMOS mirror into the ring's rail
ring         coupled differential three-stage ring, 5-bit band bank
ringbuf      level-restoring buffers, six phases and ckring
combiner     1.2 mA tail, six arms, PMOS pair, 4-bit tank bank (drawn)
coil         6 nH differential pi model, Q 10 at 1.6 GHz and 27 C
outbuf       AC-coupled self-biased pair, enable retimed on the clock
tankdiv      TSPC divide-by-16 of the ungated clock
peakdet      averaging rectifier against a replica, clocked comparator
vcmon        clocked window comparator at 0.40 and 0.75 V
mmd, div23   three TSPC 2/3 cells with range extension
pfd, cp, lpf PFD with a delayed reset, self-biased pump, second-order filter
============ ================================================================

The logic document gives the states, counting windows and clock crossings, the model document the model, and the pump document the pump and its loop-gain table.

Pins
----

The IP is the analog top level (``amelok`` in ``analog/amelok.spice``) and the calibration logic (``amelok_logic`` in ``rtl/``). The SoC sees these pins.

================ ===== ========== ============== ====================================================================
Pin              Dir   Block      Domain         Function
================ ===== ========== ============== ====================================================================
vdd              pwr   analog     supply         1.2 V +-5 % for every analog block
vss              pwr   analog     ground         ground
ref, ref_clk     in    both       REF            100 MHz CMOS reference, one net to the analog ``ref`` and the logic's ``ref_clk``
rst_n            in    logic      asynchronous   reset, active low, released on each clock domain's own edge
reg_addr[4:0]    in    logic      REF            register address
reg_wdata[15:0]  in    logic      REF            write data
reg_we           in    logic      REF            write enable, taken at the REF rising edge
reg_rdata[15:0]  out   logic      REF            read data, combinational from reg_addr
clkout           out   analog     1.6 GHz        output clock, rated for 300 fF, low while disabled
locked           out   logic      REF            high in the LOCKED state
error            out   logic      REF            high in the ERROR state, cause in STATUS
vctrl            io    analog     analog         loop filter node, brought out for test only
================ ===== ========== ============== ====================================================================

The benches drive ``ref`` from a 50 ohm source with 50 ps edges through a kit buffer (``sg13g2_buf_4``), and the SoC should give it a buffer of the same strength. Any load on ``vctrl`` becomes part of the loop filter, so it must be left open in use.

The logic and the analog top are joined inside the IP by these nets. The logic's outputs reach the circuits through kit buffers.

================ ================= ===== ============= ==========================================================
Logic port       Analog port       Dir   Domain        Function
================ ================= ===== ============= ==========================================================
p[3:0]           p0 to p3          out   ckdiv         divider modulus, changes just after the rising edge of ckdiv
band[4:0]        band0 to band4    out   REF           ring band
tank[3:0]        tank0 to tank3    out   REF           tank code
icp[2:0]         icp0 to icp2      out   REF           pump current code
thr[3:0]         thr0 to thr3      out   REF           peak detector threshold
pre              pre               out   REF           1 presets vctrl to vpre with the loop open
bias_en          en                out   REF           bias and ring enable, low only in reset
out_en           oen               out   REF           output enable, retimed on the output clock in outbuf
ckdiv            ckdiv             in    ckdiv         divider output
cktank           cktank            in    cktank        tank divided by 16, 100 MHz at lock
amp_ok           amp_ok            in    to REF        swing above the threshold, synchronised into REF
vc_hi, vc_lo     vc_hi, vc_lo      in    to REF        vctrl above 0.75 V or below 0.40 V, synchronised into REF
================ ================= ===== ============= ==========================================================

The logic is RTL for the kit's standard cells. It goes through the kit's stock OpenROAD flow as a block of its own (see Logic flow below), whose floorplan is the flow's default and not yet placed against the analog top.

Registers
---------

The bus is synchronous on REF. A write takes effect at the REF edge with ``reg_we`` high, and ``reg_rdata`` follows ``reg_addr`` without a clock. Writing any value to a counter clears it, and the counters are 8 bits wide and saturate at 255. Unused addresses read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 18 6 54 14

   * - Address
     - Register
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - rw
     - [0] manual mode, [1] spread on, [2] MASH dither, [3] turn the output off on a loss of lock, [4] output enable in manual mode, [5] restart (write 1, reads 0)
     - 0x000a
   * - 0x01
     - RATIO_INT
     - rw
     - [3:0] integer part of N
     - 5
   * - 0x02
     - RATIO_FRAC_LOW
     - rw
     - [15:0] fractional part of N, low bits, in units of 2^-24
     - 0x5555
   * - 0x03
     - RATIO_FRAC_HIGH
     - rw
     - [7:0] fractional part of N, high bits
     - 0x55
   * - 0x04
     - SPREAD_STEP
     - rw
     - [15:0] spread offset added every ckdiv cycle, in units of 2^-24
     - 282
   * - 0x05
     - SPREAD_HALF
     - rw
     - [15:0] ckdiv cycles in half a spread period
     - 1587
   * - 0x06
     - OVERRIDE
     - rw
     - [4:0] band, [8:5] tank code, [11:9] pump code, used in manual mode
     - 0x0910
   * - 0x07
     - TOLERANCE
     - rw
     - [3:0] tank-count tolerance in cktank counts
     - 2
   * - 0x08
     - STATUS
     - ro
     - [2:0] state, [3] locked, [4] error, [7:5] cause, [9:8] lock attempts
     - live
   * - 0x09
     - RESULT
     - ro
     - [4:0] band, [8:5] tank code, [11:9] pump code, [15:12] tank level
     - live
   * - 0x0a
     - LOSS_COUNT
     - rc
     - losses of lock
     - 0
   * - 0x0b
     - MOVE_COUNT
     - rc
     - tank code moves of the background trim
     - 0
   * - 0x0c
     - BAND_COUNT
     - rc
     - band searches that changed the band
     - 0
   * - 0x0d
     - TANK_WINDOW
     - ro
     - [11:0] cktank count of the last window
     - live
   * - 0x0e
     - RING_WINDOW
     - ro
     - [15:0] sum of the moduli over the last window
     - live
   * - 0x0f
     - DIV_WINDOW
     - ro
     - [11:0] ckdiv count of the last window
     - live

The states in STATUS are 0 BIAS, 1 BAND, 2 CLOSE, 3 LOCKWAIT, 4 TANK, 5 LOCKED, 6 ERROR and 7 MANUAL. The causes are 0 for none, 1 for a ring that does not run in BAND, 2 for three failed attempts to lock and 3 for no tank code that passes.

After reset the registers hold N = 16/3 with a 0.5 % spread at 31.5 kHz, and the output is turned off on a loss of lock, so nothing needs to be written for normal use. The ratio and spread settings reach the ckdiv domain a few ckdiv cycles after a write. The fraction takes two writes, and the MASH runs at the value in between until the second write has crossed, so we write RATIO_FRAC_LOW first and RATIO_FRAC_HIGH second.

Start-up
--------

Releasing ``rst_n`` starts the sequence below without any register access. The times are the logic's own, from its behavioural testbench, whose ideal loop locks as soon as the loop is closed.

===== ========= =================================================================================== ========
Step  State     Action                                                                              Time
===== ========= =================================================================================== ========
1     reset     bias_en low, pre high, out_en low, p held at 4
2     BIAS      bias and ring start, vctrl preset to vpre, for 100 REF cycles                       1.0 us
3     BAND      8 us wait for the preset, binary search over band[4:0] counting ckdiv at modulus 4  15.7 us
                against REF, the nearer of the last two bands, pump code from the band
4     CLOSE     pre low, MASH at the ratio with the spread off                                      0.16 us
5     LOCKWAIT  three passing 64-cycle windows in a row                                             2.1 us
6     TANK      one 39-cycle window a tank code with the loop closed, the centre of the codes at    6.4 us
                the highest level that also pass the tank count is kept
7     LOCKED    out_en high, spread on, locked high, background tank trim every 100 us
===== ========= =================================================================================== ========

At tt and slow the preset of vctrl from 0 V is still short of vpre when the 8 us wait in BAND ends. Its buffer's tails take the V-to-I's copy current, which is small while vctrl is low, and the pump bench's preset times (6.2 us at tt, 7.9 us at slow, 4.8 us at fast; signoff sim at each corner, schematic) hold the V-to-I's input at 0.575 V, so they are shorter than in the top level. No bench runs the preset as the top level wires it, so its time there is not given.

The model, with the Verilated logic, gives the time from reset to the lock flag as the cold_start row under Results. In the CI run of commit a1175fc it was 25.65 us at tt, slow and fast, the sum of the steps above, so the loop settled within LOCKWAIT's three windows. The bias starts in 132 ns at tt, 166 ns at slow and 106 ns at fast (same run, model bench characterisation, schematic), well inside BIAS.

A loss of lock in LOCKED returns to CLOSE with the band and tank code kept, and a vctrl held at a rail for 10 us returns to BAND. LOCKWAIT returns to BAND after 10 us without lock or with vctrl at a rail, and the third such attempt ends in ERROR with the output off and the loop open. Writing the restart bit leaves ERROR. In manual mode the band, tank and pump codes come from OVERRIDE and the output follows CONTROL[4].

Spread spectrum
---------------

The spread is a triangular down-spread. Every ckdiv cycle the offset rises by SPREAD_STEP for SPREAD_HALF cycles and then falls back to zero, and it is subtracted from N. The depth is SPREAD_STEP x SPREAD_HALF / 2^24 of N = 16/3, and the rate is the ckdiv rate (100 MHz at lock) over 2 SPREAD_HALF. The reset values give 282 x 1587 / 2^24 = 0.02668 (0.500 % of N) at 100 MHz / 3174 = 31.5 kHz, so the mean ratio runs from 5.307 to 5.333 and the output from 1.592 to 1.600 GHz. For example, a 0.25 % spread at the same rate needs SPREAD_STEP = 141. The offset saturates at both ends, so a step written during a sweep cannot wrap it. The spread runs in LOCKED while CONTROL[1] is set. Its depth as the model measures it is the spread_depth row under Results.

The model bench also prints the spread's EMI reduction, the peak power in 100 kHz against the unspread carrier (emi_reduction_db).

With the spread off at 16/3 the MASH repeats with a period of three divider cycles, which puts a cluster of lines near fout +- 33.3 MHz. The pattern changes slowly, so the model bench takes the spur in the worst 5.12 us window of a 327 us record (spur_33mhz_dbc, spur_33mhz_dither_dbc) and prints the record's average beside it. CONTROL[2] turns on a dither that moves the MASH's second stage off its pattern without moving the mean ratio. It lowers the spur by about 9 dB and raises the MASH's quantisation jitter 2.6 to 2.9 times:

================================================ ================= =================
Spread off, worst 5.12 us window                 tt                fast
================================================ ================= =================
Spur near fout +- 33.3 MHz, dither off (dBc)     -23.92            -20.62
Spur near fout +- 33.3 MHz, dither on (dBc)      -32.88            -29.65
MASH quantisation jitter, dither off (ps rms)    9.13              11.71
MASH quantisation jitter, dither on (ps rms)     26.79             30.71
================================================ ================= =================

The figures come from ``signoff sim`` of the model bench at tt on commit 840e68b and at fast on commit d7c3863, and the spur document gives the record's averages. The specification has no row for this spur, and it has only been taken with the spread off.

Results
-------

The corners are tt (1.2 V, 27 C), slow (ss, 1.14 V, 125 C, worst passives) and fast (ff, 1.26 V, -40 C, best passives). The table between the marker lines below is written by ``make results COMMIT=<hash>`` (``doc/results.py``) from the sign-off reports of one CI run, and names the commit that the run built. In its Source column, "schematic" and "extracted" name the netlist that the bench simulated, where extracted means the drawn combiner core with its wiring capacitance beside every other block's schematic, "model" a figure of the event-driven model fitted to the blocks at that corner, and "RTL" or "routed logic" a row of the logic.

.. results: begin

Generated by doc/results.py from the sign-off reports of the CI run of commit 9a8de6e, in which the chip's configuration ended SIGNOFF PASS and the combiner core's SIGNOFF PASS. A corner marked n/a is one at which the specification does not hold the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Bench
     - Source
   * - logic_bench (cases)
     - at most 0
     - 0
     - n/a
     - n/a
     - logic
     - RTL
   * - logic_cases (cases)
     - at least 6
     - 18
     - n/a
     - n/a
     - logic
     - RTL
   * - logic_reset (bits)
     - at most 0
     - 0
     - n/a
     - n/a
     - logic
     - RTL
   * - flow_drc (violations)
     - at most 0
     - 0
     - n/a
     - n/a
     - flow
     - routed logic
   * - flow_setup (ns)
     - at least 0
     - 0.1894
     - n/a
     - n/a
     - flow
     - routed logic
   * - flow_hold (ns)
     - at least 0
     - 0.0602
     - n/a
     - n/a
     - flow
     - routed logic
   * - logic_power (mW)
     - at most 3
     - 2.67
     - n/a
     - n/a
     - flow
     - routed logic
   * - lock_typical (ps)
     - at most 200
     - 93.21
     - n/a
     - n/a
     - loop
     - settling run: behavioural oscillator and divider, schematic PFD, pump and filter
   * - lock_corners (ps)
     - at most 200
     - 93.21
     - 92.21
     - 81.46
     - loop
     - settling run: behavioural oscillator and divider, schematic PFD, pump and filter
   * - model_agreement (%)
     - at most 20
     - 4.155
     - 3.535
     - 4.795
     - loop
     - model against extracted
   * - lock_start (ps)
     - at least 1000
     - 1133
     - 1156
     - 1105
     - loop
     - extracted
   * - step_count (periods)
     - at most 0
     - 0
     - 0
     - 0
     - loop
     - extracted
   * - step_correction (mV)
     - at least 0.5
     - 2.352
     - 2.364
     - 2.935
     - loop
     - extracted
   * - step_charge_sign (cycles)
     - at most 0
     - 0
     - 0
     - 0
     - loop
     - extracted
   * - step_lead (mV)
     - at least 0.3
     - 1.122
     - 1.118
     - 1.42
     - loop
     - extracted
   * - step_lag (mV)
     - at least 0.3
     - 1.23
     - 1.246
     - 1.516
     - loop
     - extracted
   * - step_lead_start (ps)
     - 800 to 1200
     - 998
     - 1010
     - 991.7
     - loop
     - extracted
   * - step_lag_start (ps)
     - -1200 to -800
     - -939.5
     - -952.2
     - -917.9
     - loop
     - extracted
   * - range_low (GHz)
     - at most 1.56
     - 1.353
     - 1.41
     - 1.481
     - range
     - extracted
   * - range_high (GHz)
     - at least 1.64
     - 1.869
     - 1.826
     - 1.887
     - range
     - extracted
   * - band_overlap (% of a step)
     - at least 20
     - 833.7
     - 407.1
     - 1724
     - range
     - extracted
   * - ring_spur (dBc)
     - at most -35, 10 mismatch samples
     - n/a
     - -47.2 (worst of 10 samples)
     - n/a
     - spur
     - extracted
   * - tank_swing (mV)
     - at least 300 at -40 and 125 C
     - n/a
     - 434.2 at -40 C, 387.9 at 125 C
     - n/a
     - swing
     - extracted
   * - loop_bandwidth (MHz)
     - 1.2 to 3.2
     - 2
     - 1.743
     - 2.337
     - model
     - model
   * - loop_peaking (dB)
     - at most 1.5
     - 0.798
     - 0.7566
     - 0.8296
     - model
     - model
   * - cold_start (us)
     - at most 30
     - 25.1
     - 25.1
     - 25.1
     - model
     - model
   * - ramp_lock (events)
     - at most 0
     - 0
     - 0
     - 0
     - model
     - model
   * - ramp_band (events)
     - at most 0
     - 0
     - 0
     - 0
     - model
     - model
   * - jitter (ps rms)
     - at most 30
     - 11.02
     - n/a
     - n/a
     - model
     - model
   * - power (mW)
     - at most 18
     - 5.98
     - n/a
     - n/a
     - loop
     - extracted
   * - ref_spur (dBc, stretch)
     - at most -45
     - -83.92
     - -79.38
     - -89.73
     - pump
     - schematic
   * - spread_depth (%, stretch)
     - 0.47 to 0.53
     - 0.5005
     - 0.5011
     - 0.5004
     - model
     - model
   * - core_swing (mV), combiner configuration
     - at least 300 at -40 and 125 C
     - 860.4 at -40 C, 738.5 at 125 C
     - 438.1 at -40 C, 391 at 125 C
     - 965.5 at -40 C, 854 at 125 C
     - swing
     - extracted

.. results: end

The power row holds at tt only, and slow and fast are printed for reference. The lock rows are the largest 12-cycle mean PFD error over the last 48 reference cycles of a 1.5 us settling run whose mean error over its first three reference cycles is at least 1 ns (lock_start). The step rows read the loop bench's two whole transistor step runs, which start in lock with the reference 1 ns ahead of and behind the divider's mean phase (the closed loop document). The ramp rows take the worst of three ramps from -40 to 125 C with the spread on, with the band found at its centre and moved half a step fast and slow. model_agreement is the larger of two scores over the loop bench's lead and lag step runs: the largest difference of the 12-cycle mean PFD errors as a share of the step, and the largest difference of the zero-node trajectories as a share of the transistor run's own change.

Beside the rows, the model bench prints the band, pump code and tank code that the cold start finds, the loop-gain factor at the corner and at both temperature ends, the oscillator gain and pump current at lock, the filter's fitted R, C1 and C2, and the background trim's moves in the ramp (ramp_trim_moves). The range bench prints each band's fine range and step, and the loop bench the preset's codes and residual, the step runs' counts, correction_mv and charge_sign_misses. The history document gives these figures from earlier runs. In the CI run of commit a1175fc every closed-loop deck still reset the MASH, so both step runs started about 1.7 ns from lock and both zero nodes fell, and the closed loop document gives the step figures with the in-cycle start. In that CI run they were:

================================================================ ================= ================= ================= ==========
Figure                                                           tt                slow              fast              Bench
================================================================ ================= ================= ================= ==========
Band, pump code and tank code of the cold start                  16, 4, 7          10, 5, 3          25, 4, 9          model
Loop-gain factor at the corner, at -40 C, at 125 C               0.99, 1.08, 0.87  0.86, 1.14, 0.86  1.16, 1.16, 0.93  model
Oscillator gain at lock (MHz/V), pump current (uA)               322, 8.79         246, 8.89         346, 10.71        model
Filter R (kohm), C1 (pF), C2 (pF) as fitted                      17.72, 50.0, 1.27 19.88, 55.0, 1.40 15.81, 45.0, 1.15 model
MASH quantisation jitter, spread off, dither off (ps rms)        9.13              7.49              11.78             model
EMI reduction of the spread, peak power in 100 kHz (dB)          15.9              15.8              15.9              model
Background trim moves in the 10 ms ramp                          31                34                30                model
Control ripple fundamental / peak to peak (mV)                   0.0131 / 0.956    0.0333 / 0.986    0.0060 / 0.963    pump
Preset band, pump code, tank code                                16, 4, 6          11, 5, 2          24, 4, 10         loop
Preset residual of the whole deck's 20 ns pinned count (%)       0.0137            0.0513            0.0045            loop
Divider periods off the MASH's word, lead and lag runs           0 of 12, 0 of 12  0 of 12, 0 of 12  0 of 12, 0 of 12  loop
Zero-node change, lead / lag run (mV)                            -1.03 / -3.50     -1.05 / -3.55     -1.28 / -4.29     loop
correction_mv, transistors / model (mV)                          +2.47 / +2.33     +2.50 / +2.35     +3.01 / +2.89     loop
charge_sign_misses                                               0                 0                 0                 loop
================================================================ ================= ================= ================= ==========

At tt the random jitter of 11.02 ps rms splits into the V-to-I's 9.68 ps, the ring's 4.88 ps, the filter's 1.69 ps and the pump's 1.07 ps, and with the MASH's 9.13 ps the total is 14.3 ps rms (model bench, the same run). The random part is an estimate from the ring's impulse sensitivity and .noise of each block, since ngspice has no periodic noise analysis.

The output buffer's duty cycle at 1.6 GHz is 48.3 % at tt, 47.0 % at slow and 48.5 % at fast against the plan's 50 +- 5 % (output buffer bench, signoff sim at each corner, schematic). The pump's up/down mismatch is at most 0.43 % over 0.35 to 0.80 V at every corner and code (pump block bench, signoff sim at each corner, schematic, see the pump document). Under ten fixed-seed mismatch samples at slow it reaches 7.68 % in the worst sample, and nine samples miss the plan's 3 % (``make mismatch`` on commit 3f11d1f, the pump document).

Logic flow
~~~~~~~~~~

The flow bench takes the logic through the kit's stock OpenROAD flow by one script and reports the violations after detailed routing and the worst setup and hold slack at the slow and fast corners with a 5 % derate. These are the flow_drc, flow_setup and flow_hold rows under Results. The bench also prints the logic's power in LOCKED with the spread on (the logic_power row), the flow's vectorless estimate, the cell and flip-flop counts and the core area. ``signoff sim`` of the flow bench at tt on commit a2c6fbf gave the following.

=============================== ==================================
Figure                          Value
=============================== ==================================
Setup slack, slow / fast (ns)   +0.145 / +1.761
Hold slack, slow / fast (ns)    +0.138 / +0.075
Violations after routing        0
Cells (fillers left out)        6,461
Flip-flops                      600, 206 of them clocked in LOCKED
Core area (um2)                 202,740 (91,598 in cells)
Power in LOCKED (mW)            2.72
Vectorless estimate (mW)        11.0
=============================== ==================================

REF is constrained at 10 ns and cktank at 8.265 ns (the fastest tank code pulled to the top of its lock range, divided by 16, less jitter). ckdiv is constrained at 3.602 ns, four periods of band 0 at the window's centre at fast and -40 C (1.0904 GHz) less 66 ps of jitter. The divider's 1.006 ns setup on ``p[3:0]`` is an output delay on ``p`` alone, since only ``p`` goes to the divider. Each crossing is bounded by a maximum delay on exactly its own paths. Slack is read on the routed block with one corner's Liberty loaded at a time, with a fresh extraction and a 5 % derate. The adders are synthesised as Kogge-Stone modules.

The power in LOCKED comes from a gate-level Icarus run of the routed netlist with the kit's cell models, from reset through calibration and 20 us of LOCKED with the spread on, every clock at its locked rate, read by OpenSTA at typical (the logic document, Flow). The cells run without delays, so glitches are not counted. Every group that only calibration or the bus uses sits behind the kit's clock gate, so 206 of the 600 flip-flops are clocked in LOCKED. The vectorless estimate assumes every clock at 100 MHz and inputs toggling at 10 % of REF. The flow's own ``make lvs`` fails as installed and is left out, and no DRC of the GDS beyond the router's was run.

About two thirds of the flow bench's CPU is detailed routing, which needs several passes to reach zero violations. The settings that were tried to shorten it, none of which is kept, are in the history document.

Reference spur
~~~~~~~~~~~~~~

The pump bench runs the PFD, pump and filter with a locked divider edge and turns the control ripple over a reference period into the output spur at fout +- 100 MHz through the ring's measured gain. Its figure is the ref_spur row (stretch) under Results, and the bench also prints the ripple's fundamental and peak to peak and the output gain (ripple_fundamental_mv, ripple_pp_mv, kv_out_mhz_per_v). The ripple is a spike of about 1 mV that lasts about 0.6 ns after each reference edge, so its fundamental is 30 to 160 times smaller than its peak to peak (CI rehearsal of commit 5c6a122, the history document). The pump document describes the bench: the locked divider phase is found from the pump's net charge a period, and the output gain is three times the ring's, measured at the lock band and vctrl. Under ten fixed-seed mismatch samples at slow the worst sample gives -76.39 dBc against -79.38 dBc without mismatch, and one sample did not run, because its locked phase left 5.87 ps of net charge a period against the bench's 5 ps (``make mismatch`` on commit 3f11d1f, the pump document).

Power
-----

The IP's power is the analog part's plus the logic's. The analog part's is the power row under Results, which holds at tt and is printed at every corner. It is the mean supply power of the whole transistor deck in the loop bench's lead step run from 100 ns to its end, with the 300 fF load on clkout, and it covers the top level's vdd alone. The kit's reference buffer is outside it.

The logic's power is the logic_power row, at most 3 mW at typical in LOCKED with the spread on and every clock at its locked rate, from a gate-level activity file of that state after clock-tree synthesis (Logic flow above). It is 2.67 mW in the CI run of commit 9a8de6e. With the analog part's power row, 5.98 mW at tt in the same run, the IP draws about 8.65 mW at typical against the specification's 18 mW.

By block at tt:

============================== ========== ============================================================
Block                          mW         Run and source
============================== ========== ============================================================
ring and V-to-I                1.94       ring bench at tt, schematic
combiner                       1.40       combiner bench at tt with the drawn core, extracted
output buffer with 300 fF      1.49       same run, schematic
ring buffers                   0.64       ring buffer bench at tt, schematic
bias                           0.17       bias bench at tt, schematic
tank divider                   0.06       tank divider bench at tt, schematic
peak detector                  0.04       combiner bench at tt, schematic
window comparator              0.04       vcmon bench at tt, schematic
divider                        0.04       divider bench (mmd) at tt, schematic
PFD, pump and filter           about 0.15 the loop bench's total less the blocks above
logic, LOCKED with the spread  2.72       flow bench at tt on commit a2c6fbf, routed netlist, gate level
============================== ========== ============================================================

The block figures are ``signoff sim`` runs of each block's own bench, made while designing and not repeated in CI. The ring, V-to-I, ring buffer, bias, window comparator and divider figures date from the first version of those blocks, which has not changed since. The combiner bench's run is ``build/signoff/layout-combiner``, described in the layout document.

Jitter and phase noise
----------------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter is an estimate. The ring's impulse sensitivity comes from 16 small charge kicks in one transient, and every block's noise from .noise at its bias points, flicker included. The model shapes each source through the loop at the lock point and integrates it from 10 kHz to 40 MHz. The MASH's quantisation jitter is deterministic, so it is printed beside the random figure and never counted in it. The jitter document gives the method and what it leaves out.

The model bench prints the random total (jitter_ps, the jitter row under Results) and each source's part, the MASH's quantisation jitter with the spread off, without and with the dither (jitter_mash_ps, jitter_mash_dither_ps), and the total with the MASH (jitter_total_ps). The noise part runs at tt only, as the row is at typical. In the CI run of commit 7234187 the V-to-I's rail current and the ring's devices gave most of the random total, and both peak near the filter zero (the history document gives each source and the output's phase noise).

.. figure:: phase_noise.png

   Output phase noise by source. Model bench at tt on the schematics (``make model`` run under signoff before the combiner was drawn, with ``amelok-model rows`` run on its parameter file). The CI run of commit 7234187 gives the same random total to 0.01 ps.

Plots
-----

.. figure:: tuning_curves.png

   Three times the ring frequency against vctrl for every band at the window's ends. Range bench at tt in the CI rehearsal of commit 5c6a122 (the ring a schematic, the combiner core extracted as its load), drawn by ``doc/plots.py`` from that run's ring table. The run of bands that holds 1.6 GHz spans 1.353 to 1.869 GHz.

.. figure:: lock_transient.png

   vctrl and the PFD phase error of the loop bench's settling run at tt (behavioural oscillator and divider around the transistor PFD, pump and filter), from ``signoff sim`` of the loop bench on commit ab57c0c, drawn by ``doc/plots.py``. Its reference was placed 1.2 ns ahead of one divider edge, and it started 1.05 ns from lock at that edge. Its 12-cycle mean error ended at 27.8 ps. The settling run now places its reference against the mean phase of three divider edges and is judged by its three-cycle mean (the closed loop document).

.. figure:: lock_transient_transistors.png

   The whole transistor loop for 1.5 us at tt (``make loop-full`` on commit a9a826b, every block as transistors with the combiner core extracted), started in lock as the loop bench's runs are: the MASH loaded inside its 6, 6, 4 cycle and the reference placed against the divider's mean phase. Its mean error over the first three reference cycles was 1189.2 ps, and its 12-cycle mean error over the last 48 reference cycles was at most 117.2 ps against the 200 ps limit, at 5.956 mW and 1.59984 GHz, with no divider period off the MASH's word in 148. The deck took 78.3 CPU minutes. Each cycle's error sits up to 1.25 ns either side of the mean, as the moduli 6, 4, 6 make it. The same target on commit 4837ca3, with the MASH started from reset and the reference 1.2 ns ahead of one divider edge, started 1088.6 ps from lock at that edge and ended at 34.817 ps. Its three-cycle mean start was not measured, and the settling runs of that commit started with three-cycle means of 336 to 374 ps, about a third of today's, and their end errors were about a third of today's too, as a linear settling tail gives.

.. figure:: combiner_layout.png

   The combiner core as ``make layout`` draws it (``layout/combiner.py``, unchanged since commit 2f2fab7), the cell that the CI run of commit 7234187 checked and extracted.

Layout
------

The combiner core is 173.6 by 70.4 um (12,227 um2) and is drawn common-centroid about the tank's axis with the kit's own device cells. In the CI run of commit 7234187 the kit's KLayout DRC deck found no violation, LVS matched 58 devices and 15 ports, and the extraction gave 349.2 fF of wiring (79 fF on each tank node, 18.6 fF on each phase). A bank capacitor drawn at the wrong size was caught by LVS. The wiring lowers the free-running tank by 1.3 to 2.4 %, which the bank takes up with one to two codes. The layout document gives the floor plan, the ports and the checks.

The coil is a pi model of a 6 nH differential coil with Q 10 at 1.6 GHz and 27 C, because the kit has no inductor model. It connects at the top edge of the cell on TopMetal2, and it is not drawn.

Changes from the 0.13 um original
---------------------------------

The edge combiner follows "Low Power LO Generation Based on Frequency Multiplication Technique", section 3.3.1, a differential multiplier by three in 0.13 um RF-CMOS for the 2.4 GHz band. Its 2.4 GHz and 550 uW are context only. They cover the multiplier alone, while our power row includes the loop, the divider, the bias and an output buffer into 300 fF.

- The output moves from 2.4 to 1.6 GHz, so the ring runs at 533 MHz instead of 800 MHz. This keeps the ring, its buffers and the TSPC divider within this kit's speed at the slow corner, with room left for the band bank's capacitance.
- The tank gets a 4-bit bank. The original tunes a fixed tank whose injection-lock range covers its band (section 3.3.1), while here the corners move a fixed code's resonance from 1.53 GHz at slow to 1.67 GHz at fast (code 7, model bench characterisation in the CI run of commit 7234187). That is as much as the lock range of about +-5 % that the plan expected. The lock range as built is wider (see Operation), and in that CI run's swing bench code 7 would have followed at every corner and temperature end, with one code to spare at fast and -40 C. The bank therefore keeps the tank near the middle of its lock range, where the swing is largest and drift has room.
- The divider becomes fractional-N with a MASH 1-1, to carry the spread. The original runs its loop at fout/M with a chain of divide-by-two stages (section 3.1).

Skipped, waived and unmet checks
--------------------------------

Every check that did not run in full, or that misses a limit or a budget, is listed here with its reason. The items marked pending stand in ``signoff/pending``, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Check
     - Status
     - Reason
   * - CI time
     - met in total, flow over its share
     - CI must take at most 60 minutes on eight cores and its benches at most 165 CPU minutes as the developers' machine measures them (design review X3 to X5). In the CI run of commit 9a8de6e CI was green in 25.7 minutes and 143.75 CPU minutes on eight cores, and the benches took 139.95: loop 50.42 against 60, model 16.81 against 21, swing 17.14 against 20, faults 13.92 against 16, range 11.35 against 14, spur 10.21 against 12 and pump 2.78 against 3. The logic and flow took 17.32 against 15, most of it detailed routing, and that stands in the pending list as ci-time. Earlier CI runs with other work on the machine took 209.5 and 229.6 bench CPU minutes (history document).
   * - Pump-sign fault (pump_polarity)
     - release only
     - This planted fault runs only with ``signoff run --release``. Its row, cold_start, is on the model bench at three corners, so planting it in every CI run would rerun that bench three times. The release sign-off has run once, as ``signoff run --release -j 1 signoff/amelok.toml`` on commit 4837ca3, before the loop bench's in-cycle start. It caught all four faults (coil_resistance_double by tank_swing, 209.6 mV at slow and 125 C, lpf_resistor_decade by jitter, 39.65 ps at tt, pump_polarity by cold_start, 200 us at tt, slow and fast, and tank_tolerance_units by logic_bench, 3 cases) and ended SIGNOFF FAIL. The lock check passed and 22 of the 30 spec items passed. flow_setup (-0.2242 ns) and logic_power (21.1 mW) failed as pending, and lock_start, step_count, step_lead, step_lag, step_lead_start and step_lag_start had no value, because that commit's loop bench did not print them yet. A release sign-off fails on any pending row, so it cannot pass while the pending list has rows.
   * - Loop gain at slow, powered up at 125 C (review L1)
     - pending, unmet
     - The gain is 0.788 of typical with the band fixed, against the plan's 0.8 to 1.2. No fixed band-to-code table does better, because Kv falls 29 to 38 % from -40 to 125 C while the copy current rises 10 to 12 %. This comes from ring and pump runs outside signoff. The model's bandwidth and peaking rows hold at every corner.
   * - Ring fine range at ss, best passives, 1.14 V, 125 C (crossing)
     - pending, unmet
     - 12.8 % against the plan's 14 %, because the V-to-I's ring mirror runs in triode (design review T9).
   * - Band step at worst passives and -40 C (crossing)
     - pending, unmet
     - 5.57 % (ss) and 5.18 % (ff) from band 0 to band 1 against the plan's 5 %, at the fast end of the bank, which those corners do not lock in.
   * - Band step at the slow corner
     - pending, unmet
     - 5.11 % from band 0 to band 1 against the plan's 5 %, at the same end of the bank (range bench in the CI runs of commits a1175fc, 4d49cfe and aa17a2b; 5.09 % in the CI run of commit 7234187). The slow corner locks in band 10 or 11.
   * - Window comparator at low supply (crossing)
     - pending, unmet
     - Its thresholds follow the supply, so the high trip is 0.695 V at ff, 1.14 V and 125 C against 0.75 V.
   * - Pump preset at ss, worst passives, 1.14 V, -40 C (crossing)
     - pending, unmet
     - With a 10 Gohm shunt in their benches the output buffer and tank divider pass there. The pump's preset leaves the filter 14.9 mV short of vpre after the bench's 8 us (budget 10 mV) and comes within 10 mV between 8 and 12 us, so that run is refused (design review T7).
   * - The other crossings
     - pending, partly run
     - The crossings run outside CI, on the schematics and without mismatch. The combiner bench ran at one crossing only and signoff refused that run, the bias-fed tank and detector variants did not run, the peak detector and pump did not run at ff with worst passives, and the range bench, the model and the whole loop ran at no crossing (the corner crossings document, Not run).
   * - Step-run and lock-start rows
     - not yet in a CI run
     - lock_start, step_count, step_correction, step_charge_sign, step_lead, step_lag, step_lead_start and step_lag_start are met at tt, slow and fast in ``signoff sim`` of the loop bench (at tt and fast on commit a9a826b, at slow on commit aa9a033, the closed loop document). The CI run of commit 928dec2, which gives the results table, met them at every corner with the same figures.
   * - Whole transistor loop
     - partly run
     - A 1.5 us whole transistor run takes far longer than CI allows, so CI runs the specification's two runs at every corner: the settling run with a behavioural oscillator and divider fitted at the corner, and whole transistor step runs with the reference 1 ns early and 1 ns late, each at least 12 reference cycles after the step, with their counts, correction and pump charge signs. ``make loop-full`` is a recorded target, last run at tt on commit 4837ca3 with the MASH started from reset (see Plots). It has not been run with the in-cycle start, nor at slow or fast.
   * - Logic in the transistor loop
     - not run
     - The loop decks hold the codes on kit tie cells at the preset's values, and only the MASH acts, loaded inside its cycle through d_cosim. The logic's inputs carry its load, a kit clock buffer with its route on ckdiv and kit flip-flops on amp_ok, vc_hi and vc_lo. Calibration runs in the model with the Verilated logic.
   * - Logic bench parameters
     - not characterised
     - The logic bench runs on plausible parameter sets written from the first loop and the plan, not on the model bench's characterised files.
   * - Jitter
     - estimate
     - No periodic noise analysis exists in ngspice. The figure is taken at tt only and leaves out the tank, the output buffer, the peak detector, supply noise, the reference source, the ring's noise into its rail, the ring buffers and most of the divider and PFD. The ring's flicker term is an upper estimate.
   * - Mismatch
     - spur bench only
     - In CI only the spur bench runs mismatch samples (ten, at slow). ``make mismatch``, a recorded target outside CI, runs the pump's mismatch and the reference spur under the same ten seeds at slow. Every other figure is nominal, and the combiner's configuration prints that mismatch was not simulated.
   * - Wire resistance
     - not extracted
     - The core is extracted with capacitance only, and the routing outside it is estimated capacitors.
   * - Antenna and density rules
     - not run
     - signoff runs no antenna rules, and density rules only on cells marked for them, which the core is not.
   * - Ring, buffers and other blocks
     - not drawn
     - Only the combiner core is drawn. A drawn ring will run slower than its schematic, which the band search must take up, and no figure has been taken on an extracted ring.
   * - Coil
     - model only
     - The coil is a pi model, and the kit has no inductor model to check it against.
   * - Tank phase step per code
     - not simulated
     - Each move of the tank code steps the output phase, which the loop never corrects. From atan(2 Q x 1.07 %), with the bank's mean step in the characterisation of the CI run of commit 7234187 at tt, that is about 12 degrees (21 ps) a code at Q 10. The background trim moves the code in the model's ramp (ramp_trim_moves, model bench).
   * - Spread on transistors
     - not run
     - The spread runs only in the model. The 33.3 MHz spur is taken with the spread off.
   * - Block powers
     - not in CI
     - The power by block comes from design runs of the block benches. The logic's comes from the flow bench, which CI runs.
   * - Combiner tail at 125 C (review T10)
     - pending, unmet
     - The tail's saturation margin is -101.5 mV at slow, -89.0 mV at tt and -74.9 mV at fast at 125 C (swing bench, CI run of commit aa17a2b), so the tail is not a current source there. The swing rows still hold.
   * - Pump mismatch under mismatch samples
     - pending, unmet
     - Under ten fixed-seed mismatch samples at slow (``make mismatch`` on commit 3f11d1f) the up/down mismatch reaches 7.68 % (sample 1), and nine samples miss the plan's 3 %. The reference spur holds in the nine samples that ran (worst -76.39 dBc). The pump bench failed in sample 7 (5.87 ps of residual charge against its 5 ps bound), and signoff refused seven of the cp bench's runs because the preset ended 10.3 to 11.6 mV short of vpre after 8 us. Samples were not run at tt or fast.
   * - Centre-spread mode and second output
     - pending, not built
     - The specification's later work, a centre spread and a second output divider, is not built in the logic, the model or the circuits, and their rows are not in the configuration. The pending list has a key for each part and row.
   * - Range bench's low end at fast
     - known, open
     - At fast the range bench judges band 24 at 0.425 V not to follow on a drift reached while the ring still settles from its operating point, so it reports range_low as 1.4808 GHz where the tank follows down to about 1.449 GHz. The row holds either way. Opening the end runs' follow window at 30 ns, or starting them from the settled ring, would fix it, and that change is not made (the design failures document).
   * - Pump preset at tt and slow
     - known
     - At tt and slow the preset has not settled when the band search starts (Start-up). Design review T7 (open) gives the preset a drive of about 50 uA, a wait counted from reset and a slew-limited preset in the model.
