Control logic
=============

The control logic ``chequad_ctrl`` runs on the 50 MHz control clock ``clk`` and drives the core's
mode, code and test pins listed in the datasheet. It holds a register block, the start-up
sequencer, lock and loss-of-lock detection, the loss-of-reference and standby sequences, and two
calibrations: a step-halving band search on the prescaled counts and an edge-spacing trim after
lock. It is synthesisable SystemVerilog in ``rtl/``, one module a file.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ``chequad_ctrl``
     - top level, reset synchroniser, output registers, ICP table lookup
   * - ``ctrl_registers``
     - register block on the synchronous bus
   * - ``ctrl_sequencer``
     - start-up, lock, loss of lock, loss of reference and standby
   * - ``band_search``
     - step-halving search of BAND on the windowed count difference
   * - ``edge_trim``
     - halving searches of the IB, Q and QB trim codes and the check of QB to I
   * - ``count_window``
     - count windows, their difference, and the reference's activity
   * - ``gray_counter``
     - 6-bit Gray counter clocked by REF_DIV or FB_DIV
   * - ``sync2``
     - two-flop synchroniser

Clocks and reset
----------------

REF_DIV and FB_DIV each clock a 6-bit Gray counter, up to 110 MHz while the ring runs fast during
the search. Each count crosses into ``clk`` through a two-flop synchroniser and is turned back into
binary there. A counter advances at most three counts in one ``clk`` cycle, far inside its range of
64, so the step between two samples is never ambiguous. CMP_OUT and HOLD each pass through a
two-flop synchroniser too.

``rst_n`` resets every flip-flop at once. Its release reaches the ``clk`` domain through two
flip-flops, so the bus takes its first write on the third rising edge of ``clk`` after ``rst_n``
rises. Reads give 0 while reset is asserted. Every output into the core comes from a flip-flop, and
no function relies on a delay or an initial block.

Registers
---------

