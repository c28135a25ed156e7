Loop bandwidth at the crossings
===============================

Row ``loop_bandwidth_slow_cold`` asks for 10 to 30 MHz of closed-loop bandwidth in the loop model
at ss, -40 C and 1.71 V, at both ends of the control range (0.45 and 1.25 V) of every band that
the search can choose (the band at VPRESET on either side of each frequency from 500 to 800 MHz
that can reach it). The same ICP table must also hold ``loop_bandwidth`` at tt, ss and ff and
``loop_bandwidth_fast_hot`` at ff, 125 C and 1.71 V. One 3-bit table entry serves eight bands
(BAND[5:3]).

Every figure below is from the schematic. IB_CP and Icp times R come from the ``bias`` deck
(``signoff sim signoff/chequad.toml bias`` at the corner, with ``--at`` for the temperature and
supply), with IB_CP into the pump's input diode and R from the filter's admittance in the same
deck. The bandwidths and relock times come from the ``model`` bench (``signoff sim`` of the model
bench at the same condition, the detector decks driving IBIAS from the ``bias`` block), and the
table fits from ``build/bin/loop_model icp`` on each run's ``model.params``. The five conditions
are tt (1.8 V, 27 C), ss (1.71 V, 125 C), ff (1.89 V, -40 C), ss at -40 C and 1.71 V, and ff at
125 C and 1.71 V.

Why the slow, cold bands fall short
-----------------------------------

The loop gain goes as the detector's charge slope at lock (which carries Icp), times the filter's
R, times the ring's gain. From the model parameters of the ``model`` bench runs (attempt 3 at ss,
-40 C; for tt the case file that attempt 2 committed), band 48 at the 1.25 V end compares as follows:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss, -40 C
     - ratio
   * - ring gain, band 48 near 1.25 V (MHz/V)
     - 91
     - 64
     - 0.70
   * - detector charge slope at lock, code 4 (fC/ps)
     - 0.0790
     - 0.0688
     - 0.87
   * - filter R (kOhm)
     - 15.01
     - 16.42
     - 1.09

So band 48 at 1.25 V has about 0.67 of the tt loop gain at the same code, while the same group at
tt reaches band 55 at 0.45 V with 158 MHz/V. Over group 6 (bands 48 to 55) the loop gain at one
code spreads about 2.6:1 between ss, -40 C and tt. The group keeps 10 to 30 MHz only if Icp
times R at ss, -40 C rises against tt by more than the ratio of 174 to 155 mV that attempt 2's
reference gives. Bands 24 to 39 are shared by tt and ff, -40 C in the same way, and ff is fast there, so the
reference should rise at slow process and fall at fast. The PNP's Vbe does not follow the MOS
process, and the beta multiplier's current is lower at ss, so a term carried by that current
goes the wrong way.

Attempt 1: a more PTAT reference
--------------------------------

Change. VREF was the PNP's Vbe at half the core current plus the core current across 14 kOhm,
over five copies of the filter's resistor.

Result. Icp times R was 184, 163 and 132 mV at -40, 27 and 125 C (tt, ``bias`` deck). The model
bench with the old ICP table gave 9.89 MHz at ss, -40 C and 9.92 MHz at ss. Over every band the
search can choose at the five conditions the best table still reached 30.75 MHz (tt, band 53,
0.45 V). The figures at ff and at ff, 125 C, 1.71 V of that design are not kept in the tree.

What it taught. At 163 mV the tt bands reach 30 MHz before the ss, -40 C bands reach 10 MHz; the
reference needs a steeper fall with temperature at a lower level.

Attempt 2: the PNP's Vbe over five R
------------------------------------

Change. VREF was the PNP's Vbe at a quarter of the core current plus that current across
14 kOhm, over five copies of the filter's resistor, ICP table 0x2222 and 0x1231 (the ``bias``
branch's runs: ``bias`` deck and ``model`` bench at the five conditions, ``loop_model icp`` on
their parameters).

.. list-table::
   :header-rows: 1

   * - condition
     - IB_CP (uA)
     - Icp times R (mV)
     - bandwidth, every band (MHz)
     - relock (ns)
   * - tt
     - 10.32
     - 154.9
     - 10.54 to 29.49
     - 185
   * - ss
     - 6.62
     - 118.6
     - 11.51 to 19.12
     - 223
   * - ff
     - 14.25
     - 179.4
     - 12.30 to 29.34
     - 161
   * - ss, -40 C
     - 10.59
     - 174.0
     - 9.73 to 27.47 (band 48, 1.25 V)
     - 229
   * - ff, 125 C, 1.71 V
     - 8.84
     - 121.4
     - 11.11 to 24.42
     - 165

