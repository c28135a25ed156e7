Crossings
=========

Each block's shortest bench was run outside CI where the specification's ranges cross the
corners: slow transistors cold, fast transistors hot at the low supply, and the kit's resistors
and capacitors at the extreme opposite to the transistors. Every figure is from the schematic.

Detector and pump
-----------------

The ``pfdcp`` bench (625 MHz, ICP code 4, VCTRL 0.85 V, 10 uA into IBIAS) and the ``hold`` bench
(800 MHz false-HOLD sweep, 500 MHz pump stop, stuck reference at 625 MHz) were run on the final
``pfd_cp``. Runs marked *signoff* are ``signoff sim signoff/chequad.toml BENCH --corner C --at
temp=T``; runs marked *scratch* are the same decks with the kit's corner files chosen by hand,
since the command sets no resistor or capacitor corner apart from the process.

.. list-table:: ``pfdcp`` bench
   :header-rows: 1

   * - Crossing
     - Run
     - slope_min_rel
     - dead zone (ps)
     - d (ps)
     - gain ratio
     - offset (ps)
     - blind / armed (ps)
     - hold_false
     - HOLD delay (ns)
     - ICP code 4 (uA)
   * - tt, 1.8 V, 27 C (reference)
     - signoff
     - 0.404
     - 0
     - 195.8
     - 2.09
     - -27.1
     - 0 / 0
     - 0
     - 1.671
     - 40.5
   * - ss, 1.71 V, 125 C (reference)
     - signoff
     - 0.446
     - 0
     - 269.7
     - 2.34
     - -39.2
     - 0 / 0
     - 0
     - 1.838
     - 39.6
   * - ss, 1.71 V, -40 C, res and cap high
     - signoff
     - 0.456
     - 0
     - 274.2
     - 2.22
     - -39.1
     - 0 / 0
     - 0
     - 1.826
     - 35.3
   * - ff, 1.71 V, 125 C, res and cap low
     - scratch
     - 0.571
     - 0
     - 172.4
     - 2.14
     - -33.1
     - 0 / 0
     - 0
     - 1.637
     - 43.2
   * - ss, 1.71 V, 125 C, res and cap low
     - scratch
     - 0.447
     - 0
     - 269.7
     - 2.31
     - -38.6
     - 0 / 0
     - 0
     - 1.838
     - 39.5
   * - ff, 1.89 V, -40 C, res and cap high
     - scratch
     - 0.467
     - 0
     - 149.8
     - 2.03
     - -19.6
     - 0 / 0
     - 0
     - 1.557
     - 41.8

.. list-table:: ``hold`` bench
   :header-rows: 1

   * - Crossing
     - Run
     - hold_false (800 MHz)
     - pump stop (ns, 500 MHz)
     - stuck high (fC)
     - stuck low (fC)
   * - ss, 1.71 V, 125 C (reference)
     - signoff
     - 0
     - 1.942
     - 0.029
     - -55.2
   * - ss, 1.71 V, -40 C, res and cap high
     - signoff
     - 0
     - 1.937
     - 0.017
     - -50.2
   * - ff, 1.71 V, 125 C, res and cap low
     - scratch
     - 0
     - 1.827
     - 0.041
     - -57.2
   * - ss, 1.71 V, 125 C, res and cap low
     - scratch
     - 0
     - 1.942
     - 0.037
     - -55.2
   * - ff, 1.89 V, -40 C, res and cap high
     - scratch
     - 0
     - 1.766
     - 0.017
     - -55.2

The detector decks here drive IBIAS from an ideal 10 uA. The pump's reference from the ``bias``
block at the crossings is under "Pump reference and loop bandwidth" below.

Every row of the detector and pump held at these crossings; none needed a mend.

Ring
----

The ``ring`` bench (ring and bias, with the preset voltage read from the bias block) was run with
``signoff sim signoff/chequad.toml ring`` at the corner shown and ``--at`` for the temperature and
supply. The two passive cases are the deck that sign-off wrote for the ss and ff corners, with the
kit's resistor and capacitor files swapped to the other extreme, run by ngspice with sign-off's
settings.

