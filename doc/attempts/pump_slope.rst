Slope near lock of the drawn pump
=================================

We aim at the drawn block's charge slope near lock (``gain_inside_fc_per_ps`` of the ``pfdcp``
bench) within 10% of the schematic's at tt, ss and ff, with the static offset within 15 ps of it,
because the loop's bandwidth is proportional to the slope and one ICP table must serve every
corner (design review C7 and D1). Every figure below is from ``signoff sim signoff/chequad.toml
pfdcp --samples 0`` at the corner named, on the extraction unless it says schematic. The block
before these attempts (tree of 148b117) gave 0.172 fC/ps and 42.0 ps at tt on the extraction,
against 0.093 fC/ps and 10.6 ps on the schematic.

Attempt 1: the pump in slices
-----------------------------

Change. Four UP and four DN slices, each source with its own switch and dump beside it, no inner
guard rings, the source node in met1 (3.2 fF on each UP_S, 1.5 fF on each DN_S, against 30.9 and
20.6 fF on the shared nodes); the DN dump driven from DN_SW through one inverter; VB on its own
track between VDD and VSS (tree of 9c073e6).

Result.

.. list-table::
   :header-rows: 1

   * - corner
     - extraction (fC/ps, ps)
     - schematic (fC/ps, ps)
   * - tt
     - 0.1124, 29.5
     - 0.0909, 15.8
   * - ss
     - 0.0701, 34.9
     - 0.0583, 19.0
   * - ff
     - 0.181, 18.3
     - 0.1234, 11.1

Kept. Three track variants in between (switch gate pins moved away from VCTRL, a supply track
between each switch gate's track and its dump gate's, empty levels beside the drive tracks) gave
0.134 to 0.166 fC/ps at tt and were taken back. Copies of the tt deck with the wire of all six
drive nets removed gave 0.093 fC/ps and 10.4 ps, so the rest of the excess is in the switch drive.

Attempt 2: the whole switch drive doubled
-----------------------------------------

Change. The transmission gate 2.52 um, both last inverters 2.52/5.04 um, the DN dump inverter
0.84/1.68 um, drawn.

Result. 0.1834 fC/ps and 42.2 ps at tt (schematic 0.0953 fC/ps, 22.1 ps). Copies of the deck
with one size changed at a time showed why: the DN side's lighter gates gained more than UP's, and
the slope follows the balance of the two paths' gate timing, not their strength (DN's last
inverter doubled alone: 0.154 fC/ps; the transmission gate tripled alone: 0.114). Reverted.

Attempt 3: the UP drive alone stronger
--------------------------------------

Change. The UP NAND NMOS 3.78 and PMOS 5.04 um (its NMOS as wide as row B allows), the
transmission gate 3.78 um, the UP dump inverter 0.63/1.26 um; DN unchanged (tree of 03bbbde).

Result.

.. list-table::
   :header-rows: 1

   * - corner
     - extraction (fC/ps, ps)
     - schematic (fC/ps, ps)
   * - tt
     - 0.1017, 21.5
     - 0.0896, 18.6
   * - ss
     - 0.0687, 16.5
     - 0.0570, 22.7
   * - ff
     - 0.1647, 16.0
     - 0.1224, 14.6

Kept. The offset is within 7 ps of the schematic's at every corner; the slope is 13% (tt), 20%
(ss) and 35% (ff) over it, and its spread from ss to ff is 2.4 times against 2.1 on the
schematic. The pulse in lock (``delay_ps``, 216 ps at tt against 161) is the detector cells' and
did not move with any of the pump's drawings.

Attempt 4: the drive's timing tried on copies of the extracted deck
-------------------------------------------------------------------