At sf and fs (125 C) Icp times R was 121.5 and 120.6 mV. No ICP table did better on these
parameters.

What it taught. The bandwidth at ss, -40 C fell about twice as fast as the pump reference, and
the reference has to move with the process as well as the temperature. These runs drove the pump
before its repair (design review T4); on the repaired pump the same reference meets the row
(below, "Attempt 2 on the repaired pump").

Attempt 3: a mean of Vbe and an NMOS Vgs over four R (not kept)
---------------------------------------------------------------

Change. The PNP keeps a quarter of the core current, without the 14 kOhm in series. A
low-threshold NMOS diode, w = 64 um, l = 1 um, in deep weak inversion at a sixteenth of the core
current, gives a Vgs that follows the process and falls with temperature. VREF is taken between
two chains of the filter's resistor, four units to the emitter and ten to the NMOS, so it is
10/14 of Vbe and 4/14 of Vgs, and the amplifier holds it across four copies of the filter's
resistor in place of five. The chains carry about 1 uA from the PNP to the NMOS. The start-up,
STBY, VPRESET, the amplifier and the output leg are unchanged. The decks ran with the ICP table
0x2222, 0x1231.

Before the decks, a scratch operating-point deck on the bias block at the seven conditions, with
the kit's nominal resistors at every corner, compared the candidates. Each figure is over its own
value at tt:

.. list-table::
   :header-rows: 1

   * - quantity
     - source
     - ss, -40 C
     - ff, -40 C
     - ss, 125 C
     - ff, 125 C, 1.71 V
   * - attempt 2, Icp times R
     - ``bias`` deck (``bias`` branch)
     - 1.123
     - 1.158
     - 0.766
     - 0.784
   * - Vgs of a low-threshold NMOS, 16/1 um, a quarter of the core current
     - scratch
     - 1.126
     - 1.046
     - 0.928
     - 0.841
   * - this design, Icp times R
     - scratch
     - 1.140
     - 1.137
     - 0.762
     - 0.741

A Vgs stacked on the Vbe (about 1.27 V at tt, 1.45 V at ss, -40 C) left the amplifier no
headroom at 1.71 V and was dropped. Note that in the decks the ff corner's low resistors raise
the beta multiplier's current, and with it both Vbe and Vgs, so Icp times R at ff, -40 C stayed
at 179 mV where the scratch deck with nominal resistors gave 176 mV.

Result (``bias`` deck and ``model`` bench, one run each at each condition):

.. list-table::
   :header-rows: 1

   * - condition
     - IB_CP (uA)
     - filter R (kOhm)
     - Icp times R (mV)
     - headroom (mV)
     - bandwidth, every band (MHz)
     - worst band
     - relock (ns)
   * - tt
     - 10.30
     - 15.01
     - 154.6
     - 243
     - 10.71 to 29.80
     - 47, 0.45 V (29.80)
     - 183
   * - ss
     - 6.54
     - 17.91
     - 117.1
     - 315
     - 10.83 to 19.59
     - 48, 1.25 V (10.83)
     - 211
   * - ff
     - 14.23
     - 12.59
     - 179.2
     - 235
     - 12.82 to 30.93
     - 31, 0.45 V (30.93)
     - 161
   * - ss, -40 C
     - 10.69
     - 16.42
     - 175.6
     - 93
     - 10.14 to 28.79
     - 48, 1.25 V (10.14)
     - 221
   * - ff, 125 C, 1.71 V
     - 8.53
     - 13.73
     - 117.1
     - 401
     - 11.44 to 26.03
     - 32, 1.25 V (11.44)
     - 161
   * - sf, 125 C, 1.89 V
     - 7.29
     - 15.91
     - 115.9
     - 360
     - not run
     -
     -
   * - fs, 125 C, 1.71 V
     - 7.52
     - 15.91
     - 119.6
     - 509
     - not run
     -
     -

IB_CP is the current into the pump's input diode. The bandwidth at ss, -40 C rose by 4% for
0.9% more Icp times R, and at ff, 125 C, 1.71 V by 3% for 3.6% less; the model's gain at lock
moves with the detector deck's charges near lock (the failure notes on the pfdperiod sweep), so
these are figures of one run each and not a slope.