.. list-table::
   :header-rows: 1

   * - Case
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - ss, 125 C, 1.71 V, R and C low
     - ff, -40 C, 1.89 V, R and C high
     - Limit
   * - lowest frequency (MHz)
     - 214.0
     - 366.6
     - 270.4
     - 360.6
     - at most 500
   * - highest frequency (MHz)
     - 933.7
     - 1280.6
     - 938.3
     - 1581.9
     - at least 800
   * - smallest band overlap (%)
     - 55.5
     - 69.1
     - 74.1
     - 69.1
     - at least 15
   * - band reversals
     - 0
     - 0
     - 0
     - 0
     - 0
   * - band 63 at VPRESET (MHz)
     - 852.5
     - 1186.6
     - 855.9
     - 1490.5
     - at least 816
   * - band 0 at VPRESET (MHz)
     - 218.0
     - 381.4
     - 281.8
     - 372.5
     - at most 490
   * - smallest span (%)
     - 10.8
     - 11.7
     - 13.3
     - 9.4
     - at least 9
   * - largest top step (%)
     - 4.99
     - 3.83
     - 3.70
     - 2.96
     - at most 5
   * - VPRESET (V)
     - 0.808
     - 0.808
     - 0.808
     - 0.893
     -
   * - standby charge (fC)
     - 9.8
     - 12.8
     - 11.0
     - 13.2
     -

Every row holds in every case, so no case is kept as a row. Note that the top step at ss and
-40 C is 4.99%, at its limit. The wire ratio is judged at tt only.

After the ring's shifted control footer and the detector's direction change
---------------------------------------------------------------------------

The ring's second control footer (on VCTRL shifted by a PMOS follower) and the detector's
direction flip-flop (FB sampled on REF) came after the runs above. The two transistor crossings
were run again with ``signoff sim`` on the changed schematics (``ring`` and ``pfdcp``, ``--at temp=T
--at vdd=1.71``, no mismatch samples); the passive cases, which need the kit's files swapped by
hand, were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - Limit
   * - lowest frequency (MHz)
     - 213.4
     - 339.3
     - at most 500
   * - highest frequency (MHz)
     - 940.2
     - 1261.7
     - at least 800
   * - smallest band overlap (%)
     - 67.5
     - 81.5
     - at least 15
   * - band reversals
     - 0
     - 0
     - 0
   * - band 63 at VPRESET (MHz)
     - 871.7
     - 1143.4
     - at least 816
   * - band 0 at VPRESET (MHz)
     - 225.5
     - 372.2
     - at most 490
   * - smallest span (%)
     - 12.8
     - 18.4
     - at least 9
   * - largest top step (%)
     - 4.91
     - 3.79
     - at most 5
   * - ring gain over 0.45 to 1.25 V, band of 625 MHz (MHz/V)
     - 76 to 148
     - 106 to 208
     -
   * - standby charge (fC)
     - 8.7
     - 11.7
     -
   * - detector slope_min_rel
     - 0.453
     - 0.563
     - at least 0.01
   * - dead zone (ps)
     - 0
     - 0
     - at most 10
   * - d (ps)
     - 274.2
     - 172.6
     -
   * - static offset (ps)
     - -44
     - -35.6
     -

Every row holds. The top step at ss and -40 C is 4.91%, near its limit as before. The wire ratio,
judged at tt only, is 0.744 and 0.801 here.

Pump reference and loop bandwidth
---------------------------------

The ``bias`` block's pump reference is a voltage near a PNP's Vbe over five copies of the filter's
resistor, so IB_CP times the filter's R follows the temperature and not the resistor's corner. The
``bias`` deck (``signoff sim signoff/chequad.toml bias``, schematic) gave the figures below, with
IB_CP into the pump's low-threshold input diode and R from the filter's admittance in the same
deck. The bandwidths are from the ``model`` bench at the same condition (``signoff sim`` with
``--corner`` and ``--at``, schematic block decks), with the detector's whole-period deck driven
from the ``bias`` block in a working copy and the ICP table 0x2222, 0x1231. The model bench
judges the band that the search picks at 500, 625 and 800 MHz, at both ends of the control range.

