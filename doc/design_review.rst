Design review
=============

The plan was reviewed once by reading, before any circuit existed, and a second set of cases was
raised later against the plan and the specification. Every finding below has its failing case,
its severity, the fix taken, the test or run that covers it and its state in this tree. A later
change of the architecture is entered the same way (A1 and A2). "Pending" means the covering test
is on ``signoff/pending``.

First review (R1 to R10)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - The trim ran with the output gates closed, so qed read all-low outputs, every search ended
       on a code limit and TRIM_FAIL was set at every power-up.
     - high
     - Open the gates at LOCK, trim with the outputs running, READY after the trim.
     - Logic bench start-up case ends READY, TRIM_FAIL clear, model spacing within 2 degrees.
     - Fix in the logic's description; logic pending.
   * - R2
     - With B delayed by d in both cells the gain inside +-d is Icp/pi, so the -3 dB bandwidth
       rose to about 47 MHz, over 30 MHz.
     - high
     - Budget the bandwidth with Icp/pi; d minus the pump's turn-on at least 30 ps at every
       corner, so lock sits inside +-d.
     - ``pfdcp`` prints the gain inside and outside +-d at every corner; ``loop_bandwidth``.
     - Gain ratio measured by ``pfdcp``; ``loop_bandwidth`` pending (model).
   * - R3
     - XOR-and-average nulled the mean of rising and falling spacing; a 1% duty difference left
       1.8 degrees on the rising edges.
     - high
     - Divide-by-2 flops on rising edges feed the XORs.
     - ``quad`` case with one buffer's duty skewed by 2%.
     - Fix built in ``qed``; ``quad`` pending.
   * - R4
     - A 5-bit, 1 ps trim gave +-15.5 ps against an untrimmed 3 sigma of 22 ps.
     - high
     - 6-bit trim, LSB at most 0.9 ps, range at least +-28 ps.
     - ``outbuf`` deck prints LSB and range; 16-sample ``quad`` run; logic bench cannot-converge
       case.
     - Trim built in ``outbuf``; ``quad`` and logic pending.
   * - R5
     - Relock after standby could not close in 300 ns from a mid-range preset.
     - high
     - C1 holds VCTRL through standby; PRESET shorts R on leaving it; the gates open on a 300 ns
       timer.
     - ``relock`` at tt, ss, ff after a 100 us standby (model).
     - PRESET built in ``lpf``; ``relock`` pending (model).
   * - R6
     - Loss of reference also set loss of lock and restarted the band search.
     - high
     - LOR masks LOL and the band search until REF_DIV counts a whole window again.
     - Logic bench case with REF stopped for 20 us.
     - Logic pending.
   * - R7
     - The band search ran past the ends of its code.
     - high
     - Clamp, count a clamped move as a change of direction, at most 12 compares, BAND_FAIL.
     - Logic bench cases at 800 and 500 MHz with the ss and ff models, and out of range.
     - Logic pending.
   * - R8
     - The hold latch could fire with the reference present when sampled at half a period.
     - medium
     - ARM only in lock; sample DN at three quarters of a period.
     - ``pfdcp`` prints the HOLD delay with REF stopped low and the false HOLD count over +-T/2.
     - Built (see A1); F1 and F2 open; logic-bench standby case pending.
   * - R9
     - A 5-bit band bank could not give both range and overlap over the kit's corners.
     - high
     - 6-bit bands, top step at most 5%, span at least 9%.
     - ``range_low``, ``range_high``, ``band_overlap``, ``band_order`` at all five corners.
     - Built; rows run in CI.
   * - R10
     - CI time was not budgeted.
     - medium
     - A time table per bench; quad at most 1,200 cycles at 100 steps a cycle.
     - ``.ci/run`` prints each bench's time; the README keeps the table.
     - Built.

