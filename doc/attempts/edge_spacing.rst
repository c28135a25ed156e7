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

Attempt 3: qed sized for matching
---------------------------------

Every device that an interval's two edges pass moves that interval in both CHOP polarities alike.
An edge of an output passes qed's two input inverters, the flip-flop's clock inverter, slave
switches and output inverter, then an input of the interval cell, its series stacks and output
inverter, and the selector switch. When CHOP swaps the sides, each cell and its switches go with
their interval, so their error keeps its sign in the chopped mean; only what lies after the
switches (the sides, the RC sections and the comparator) cancels.

The kit's NMOS threshold spread grows faster than one over the square root of W L at small
sizes: the model multiplies the area term by factors in 1/L, 1/W and 1/(W L). From the model's
expression a 0.42/0.15 NMOS has a sigma of 55 mV, a 0.84/0.15 one 24 mV, 1.26/0.15 16 mV and
1.68/0.15 13 mV; a PMOS follows the area alone (23, 16.5, 13.5 and 11.7 mV). In qed every cell's
pull-down, its input and output inverters and each flip-flop's clock inverter had 0.42 um NMOS.

We kept qed's first inverters (the buffers' load, 0.84/1.68) and widened the edge paths in two
steps, every length 0.15 um; the master, the keepers, the data inputs and the reset devices are
unchanged:

.. list-table:: widths in um, NMOS/PMOS
   :header-rows: 1

   * - devices
     - before
     - first sizing
     - second sizing
   * - second input inverters (clock and aux)
     - 0.84/1.68
     - 0.84/1.68
     - 1.68/3.36
   * - flip-flop clock inverter
     - 0.42/0.84
     - 0.84/1.68
     - 1.26/2.52
   * - flip-flop buffer into the slave
     - 0.84/1.68
     - 1.68/3.36
     - 2.52/5.04
   * - slave switches
     - 0.84/0.84
     - 1.26/1.26
     - 1.68/1.68
   * - flip-flop true output
     - 0.84/1.68
     - 3.36/6.72
     - 5.04/10.08
   * - cell input inverters
     - 0.42/0.84
     - 0.84/1.68
     - 1.68/3.36
   * - cell stacks
     - 0.42/0.42
     - 1.26/1.26
     - 1.68/2.52
   * - cell output inverter
     - 0.42/0.84
     - 1.68/3.36
     - 2.52/5.04
   * - selector switches
     - 0.84/0.84
     - 0.84/0.84
     - 1.68/1.68

The first sizing (tree of 823cc79) met the duty-skew row at 0.03 degrees after trim (5.19
before, ``signoff sim signoff/chequad.toml quad --corner tt --samples 0``). Its 16-sample run was
stopped after six samples to run the second sizing: 1.59 to 2.05 degrees after trim against 2.61
to 6.50 before this attempt in the same samples (samples 1 to 6: 2.05, 1.90, 1.90, 1.73, 1.77,
1.59), sample 1 still over 2. The second sizing takes every NMOS of the edge paths behind the
first inverters to at least 1.26 um and most to 1.68 um or more, widens the selector switches and
the second input inverters, and the ``gate`` bench's copy of qed's input stage follows its second
inverters.

The second sizing (tree of 24b6f65), ``signoff sim signoff/chequad.toml quad --corner tt
--samples 16 -j 3``:

.. list-table:: ``quad`` bench, 16 mismatch samples at tt
   :header-rows: 1

   * - sample
     - before trim (deg)
     - after trim (deg)
     - codes Q, IB, QB
     - searches on a limit
     - comparator offset (mV)
   * - 1
     - 3.07
     - 0.96
     - 25, 38, 23
     - 0
     - -0.11
   * - 2
     - 1.39
     - 1.28
     - 38, 33, 42
     - 0
     - 1.77
   * - 3
     - 2.17
     - 1.18
     - 28, 44, 27
     - 0
     - 7.44
   * - 4
     - 0.73
     - 0.94
     - 28, 33, 29
     - 0
     - -0.11
   * - 5
     - 2.80
     - 1.39
     - 23, 43, 21
     - 0
     - -5.78
   * - 6
     - 1.97
     - 1.18
     - 29, 20, 16
     - 0
     - -2.00
   * - 7
     - 1.81
     - 2.75
     - 31, 15, 33
     - 0
     - -0.11
   * - 8
     - 2.44
     - 2.23
     - 21, 32, 16
     - 0
     - 7.44
   * - 9
     - 0.96
     - 0.68
     - 34, 37, 34
     - 0
     - -0.11
   * - 10
     - 1.61
     - 2.39
     - 31, 33, 29
     - 0
     - 3.66
   * - 11
     - 2.01
     - 0.45
     - 27, 37, 43
     - 0
     - -0.11
   * - 12
     - 1.51
     - 1.76
     - 41, 39, 24
     - 0
     - -3.89
   * - 13
     - 0.77
     - 1.85
     - 33, 28, 41
     - 0
     - 1.77
   * - 14
     - 0.89
     - 1.37
     - 24, 24, 25
     - 0
     - -2.00
   * - 15
     - 0.32
     - 0.46
     - 32, 35, 33
     - 0
     - 1.77
   * - 16
     - 0.80
     - 0.33
     - 29, 32, 34
     - 0
     - -2.00

After trim the worst spacing is 0.33 to 2.75 degrees, against 1.65 to 6.50 in attempt 2 with the
same seeds (the spacing before trim, 0.32 to 3.07 degrees, is within 0.2 degree of attempt 2's in
every sample). Three samples still miss 2 degrees: 7 (2.75), 10 (2.39) and 8 (2.23). No search
ends on a code limit, where four did in attempt 2. The duty-skew run of the same command meets its
row: 0.05 degrees after trim, 5.22 before, with CK_Q's duty 2.47% off CK_I's. The same case
on the tree before this attempt, rerun, gave 2.19% and 0.29 degrees, and on the first sizing
2.75%, so qed's sizing moves the buffers' edges as the bench reads them, though its first
inverters are unchanged; why was not located, and the row's 2% is met in all three.

Nothing else broke in the two runs made: ``signoff sim signoff/chequad.toml qedcmp --corner tt
--at run=0 --at test=0`` reads 8.57 mV for the 3 ps skew (9.16 before) with no wrong sign, 3.1
cycles to 1.4 ps (3.6) and 2.85 mW while qed runs (1.02 mW before); the ``gate`` bench at tt finds
no runt and at most 0.019 mV on a gated output. The other qedcmp runs and tests, the ``loop``
bench's power in lock and the model's qed figures (``model_qed`` deck) were not rerun.

Each test's two polarities still disagree: their difference, less twice the gain times the
measured excess, is 0.1 to 43 mV (sample 10, test 2), up to 18 ps of the tested interval, against
47 ps in attempt 2. Between the two sizings this difference fell in some tests and grew in others
of the same sample (sample 4, test 0: 15.0 to 6.0 ps; sample 6, test 0: 9.9 to 11.5 ps; sample 3,
test 1: 11.0 to 11.2 ps). Part of what is left therefore lies in devices that the second sizing
did not widen or loaded more: qed's first inverters (0.84/1.68, the buffers' load), which now
drive second inverters twice as wide, the flip-flops' 0.42 um keepers, which fight the slave
switches until the clock inverter has switched, and the master. Which of these holds it was not
located.

Next
----

The row is still missed in 3 of 16 samples. The rest of the disagreement can be located with
copies of one sample's deck (samples 7 and 10), each with one group of qed's devices widened
further, and that group then sized. The first inverters cannot grow without loading the buffers
more; if they hold the rest, the second inverters go back towards 0.84/1.68, which shortens the
first inverters' edge.
