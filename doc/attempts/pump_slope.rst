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

What is left
------------

The slope aim is missed after three attempts. The likeliest next step is to match the two
paths' gate timing on the drawing rather than on the schematic: the drive gates placed in the
middle of the slice group, so UP_SW_B (18.3 fF over 28 um) and DN_SW carry equal wire. The
detector cells' longer pulse on the drawing (C6) is a separate repair in ``pfd_cp``'s side rows.