.. list-table::
   :header-rows: 1

   * - Condition
     - IB_CP (uA)
     - filter R (kOhm)
     - IB_CP times R (mV)
     - headroom (mV)
     - bandwidth (MHz)
     - relock (ns)
   * - tt, 1.8 V, 27 C
     - 10.32
     - 15.01
     - 154.9
     - 243
     - 12.12 to 28.5
     - 185
   * - ss, 1.71 V, 125 C
     - 6.62
     - 17.91
     - 118.6
     - 314
     - 11.51 to 18.47
     - 223
   * - ff, 1.89 V, -40 C
     - 14.25
     - 12.59
     - 179.4
     - 234
     - 12.59 to 27.7
     - 161
   * - ss, 1.71 V, -40 C
     - 10.59
     - 16.42
     - 174.0
     - 94
     - 10.40 to 26.01
     - 229
   * - ff, 1.71 V, 125 C
     - 8.84
     - 13.73
     - 121.4
     - 397
     - 11.6 to 21.58
     - 165
   * - sf, 1.89 V, 125 C
     - 7.63
     - 15.91
     - 121.5
     - 355
     - not run
     -
   * - fs, 1.71 V, 125 C
     - 7.58
     - 15.91
     - 120.6
     - 508
     - not run
     -

Over every band that the search can choose (the band at VPRESET on either side of each frequency
from 500 to 800 MHz that can reach it), ``loop_model icp`` on the same runs' parameters gives
9.73 to 27.47 MHz at ss, -40 C (band 48 at 1.25 V is the low one), 10.54 to 29.49 at tt, 11.51
to 19.12 at ss, 12.30 to 29.34 at ff and 11.11 to 24.42 at ff, 125 C, 1.71 V. No ICP table
does better on these parameters: one entry serves eight bands, bands 48 to 55 carry the ring's
lowest gain at ss, -40 C and a high one at tt, and bands 24 to 39 are shared by tt and ff, -40 C.
These runs drove the pump before its repair. On the repaired pump, with bands 24 to 31 at code 1
(0x1222, 0x1231), the model gives 10.07 to 29.85 MHz over every judged band at the five
conditions (attempt record "Loop bandwidth at the crossings").
The lowest headroom of the pump's reference is 50 mV, at sf and -40 C (``bias`` deck), outside the
row's corners. From a 1 us supply ramp IB_CP settles to 1% 0.99 us after the ramp at ss, -40 C
and 0.37 us at tt, because VREF's 1 pF charges from a quarter of the core current and the
amplifier slews its 1.9 pF from 5 uA. That fits the sequencer's 1 us bias wait after ENABLE, and
the pump is first used after the band search. Leaving standby takes 4 to 9 ns.

Edge-spacing detector and comparator
------------------------------------

The ``qedcmp`` deck drives ``qed`` and ``cmp`` from four bench drivers loaded as the buffers are,
at 625 MHz, with the tested edge of every test off its place by a skew: +3 ps (run 0), -3 ps
(run 1), +10 ps (run 2) or -10 ps (run 3). Each run holds four segments, one a test, with RST
released at a phase of I that moves by an eighth of a cycle from segment to segment and from run
to run, so runs 0 and 2 together meet each of the eight release phases once, and the four runs
twice. The comparator strobes 48 cycles after each release. A simulation takes one test of one
run (``signoff sim signoff/chequad.toml qedcmp --at run=N --at test=K``), because the whole deck
never finished in 120 minutes and half a run passed 10 minutes (design failures). Every figure is
from the schematic, without mismatch.