Second review (S1 to S3)
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - With d = 100 ps at 625 MHz, a start phase near half a period meets (1,1) in both cells, so
       neither pulses from about 700 to 900 ps of phase error and a relock can stall with LOCK
       set.
     - high
     - While ARM is low, a missed-pulse latch in ``pfd_cp`` turns UP on for the next cycle when
       neither cell pulsed.
     - ``pfdcp`` sweeps a whole period with ARM low and prints ``blind_ps``; ``relock`` from the
       worst start phase (model).
     - Fix built, F3 open; ``relock`` pending (model).
   * - S2
     - With one toggle flop per output reset together, the sign of each qed test depended on when
       the asynchronous RST was released.
     - high
     - Only I's flop toggles; IB's and QB's flops sample it and Q's samples QB's complement, each
       on its own rising edge; XNOR for QB to I.
     - ``qedcmp`` deck: every test's sign at eight RST release phases.
     - Fixed in ``qed``. Shown at tt in two split copies of the deck (16 of 16 averaged signs
       right); the committed deck runs for over 30 minutes and has not finished a run yet.
   * - S3
     - After standby ARM waited for LOCK (about 10 us); a reference lost in that time dragged VCTRL
       by about 7% before FREEZE.
     - high
     - ARM is set on the same 300 ns timer that opens the gates, after standby and after the
       reference returns.
     - Model loss-of-reference run with the loss 1 us after wake-up; logic bench case.
     - Rule in the logic's description; logic and model pending.

Architecture changes
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Change
     - Case it answers
     - Severity
     - Change made
     - Test or run
     - State
   * - A1
     - ``hold`` must sample DN three quarters of a period after FB rises, but ``pfd_cp`` had no
       pin carrying that instant, and a delay line cannot track 500 to 800 MHz over corners.
     - medium
     - ``pfd_cp`` gains the port FB270 after FB, fed from the ring's 270-degree phase through a
       buffer equal to FB's; ``hold`` samples on it.
     - ``pfdcp`` HOLD cases; the closed loop.
     - Built; F1 and F2 open.
   * - A2
     - The plan's bias gave currents to qed and cmp, whose ports take none.
     - low
     - ``bias`` has one current output, IB_CP; qed makes its own current from a kit resistor and
       cmp is a StrongARM that needs none.
     - ``bias`` deck; the closed loop.
     - Built; F4 open.

Review of the changes (F1 to F4)
--------------------------------