Change. None drawn. Before moving the drive gates to the middle of the slice groups or resizing
the dump inverters, we tried both on copies of the extracted deck of the tree of 361cb1b
(``signoff sim -j 1 signoff/chequad.toml pfdcp --samples 0`` at tt and at ff, run.sp and
cells.spice of each run folder rerun with ngspice by hand), with device widths changed or chosen
C elements scaled in cells.spice. The copies also wrote the pump's gates and the pump's inputs
over the whole 1 ps sweep. Because the extraction holds no wire resistance (parasitics ``c``), a
drive in the middle of its slices changes a drive net only by its total capacitance, and the
net must still reach all four slices, so we bracket that placement by halving the capacitance.

Result at tt. Overlap and gap are taken from the cycle that ``pfdcp_edges.txt`` holds, as in
"pfd_cp layout", section Pump. "Drive nets" are UP_NAND, UP_SW_B, UP_SW, DN_SW_B, DN_SW and
DN_DUMP.

.. list-table::
   :header-rows: 1

   * - copy of the extracted tt deck
     - gain (fC/ps)
     - offset (ps)
     - UP overlap, gap (ps)
     - DN overlap, gap (ps)
   * - as extracted (the run itself)
     - 0.1122
     - 29.7
     - 155, 115
     - 144, 92
   * - both dump inverters doubled (UP 1.26/2.52, DN 0.84/1.68 um)
     - 0.1397
     - 26.7
     - 98, 101
     - 91, 94
   * - both tripled (UP 1.89/3.78, DN 1.26/2.52 um)
     - 0.1624
     - 25.7
     - 78, 82
     - 71, 75
   * - UP dump inverter doubled alone
     - 0.1240
     - 24.2
     - 98, 100
     - 145, 99
   * - DN dump inverter doubled alone
     - 0.1280
     - 31.7
     - 156, 117
     - 90, 94
   * - each switch gate's coupling to its dump gate removed (4.69 fF UP, 3.07 fF DN)
     - 0.1254
     - 28.7
     - 104, 98
     - 97, 96
   * - EN's coupling to the drive nets and the DN NAND's inner node removed (6.1 fF)
     - 0.1109
     - 30.0
     - 153, 116
     - 142, 96
   * - every C element of the drive nets halved
     - 0.1147
     - 30.6
     - 102, 100
     - 87, 90
   * - the drive nets' coupling to other signal nets removed, their C to the supplies kept
     - 0.1043
     - 25.5
     - 82, 82
     - 70, 73
   * - every C element of the drive nets removed
     - 0.0973
     - 24.3
     - 45, 45
     - 27, 25
   * - schematic (``--schematic``)
     - 0.0899
     - 20.0
     - 45, 43
     - 26, 26

Result at ff, the same copies of the extracted ff deck:

.. list-table::
   :header-rows: 1

   * - copy of the extracted ff deck
     - gain (fC/ps)
     - offset (ps)
   * - as extracted (the run itself)
     - 0.1755
     - 25.4
   * - the drive nets' C to the supplies removed, their coupling kept
     - 0.1866
     - 32.7
   * - their coupling among themselves removed
     - 0.1768
     - 22.7
   * - their coupling to EN removed
     - 0.1741
     - 26.5
   * - their and the NANDs' inner nodes' coupling to UP_P and DN_P removed
     - 0.1700
     - 24.4
   * - their coupling to DUMP, VCTRL, the source nodes, the biases and the code inputs removed
     - 0.1653
     - 27.2
   * - their coupling to every other signal net removed
     - 0.1444
     - 20.3
   * - every C element of the drive nets removed
     - 0.1385
     - 18.6
   * - schematic (``--schematic``)
     - 0.1216
     - 15.6

Each net's pulse width in the 1 ps sweep, taken at half the supply and fitted against the
phase, gives the width that the pulse gains per ps of phase (DN's pulses shorten as UP's
lengthen; the sign is dropped):