.. list-table:: ``qedcmp`` deck, one simulation a row
   :header-rows: 1

   * - Condition
     - run (skew)
     - test
     - RST release phase (eighths)
     - reading (mV)
     - wrong sign
     - cycles to 1.4 ps
     - power (uW)
   * - tt, 1.8 V, 27 C
     - 0 (+3 ps)
     - 0
     - 0
     - 9.16
     - 0
     - 3.6
     - 1016
   * - tt, 1.8 V, 27 C
     - 0 (+3 ps)
     - 1
     - 1
     - 8.91
     - 0
     - 8.5
     - 1009
   * - tt, 1.8 V, 27 C
     - 0 (+3 ps)
     - 2
     - 2
     - 7.13
     - 0
     - 38.3
     - 1016
   * - tt, 1.8 V, 27 C
     - 0 (+3 ps)
     - 3
     - 3
     - 9.17
     - 0
     - 3.6
     - 1009
   * - ss, 1.71 V, -40 C
     - 2 (+10 ps)
     - 0
     - 4
     - 17.12
     - 0
     - not computed
     - 878
   * - ss, 1.71 V, -40 C
     - 2 (+10 ps)
     - 1
     - 5
     - 28.09
     - 0
     - not computed
     - 865
   * - ss, 1.71 V, -40 C
     - 2 (+10 ps)
     - 2
     - 6
     - 17.89
     - 0
     - not computed
     - 878
   * - ss, 1.71 V, -40 C
     - 2 (+10 ps)
     - 3
     - 7
     - 28.48
     - 0
     - not computed
     - 865
   * - ff, 1.71 V, 125 C
     - 2 (+10 ps)
     - 0
     - 4
     - 22.67
     - 0
     - not computed
     - 1009
   * - ff, 1.71 V, 125 C
     - 2 (+10 ps)
     - 1
     - 5
     - 24.36
     - 0
     - not computed
     - 1002
   * - ff, 1.71 V, 125 C
     - 2 (+10 ps)
     - 2
     - 6
     - 22.19
     - 0
     - not computed
     - 1009
   * - ff, 1.71 V, 125 C
     - 2 (+10 ps)
     - 3
     - 7
     - 23.59
     - 0
     - not computed
     - 1002


Runs 0 (tests 0 to 3) at tt and 2 (tests 0 to 3) at the two crossings were run, one simulation
each, three at a time beside other simulations, 5 to 7 minutes each. Every decision has the right
sign. At tt the +3 ps run meets release phases 0 to 3; the slowest average passes the level of a
1.4 ps error 38 cycles after release (test 2), inside the 48 before the strobe. Runs 1 and 3, and
run 2 at tt, which meet phases 4 to 7 at tt, were not run. At the crossings the +10 ps readings
are 17.1 to 28.5 mV (ss, -40 C) and 22.2 to 24.4 mV (ff, 125 C, 1.71 V), against 20 ps times the
gain of about 1.1 mV/ps at tt; the detector and comparator keep their sign at both.

The blocks as they stand: ring, extracted detector and pump, edge-spacing detector
----------------------------------------------------------------------------------

Run on the tree of 0b7cbb5 (circuits and layout unchanged since; docs only after it), after the
ring's resized control footers (``doc/attempts/loop_bandwidth.rst``, attempt 5) and the
detector's repair (design review D9 to D11). Transistor crossings are ``signoff sim
signoff/chequad.toml BENCH --corner C --at temp=T --at vdd=1.71 --samples 0``; the passive cases
are the deck that ``signoff sim`` wrote for the ss corner (125 C, 1.71 V, R and C high) and the ff
corner (-40 C, 1.89 V, R and C low), with the kit's resistor and capacitor parameter and rescap
files swapped to the other extreme, run by ngspice in a copy of the run folder with sign-off's
settings and post-processed by the bench's own ``post`` program. The detector benches simulate
the extracted ``pfd_cp`` (``make layout``), the ring bench the schematic.

.. list-table:: ``ring`` bench (schematic)
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - ss, 125 C, 1.71 V, R and C low
     - ff, -40 C, 1.89 V, R and C high
     - Limit
   * - lowest frequency (MHz)
     - 217.3
     - 358.9
     - 270.8
     - 356.1
     - at most 500
   * - highest frequency (MHz)
     - 932.1
     - 1261.2
     - 926.3
     - 1572.4
     - at least 800
   * - smallest band overlap (%)
     - 54.3
     - 71.5
     - 71.5
     - 71.8
     - at least 15
   * - band reversals
     - 0
     - 0
     - 0
     - 0
     - 0
   * - band 63 at VPRESET (MHz)
     - 880.8
     - 1179.9
     - 865.9
     - 1501.8
     - at least 816
   * - band 0 at VPRESET (MHz)
     - 225.9
     - 380.9
     - 285.8
     - 377.6
     - at most 490
   * - smallest span (%)
     - 9.35
     - 12.43
     - 12.08
     - 10.26
     - at least 9
   * - largest top step (%)
     - 4.66
     - 3.80
     - 3.68
     - 3.17
     - at most 5
   * - ring gain, band of 625 MHz (MHz/V)
     - 75.1
     - 97.7
     - 95.0
     - 80.3
     -
   * - wire ratio (judged at tt only)
     - 0.744
     - 0.805
     - 0.741
     - 0.848
     - at most 0.8 at tt
   * - standby charge (fC)
     - 8.2
     - 11.2
     - 9.2
     - 11.4
     -