The bus is synchronous to ``clk``. A write takes effect at the rising edge of ``clk`` with
``reg_we`` high, and ``reg_rdata`` is a combinational read of ``reg_addr``. A write to an unused
address (15) changes nothing, and unused addresses and bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Field
     - Reset
     - Access
   * - 0
     - CTRL
     - 0
     - ENABLE: the start-up sequence runs from reset once it is set; cleared, the gates close
       first and two cycles later everything but the registers returns to its reset state
     - 0
     - read, write
   * -
     -
     - 1
     - STANDBY: standby is entered while it is set and left when it is cleared
     - 0
     - read, write
   * - 1
     - OVERRIDE
     - 0 to 5
     - BAND, ICP, TRIM_I, TRIM_Q, TRIM_IB, TRIM_QB: the code comes from its register
     - 0
     - read, write
   * - 2
     - BAND
     - 5:0
     - band while overridden; the band search is then skipped
     - 32
     - read, write
   * - 3
     - ICP
     - 2:0
     - pump current code while overridden
     - 4
     - read, write
   * - 4
     - TRIM_I
     - 5:0
     - I's code while overridden, and the base of the check
     - 32
     - read, write
   * - 5, 6, 7
     - TRIM_Q, TRIM_IB, TRIM_QB
     - 5:0
     - the code while overridden; its trim test is then skipped
     - 32
     - read, write
   * - 8
     - ICP_TABLE_LOW
     - 14:12, 10:8, 6:4, 2:0
     - ICP for frequency bins 3, 2, 1, 0 (below), one entry a hexadecimal digit
     - 0x2334
     - read, write
   * - 9
     - ICP_TABLE_HIGH
     - 14:12, 10:8, 6:4, 2:0
     - ICP for frequency bins 7, 6, 5, 4
     - 0x0011
     - read, write
   * - 10
     - TRIM_CONFIG
     - 7:0
     - SETTLE: the strobe follows a code, SEL or CHOP change by SETTLE + 1 cycles of ``clk``
       (at least 8 for qed's 150 ns)
     - 10
     - read, write
   * -
     -
     - 12:8
     - CHECK_BOUND: largest distance of I's null code from its base in the check, in codes
     - 4
     - read, write
   * - 11
     - STATUS
     - 0 to 5
     - READY, LOCK, LOL, LOR, BAND_FAIL, TRIM_FAIL, as on the pins
     - 0
     - read
   * - 12
     - SEARCH_RESULT
     - 5:0
     - band chosen by the last search
     - 32
     - read
   * -
     -
     - 11:8
     - compares made
     - 0
     - read
   * -
     -
     - 12
     - the search ended on 0 or 63 with its sign unchanged
     - 0
     - read
   * -
     -
     - 15:13
     - the reference's frequency bin, which picks the ICP table's entry
     - 3
     - read
   * - 13
     - TRIM_RESULT_A
     - 5:0, 13:8
     - IB's and Q's trimmed codes
     - 32, 32
     - read
   * - 14
     - TRIM_RESULT_B
     - 5:0, 13:8
     - QB's trimmed code, and I's null code found by the check
     - 32, 32
     - read

Pump code from the reference's frequency
----------------------------------------

The ICP table holds one pump code for each of eight frequency bins of the reference, not for
groups of bands: the loop's gain follows the frequency the ring runs at, and one band runs at
different frequencies at different corners (band 37 at 0.45 V: 514 MHz at tt, 748 MHz at ff, on
the ring's tuning table of the model runs of 6f744c5), so a table by band had to serve both. Each
count window is 2048 reference periods (128 REF_DIV counts), and its length in ``clk`` cycles,
102400 over the reference in MHz, picks the bin: a window of at most 193, 182, 171, 161, 152, 143
or 135 cycles starts bins 1 to 7 (530.6, 562.6, 598.8, 636.0, 673.7, 716.1 and 758.5 MHz, about
6% apart; bin 0 below, bin 7 up to 800 MHz and above). Every whole window sets the bin until
LOCK, so the code is in place before SEARCH and FREEZE are released; in lock the bin is kept,
so the pump code never moves while locked, and a loss of lock measures it again. After reset
the bin is 3 (625 MHz) until the first window. SEARCH_RESULT[15:13] reads it. The logic bench's
``icp_from_reference`` case writes a table whose entries hold their own index and locks at 515
and 655 MHz at tt, 655 MHz at ff and 780 MHz at ss: the code in lock is the bin each time (0, 4,
4, 7), the same at tt and ff where the bands differ (44 and 24), and stays through four windows.

The model judges the bandwidth every 0.1 V from 0.45 to 1.25 V of every band the search can
choose, at the code of the reference's bin there, and at both codes where a window can land on
either side of a bin's edge (``loop_model figures``; ``loop_model icp`` prints every code's
bandwidth at each of those points with its bins). The reset values 0x2334 and 0x0011 (codes 4,
3, 3, 2, 1, 1, 0 and 0 for bins 0 to 7, on the pump's ladder of 20.7 to 35.6 uA at tt) were fitted
on the model bench's runs at tt, ss, ff, ss at -40 C and ff at 125 C and 1.71 V on the extracted
``pfd_cp`` with the repaired detector (``doc/attempts/loop_bandwidth.rst``, attempt 8): each entry
is the code with the largest worst-case distance from 10 and 30 MHz over every point of its bin
at the five runs. The distance is below zero for bins 4 and 7 (9.86 MHz at ss -40 C, 30.33 MHz at
ff) and under 0.5 MHz for the others.

Start-up
--------

- After ENABLE is set the bias settles for 1 us with STBY, SEARCH and FREEZE asserted and the gates
  closed. STBY is then released, so the ring starts at BAND 32 with VCTRL tied to VPRESET.
- After 200 ns the band search runs (below). ICP then comes from the table's entry for the
  reference's frequency bin (above), SEARCH is released 60 ns later and FREEZE 100 ns after SEARCH.
- LOCK is set when four windows in a row agree within one count. The gates open and ARM is set at
  LOCK, and the trim runs with the outputs running. READY is set after the trim.
- If LOCK does not follow within 12 windows, the band search runs again and LOL is set, unless the
  search had ended on an end code (below).

Band search
-----------

Each compare counts one window, which closes on the first ``clk`` cycle in which REF_DIV has
counted 128 times (2.6 to 4.1 us). FB_DIV is counted over the same cycles, so the difference of the
two counts measures the ring against the reference. Windows follow each other with no gap, and a
stalled reference restarts the window in progress. Each band is given 200 ns to settle before its
window starts.

- A positive difference (FB_DIV ahead) moves BAND down, a negative one up, since the ring's
  frequency rises with the code. A difference of zero ends the search on that band.
- The first step is 16. It is halved at each change of direction, and a move clamped at 0 or 63
  counts as a change. The search ends when the step would fall to zero, or after 12 compares. Of the
  last two bands the one with the smaller count difference is kept, the later on a tie.
- On 0 or 63 with the sign unchanged (the ring still too slow at 63, or too fast at 0), the search
  ends there. SEARCH is released and the loop tries to lock. BAND_FAIL is set only if LOCK does not
  follow within 12 windows; the logic then waits with SEARCH and FREEZE asserted until ENABLE is
  cleared.

Lock and loss of lock
---------------------

In lock a window's counts differ by -1, 0 or +1. From LOCK on, the differences of the windows are
summed with their signs. The sum telescopes, so it stays within one count while the loop holds its
phase. LOL is set when its magnitude reaches 3, outside LOR. LOL clears LOCK, READY and ARM, closes
the gates, asserts SEARCH and FREEZE and runs the band search and then the trim again. LOL stays set
until LOCK returns.

Edge-spacing trim
-----------------

The trim runs with the loop locked and the outputs running. Tests 0, 1 and 2 (QED_SEL) set the IB,
Q and QB codes in that order. Each is a whole 6-bit halving search (32, then each lower bit) on the
comparator's sign, run once with QED_CHOP low and once with it high. The mean of the two final
codes, rounded up, is kept, so the comparator's offset cancels.

CMP_OUT is high when qed's OUTP is above OUTN, that is, with QED_CHOP low, when the test's first
interval is the longer. The edge under trim ends that interval (IB in test 0, Q in test 1, QB in
test 2, I in test 3), so it is late, and its code is lowered. A larger code adds load to the
buffer and delays its edge. With QED_CHOP high the sides of qed are swapped and the same CMP_OUT
raises the code.

- Each search starts with QED_RST high for four cycles, and QED_SEL and QED_CHOP move one cycle
  after it rises. After RST falls, and after every code change, the strobe waits SETTLE + 1 cycles
  (220 ns at reset). CMP_CLK is then high for one cycle, and the decision is read four cycles
  after its rising edge.
- Test 3 checks QB to I against I to Q by the same two searches on I's code. The mean must lie
  within CHECK_BOUND codes of I's base (32, or TRIM_I while overridden), and I returns to its base.
- A search whose six decisions all have one sign (it ends on 0 or 63) or a check outside its bound
  sets TRIM_FAIL. READY is set after the trim either way. Outside the trim QED_RST stays high.

Standby
-------

- Entering: GATE_EN falls, and each output gate takes it at its own output's low phase. Two cycles
  later FREEZE and STBY are asserted and ARM and LOCK are cleared. C1 holds VCTRL and the codes are
  kept. REF_DIV is watched throughout, and LOR is set if it stalls.
- Leaving: STBY is released and PRESET asserted together for one cycle. FREEZE is released in the
  next cycle only if REF_DIV counted in the last 100 ns. Otherwise LOR is set and FREEZE stays.
- GATE_EN and ARM are set 300 ns after STBY falls, and READY with them once the trim has run. They
  do not wait for LOCK, because four windows take about 13 us at 625 MHz and a reference lost in
  that time would drag VCTRL with the hold latch disarmed.
- LOCK is set again after four agreeing windows. A slip sum of 3 or no LOCK within 12 windows
  gives LOL. A HOLD after standby raises LOR, as a lost reference does at any other time.
- Standby requested before the loop first locked ends with the whole start-up from the ring's
  start.

Loss of reference
-----------------

- HOLD while ARM is set, or REF_DIV silent for 200 ns while FB_DIV counts, sets LOR and FREEZE and
  clears ARM, LOCK and READY. The ring runs on the held VCTRL, and the gates stay as they were.
- LOR masks LOL and the band search until REF_DIV counts a whole window again. Its count is then
  compared with FB_DIV's over that window. Within 2 counts, CLR is pulsed, FREEZE released and the
  loop relocks as after standby. Otherwise LOL is set and the band search runs.
- A HOLD within the first window after that relock counts as LOL, so a reference that keeps
  dropping edges cannot cycle HOLD and LOR for ever. A reference back within 2 counts but outside
  the band's reach raises no HOLD, because the ring only slips against it and no edge goes
  missing. The slip sum gives LOL there.
- A reference lost before the first lock (during the search or acquisition) restarts the band
  search on its return, without LOL.

Times and counts
----------------

Each is a named parameter in the RTL.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - bias settling, ring start
     - 1 us, 200 ns
   * - band settling before a window
     - 200 ns
   * - SEARCH to FREEZE release
     - 100 ns
   * - window
     - 128 REF_DIV counts
   * - compares at most
     - 12
   * - LOCK: agreeing windows, tolerance
     - 4, one count
   * - LOCK time-out
     - 12 windows
   * - LOL: slip sum
     - 3 counts
   * - LOR: REF_DIV silent while FB_DIV counts
     - 200 ns
   * - REF_DIV recent at standby exit
     - 100 ns
   * - reference return tolerance
     - 2 counts
   * - standby: gates to STBY
     - 2 cycles
   * - gates and ARM after STBY falls, or after LOR clears
     - 300 ns

Verification
------------

The ``logic`` bench (``tb/logic.sh``) runs the logic bench around the model, the two Icarus
benches, lint and synthesis, and prints one figure for each, each bounded by a row. It exits
non-zero when a tool is missing or fails, or a log lacks its figure line. Synthesis that stops on
a latch still gives its count. ``make logic`` runs the same script, and the other targets below
run one part of it.

.. list-table::
   :header-rows: 1

   * - Check
     - Run, figure
     - Result
   * - ``verilator --lint-only -Wall``
     - ``make lint``, ``lint_warnings``
     - no warning
   * - Yosys to sky130hd (tt), no latch, no unmapped cell
     - ``make synth``, ``latches``
     - no latch, 1,852 cells
   * - reset test in Icarus, inputs driven then unknown during reset
     - ``signoff sim signoff/chequad.toml reset --corner tt``
     - ``x_outputs = 0``
   * - band search against a behavioural ring of 64 geometric bands, ten reference frequencies
     - ``make band_search``, ``band_search_failures``
     - 10 of 10 pass
   * - sequences against a behavioural loop, comparator with 3 LSB of offset and hold latch
     - ``make sequence``, ``sequence_failures``
     - 39 of 39 checks pass

The results are from ``signoff sim signoff/chequad.toml logic --corner tt`` on this tree, which
takes 12 to 15 s. The sequence bench ends at a run limit of 3 ms as one more failure if a wait
never ends.

The reset test checks every output bit during reset with every input driven and with every input
unknown, and on each cycle of a start-up after each reset. A scratch copy that left one output
register out of reset gave ``x_outputs = 1``.

The sequence bench covers start-up at 625 MHz to READY with the trim codes within one code of their
nulls, standby entered and left (STBY 40 ns after the gates, PRESET for one cycle, gates and ARM
300 ns after STBY, no LOR), the reference lost in lock for 20 us (LOR 87 ns after its last edge,
band kept, no LOL, relock on its return) and during the search (LOR 282 ns after its last edge),
a HOLD within the first window after a relock from LOR (LOL and a new search), a 1% slip (LOL
after 8.2 us), a step from 800 to 500 MHz (LOL after 4.2 us and lock on a new band), the reference
lost during standby, a trim beyond its range (TRIM_FAIL), a reference above the top band
(BAND_FAIL) and one just above band 63 inside its tuning range (LOCK, no BAND_FAIL).

The logic bench
---------------

The logic bench (``tb/logic_bench.cpp``, bench ``logic``) closes the Verilated logic around the
event-driven loop model. Its parameters are the block benches' at tt, ss and ff, in
``tests/cases/model_*.params``, which ``make cases`` writes. Each case checks a stated bound and the
bench prints ``failures``, the number of cases that missed.

- Start-up at tt to READY with TRIM_FAIL clear and the spacing within 2 degrees, and a trim error of
  40 ps, beyond the trim range (TRIM_FAIL).
- The band search at 800 MHz with the ss parameters and at 500 MHz with the ff parameters, ending
  locked with BAND_FAIL clear, and references out of range (1.2 GHz at ss, 250 MHz at ff), which set
  BAND_FAIL.
- The reference stopped for 20 us in lock (band kept, LOR within 1 us, drift within 3%, relock on
  its return), lost 1 us after leaving standby, and stopped inside a 100 us standby at ss and
  800 MHz (FREEZE kept, LOR).
- A drop from 800 to 500 MHz in lock (LOL and a new band within 50 us), and a reference 1% beyond
  the band's reach (LOL within three windows).
- A relock outside the band's reach: the loop is taken to 0.3% above the band's frequency at the
  bottom of the ring table (0.15 V) by a ramp of the reference, the reference stops for 5 us and
  returns 0.7% below that frequency, within 2 counts, so the count compare relocks. LOL and a new
  band must follow within 50 us of the return, with no second LOR, and then LOCK on the band
  chosen for the new rate.
- A HOLD after a relock: the reference stops for 5 us in lock at 625 MHz, returns at the same
  rate, and stops again for three periods 1 us after ARM is set. The HOLD must give LOL and a new
  search within 50 us, with no second LOR, and then LOCK.
- The largest comparator offset of the ``quad`` bench's 16 mismatch samples (codes within 1 LSB of
  the offset-free run), standby in and out with no LOR, and every register written and read back
  with a write to the unused address.

The start-up, cannot-converge and comparator-offset cases close on the ``quad`` bench's trim step
and qed ripple (the mean step of the trimmed buffers and the largest ripple over its 16 samples at
tt) in place of the block decks' values in the case files.

All 16 cases pass on the generated parameters (model, ``signoff sim signoff/chequad.toml logic
--corner tt``). In the relock outside the reach (tt, band 43) the ring held 545.8 MHz and the
reference returned at 541.1 MHz. ARM was set again 4.2 us after the return, no HOLD rose, LOL came
from the slip sum at 11.5 us and the search ended on band 35 at 39.9 us. In the HOLD after a
relock, LOL came 60 ns after the HOLD and the search ended 26.0 us after the return.

Scratch copies with the planted faults, run the same way: with the band search's step halving
removed 11 of the 16 cases fail; with the relock guard removed only the HOLD after a relock fails
(a second LOR, no LOL), since the relock outside the reach raises no HOLD and passes without the
guard.
