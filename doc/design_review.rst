Design review
=============

The plan was reviewed once by reading, before any circuit existed, and a second set of cases was
raised later against the plan and the specification. A third review read the built loop, logic
and model at the temperature ends (T1 to T9), and a fourth the drawn detector and pump in the loop
(D1 to D5). Every finding below has its failing case, its severity, the fix taken, the test or
run that covers it and its state in this tree. A later change of the architecture is entered the
same way (A1 to A3). "Pending" means the covering test is on ``signoff/pending``.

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
     - Built in the logic; the logic bench's start-up case ends READY, TRIM_FAIL clear, worst spacing 0.24 degrees in the model (tt).
   * - R2
     - With B delayed by d in both cells the gain inside +-d is Icp/pi, so the -3 dB bandwidth
       rose to about 47 MHz, over 30 MHz.
     - high
     - Budget the bandwidth with Icp/pi; d minus the pump's turn-on at least 30 ps at every
       corner, so lock sits inside +-d.
     - ``pfdcp`` prints the gain inside and outside +-d at every corner; ``loop_bandwidth``.
     - Gain inside and outside +-d measured by ``pfdcp`` and ``pfdperiod``; ``loop_bandwidth`` met: 12.4 to 26.1 MHz at both ends of the control range at tt, ss and ff (model, schematic block benches).
   * - R3
     - XOR-and-average nulled the mean of rising and falling spacing; a 1% duty difference left
       1.8 degrees on the rising edges.
     - high
     - Divide-by-2 flops on rising edges feed the XORs.
     - ``quad`` case with one buffer's duty skewed by 2%.
     - Fix built in ``qed``. Project rows ``edge_spacing_duty_skew`` and
       ``edge_spacing_duty_skew_applied``: a pull-up of 33 uS and 10 fF on the ring's 90-degree
       output skew CK_Q's duty by 2.47%, and the trim leaves 0.05 degrees, with Q's rising edge
       5.22 degrees off before it (schematic, ``quad`` bench, ``signoff sim`` at tt without
       mismatch, tree of 24b6f65, after qed was sized for matching; 2.19% and 0.29 degrees
       before). Without the pull the outputs' duties differ from CK_I's by 0.19 to 1.87% in the
       16 mismatch samples (``quad`` bench).
   * - R4
     - A 5-bit, 1 ps trim gave +-15.5 ps against an untrimmed 3 sigma of 22 ps.
     - high
     - 6-bit trim, LSB at most 0.9 ps, range at least +-28 ps.
     - ``outbuf`` deck prints LSB and range; 16-sample ``quad`` run; logic bench cannot-converge
       case.
     - Trim built in ``outbuf`` and the logic; the logic bench's cannot-converge case sets TRIM_FAIL (model). The 16-sample ``quad`` run (schematic, ``signoff sim
       signoff/chequad.toml quad --corner tt --samples 16 -j 3``, tree of 24b6f65, after qed was
       sized for matching): 0.32 to 3.07 degrees before trim, no search on a code limit, and 3
       samples miss 2 degrees after trim (0.33 to 2.75 degrees; samples 7, 8 and 10), because
       qed's own readings under mismatch are still up to 18 ps of interval off (``edge_spacing``
       listed; attempt record "Edge spacing after trim", attempt 3).
   * - R5
     - Relock after standby could not close in 300 ns from a mid-range preset.
     - high
     - C1 holds VCTRL through standby; PRESET shorts R on leaving it; the gates open on a 300 ns
       timer.
     - ``relock`` at tt, ss, ff after a 100 us standby (model).
     - Built. ``relock`` met at tt, ss and ff in the model (100 us standby, 32 restart phases, 500 to 800 MHz). The gates open 300 ns after STBY falls with whole first pulses at tt, ss, ff, sf and fs (schematic, ``gate`` bench).
   * - R6
     - Loss of reference also set loss of lock and restarted the band search.
     - high
     - LOR masks LOL and the band search until REF_DIV counts a whole window again.
     - Logic bench case with REF stopped for 20 us.
     - Built. Logic bench, reference stopped 20 us: band kept, LOR 80 ns after the last edge, drift 0.8% (model, tt).
   * - R7
     - The band search ran past the ends of its code.
     - high
     - Clamp, count a clamped move as a change of direction, at most 12 compares, BAND_FAIL.
     - Logic bench cases at 800 and 500 MHz with the ss and ff models, and out of range.
     - Built. Logic bench: ss at 800 MHz and ff at 500 MHz lock with BAND_FAIL clear, 1.2 GHz at ss sets BAND_FAIL (model).
   * - R8
     - The hold latch could fire with the reference present when sampled at half a period.
     - medium
     - ARM only in lock; sample DN at three quarters of a period.
     - ``pfdcp`` prints the HOLD delay with REF stopped low and the false HOLD count over +-T/2.
     - Built. ``hold_false`` 0 in every armed sweep (``pfdperiod``, ``hold``); the logic clears ARM outside lock; logic-bench standby case raises no LOR.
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
     - Built. The clean-clone run takes 53 minutes and 265 CPU-minutes, over the 45 minutes
       aimed at (M7).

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
     - Built. ``blind_ps`` 0 at tt, ss, ff, sf and fs; ``relock`` met in the model from the worst of 32 restart phases.
   * - S2
     - With one toggle flop per output reset together, the sign of each qed test depended on when
       the asynchronous RST was released.
     - high
     - Only I's flop toggles; IB's and QB's flops sample it and Q's samples QB's complement, each
       on its own rising edge; XNOR for QB to I.
     - ``qedcmp`` deck: every test's sign at eight RST release phases.
     - Fixed in ``qed``. Shown at tt in two split copies of the deck (16 of 16 averaged signs
       right). The committed deck now runs one test of one run a simulation (5 to 7 minutes): run 0
       at tt (release phases 0 to 3, +3 ps) and run 2 at ss, -40 C and ff, 125 C, 1.71 V (phases 4
       to 7, +10 ps) decide every sign right (schematic, ``signoff sim``); phases 4 to 7 at tt were
       not run with the committed deck.
   * - S3
     - After standby ARM waited for LOCK (about 10 us); a reference lost in that time dragged VCTRL
       by about 7% before FREEZE.
     - high
     - ARM is set on the same 300 ns timer that opens the gates, after standby and after the
       reference returns.
     - Model loss-of-reference run with the loss 1 us after wake-up; logic bench case.
     - Built. The model's loss 1 us after wake-up raises LOR and freezes the pump: drift 0.9% at tt
       and ff (model bench).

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
     - Built; F1 and F2 fixed.
   * - A2
     - The plan's bias gave currents to qed and cmp, whose ports take none.
     - low
     - ``bias`` has one current output, IB_CP; qed makes its own current from a kit resistor and
       cmp is a StrongARM that needs none.
     - ``bias`` deck; the closed loop.
     - Built; F4 fixed.
   * - A3
     - Standby opened the bias block's output switch, so the pump's whole internal bias (NREF,
       PCODE, NCODE, the replica's VB and the dump follower) collapsed, and after standby the
       pump was not ready when FREEZE fell 20 ns after STBY (D12).
     - high
     - The pump's reference runs through standby. The bias block's STBY input is not connected
       (it stays in the port list); the output switch is now a cascode with its gate at VDD, so
       the running current and the port's compliance are as before. FREEZE alone keeps the pump
       stopped: its switches stay open and the idle sources flow into DUMP. The standby current
       rises by the pump's bias. STBY cannot take the preset divider instead, because the
       start-up holds STBY and SEARCH high together for the 1 us bias wait, in which VPRESET
       presets VCTRL, and a VPRESET at a rail in standby would put the whole held voltage
       across the search switch.
     - ``bias`` deck (``ib_cp_standby_ua`` equal to ``ib_cp_ua``); the ``loop`` bench's phase
       step; the core's standby current (``doc/datasheet.rst``). The ``hold``, ``stuck``,
       ``pump`` and detector benches and the model's loss-of-reference drift (``leak_hold``)
       hold STBY low, so they see the block as before. The held node's leakage in standby
       (``leak_standby``, ``model_blocks`` deck at ff, 125 C, 1.71 V, scratch copies) is
       -32.63 pA with the pump biased and without.
     - Built.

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
     - Fixed. ``hold_none_with_reference`` 0 at ss, 125 C and -40 C (``hold`` bench), and at tt, ff and the crossings.
   * - F2 (A1)
     - At 500 MHz, ss, the pump opens 2.26 ns after the first missing REF edge (1.5 ns to the
       3T/4 sample, 0.4 ns to HOLD, 0.34 ns to the switch), against 2 ns; 69 fC reach C1.
     - low
     - EN straight from the flip-flop through a sized NOR, with F1.
     - ``pfdcp`` HOLD case at 500 MHz ss, timed to the end of the pump current.
     - Fixed. ``hold_pump_stop`` 1.94 ns at ss (``hold`` bench).
   * - F3 (S1)
     - A reference stuck high gives no pulse in either cell, so while ARM is low the pulse watch
       forces UP every cycle (+31 fC a cycle at tt), a 3% frequency error in about 73 ns.
     - medium
     - Force UP only in a cycle in which REF rose (a second latch set by REF's rising edge).
     - ``pfdcp`` case with REF high and ARM low (zero charge); the model's loss-of-reference run
       with REF stuck high inside the 300 ns window.
     - Fixed. ``stuck_high_no_charge`` at most 0.04 fC over 20 cycles at every corner (``stuck`` bench).
   * - F4 (A2)
     - The pump's IBIAS diode holds the IB_CP port at 0.55 V (tt) and 0.41 V (ss, -40 C), below
       the sink's stated 0.5 V compliance; the current is 4% low at ss cold.
     - low
     - A low-threshold diode in ``cp`` with its mirrors matched, or the compliance stated as
       0.35 V; the ICP table built from the current delivered.
     - ``bias`` deck with the pump's real IBIAS load.
     - Fixed. A low-threshold pump diode: ``bias_compliance`` 119 mV of headroom at ss, -40 C (``bias`` deck).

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
     - Built. The ring gives 835 MHz at ss for band 63 and 477 MHz at ff for band 0 at VPRESET (rows ``ring_top_preset``, ``ring_bottom_preset``, ring bench, five corners). The logic tries to lock at an end code; the logic bench's ss 800 MHz case locks on band 62.
   * - L2
     - A reference low at the end of standby leaves the DN cell high with HOLD disarmed, so 40 uA
       pull VCTRL to the pump's floor, 3.3 to 4.7% below the locked frequency, before a
       count-based LOR.
     - high
     - The logic keeps FREEZE at exit unless REF_DIV advanced, raising LOR. While ARM is low the
       pump opens after two FB270 edges with no REF rising edge.
     - ``pfdcp`` case with REF held low and ARM low (charge over 100 ns); the model's run with
       REF stopped inside standby; logic-bench case.
     - Built. ``stuck_low_pump_stop`` gives -50 to -59 fC over 100 ns (``stuck`` bench); the logic keeps FREEZE and raises LOR at exit (logic bench, model, ss, 800 MHz, 100 us standby: drift 0.07%).
   * - L3
     - Locked at 800 MHz, REF steps to 500 MHz: HOLD fires, LOR holds until REF_DIV counts a
       window, the phase-only relock drives the ring to the band's floor and HOLD fires again, so
       LOL never rises and the ADC gets about 790 MHz.
     - high
     - When LOR clears, the window's REF_DIV and FB_DIV counts are compared and a difference over
       2 raises LOL and a new band search. A HOLD within one window after a relock counts as LOL.
     - Logic-bench case at tt, 800 to 500 MHz in lock: LOL and a new band within 50 us.
     - Built in the logic (``make sequence``: LOL 4.2 us after the drop). The logic-bench case needs the model's ring table below 0.25 V, now measured to 0.15 V.
   * - L4
     - A loop slipping at 1% differs by 1 +- 1 count a window, never over 2, so it slips a cycle
       every 160 ns with LOCK set.
     - medium
     - A running signed sum of the windows' differences; LOL at an absolute sum of 3.
     - Logic-bench case with FB_DIV 1% slow: LOL within three windows.
     - Built in the logic (``make sequence``: LOL 7.8 us after a 1% slip); logic-bench case in the model.
   * - L5
     - Unchopped early trim decisions carry the comparator's offset (3 sigma near 10 mV, about
       6 trim LSB) into the code, about 1.5 to 2 degrees on QB.
     - medium
     - The whole 6-bit search runs once in each CHOP polarity and the mean code is kept; the
       model's comparator has an offset term of its own, beside qed's offset and ripple.
     - Logic-bench case with 10 mV of offset: codes within 1 LSB of the clean run.
     - The logic-bench case passes with the ``quad`` bench's largest comparator offset (C1). In the
       16 ``quad`` samples the chopped mean cancels the comparator's offset, but not qed's own,
       which moves with CHOP and leaves 3 samples over 2 degrees (``edge_spacing`` listed).
   * - L6
     - With ARM high the pump charge was zero from +650 to +950 ps of phase error at tt, so a
       phase jump of more than 600 ps in lock parked the loop with LOCK set.
     - medium
     - The pulse watch also acts while armed, forcing UP only in a cycle in which REF rose, so
       a stuck reference still pumps nothing.
     - ``pfdcp`` armed sweep (``blind_armed_ps`` = 0) with the stuck-reference rows; the model's
       relock after an 800 ps step in lock under 300 ns.
     - Built at tt, ss, ff and sf (``blind_armed_ps`` 0, ``pfdperiod`` bench); Built at fs too (M3): ``blind_armed_ps`` 0 at tt, ss, ff, sf and fs (``pfdperiod`` bench); relock after an 800 ps step 134 to 148 ns (model, tt, ss, ff). Under mismatch at ss the lock point spans -69 to -13 ps and the decision does not follow it: sample 4's disarmed sweep forces DN 25 ps before the short way turns (``blind_ps`` 50, a copy of the ``pfdperiod`` deck, no row).

Findings raised while building the logic and the model
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - M1
     - A reference lost 1 us after leaving standby raised LOL before LOR, because waking set the
       guard meant for a relock after LOR, and the band search moved the output by 18 to 49%.
     - high
     - Only a relock after LOR sets the guard; a HOLD after standby raises LOR.
     - Model bench ``lor_drift``; logic-bench case ``loss_after_standby``.
     - Fixed.
   * - M2
     - The ring's gain falls from about 140 MHz/V near 0.9 V to about 2 MHz/V below 0.6 V, so a
       lock point at the 0.45 V end of a band gives a loop bandwidth near 1 MHz.
     - high
     - A low-threshold PMOS follower shifts VCTRL up by about 0.6 V onto a second control
       footer in each half, which tunes the lower half of the range while the direct footer tunes
       the upper half; the fixed footer is 1.4 um; ICP table 0x3445 and 0x0122. A low-threshold
       NMOS footer alone still left a 5 to 18:1 spread of gain (doc/attempts/loop_bandwidth.rst).
     - ``loop_bandwidth`` (model, both ends of the searched band); ring bench at five corners;
       loop bench at tt, ss and ff.
     - Fixed (schematic ring, model): 13.8, 12.4 and 14.3 MHz at the worst lock point (tt, ss,
       ff), gain within 1.9 to 2.1:1 over 0.45 to 1.25 V. Peaking 1.2 to 1.6 dB, over the 1 dB
       stretch row.
   * - M3
     - At fs the pulse watch forces UP at -800 ps, the long way to the lock point at -51 ps,
       because the direction flip-flop decides against zero phase.
     - medium
     - The direction flip-flop samples FB itself on REF's rising edge, so it turns 40 to 60 ps
       before half a period, within 20 ps of where the short way turns at every corner.
     - ``pd_no_blind_armed`` (``pfdperiod`` bench); the ``pfddir`` deck prints where the forced
       pulse turns.
     - Fixed at every corner (schematic). Not followed under mismatch (see L6).
   * - M4
     - The pump's UP and DN currents differ by 5 to 13% over 0.45 to 1.25 V, against 3% in the
       plan; the static offset is -22 to -47 ps (-14 to -59 ps in the ss samples).
     - medium
     - Settled steps showed the bench's reading; the pump was repaired for its headroom (T4).
     - ``pump`` deck, rows ``pump_mismatch_cold`` and ``pump_mismatch_hot``.
     - Fixed (T4): at most 1.11% at ss, -40 C and 2.49% at ff, 125 C, 1.71 V (schematic, the CI run
       of the README).
   * - M5
     - The bias block's pump current is 6.5 uA at ss, -40 C against 10.0 uA at ss, 125 C
       (``bias`` deck), so the pump current and the loop bandwidth fall by about a third when cold.
     - medium
     - A V/R pump reference off the beta multiplier (T1).
     - ``bias`` deck rows ``bias_icp_r_*``; model rows at the crossings.
     - Fixed (T1).
   * - M6
     - The model takes the detector's gain at lock from the whole-period table in 50 ps steps, so
       a 13 ps shift of the lock point (the direction flip-flop's change at ss) moved the model's
       bandwidth by 16%, to 30.35 MHz at ss.
     - medium
     - The top group's ICP entry at code 0; the table keeps at least 2.2 MHz to either limit. A
       finer whole-period table near the lock point is not built.
     - ``loop_bandwidth`` (model); ``loop_model icp`` on ``tests/cases``.
     - The settled fine sweep near lock is built (T6); the table's margins are now under 0.4 MHz
       in three groups (T1), and the model-against-transistor rows will judge the gain.
   * - M7
     - CI took 59 minutes on 8 cores: the three transistor loop runs (28 to 35 minutes each)
       start about 8 minutes in and the faults only after them, 14 minutes more.
     - medium
     - The loop's preset from a held-control deck in place of the ring table, the model bench's
       detector deck beside its other decks, a faster pfdcp operating point and fine sweep:
       53 minutes and 265 CPU-minutes, faults 8 minutes. A coarser step, one run for the free
       run and the settling run, and a shorter settling run moved the figures
       (doc/attempts/ci_time.rst).
     - ``.ci/run``'s time table.
     - Open: 53 minutes against the 45 aimed at, after three recorded attempts.
   * - M8
     - The ring table reads the frequency on a control ramp. With the shifted footer the loop at
       tt settles at VCTRL 0.826 V where the table puts 625 MHz at 0.874 V (CI run of dedcd7f;
       9 mV apart before the change), so the settling run started about 1% off in frequency and
       its phase error took about 200 ns to creep from -200 ps to zero. The model reads the same
       table. The ring deck's circuit with VCTRL held (band 42, tt) gives 625.0 MHz at 0.834 V
       (the loop bench's preset deck), so the table reads about 1.2% low there, most likely
       because the follower's output lags the ramp.
     - medium
     - The loop bench takes its preset from the ring deck's circuit with VCTRL held (search at
       VPRESET, then secant steps to 0.02%) and retunes it by the free run's frequency. The
       table, and so the model, is not changed yet.
     - ``loop`` bench (``preset_vctrl_v`` against the settled VCTRL, ``held_vctrl_v``).
     - Fixed for the loop bench (lock 185, 240 and 165 ns at tt, ss and ff against 212, 265 and
       194; ``signoff sim`` runs); open for the model's table.
   * - M9
     - The loop's static phase error depends on what the detector saw before the pump was
       enabled: 8.2 ps at tt with the reference running through the 8 ns freeze, 13.2 ps when
       the reference was held low for those 8 ns (a scratch variant of the loop bench, same
       preset, VCTRL 0.8264 V in lock in both). The detector keeps a state from a spell without
       the reference, and its pump then balances at another phase.
     - medium
     - None needed now. Since the pump's repair (T3, T4) the loop balances at the same phase
       either way: 3.5 ps with the reference held low through the freeze against 3.6 ps with it
       running (schematic, tt).
     - ``loop`` bench (``static_err_ps``, 3.6 ps in the CI run of 75622eb) and a variant of it
       whose reference starts 8 ns later, so it is low through the freeze (``signoff sim
       signoff/chequad.toml loop --corner tt`` on 264dc7f with that one line changed, not
       committed): static error 3.535 ps, lock 150 ns.
     - Closed (schematic, tt); not repeated on the extracted block or at ss and ff.

Third review of the loop, logic and model as built, at the temperature ends (T1 to T9)
--------------------------------------------------------------------------------------

Two reviewers read the built tree: one the circuits and their benches, with short operating-point
runs at the crossings, and one the logic, the model and the logic bench, with small changes of the
logic tried on a copy. Nine findings were shown, eight faults and one test gap (T3) whose
predicted failure a run did not reproduce.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - T1
     - The beta multiplier's pump reference goes as 1/(mu Cox R^2): 6.5 uA at ss, -40 C and 14.8 uA
       at ff, 125 C, 1.71 V against 9.9 uA at tt. The model at ss, -40 C gave 8.91 MHz (band 46,
       1.25 V end) even on the decks' ideal 10 uA, so the ring and detector alone take the
       bandwidth under 10 MHz when cold; no CI run judged the crossings.
     - high
     - The pump reference is a substrate PNP's Vbe, plus a little of the beta multiplier's
       current across 14 kOhm, held by an amplifier across five copies of the filter's resistor,
       so Icp times R is VREF over five and falls about 0.33 mV/K: 174 to 179 mV at -40 C, 155 mV
       at tt, 119 to 122 mV at 125 C (``bias`` deck). The beta multiplier stays as the core. Every
       detector deck drives the pump from ``bias``. ICP table 0x1222, 0x1231.
     - ``loop_bandwidth`` at tt, ss, ff; project rows ``loop_bandwidth`` and ``relock`` of the
       model at ss, -40 C and at ff, 125 C, 1.71 V; the ``bias`` deck prints IB_CP and IB_CP
       times R at every corner and crossing.
     - Met over every band the model judges: 10.33 to 29.85 (tt), 10.84 to 19.59 (ss), 12.84 to
       29.46 (ff), 10.07 to 28.64 (ss, -40 C), 10.41 to 27.19 MHz (ff, 125 C, 1.71 V); relock 183,
       209, 161, 221 and 159 ns (model, ``signoff sim`` runs of the merged tree). The margins are
       thin (0.07 MHz for bands 48 to 55 at ss, -40 C), because one table entry serves eight bands
       that carry different frequencies at different corners; three designs of the reference are
       recorded in ``doc/attempts/loop_bandwidth_crossings.rst``.
   * - T2
     - The ``loop`` bench held ICP at code 4 and ARM low, while the reset ICP table gives code 2
       for band 42 at tt and code 1 for band 55 at ss, and ARM is high in lock, so lock and the
       static error were taken at 1.4 to 1.7 times the product's gain. At ss at code 1 the phase
       error creeps from about -100 ps with a time constant near R C1, and the judged window
       started 36 ns after lock.
     - medium-high
     - The bench writes ICP from the reset table's entry for its preset band, read from the
       register block's source at run time, and raises ARM through 1 kOhm 300 ns after STBY
       falls, as the sequencer does. The settling run is 420 cycles (680 ns), and
       ``loop_figures`` fails when the fitted line of the judged last 100 cycles moves by more
       than 2 ps or HOLD rises.
     - ``lock`` at tt, ss and ff with the product's code.
     - Fixed. At the table's codes 3 (tt, band 42), 2 (ss, band 55) and 2 (ff, band 21): hold
       0.50, 1.06 and 1.88 ps peak to peak, static error 3.6, 1.0 and 1.2 ps, lock 148, 296 and
       76 ns, the error flat from 278, 356 and 221 ns (schematic, the CI run of the README).
   * - T3
     - Every detector bench drove REF at 50% duty. Reading predicted a false HOLD under about 42%
       duty at 800 MHz, ss; a run at 30, 40 and 60% raised none.
     - low (test gap)
     - None in the circuit.
     - ``hold_none_with_reference`` sweeps REF at 30, 50 and 70% duty, ss at -40 and 125 C.
     - Met: ``hold_false`` 0 at ss, -40 C and 125 C, over all three duties (schematic,
       ``hold`` bench).
   * - T4
     - The pump mismatch on the list was the bench's: the compliance transient stepped every 60 ns
       before the replica loop settled (5 to 13%, against 1.3% from operating points). REF and FB
       reached the cell pins 22 ps apart in the benches, UP and DN reached their switches through
       unequal paths, and at the crossings the replica amplifier and DUMP follower left saturation.
     - medium
     - The bulk amplifier and DUMP follower are complementary PMOS and NMOS halves, the
       amplifier's output a 2:1 mirror behind a 4 uA limiter, the replica capacitor 0.2 pF; the
       code diodes, sources and sinks are twice as wide, each source still in its own n-well.
       The PMOS switches are standard devices at l = 0.15, and an always-on transmission gate in
       UP's path matches DN's last inverter. The benches load REF as FB and give the phase at the
       pins, and the compliance reads settled 0.3 us steps.
     - Project rows on the pump mismatch at ss, -40 C and ff, 125 C, 1.71 V; the static offset at
       the pins on ``pfdcp``.
     - Fixed (schematic): ``pump_mismatch_cold`` 1.11% and ``pump_mismatch_hot`` 2.49% (``pump``
       deck, the CI run of the README, with the bias block's current); DUMP within 13 to 61 mV of VCTRL and the wells' forward bias at most 190 mV at the
       crossings and at 125 C. Static offset at the pins 3.3 to 11.5 ps at the five corners
       (``pfdcp``; 4.4 to 16.4 ps in the CI run), where it was -22 to -47 ps.
   * - T5
     - The logic bench closes its loops on committed case files written by hand with ``make
       cases``, so a change of the ring, filter or pump left it judging a circuit that no longer
       exists.
     - high
     - The ``model`` bench prints ``case_diff_pct``, the largest relative difference between
       the parameters it has just measured and the committed case file of its corner, naming
       the parameter in its log.
     - Row ``logic_cases_current`` (tt, ss, ff, at most 0.1%); the filter-resistor fault moved
       it to 74.7% at tt on a patched copy.
     - Fixed. The case files were regenerated from the ``model`` bench on the tree as merged;
       a rerun at tt gave 0 before the merge.
   * - T6
     - The model's detector table (32 points at 50 ps, four cycles each) put its zero at -35, -59
       and -26 ps (tt, ss, ff), where the transistor loop settles at 8.2, 20.9 and 2.9 ps, and its
       slope jumped between neighbours.
     - high
     - A settled fine sweep, -100 to 100 ps in 5 ps steps, two cycles a step, run once rising
       and once falling in phase and averaged (one direction remembers the step before with a
       time constant of about 12 cycles), is spliced into both charge tables at every corner.
       The deck takes the whole-period deck's circuit, so nothing is repeated.
     - The model prints its static phase error; the model-against-transistor rows compare it.
     - Fixed in the model. With the pump repaired (T4) its static phase error is 3.0 (tt), 3.3
       (ss) and 0.8 ps (ff) where the transistor loop settles at 3.6, 1.0 and 1.2 ps (the CI run
       of the README); the step comparison comes with the model-against-transistor rows.
   * - T7
     - ``bw_mhz`` judged the bands searched at 500, 625 and 800 MHz only; over every usable band
       the model found 12.2 MHz at tt (band 32, 1.25 V end) against the printed 13.6.
     - medium-high
     - The worst over every band the search can choose at the corner (from the highest band a
       window count under 500 MHz at VPRESET to the lowest one over 800 MHz, each through its
       table entry), at 0.45 and 1.25 V, printed with its band; peaking follows.
     - ``loop_bandwidth``.
     - Fixed. Bands judged: 30 to 53 (tt), 47 to 63 (ss), 2 to 37 (ff), 46 to 62 (ss, -40 C),
       23 to 50 (ff, 125 C, 1.71 V); worst 29.85 MHz at tt (band 47, 0.45 V), 10.07 MHz at ss,
       -40 C (band 48, 1.25 V). Peaking follows every judged band (stretch, 1.3 to 1.8 dB).
   * - T8
     - With the relock guard removed the logic bench still passed every case; the sequence and
       band-search benches that cover it were not run by CI.
     - medium
     - The sequence and band-search benches, Verilator's lint and the synthesis run in the
       ``logic`` bench (``tb/logic.sh``), each a row at 0. Model cases ``relock_outside_reach``
       and ``hold_after_relock``.
     - Fault ``relock_no_guard``: 2 logic-bench failures (``hold_after_relock``) and 1 sequence
       failure on a patched copy; CI judges it on ``logic_sequence``.
     - Fixed. The reference returning within 2 counts outside the band's reach raises no HOLD,
       because the ring only slips there (model and the ``pfdperiod`` armed sweep at tt), so LOL
       comes from the slip sum with or without the guard; the guard is tested by a HOLD in the
       first window after a relock.
   * - T9
     - The model's ``cmp_offset`` was qed's offset on test 0 with a mismatch-free comparator; the
       comparator's own offset is measured nowhere and the logic bench's 10 mV is typed in.
     - low
     - Renamed ``qed_offset``. The model adds qed's offset to qed's sides in every run and the
       comparator's own offset apart, so the logic bench's offset-free run keeps qed's offset.
     - The ``quad`` bench prints each sample's comparator offset.
     - Built. The ``quad`` bench prints ``cmp_offset_mv``, the comparator's own offset in each
       sample (forced inputs at half the supply, 2 mV steps): -5.78 to +7.44 mV over the 16
       samples at tt (schematic). The logic bench's ``comparator_offset`` case takes the largest,
       7.44 mV (C1).

Findings raised while repairing the corners
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - C1
     - With qed's offset kept in both runs of the logic bench (T9), 10 mV of comparator offset
       moves Q by 1 LSB and QB by 2 (model, tt): each test's chopped mean is within 1 LSB, but
       QB's test measures Q to QB, so Q's step adds to QB's own. The codes move 0 to 2 LSB for
       changes of qed's offset under 1 mV, so the earlier pass within 1 LSB was not margin.
     - medium
     - Not yet chosen (a finer last step of each search, or the spacing rather than the codes
       judged).
     - Logic-bench case ``comparator_offset``.
     - The case now takes the ``quad`` bench's largest comparator offset (7.44 mV, the 16 samples
       at tt), mean trim step (0.837 ps) and largest qed ripple (0.826 mV) in place of the typed
       10 mV and the case files' 0.898 ps and 0.711 mV. No code moves with the offset of either
       sign and all 16 cases pass (``build/bin/logic_bench`` on this tree, model). The case's
       1 LSB bound is unchanged.
   * - C2
     - The pump's repair moved the lock point to within 5 ps of zero phase, and the direction
       flip-flop now turns 17 (fs) to 35 ps (ss) before the short way, against 20 ps (``pfddir``
       deck, five corners). The armed sweep's 50 ps grid does not see it.
     - low
     - Not yet chosen; the flip-flop's clock buffer sets the turn.
     - ``pfddir`` deck; ``pd_no_blind_armed``.
     - Open, listed.
   * - C3
     - In ss mismatch sample 6 the ``pfdcp`` deck's 1 ps sweep found no operating point by source
       stepping and ngspice's transient search ran past 10 minutes, because a cell's output is
       held only by leakage while REF and FB are both low.
     - medium (CI time-out)
     - The deck starts with REF and FB high and sets ``rshunt`` to 1 TOhm.
     - ``dead_zone`` and ``pd_monotonic_mismatch`` in all 8 samples.
     - Fixed: sample 6 ran in 7.6 minutes under load, dead zone 0 ps, slope 0.524 (a copy of its
       deck).
   * - C4
     - The new pump reference reaches 1% of its value 0.99 us after a 1 us supply ramp at ss,
       -40 C (0.37 us at tt), against 48 ns before, which the sequencer's 1 us bias wait only
       just covers.
     - low
     - None yet; the pump is first used after the band search, several us later.
     - ``bias`` deck start-up.
     - Open (no row).
   * - C5
     - ``pfd_cp`` holds 357 transistors, about 210 of them in the watch logic, the direction
       flip-flop, the enable and their delay chains, and is drawn next; drawing that logic as
       ``sky130_fd_sc_hd`` cells would change the timing that F1 to F3 and L6 judge.
     - low (a decision)
     - Drawn from the kit's device generators like the cells, hold latch and pump. Those gates
       are sized for timing (the direction flip-flop's clock, the hold flip-flop for the 2 ns
       stop, the nine-gate NOR on REF's rise, the enable NOR), the standard cells' fixed sizes
       and input loads would move the direction decision and REF's pin load, ``pfd_dffr``'s
       clear sets a master state that the library's reset flip-flop does not copy, and
       device-level LVS with the pump's separate n-wells is simpler without cell rows and taps.
       The script draws six gate tiles once (inverter, NAND2, NAND3, NOR2, transmission gate,
       flip-flop) and places copies.
     - The layout's LVS against this schematic.
     - Drawn: ``layout/pfd_cp.tcl`` places gate, chain and flip-flop tiles in rows and sources
       ``layout/cp.tcl`` for the pump. DRC and LVS clean (``signoff run signoff/pfd_cp.toml``).
   * - C6
     - The drawn block misses rows that its schematic meets. On the first drawing's extraction
       (``signoff sim signoff/chequad.toml`` with ``pfd_cp``'s layout key, tree of 8805278) the
       mean UP and DN pulse in lock is 213 ps at tt against 196 on the schematic (CI run of
       75622eb), the hold bench gives 42 false HOLDs at ss (-40 C and 125 C) and a 2.36 to
       2.38 ns pump stop, ``pd_no_blind_armed`` gives 50 to 150 ps at tt, ss, sf and fs,
       ``pd_monotonic`` 0.0018 at tt, and the ``pfdcp`` sweep has no rising zero crossing at ff
       and sf. The side rows stood at the bottom beside the pump, so REF and FB carried 72 fF
       each, DN 26 fF and EN 35 fF of wire, against 2 to 8 fF estimated.
     - high
     - The side rows moved to the top of the pump's sides, under the first logic row (REF 43 fF,
       FB 45 fF); DN's spine one slot from DN_B; the hold flip-flop's clock inverters doubled.
       The schematics lost their wire estimates (LVS matches), and every bench that holds
       ``pfd_cp`` simulates its extraction. Still to do for the hold rows: a compact flip-flop
       tile, the flip-flop and enable beside the pump's EN pin, less wire on the DN cell's fall
       path (attempt record "The hold rows on the drawn detector").
     - ``pfdcp``, ``pfdperiod``, ``hold``, ``model`` and ``loop`` benches on the extraction.
     - Partly fixed: ``pd_monotonic`` 0.747 (tt), 0.533 (ss), 0.636 (ff) and no dead zone at any
       corner or ss sample; the loop locks at tt, ss and ff (0.161, 0.504, 0.062 ps peak to peak),
       CI run of e39cad3. The hold rows stay missed after three attempts (42 false HOLDs, 2.35 to
       2.37 ns at ss), listed.
   * - C7
     - The drawn pump moves the detector's zero and steepens its charge near lock. At zero phase
       the extracted block gives -5.6 fC a cycle against -0.3 fC on the schematic (copies of the
       ``pfdcp`` deck at tt), almost all of it in the 250 ps after the switches close: UP_S
       carries 30.9 fF of wire and DN_S 20.6 fF (1 fF each estimated), the DN dump switch stays
       closed 104 ps after the DN switch closes and closes again 99 ps after it opens (55 and
       53 ps on the schematic), and UP_S climbs from 1.0 to 1.34 V while UP's switch turns off.
       The static offset at the cells' pins is 42.0 ps (tt) and 63.0 ps (ss), the charge near
       lock rises 0.17 fC/ps at tt against 0.085, and the model's loop bandwidth is 59.9 (tt),
       34.7 (ss) and 68.7 MHz (ff) at the reset table; ICP code 0 still leaves every table entry
       over 30 MHz at ff. Relock at ss, -40 C takes 653 ns.
     - high
     - Not yet chosen. Candidates: each pump source with its own switch and dump beside it (four
       slices with short source nodes), the DN dump's two late inverters drawn with less wire so
       its overlap and gap come back to the schematic's, then the ICP table refitted on the
       extraction.
     - ``pfdcp`` (``static_offset_ps``, ``gain_inside_fc_per_ps``) and ``model`` benches on the
       extraction; ``loop`` (``static_err_ps``: 25.1 ps at tt, 35.9 ps at ss, 18.4 ps at ff, CI run of e39cad3).
     - Open, listed (``loop_bandwidth`` and its crossing rows, ``relock_slow_cold``).

Findings raised while building the gate bench
---------------------------------------------

The ``gate`` bench runs the ring, the four output gates and trimmed buffers with their 100 fF
loads and qed's input stage, and enters and leaves standby at eight phases of the request in the
sequencer's order: STBY two control cycles after GATE_EN falls, 20 ns of standby, and GATE_EN
back 300 ns after STBY falls at the first phase and about 20 ns after it at the other seven.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - G1
     - The gate takes EN only while its own clock is low, and STBY stops the ring with P180 and
       P270 high. With STBY 0.3 ns after GATE_EN (a copy of the gate bench at tt) CK_IB or CK_QB
       stayed at 1.85 V through standby at 6 of 8 request phases. Clearing ENABLE and the
       logic's reset drop GATE_EN and raise STBY on the same clock edge.
     - medium
     - Standby: none needed, since the sequencer raises STBY 40 ns after GATE_EN, at least eight
       ring periods in any band. Clearing ENABLE now closes the gates first and raises STBY two
       control cycles (40 ns) later, as standby entry does. The asynchronous reset cannot be
       ordered: CK_IB and CK_QB may stay high from a reset until the ring runs again, which the
       datasheet states.
     - ``standby_no_runt`` and ``standby_low`` (``gate`` bench) at tt, ss, ff, sf and fs; a
       logic check of the GATE_EN to STBY spacing on every path that stops the ring.
     - Standby met at every corner: 0 runts, at most 0.089 mV while gated (fs), schematic,
       ``gate`` bench. Also met at ss, -40 C and ff, 125 C, 1.71 V (0 runts, at most 0.24 mV),
       and at 32 request phases at tt (a copy of the deck with the 20 ns wait at every phase).
       A copy with EN wired past the gate's latches gave 24 runts at tt, 3 at each phase, so the
       count sees cut pulses. ENABLE: the sequence bench's disable case sees STBY 40 ns after
       the gates (Icarus; the same case fails on the earlier logic). Reset: stated, not changed.

Fourth review of the drawn block in the loop (D1 to D5)
-------------------------------------------------------

The fourth review read the drawn block's schematics, layout scripts and notes, the detector
benches and the model's use of the detector curve, and compared the ``pfdcp`` bench at tt on the
extraction and on the schematic (static offset 42.0 against 10.6 ps, pulse in lock 214 against
161 ps, slope near lock 0.172 against 0.093 fC/ps, tree of 148b117).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D1
     - The slope near lock follows the pulse's end, not the pump current: 0.103, 0.172 and
       0.244 fC/ps at ss, tt and ff on the extraction against pulses of 306, 214 and 160 ps. The
       pulses end while the source nodes still recharge: every pump device stood in its own
       guard ring, so UP_S joined four sources and eight switch and dump devices over 30.9 fF of
       wire (DN_S 20.6 fF), and the DN dump's first inverter was minimum size.
     - high
     - The pump is four UP and four DN slices, mirrored, each source with its switch and dump
       beside it in one well, no inner rings, the source node in met1 (3.2 fF on each UP_S, 1.5
       fF on each DN_S); the DN dump is driven from DN_SW through one inverter, as UP's dump is
       from UP_SW_B.
     - ``pfdcp`` (``gain_inside_fc_per_ps``, ``static_offset_ps``, ``delay_ps``) at tt, ss and ff
       on the extraction and the schematic; ``doc/layout.rst`` (Pump).
     - Partly fixed. Slope 0.1017, 0.0687 and 0.1647 fC/ps at tt, ss and ff on the
       extraction against 0.0896, 0.0570 and 0.1224 on the schematic, offset within 7 ps of the
       schematic's (``pfdcp``, tree of 03bbbde, with the UP drive strengthened); the 10% aim is
       missed after three attempts (``doc/attempts/pump_slope.rst``).
   * - D2
     - The model delivered the one measured charge curve scaled by the pump current, so every
       code scaled the charge-sharing part too, and a code away from the sweep's was an
       extrapolation.
     - high
     - The model bench sweeps the detector near lock at the lowest and highest code of the reset
       ICP table (both directions each), and a cycle's charge is linear in the pump current
       between the two curves.
     - Model unit tests (known answers at six codes, curves in both orders, garbled and missing
       curves refused); a sweep at code 2 by hand against the curve interpolated from codes 1
       and 3 (within 0.034 fC over +-100 ps, slope 0.0944 against 0.0941 fC/ps, tt, extraction
       of 148b117).
     - Fixed. The old scaling from code 4 was 0.88 fC off at code 2.
   * - D3
     - The ``stuck`` deck started at zero phase and opened its window 650 ps before the last REF
       rise, so the stuck-high figure held one ordinary cycle and its offset charge.
     - medium
     - The deck first finds the block's own lock phase (five-cycle runs, false position, to
       under 0.03 fC a cycle; no figure if it fails in 12 runs), and the stuck-high charge is
       the change of the cycle-mean charge from the cycle before REF's last rise to 20 cycles
       later.
     - ``stuck_high_no_charge`` and ``stuck_low_pump_stop`` at tt, ss, ff, sf and fs.
     - Fixed. Met at five corners on the extraction of the pump before its slices
       (-0.36, -0.44, -0.67, -0.35 and -0.62 fC at tt, ss, ff, sf and fs, tree of 8d995f8); the
       lag-compensation fault is now judged on this row (18.8 to 68.6 fC on a patched copy).
   * - D4
     - HOLD sampled DN, which races the reference at 800 MHz: a false HOLD comes when the lead
       plus DN's fall passes three quarters of a period (450 + 603 ps against 937.5 ps at ss,
       -40 C), and the hold spine loaded DN with 11.7 fF against 3.3 fF on UP.
     - high
     - The hold flip-flop samples the watch's first count stage through a skewed
       pair of inverters (its fall fast, its rise slow, so the flip-flop sharing FB270 takes the
       old value); DN's spine is gone (UP and DN 3.28 fF each); the hold flip-flop and the enable
       gate stand beside the watch over the pump's EN pin; the watch's clear is buffered. MISS
       into the pump's drive gates and a compact flip-flop tile are not built.
     - ``hold_none_with_reference`` and ``hold_pump_stop`` at ss, -40 C and 125 C.
     - Open, listed, and worse away from ss. On the extraction 21 (-40 C) and 20 (125 C) false
       holds at ss against 42, but 19 to 21 at tt, sf and fs where there were none, all in the
       30% duty case, where REF reaches the block as a 1.26 V runt and the
       watch's clear never fires; stop 2.33 and 2.32 ns (0 and 1.90 ns on the schematic); the
       flip-flop tile itself takes 500 ps from FB270 to MISS (``doc/attempts/hold_drawn.rst``,
       attempts 4 to 9). The stop now misses at tt, sf and fs too (2.08 to 2.21 ns;
       ``signoff sim`` of the hold bench at five corners, tree of 63dae09). Sampling DN again, with
       the balanced loads kept, is the first thing to weigh.
   * - D5
     - VB, the 50 kOhm node on the UP sources' well, shared a track line with UP_SW_B and DN_SW;
       VCTRL ran beside UP_S; the pump's supplies join the logic's rails.
     - medium
     - VB on its own track between VDD and VSS; VCTRL and DUMP in the middle of the channel
       behind the supply tracks. The pump's rails still join the logic's at the block's one
       VDD and VSS pin pair.
     - Extracted coupling of VB and VCTRL to the switch gates; static offset on the extraction.
     - Partly fixed. VB couples 0.06 to 0.09 fF into each switch gate net; VCTRL
       now couples 1.06 fF into DN_SW and 0.99 fF into UP_SW_B (0.31 and 0.49 fF before), from
       the extraction of 9c073e6. Separate pump rails need the block's pin plan changed; open.

Raised while refitting the ICP table on the drawn block (D6 to D11)
-------------------------------------------------------------------

Raised from the model runs of the clean-clone CI run of 6f744c5 (extracted ``pfd_cp``), read
with ``loop_model icp`` and the ring's tuning table at 0.1 V steps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 20 12

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D6
     - The model judged the bandwidth only at the two ends of the control range, 0.45 and
       1.25 V, but the ring's gain (1/f) df/dV peaks near 0.85 V, where the direct and the
       shifted control footers overlap and where the search leaves the loop (VPRESET about
       0.89 V): at tt, band 41, 0.208, 0.266 and 0.136 per volt at 0.45, 0.85 and 1.25 V; at
       ss -40 C it dips at 0.65 V instead. The highest bandwidth at tt was 38.87 MHz at the
       ends and is 49.68 MHz at 0.85 V (band 53), model on the same parameters.
     - high
     - The model judges the bandwidth every 0.1 V from 0.45 to 1.25 V (``bw_vctrl_v`` names the
       worst point) and ``loop_model icp`` prints each code's lowest and highest bandwidth over
       the range. The ring's gain is to be made flat over the range
       (``doc/attempts/loop_bandwidth.rst``).
     - ``loop_bandwidth`` and its two crossing rows (model bench, tt, ss, ff, ss -40 C, ff
       125 C 1.71 V).
     - Judgement fixed. The ring's gain is flatter (1.53 to 1.84:1 from 1.9 to 2.2:1, ring bench,
       attempt 5), not flat; ``loop_bandwidth`` missed by 0.26 MHz at ss (model, attempt 7),
       then, after the detector's repair and the refit (attempt 8), by 0.33 MHz at ff, and its
       slow cold row by 0.14 MHz (model, CI run of 1a0da2f); listed.
   * - D7
     - The ICP table held one code for each group of eight bands, but one band runs at
       different frequencies over the corners (band 37 at 0.45 V: 514 MHz at tt, 748 MHz at ff)
       while the loop's gain follows the frequency: at band 37 the product of the detector's
       slope, the filter's R and the frequency differs 1.86 times between tt and ff, which one
       entry must absorb on top of the ring's gain over the control range. With the ring's
       gain made linear in a scratch copy of the parameters, groups of bands still spread 2.4
       times and frequency bins 1.8 times (allowed 2.64 with 1 MHz of margin).
     - high
     - The logic measures the reference: a count window is 2048 reference periods, and its
       length in ``clk`` cycles picks one of eight bins about 6% apart; the table's entry k is
       the code for bin k, set from every window until LOCK and kept in lock
       (``doc/logic.rst``). The model takes the code at each judged point from the reference's
       bin, both codes on a bin's edge. An architecture change: the per-band table of the
       architecture is now a per-frequency table.
     - Logic bench ``icp_from_reference`` (a table whose entries hold their own index: codes 0,
       4, 4, 7 at 515 and 655 MHz at tt, 655 MHz at ff, 780 MHz at ss); ``loop_figures`` unit
       tests of the bins (known windows at 500, 625 and 800 MHz, a bin's edge, garbled
       frequencies refused); the model's search check at 500, 625 and 800 MHz.
     - Built; the reset table refitted to the bins (0x2345, 0x0112, attempt 7; 0x2334, 0x0011
       after the detector's repair, attempt 8).
   * - D8
     - The pump's code ladder stepped 24%, 20% and 16% over its lowest codes (20 uA plus 5.5,
       11 and 22 uA), where the frequency bins' codes sit after the ring's gain was flattened
       (attempt 5), while each bin needs its code within about 10%: on the model runs of the
       flattened ring (tree 514076c) bins 2 and 5 fell between two codes and missed 10 MHz by
       up to 0.53 MHz although a code inside the step would have met both limits.
     - medium
     - Code legs of 8.4, 4.2 and 2.1 uA on the 20 uA base: 20 to 35 uA in steps of about a
       tenth of the base (``circuits/cp.spice``, drawn). The architecture's 20 to 60 uA range
       becomes 20 to 35 uA; the flattened ring needs at most 1.6 times the base.
     - ``signoff run signoff/pfd_cp.toml`` (LVS with the new legs, SIGNOFF PASS, tree of
       2a06de2); ``loop_bandwidth`` and its crossing rows on the model bench; the ICP table refit.
     - Built.
   * - D9
     - The detector's armed whole-period curve at ss dips to -1.6 fC at 650 ps between +5.1 and
       +9.2 fC at 600 and 700 ps (the 50 ps of ``pd_no_blind_armed``), so the loop has a second
       stable point there: in the model at ss a -800 ps phase step at 500 MHz leaves the error at
       786 ps (657 ps of the sweep) with LOCK held, and restarts near half a period relock in up
       to 317 ns at ff 125 C 1.71 V. The faster loop before attempt 5 crossed the dip.
     - high
     - Fixed. Cause, from copies of the CI run's ``pfdperiod`` deck (tree of 1bb9907) with the
       cells' nodes written out and ten cycles a phase: REF rose while the UP cell's B_D was
       still high from FB's last fall; LAG was half set when B_D fell, so X rose and was cut
       some 150 ps later. The extracted pump pumps next to nothing for such a pulse, but the seen
       latch counted it and the watch forced none (at ss the dip was also two cycles of the
       watch settling, read by the deck, D10). Fix: M7 in each cell, LAG held released by a pulse
       once started, so a cell gives a whole pulse or none (``doc/failures.rst``); with it the
       seen latch's clear NAND widened (D11) and the direction flip-flop's first clock inverter
       lengthened, since the forced pulse went the long way at 750 ps at ss and fs once the
       lock point had moved after zero phase (``direction_turn``). The model counts a phase step
       that never settles as the run's length, named, so the run's other figures still count.
     - ``pd_no_blind_armed`` (pfdperiod, five corners): 0 ps at every corner;
       ``relock_phase_step`` 150 to 192 ns and ``relock_fast_hot`` 177 ns (model); CI run of
       1a0da2f. The direction turn: ``pfddir`` at five corners, tree of 64a2966.
     - Fixed.
   * - D10
     - The ``pfdperiod`` deck held each phase for three armed cycles and integrated the third,
       on the claim that the first two are not steady. At the edge of the forced zone the pulse
       watch takes four cycles after the 50 ps phase step: at ss, 650 ps the second and third
       pumped -0.4 and -2.3 fC, the fourth and later 11.3 to 13.2 fC (ten-cycle copy of the
       deck, tree of 1bb9907). The model took the unsettled cycle as the detector's charge at
       that phase.
     - high
     - Each phase holds five armed cycles and the fifth is integrated; the disarmed cycle
       follows as before. The sweep takes half as long again.
     - ``pd_no_blind_armed``, the model's relock rows (both read the armed curve).
     - Fixed.
   * - D11
     - The seen latch's clear is a five-gate pulse from a minimum NAND. At sf, 125 C it fell only
       to 0.32 V for about 200 ps and left SEEN at 0.94 V, from where the latch fell back to
       seen, so at 750 ps no pulse was forced and nothing was pumped (a copy of the extracted
       deck with M7 in; the CI run's deck had forced there, by the latch's margin).
     - high
     - The clear NAND is 2.52 um on both sides; the copy then pumped 17.3 fC there.
     - ``pd_no_blind_armed`` at sf.
     - Fixed.