With the table unchanged ff, -40 C passed 30 MHz in group 3 (band 31 at 0.45 V). ``loop_model
icp`` on the five runs' parameters, each entry taken for the largest worst-case distance from 10
and 30 MHz over the bands that each run judged, gave codes 3, 2, 2, 1, 1, 3, 2, 1 for BAND[5:3] =
0 to 7 (ICP_TABLE_LOW 0x1223, ICP_TABLE_HIGH 0x1231 unchanged). ``loop_model figures`` with the
refitted table on the same five parameter files:

.. list-table::
   :header-rows: 1

   * - condition
     - bandwidth, every band (MHz)
     - worst band
     - peaking (dB)
     - relock (ns)
   * - tt
     - 10.32 to 29.80
     - 47, 0.45 V (29.80)
     - 1.58
     - 197
   * - ss
     - 10.83 to 19.59
     - 48, 1.25 V (10.83)
     - 1.33
     - 211
   * - ff
     - 13.66 to 29.41
     - 37, 0.45 V (29.41)
     - 1.68
     - 151
   * - ss, -40 C
     - 10.14 to 28.79
     - 48, 1.25 V (10.14)
     - 1.34
     - 221
   * - ff, 125 C, 1.71 V
     - 10.07 to 26.03
     - 24, 1.25 V (10.07)
     - 2.00
     - 173

All five conditions are inside 10 to 30 MHz over every band that the search can choose. The best
figure is the worst of the five, 10.07 MHz at ff, 125 C, 1.71 V (band 24, 1.25 V), with 0.07 MHz
to spare; groups 3, 5 and 6 keep only 0.07, 0.20 and 0.14 MHz, so a shift of a few percent in the
model's gain at lock can take a condition out again. The model bench itself was not run again
after the refit. The V/R amplifier's loop, broken at its input in a scratch AC run with the
kit's nominal resistors, has 73 degrees of phase margin at 17.8 MHz at ss, -40 C, 81 degrees at
6.2 MHz at ff, 125 C, 1.71 V and 75 degrees at 14.0 MHz at tt. ``bias_compliance`` holds (93 mV
at ss, -40 C).

From a 1 us supply ramp (``bias`` deck) IB_CP now settles to 1% 1.06 us after the ramp at
ss, -40 C, 1.15 us at ss and 0.50 us at tt, against 0.99 and 0.37 us before: VREF's 1 pF now
charges through the resistor chains. That is longer than the sequencer's 1 us bias wait after
ENABLE, but the pump is first used after the band search. Leaving standby takes 4 to 9 ns.

What it taught. The process term helps less than its share suggests, because the beta
multiplier's current, which both diodes carry, follows the kit's resistor corner. A reference
whose diode currents are set apart from the core's resistor (a current from VREF over the same
resistor type, for example) could let the NMOS's threshold show through; it was not tried.

Attempt 2 on the repaired pump (the design)
-------------------------------------------

Attempt 3 ran on the tree with the repaired pump (complementary amplifier and follower, wider
sources, REF loaded as FB), which attempts 1 and 2 had not seen, and the repair moved the
detector's gain at lock. So attempt 2's reference was run again on that tree: the ``model`` bench
at the five conditions (``signoff sim`` runs of the merged tree, each condition its own run), and
``loop_model icp`` on their parameters. With ICP_TABLE_LOW at 0x1222 (bands 24 to 31 at code 1)
and ICP_TABLE_HIGH at 0x1231, ``loop_model figures`` on those parameters gives:

.. list-table::
   :header-rows: 1

   * - condition
     - bandwidth, every band judged (MHz)
     - worst band
     - relock (ns)
   * - tt
     - 10.33 to 29.85
     - 47, 0.45 V (29.85)
     - 183
   * - ss
     - 10.84 to 19.59
     - 48, 1.25 V (10.84)
     - 209
   * - ff
     - 12.84 to 29.46
     - 37, 0.45 V (29.46)
     - 161
   * - ss, -40 C
     - 10.07 to 28.64
     - 48, 1.25 V (10.07)
     - 221
   * - ff, 125 C, 1.71 V
     - 10.41 to 27.19
     - 24, 1.25 V (10.41)
     - 159

The relock times are the model bench's own, with the table before the group 3 change, which
none of those runs' relock bands uses. Attempt 2 and attempt 3 end with the same worst margin,
0.07 MHz, and attempt 3's reference settles 1.15 us after a 1 us supply ramp at ss, over the
sequencer's 1 us bias wait, where attempt 2's takes 0.99 us. Attempt 2 is kept, with the table
above, and the row is met; the thin margin stays open (design review T1).