.. list-table:: ``pfdcp``, ``pfdperiod`` and ``stuck`` benches (extracted ``pfd_cp``)
   :header-rows: 1

   * - Figure
     - ss, -40 C, 1.71 V
     - ff, 125 C, 1.71 V
     - ss, 125 C, 1.71 V, R and C low
     - ff, -40 C, 1.89 V, R and C high
     - Limit
   * - slope_min_rel
     - 0.330
     - 0.761
     - 0.403
     - 0.664
     - at least 0.01
   * - dead zone (ps)
     - 0
     - 0
     - 0
     - 0
     - at most 10
   * - d (ps)
     - 321.2
     - 187.6
     - 310.4
     - 165.4
     -
   * - gain inside +-d (fC/ps)
     - 0.0665
     - 0.0898
     - 0.0720
     - 0.0952
     -
   * - static offset at the cells' pins (ps)
     - 39.1
     - 20.2
     - 26.8
     - 30.0
     -
   * - blind phases, disarmed / armed (ps)
     - 0 / 0
     - 0 / 0
     - not run
     - not run
     - 0 armed
   * - false HOLDs over the armed whole-period sweep (625 MHz)
     - 0
     - 0
     - not run
     - not run
     -
   * - HOLD delay (ns)
     - 2.39
     - 1.95
     - not run
     - not run
     -
   * - ICP code 4 (uA)
     - 24.89
     - 28.59
     - not run
     - not run
     -
   * - stuck high / stuck low charge (fC)
     - -0.40 / -40.8
     - -0.53 / -41.6
     - not run
     - not run
     - within 1 / within 130

For reference the same decks at the corners themselves (same tree): slope 0.395 (ss) and 0.676
(ff), d 310.4 and 165.5 ps, gain inside 0.0555 and 0.1242 fC/ps, static offset 25.3 and 28.3 ps.
The passive cases move the gain inside +-d by +30% at ss with R and C low and -23% at ff with R
and C high, since the pump current follows the bias block's V/R reference; the loop's bandwidth
at those cases comes from the model and was not run. The ``hold`` bench's rows are judged in CI
at ss at -40 and 125 C (listed misses). Every row of these benches holds in every case above.

.. list-table:: ``qedcmp`` deck at tt, 1.8 V, 27 C (schematic), one simulation a row
   :header-rows: 1

   * - run (skew)
     - test
     - RST release phase (eighths)
     - reading (mV)
     - wrong sign
     - cycles to 1.4 ps
     - power (uW)
   * - 1 (-3 ps)
     - 0
     - 2
     - -3.93
     - 0
     - 38.9
     - 2851
   * - 1 (-3 ps)
     - 1
     - 3
     - -6.34
     - 0
     - 23.6
     - 2845
   * - 1 (-3 ps)
     - 2
     - 4
     - -6.45
     - 0
     - 2.6
     - 2851
   * - 1 (-3 ps)
     - 3
     - 5
     - -4.37
     - 0
     - 35.7
     - 2844
   * - 3 (-10 ps)
     - 0
     - 6
     - -18.13
     - 0
     - not computed
     - 2850
   * - 3 (-10 ps)
     - 1
     - 7
     - -21.45
     - 0
     - not computed
     - 2844
   * - 3 (-10 ps)
     - 2
     - 0
     - -20.84
     - 0
     - not computed
     - 2850
   * - 3 (-10 ps)
     - 3
     - 1
     - -19.18
     - 0
     - not computed
     - 2844

With run 0 above, every release phase is met at tt at least once (phases 4 to 7 by runs 1 and 3);
every decision has the right sign and the slowest average of the -3 ps run passes the 1.4 ps level
39 cycles after release, inside the 48 before the strobe. The readings of the -3 ps run, -3.9 to
-6.4 mV, against +7.1 to +9.2 mV for +3 ps in run 0 (an earlier qed), show an offset of about 1.5
to 2.6 mV that CHOP cancels. Run 2 at tt was not run. qed and cmp draw 2.85 mW in these runs (the
deck's detector supply over cycles 10 to 50), since qed was sized for matching, against about
1.0 mW in run 0's simulations on the earlier qed.
