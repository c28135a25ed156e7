Edge spacing after trim
=======================

Row ``edge_spacing`` asks that each of the four rising-edge spacings (I-Q, Q-IB, IB-QB, QB-I)
lie within 2 degrees of 90 after trim, in every one of 16 fixed-seed mismatch samples at tt, on
the transistor bench of ring, gates, buffers, qed and cmp (``quad``). The value before trim is
printed beside it (``edge_spacing_untrimmed``, stretch).

The bench runs the ring at 625 MHz (band 42, VCTRL 0.834 V through 250 Ohm), the four gates open
and the buffers into 100 fF, with qed and cmp on the outputs. It does not wait the 150 ns that
qed's averages take for each decision. It reads the mean of each side of qed ahead of the RC
sections over two cycles in each test and CHOP polarity, at the mid codes (phase A) and with IB,
Q and QB moved by 16 codes (phase B), and the comparator's own offset with its inputs forced. From
these it places each halving search's final code in both polarities, keeps their mean as the
logic does, sets the codes and reads the edges again. Every figure here is from the schematic.

Attempt 1: one gain for each CHOP polarity
------------------------------------------

Each test's gain and offset were fitted for each polarity alone from phases A and B. On a run
without mismatch (``signoff sim signoff/chequad.toml quad --corner tt --samples 0``) the spacing
was 0.30 degrees before trim and 0.42 degrees after, with IB moved two codes. qed's common mode
drifts between the phases, and the two polarities' gains came out 36.7 and 18.1 mV for the same
edge step. No mismatch samples were run.

Attempt 2: a shared gain, the polarities in reverse order in phase B
--------------------------------------------------------------------

The two polarities share one gain (their difference cancels the drift) and phase B takes them in
the reverse order. On the nominal case with CK_Q's duty skewed by 2.19% the trim brings 5.2
degrees before trim to 0.29 degrees after. In the mismatch samples (``signoff sim
signoff/chequad.toml quad --corner tt --samples 16 -j 3``) the trim makes the spacing worse:

.. list-table:: ``quad`` bench, 16 mismatch samples at tt
   :header-rows: 1

   * - sample
     - before trim (deg)
     - after trim (deg)
     - codes Q, IB, QB
     - searches on a limit
     - comparator offset (mV)
   * - 1
     - 3.09
     - 2.61
     - 17, 29, 16
     - 0
     - -0.11
   * - 2
     - 1.39
     - 5.02
     - 54, 46, 62
     - 1
     - 1.77
   * - 3
     - 2.16
     - 5.19
     - 11, 48, 11
     - 0
     - 7.44
   * - 4
     - 0.75
     - 3.56
     - 46, 58, 48
     - 0
     - -0.11
   * - 5
     - 2.81
     - 6.50
     - 23, 52, 4
     - 1
     - -5.78
   * - 6
     - 1.99
     - 2.89
     - 32, 27, 8
     - 0
     - -2.00
   * - 7
     - 1.83
     - 2.81
     - 27, 11, 32
     - 0
     - -0.11
   * - 8
     - 2.62
     - 5.30
     - 7, 40, 4
     - 0
     - 7.44
   * - 9
     - 0.97
     - 2.46
     - 32, 46, 29
     - 0
     - -0.11
   * - 10
     - 1.61
     - 2.73
     - 42, 28, 28
     - 0
     - 3.66
   * - 11
     - 2.03
     - 2.07
     - 33, 44, 37
     - 0
     - -0.11
   * - 12
     - 1.48
     - 5.44
     - 50, 50, 15
     - 1
     - -3.89
   * - 13
     - 0.75
     - 1.75
     - 23, 29, 37
     - 0
     - 1.77
   * - 14
     - 1.03
     - 3.52
     - 18, 32, 15
     - 0
     - -2.00
   * - 15
     - 0.33
     - 3.46
     - 15, 8, 21
     - 1
     - 1.77
   * - 16
     - 0.80
     - 1.65
     - 21, 25, 29
     - 0
     - -2.00

Before trim the worst spacing is 0.33 to 3.09 degrees, after it 1.65 to 6.50 degrees, and 14 of the
16 samples miss 2 degrees. I's code stays at 32. Four of the 96 searches end on a code limit.

The cause is in qed's readings. In every sample each test's two polarities disagree by far more
than the edges explain: their difference, less twice the gain times the measured excess, is 6 to
107 mV (sample 3, test 1), 3 to 47 ps of the tested interval, with either sign from test to test
and sample to sample. The comparator's offset cannot do this, because it moves the two
polarities' codes apart and their mean stays. A difference that follows CHOP is one of qed's
interval cells or flip-flops, whose minimum-size devices set each interval's edges.

The short windows do not cause it. Two copies of sample 3's deck (the same cells and seed, SEL
held on test 1 and CHOP held low or high for 170 ns, every code 32, run directly with ngspice
outside the bench) let the averages settle: OUTP - OUTN settled at -53.1 and +54.1 mV, where
the side means over the bench's two-cycle window after release read -49.3 and +49.1 mV. The
short window reads the settled detector within 4 to 5 mV, about 2 ps of the tested interval.
These copies did not measure the edges, and their readings have the opposite sign to the bench's
for sample 3 (+65.6 and -55.7 mV), so their mismatch draw may differ from the bench's sample; the
check shows the windows' accuracy, not that sample's offset.

Next
----

The remaining attempt is in ``qed``: flip-flops and interval cells sized for matching (the
comparator's input pair is 4 by 0.5 um for the same reason), checked with the ``quad`` samples.