Raised by the model's comparison with the transistor loop (D12, D13, D15)
-------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D12
     - The pump's UP bias PCODE, a large diode node, starts near 1.27 V after standby and settles
       to 0.70 V about 30 ns after FREEZE falls (tt; time constant near 10 ns). In the loop
       bench's settling run the transistor pump gives about -1 fC a cycle at a 425 ps lag for
       eight cycles where a settled pump gives +13 fC; at ff it gives about 120 fC a cycle and
       VCTRL jumps from 0.87 to 1.49 V and rings for about 60 ns (loop bench, extracted
       ``pfd_cp``, tree of 234fd30; ``doc/model_vs_loop.rst``). Leaving standby, the sequencer
       releases FREEZE 20 ns after STBY falls, so the product meets this start too, and the
       model, which has no start-up state of the pump, may be optimistic on the relock rows.
     - high
     - The pump's bias runs through standby (A3): the bias block keeps IB_CP flowing while STBY
       is high and FREEZE alone keeps the pump stopped, so PCODE, NCODE, VB and DUMP are settled
       when FREEZE falls. The core's standby current rises by about 110 uA (245 against 136 uA
       at tt, reference held low).
     - ``model_phase_step`` (``loop`` bench); a scratch copy of the tt settling deck with the
       pump's nodes written out (PCODE within 0.684 to 0.692 V from the start to 72 ns after the
       freeze).
     - Fixed. ``model_phase_step`` 29.9 (tt), 34.3 (ss), 103.9 % (ff), from 58.5, 68.1 and
       103.5 % (tree of b2b9360 with A3); still missed, at tt and ss by the transistor loop's
       overshoot and D13, at ff by D15 (``doc/attempts/model_vs_loop.rst``, attempt 2).
   * - D13
     - The model's detector curve has its zero 33 to 37 ps from the transistor loop's lock point
       (static error 35.7/25.0/31.2 ps in the model against 2.25/8.83/13.76 ps on transistors
       at tt/ss/ff), T6's offset still there after the fine sweep: the detector decks drive REF
       and FB through one bench driver, while in the loop FB reaches the cells in 184 ps (20 to
       80%) and REF in 85 ps. The model's recovery after a frequency step is slower by about
       2.7 fC a cycle (``model_frequency_step`` 24 to 37 %).
     - high
     - Tried in attempt 3 and not kept: the model's detector decks drove the cells as the loop
       does, REF through the pad model and FB from a ring tap through the core's clkbuf, and read
       each fine point's phase at the pins (``benches/pfdloop.sp`` on the tree of fe3e50b). At
       ss, -40 C the two sweep directions' pin phases lay 4.4 to 14.5 ps apart, past the model's
       5 ps, and the steeper curve gave 32.81 MHz at ff and 34.13 MHz at ff, 125 C, 1.71 V. Also
       open: the curve is
       measured at VCTRL = 0.85 V only, and its zero moves with VCTRL, by about -127 ps/V at tt
       (ICP 2: 9.95 ps at 0.85 V, 2.97 ps at 0.905 V) and -175 ps/V at ss (-8.85 ps at 0.85 V,
       +11.23 ps at 0.735 V; scratch fine sweeps, rising only), which the model does not hold;
       fine sweeps at more than one VCTRL are the next repair.
     - ``model_frequency_step``, ``model_phase_step``; the model's static error beside the
       loop's.
     - Open. The model settles at +10.2, -7.2 and +14.2 ps (tt, ss, ff) where the transistor
       loop settles at +2.3, +8.9 and +13.8 ps at 0.896, 0.735 and 0.859 V (attempt 1: +35.7,
       +25.0 and +31.2 ps); ``model_frequency_step`` 30.3, 16.9 and 24.2 %, from 36.7, 24.4 and
       28.9 %; ``model_phase_step`` 61.9, 74.5 and 102.9 %, from 58.5, 68.1 and 103.5 %
       (attempt 3, not kept; the model's decks are back on the bench drivers).
   * - D15
     - At ff (-40 C, 1.89 V) the loop bench's operating point (true gmin stepping, after dynamic
       gmin stepping failed) leaves the bias block at VBP 0.42 V, VREF 1.78 V, VR 1.87 V and
       IB_CP 0.55 V, against 1.27, 0.86, 0.86 and 1.08 V in an operating point of the core with
       VCTRL held. The transient leaves it only slowly (IB_CP 0.49 V at 119 ns), so for the
       first 100 ns and more the pump's reference is far above its value: about 116 fC a
       cycle at a 399 ps lag, VCTRL from 0.87 to 1.51 V within four cycles of the freeze, and
       ringing (scratch copies of the ff settling deck on the tree of b2b9360 with A3). Attempt
       1's surge at ff (about 120 fC a cycle, VCTRL to 1.49 V) fits the same cause.
     - high
     - The loop bench solves the bias block's own operating point at the corner (IB_CP into a
       copy of the pump's input diode) and holds it as initial conditions of both transistor
       runs (``benches/closed_loop.sh``); a node set did not take, since gmin stepping discards
       it. The lock rows rerun at every corner in CI. The block alone starts
       from a supply ramp at ff, -40 C, 1.89 V (``bias`` deck: 14.25 uA, settled 0.28 us after
       a 1 us ramp, and within a 200 us ramp), so the state is the bench's, not one a ramp
       was seen to reach; the whole core was not ramped.
     - ``model_phase_step`` at ff (410.8 ps, 11.8 ns after the freeze, 103.9 %); ``signoff sim
       -j 2 signoff/chequad.toml bias --corner ff`` on the tree of b2b9360 with A3.
     - Fixed in the bench. At ff IB_CP starts at 1.078 V and VBP at 1.270 V and stay there, and
       ``model_phase_step`` fell to 14.6 % at ff, lock time 119 ns (``signoff sim -j 3
       signoff/chequad.toml loop --corner ff`` on the tree of 3fc2803 with the change, whose
       model decks were attempt 3's); the whole core ramped from no supply was not run.

Raised by the jitter estimate's independent check (D14)
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D14
     - The free ring with a seeded white noise current into node a1 accumulates 5.14 ps rms over
       10 cycles against 2.65 ps that the kick deck's ISF predicts for that density (6.75/3.75
       over 20, 8.62/5.93 over 50; ss, ``make jitter_check`` on a ``model`` run of the tree of
       b2b9360). The variance grows 2.7 times faster than the ISF says, so the estimate's ring
       share (0.31 ps of 0.96 ps at ss) may be low by about 1.65 times in rms.
     - low: the row's 8 ps keeps a margin of about 8 times with the ring's share raised 2.7 times
       in variance (1.06 ps).
     - Not found. Candidates: the halves' skew state of a free ring from standby, against the
       kick deck's, under a large noise current; non-accumulating edge noise from the noise's
       15 GHz band; the kicks' 16 ps width.
     - ``make jitter_check`` (``doc/jitter.rst``, Independent check).
     - Open.

Raised by a read of the documents against the runs (D16)
--------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 24 18 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - D16
     - Static phase error held only for an 85 ps REF edge at the pin, relock only to 100 us of
       standby; neither was stated.
     - medium
     - Results, figures and pin tables name the REF edge, standby its length.
     - Documents only.
     - Fixed.