.. list-table::
   :header-rows: 1

   * - nets, UP side and DN side
     - extracted tt
     - tt, drive nets' C removed
     - schematic tt
     - extracted ff
     - ff, drive nets' C removed
   * - UP, DN (the detector cells)
     - 1.00, 0.97
     - 1.01, 0.96
     - 0.96, 1.00
     - 0.95, 1.03
     - 0.93, 0.97
   * - UP_B, DN_B (``pfd_cp``)
     - 1.10, 1.01
     - 1.13, 1.01
     - 0.95, 1.01
     - 1.07, 1.09
     - 1.06, 1.03
   * - UP_P, DN_P (``pfd_cp``, the pump's inputs)
     - 1.15, 1.12
     - 1.14, 1.07
     - 0.98, 1.02
     - 1.12, 1.28
     - 1.10, 1.13
   * - UP_NAND, DN_SW_B
     - 1.18, 1.14
     - 1.12, 1.06
     - 0.99, 1.02
     - 1.14, 1.28
     - 1.08, 1.11
   * - UP_SW_B, DN_SW (switches on)
     - 1.20, 1.18
     - 1.12, 1.06
     - 0.99, 1.02
     - 1.15, 1.37
     - 1.08, 1.11
   * - UP_SW, DN_DUMP (dumps off)
     - 1.89, 2.26
     - 1.13, 1.06
     - 0.99, 1.02
     - 1.76, 3.12
     - 1.08, 1.12

Not drawn; ``cp`` is unchanged. What it taught:

- The slope follows how fast the switch gates' pulses widen with the phase, not the overlap and
  the gap. On the schematic at tt every gate's pulse follows the phase one for one. On the
  extraction the widths already grow 12 to 15% faster than the phase at the pump's inputs in
  ``pfd_cp`` (28% on DN at ff), and the pump's drive adds 0.05 to 0.06 ps per ps at tt and
  0.09 on DN at ff.
- The dump gates do not reach the rails on the drawing (UP_SW peaks at 1.44 V, DN_DUMP falls to
  0.46 V at tt), so the dumps stay partly on through the pulse and take a share of the source
  current that holds the slope down. Every change that made the dumps switch fully (larger dump
  inverters, less coupling between switch and dump gates) raised the slope, so sizing the dumps
  toward the schematic's overlap and gap moves the slope away from the schematic's.
- Half the drive nets' capacitance, more than a middle placement could remove, left the slope
  where it was (0.1147 at tt). The slope came down only with the drive nets' coupling to other
  signal nets gone, and at ff no one group of those couplings accounts for more than a third of
  that step.

What is left
------------

The slope aim is missed after four attempts. On the tree of 361cb1b (``signoff sim -j 1
signoff/chequad.toml pfdcp --samples 0``, one corner a run) the extraction gives:

.. list-table::
   :header-rows: 1

   * - corner
     - extraction (fC/ps, ps)
     - schematic (fC/ps, ps)
   * - tt
     - 0.1122, 29.7
     - 0.0899, 20.0
   * - ss
     - 0.0718, 27.5
     - 0.0571, 24.0
   * - ff
     - 0.1755, 25.4
     - 0.1216, 15.6

The slope is 25% (tt), 26% (ss) and 44% (ff) over the schematic's, and its spread from ss to ff
is 2.4 times against 2.1. The figures of attempt 3 were taken on 03bbbde, before the merge with
the reference watch's changes in ``pfd_cp`` (63dae09); the merged trees give 0.1126 (bdfd090) and
0.1122 (361cb1b) at tt with the pump's drive as in attempt 3.

Attempt 4 places part of the excess before the pump: with no wire on the drive nets at all the
copies stay 8% (tt) and 14% (ff) over the schematic, because UP_P's and DN_P's pulses widen
faster than the phase. On the extraction UP_B couples 4.0 fF into SEEN_CLR_B, 1.9 fF into C1_D
and 1.4 fF into SEEN, and DN_B 4.9 fF into FORCE_DN_B and 1.3 fF into FB, whose edges move with
the phase (netlist of the tt run above). The likeliest next step is in ``pfd_cp``'s own wiring
of the pump's inputs, UP_B, UP_P, DN_B and DN_P, and in the detector cells' longer pulse on the
drawing (C6). Inside the pump, the present slope is held down in part by dump gates that do not
reach the rails; a drive that switches the dumps fully must come with that repair, or the slope
rises (attempt 4).