A1, A2 and the S1 fix were reviewed in the same way as the plan, against the schematics, with
short simulations of ``pfd_cp`` driven as in the core (schematic, 500 to 800 MHz, tt, ss, ff and
ss at -40 C). The runs were scratch decks outside the benches. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - F1 (A1)
     - At 800 MHz, ss (125 C and -40 C), armed, FB leading by 405 to 415 ps: the DN cell's
       lag-compensation node is not set in the 50 ps overlap, DN ends 796 ps after FB, the latch
       input falls 907 ps after FB and FB270 samples it 13 ps later. HOLD is set with the
       reference present and the pump is frozen.
     - high
     - Feed DN straight to the flip-flop and make HOLD sticky in a latch after it (about 110 ps
       gained at ss), and set the lag node faster.
     - ``pfdcp`` armed at 800 MHz, 5 ps steps from -450 to -350 ps at ss and ss cold with the
       core's loads, printing ``hold_false``.
     - Open, listed.
   * - F2 (A1)
     - At 500 MHz, ss, the pump opens 2.26 ns after the first missing REF edge (1.5 ns to the
       3T/4 sample, 0.4 ns to HOLD, 0.34 ns to the switch), against 2 ns; 69 fC reach C1.
     - low
     - EN straight from the flip-flop through a sized NOR, with F1.
     - ``pfdcp`` HOLD case at 500 MHz ss, timed to the end of the pump current.
     - Open, listed.
   * - F3 (S1)
     - A reference stuck high gives no pulse in either cell, so while ARM is low the pulse watch
       forces UP every cycle (+31 fC a cycle at tt), a 3% frequency error in about 73 ns.
     - medium
     - Force UP only in a cycle in which REF rose (a second latch set by REF's rising edge).
     - ``pfdcp`` case with REF high and ARM low (zero charge); the model's loss-of-reference run
       with REF stuck high inside the 300 ns window.
     - Open, listed.
   * - F4 (A2)
     - The pump's IBIAS diode holds the IB_CP port at 0.55 V (tt) and 0.41 V (ss, -40 C), below
       the sink's stated 0.5 V compliance; the current is 4% low at ss cold.
     - low
     - A low-threshold diode in ``cp`` with its mirrors matched, or the compliance stated as
       0.35 V; the ICP table built from the current delivered.
     - ``bias`` deck with the pump's real IBIAS load.
     - Open, listed.

Second review of the logic against the circuits (L1 to L6)
----------------------------------------------------------

The logic's rules were read against the circuits and ring tables as built, and the ``pfdcp``
bench's whole-period sweep was read for the armed case. Nothing was simulated for the review
itself. Six faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L1
     - VPRESET is 0.808 V at ss (1.71 V), where band 63 gives about 786 MHz, so every compare at
       800 MHz reads slow, the search clamps at 63 and sets BAND_FAIL, while the loop locks on
       band 63 at 0.91 V.
     - high
     - At an end code with the sign unchanged the search releases SEARCH and tries to lock;
       BAND_FAIL only if LOCK does not follow. The ring gets 2% of margin at VPRESET at both ends.
     - Ring rows at VPRESET at every corner; logic-bench case at 800 MHz with the ss parameters.
     - L1_STATE
   * - L2
     - A reference low at the end of standby leaves the DN cell high with HOLD disarmed, so 40 uA
       pull VCTRL to the pump's floor, 3.3 to 4.7% below the locked frequency, before a
       count-based LOR.
     - high
     - The logic keeps FREEZE at exit unless REF_DIV advanced, raising LOR. While ARM is low the
       pump opens after two FB270 edges with no REF rising edge.
     - ``pfdcp`` case with REF held low and ARM low (charge over 100 ns); the model's run with
       REF stopped inside standby; logic-bench case.
     - L2_STATE
   * - L3
     - Locked at 800 MHz, REF steps to 500 MHz: HOLD fires, LOR holds until REF_DIV counts a
       window, the phase-only relock drives the ring to the band's floor and HOLD fires again, so
       LOL never rises and the ADC gets about 790 MHz.
     - high
     - When LOR clears, the window's REF_DIV and FB_DIV counts are compared and a difference over
       2 raises LOL and a new band search. A HOLD within one window after a relock counts as LOL.
     - Logic-bench case at tt, 800 to 500 MHz in lock: LOL and a new band within 50 us.
     - L3_STATE
   * - L4
     - A loop slipping at 1% differs by 1 +- 1 count a window, never over 2, so it slips a cycle
       every 160 ns with LOCK set.
     - medium
     - A running signed sum of the windows' differences; LOL at an absolute sum of 3.
     - Logic-bench case with FB_DIV 1% slow: LOL within three windows.
     - L4_STATE
   * - L5
     - Unchopped early trim decisions carry the comparator's offset (3 sigma near 10 mV, about
       6 trim LSB) into the code, about 1.5 to 2 degrees on QB.
     - medium
     - The whole 6-bit search runs once in each CHOP polarity and the mean code is kept; the
       model's comparator has an offset term and qed's ripple.
     - Logic-bench case with 10 mV of offset: codes within 1 LSB of the clean run.
     - L5_STATE
   * - L6
     - With ARM high the pump charge was zero from +650 to +950 ps of phase error at tt, so a
       phase jump of more than 600 ps in lock parked the loop with LOCK set.
     - medium
     - The pulse watch also acts while armed, forcing UP only in a cycle in which REF rose, so
       a stuck reference still pumps nothing.
     - ``pfdcp`` armed sweep (``blind_armed_ps`` = 0) with the stuck-reference rows; the model's
       relock after an 800 ps step in lock under 300 ns.
     - L6_STATE
