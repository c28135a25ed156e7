pfd_cp layout
=============

The detector and pump ``pfd_cp`` is drawn by one Magic script, ``layout/pfd_cp.tcl``, from the
kit's device generators. ``make layout`` runs it in batch and writes ``build/gds/pfd_cp.gds``
(about 3 s); ``make layout_plot`` draws ``doc/pfd_cp_layout.png`` from that file with KLayout.
The pump ``cp`` is drawn by its own script, ``layout/cp.tcl``, which the top script sources.

.. image:: pfd_cp_layout.png


Gate tiles
----------

Every gate is a tile drawn once and placed as often as needed, as design review C5 decided.
The tiles share one row geometry, so they abut in rows:

.. list-table::
   :header-rows: 1

   * - height from the row's foot
     - what
   * - 0 to 0.48 um
     - VSS rail (met1) over a substrate tap strip
   * - up to 3.42 um
     - NMOS, every diffusion ending at 3.42 um
   * - 3.91 um
     - gate contacts, one a column, in the gap between the halves
   * - from 4.4 um
     - PMOS, in one n-well up to 8.65 um
   * - 8.06 to 8.54 um
     - VDD rail (met1) over an n-well tap strip

A tile is a list of columns, each holding a PMOS and an NMOS with one gate, or one device alone.
Drains sit left of the gate, sources right, and the gate contact right of the source, so every
column offers its drain, source and gate at x positions at least 0.43 um apart. Sources on a rail
strap to it in met1, and the inner node of a series stack is a met1 bar from one column's source
to the next column's drain. Every other terminal carries a via1 pin. The tiles are:

.. list-table::
   :header-rows: 1

   * - tile
     - devices (W in um, L 0.15 um unless noted)
   * - ``inv_1`` ... ``inv_4``
     - inverters 0.42/0.84, 0.84/1.68, 1.26/2.52, 1.68/3.36 (NMOS/PMOS)
   * - ``nand2_1``, ``nand2_3``
     - 0.84/0.84 and 2.52/2.52
   * - ``nand3``
     - 1.26 NMOS stack, 0.84 PMOS
   * - ``nor2_1``, ``nor2_2``, ``nor2_3``
     - 0.42/1.68, 0.84/3.36, 2.52/2.52
   * - ``tgate_1``, ``tgate_2``
     - transmission gates of 0.42 and 0.84, one device a column
   * - ``chain_4`` ... ``chain_9``
     - chains of 0.42/0.84 inverters in mirrored columns, each drain joined to the next gate by
       met1 across the gap: the detector cell's delay line, the reference watch's and the clear
       chain
   * - ``inv_rise``, ``inv_fall``
     - skewed inverters 0.42/1.68 and 1.26/0.84 (the hold sample's delay)
   * - ``inv_2_slow``
     - inverter 0.84/1.68 at L 0.4 um, the direction flip-flop's first clock inverter
   * - ``pfd_core``
     - the detector cell's ratioed node, lag compensation, the 0.42/1 keepers and M7 (0.84
       PMOS from VDD to LAG on OUT_B)
   * - ``pfd_dffr``, ``pfd_dffr_dir``, ``pfd_dffr_watch``, ``pfd_dffr_hold``
     - the flip-flop in the sizes of the counts and pulse watch, the direction flip-flop
       (0.84 clock inverters, the first ``inv_2_slow``), the watch's first count stage (output NOR
       0.84/3.36) and the hold flip-flop (clock, slave gate and output NOR sized up)

The flip-flops and the detector cell ``pfd_cell`` are rows in their own cells: their inner nets
run on their own tracks, and only their ports reach the row above.

Wiring
------

Each net with pins in more than one place in a row gets one met3 track over that row, 0.65 um
apart and packed from left to right above the tracks of the cells placed in it (the detector
cell's own start level with its pins). A met2 stub runs straight from each pin to its net's
track; since each x position holds the pins of one net, the stubs never meet. Nets between rows rise on met4 spines at listed positions, and the spines that
reach a side row stand over that side, so that no wire crosses the pump. Power runs on the rails,
which reach met4 spines at both ends of every row.

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - bottom
     - the pump, with the UP side (``pfd_cell`` with REF on A, its inverter and pump NAND) left of
       the top of its left edge and the DN side, the same cell mirrored, right of the top of its
       right edge, so the two detector cells are matched and mirrored about the pump and stand
       just under the first logic row
   * - first logic row
     - the seen latch's clear chain and pulse watch, the force gates, and the hold latch; the seen
       gate stands at the middle of the block, with its clear gate beside it
   * - second logic row
     - the direction flip-flop, the reference watch and its two-stage count, and the enable

The pump's inputs are routed as mirror images: UP_B and DN_B, FORCE_UP_B and FORCE_DN_B rise on
spines beside the pump to gates at the middle of the first logic row, and UP_P and DN_P run down
the gaps to the pump's inputs. DN's spine to the hold flip-flop stands one slot apart from DN_B,
its inverse, and the UP side keeps the same slots empty. The direction flip-flop
stands at the left end of the second row, beside the spines, so that REF and FB carry about the
same wire. DN also feeds the hold flip-flop, which the schematic gives to DN alone; that
flip-flop stands just right of the middle, on a spine beside the pump. The hold latch's and the
enable's nets (MISS, HOLD_N, ARM) rise on spines at the right end, where those gates are, since
MISS sets the time to stop the pump.

The pump's pins are found by their labels. UP and DN are met on met2 in the gaps beside the
pump; EN, ICP2 to ICP0, IBIAS and VCTRL rise on met2 above the pump's outline and on met4 from
there, EN to the enable and the others to the top edge. The pump's supply, VDDCP, and its ground
reach the top edge on straps of their own (Pump, below). Every port is labelled in the top cell:
REF, FB, FB270, ARM, CLR, FREEZE and HOLD on met3, ICP2 to ICP0, IBIAS, VCTRL, VDD, VDDCP and VSS
on met4.

Pump
----

The pump ``cp`` stands in four rows. Rows D and C (NMOS and PMOS) hold the references, code
legs, follower, replica and bulk amplifier, each device in its own guard ring 0.3 um from the
next. Rows B and A hold the switch drive at their two ends and, between them, the pump itself in
slices (design review D1). A slice is one source with its own switch and dump beside it, drawn
from the kit's generator without rings:

- UP slice, row A: the source (9.6/1) in an n-well at VB and, 1.27 um away, its dump and switch
  (1.5/0.15 each) in an n-well at VDDCP. The switch's and dump's source stripes face each other
  and are joined in met1, and a met1 bar over the dump's far gate contact reaches the source's
  drain.
- DN slice, row B: the same with the sink (4/1), its dump and switch (0.42/0.15 each) on the
  substrate.
- Four slices a side, in two mirrored pairs about a tap between the two sources (the VB well's
  tap, a substrate tap on the DN side). The UP switches and dumps sit in three n-wells at VDDCP,
  each with its own tap. Each switch's gate pin stands on its source's side, away from its
  VCTRL drain.

The pump is 67.3 by 112.7 um (7,581 um², from the GDS of 7bcf637, whose outline 9c073e6 keeps),
2.1 um taller than before for the upper channel's two more levels.

Only the gates, VCTRL, DUMP, the biases and the supplies reach the tracks, so each source node is
its slice's met1 alone. LVS needs the four nodes apart, so the schematic draws the pump as four
slices with nodes UP_S1 to UP_S4 and DN_S1 to DN_S4; the circuit is otherwise the one of four
parallel devices. The DN dump takes its gate from DN_SW through one minimum inverter, as the UP
dump takes UP_SW from UP_SW_B, so both paths are three gates from the pump's inputs to the dump.

The UP switch drive is stronger than DN's, because UP_SW_B carries four 1.5 um PMOS gates and
runs about 28 um across the UP slices (18.3 fF of wire) where DN_SW carries four 0.42 um NMOS
gates:

.. list-table::
   :header-rows: 1

   * - gate
     - UP path, W (um)
     - DN path, W (um)
   * - NAND
     - NMOS 3.78, PMOS 5.04
     - 2.52, 2.52
   * - last stage to the switch gate
     - transmission gate 3.78
     - inverter 1.26 / 2.52
   * - dump gate inverter
     - 0.63 / 1.26
     - 0.42 / 0.84

The UP NAND's NMOS is as wide as row B allows above row C's n-well. With the DN path's sizes on
both sides the UP switches turned off late on the extraction and the pump balanced about 30 ps
off lock.

The upper channel, counted from each row:

.. list-table::
   :header-rows: 1

   * - level
     - row A's tracks (PMOS)
     - row B's tracks (NMOS)
   * - 1
     - UP, EN, DN
     - UP, EN, DN
   * - 2
     - UP_NAND, DN_SW_B
     - UP_MID, DN_MID
   * - 3
     - UP_SW_B, DN_SW
     - UP_NAND, DN_SW_B
   * - 4
     - UP_SW, DN_DUMP
     - UP_SW_B, DN_SW
   * - 5
     - VDDCP
     - UP_SW, DN_DUMP
   * - 6
     - VB
     - VDDCP
   * - 7
     - VSS
     - VSS
   * - 8
     - PCODE
     - NCODE
   * - 9
     - DUMP
     - DUMP
   * - 10
     - VCTRL
     - VCTRL

VB has its own track between VDDCP and VSS, and VCTRL and DUMP lie at the middle of the channel,
behind the supply tracks, away from the rows.

The pump has a supply pin of its own, VDDCP (design review D5). All of ``cp`` that was on VDD is
on it: the switch drive, the n-wells of the switches and dumps, the references, the code diode,
the follower, the replica and the bulk amplifier with its load. From the pump's VDDCP pin at its
top edge a 0.6 um met4 strap rises over both logic rows to the block's VDDCP pin at the top edge.
It crosses the logic's rails and tracks on other layers and meets no VDD metal. ``chequad`` ties
VDDCP to its one supply pin, VDD, and every bench ties it to its supply source.

Ground has no second pin. The p-substrate is one node: the pump's guard ring and taps and the
logic rows' taps all reach it, so a second ground pin would be joined to VSS through the
substrate, and LVS would see two ports shorted. The block keeps one VSS pin, and the pump's
ground reaches it apart from the logic's rails: a 0.6 um met4 strap rises from the pump's VSS pin
over the top edge, and a 0.5 um met3 strap runs left, above the second logic row, to the top of
the left VSS spine, where the VSS pin stands. The logic rails join that spine lower down, so the
two grounds meet at the pin alone. The spines now start at the side rows' foot, since no strap
runs under the block any more.

``signoff run -j 2 signoff/pfd_cp.toml`` on the tree of d27d0e8 ends SIGNOFF PASS: LVS matches
with the new pin, DRC is clean, the planted fault of the merged n-wells fails LVS with VB joined
to VDDCP, and ``dead_zone_drawn`` is 0 ps at tt, ss and ff. The block's bounding box is 17,954
um² (18,034 um² under Results, before the pin).

Note that the extraction holds no wire resistance (parasitics ``c``), so on the benches both
supply pins see one source and the separation changes only the coupling between the nets: 0.25
fF from VDD to VDDCP in the netlist of that sign-off run. The ``pfdcp`` bench on the extraction at tt (``signoff sim -j 1
signoff/chequad.toml pfdcp --corner tt --samples 0``):

.. list-table::
   :header-rows: 1

   * - figure
     - shared rails (tree of bdfd090)
     - own VDDCP pin (tree of d27d0e8)
   * - ``gain_inside_fc_per_ps``
     - 0.1126
     - 0.1122
   * - ``static_offset_ps``
     - 29.8
     - 29.7
   * - ``delay_ps``
     - 219.0
     - 218.9
   * - ``slope_min_rel``
     - 0.727
     - 0.729
   * - ``dead_zone_ps``
     - 0
     - 0

Over the phases that both 1 ps sweeps cover (16.7 to 46.0 ps at the pins), their charges,
interpolated to one phase, differ by 0.032 fC at most and by 0.014 fC at 29.7 ps.

Extracted wire of the pump's nets, each the sum of the net's C elements in
``build/extracted/pfd_cp.spice`` (``signoff extract signoff/pfd_cp.toml pfd_cp`` on the tree of
9c073e6; the drawing before the slices is the same command on the tree of 148b117). The
extraction names the slice nodes by their position; slices are counted from the left.

.. list-table::
   :header-rows: 1

   * - net
     - slices, fF
     - before the slices, fF
   * - UP_S1 to UP_S4
     - 3.22, 3.21, 3.18, 3.24
     - 30.86 (one node)
   * - DN_S1 to DN_S4
     - 1.50, 1.45, 1.44, 1.44
     - 20.61 (one node)
   * - VB
     - 50.94
     - 55.93
   * - DUMP
     - 128.02
     - 126.31
   * - VCTRL
     - 44.25
     - 47.10
   * - UP_SW_B, UP_SW
     - 16.64, 15.77
     - 16.30, 14.19
   * - DN_SW, DN_DUMP
     - 14.01, 13.12
     - 13.23, 14.34 (DN_DUMP_B)

VCTRL couples 0.28 fF into each UP_S and 0.11 fF into each DN_S (5.94 and 2.05 fF before),
but 1.06 fF into DN_SW and 0.99 fF into UP_SW_B (0.31 and 0.49 fF before). VB couples 0.06 to
0.09 fF into each switch gate net, where its tap pins' stubs cross their tracks (0.006 to 0.18 fF
before).

The ``pfdcp`` bench (``signoff sim signoff/chequad.toml pfdcp --samples 0``, with
``--schematic`` for the schematic, tree of 9c073e6, one corner a run):

.. list-table::
   :header-rows: 1

   * - figure
     - extracted tt, ss, ff
     - schematic tt, ss, ff
   * - ``gain_inside_fc_per_ps``
     - 0.112, 0.070, 0.181
     - 0.091, 0.058, 0.123
   * - ``static_offset_ps``
     - 29.5, 34.9, 18.3
     - 15.8, 19.0, 11.1
   * - ``delay_ps``
     - 216.1, 305.6, 161.9
     - 160.6, 226.9, 121.4

Against the drawing before the slices (extracted tt: 0.172 fC/ps, 42.0 ps, 214 ps) the gain near
lock and the offset came down, but the gain stays 23% (tt), 20% (ss) and 47% (ff) over the
schematic's. Copies of the tt deck on the extraction with the C elements of chosen nets removed
place the rest in the switch drive: without any wire on UP_NAND, UP_SW_B, UP_SW, DN_SW_B, DN_SW
and DN_DUMP the extraction gave 0.093 fC/ps and 10.4 ps, without it on the UP nets alone 0.102
fC/ps, without it on the source nodes 0.150 fC/ps (these copies were of intermediate drawings
whose tt figures were 0.134 and 0.166 fC/ps). The pulse in lock, ``delay_ps``, is the detector
cells' and does not move with the pump's drawing.

With the stronger UP drive above, the same bench on the tree of 03bbbde (one corner a run):

.. list-table::
   :header-rows: 1

   * - figure
     - extracted tt, ss, ff
     - schematic tt, ss, ff
   * - ``gain_inside_fc_per_ps``
     - 0.102, 0.069, 0.165
     - 0.090, 0.057, 0.122
   * - ``static_offset_ps``
     - 21.5, 16.5, 16.0
     - 18.6, 22.7, 14.6
   * - ``delay_ps``
     - 216.5, 305.7, 162.1
     - 160.6, 226.8, 121.5

On the tree of 03bbbde the offsets lay within 7 ps of the schematic's, but the gain stayed 13% (tt),
20% (ss) and 35% (ff) over it, and its spread from ss to ff was 2.4 times (2.1 on the schematic).
Since the hold flip-flop samples the reference watch (tree of 63dae09 and later) the gain is 25%
(tt), 26% (ss) and 44% (ff) over the schematic's (0.1122, 0.0718 and 0.1755 against 0.0899,
0.0571 and 0.1216 fC/ps, ``pfdcp`` on the tree of 361cb1b, ``doc/attempts/pump_slope.rst``,
attempt 4). Copies of the tt
deck on the extraction of 621ef7e (the pfdcp figures of 9c073e6 at tt) show that the excess follows
the balance of the two drive paths: with the C elements of the UP drive nets (UP_NAND, UP_SW_B,
UP_SW) removed the pump balanced at -23.5 ps and gave 0.102 fC/ps, with those of the DN drive nets
(DN_SW_B, DN_SW, DN_DUMP) removed at +60.9 ps and 0.263 fC/ps, and with both removed at 12.4 ps and
0.088 fC/ps. The drive's wire on the extraction of 03bbbde (the sum of each net's C elements in the
netlist of the tt run above) is 12.5 fF on UP_NAND, 18.3 fF on UP_SW_B and 15.1 fF on UP_SW;
DN_SW_B, DN_SW and DN_DUMP carry 8.8, 14.0 and 13.1 fF. ``signoff run signoff/pfd_cp.toml`` on the
tree of 03bbbde ends SIGNOFF PASS.

The top cell labels each slice's source node with its schematic name once flattened
(``xcp_up_s1`` to ``xcp_up_s4``, ``xcp_dn_s1`` to ``xcp_dn_s4``, slices counted from the left),
so the extraction names them so, and a deck reaches UP_S1 as ``v(xdut.xcp.up_s1)`` on the
schematic and on the extraction alike. Without the labels LVS matches none of the four alike
slices of a side to a schematic name, and the extraction named them by their place.

.. image:: pump_edges_tt.png

The plot shows one cycle near lock on the extraction at tt. The ``pfdcp`` deck writes the cycle of
its 1 ps sweep that pumps least (``pfdcp_edges.txt``, FB 30.0 ps after REF at the pins), and
``make plots`` draws it with ``doc/plots/plot.py edges``; this one is from ``signoff sim -j 1
signoff/chequad.toml pfdcp --corner tt --samples 0`` on the tree of d27d0e8. The schematic column
is the same command with ``--schematic`` (FB 20.3 ps after REF). Times are from REF's crossing of
half the supply, and every edge is taken at half the supply:

.. list-table::
   :header-rows: 1

   * - interval
     - extracted, ps
     - schematic, ps
   * - UP high, DN high
     - 226 to 475, 255 to 444
     - 128 to 310, 149 to 289
   * - UP switch on (UP_SW_B low), UP dump off (UP_SW high)
     - 475 to 717, 631 to 832
     - 260 to 442, 306 to 485
   * - DN switch on (DN_SW high), DN dump off (DN_DUMP low)
     - 504 to 687, 648 to 780
     - 269 to 412, 295 to 438
   * - UP overlap (switch and dump on), UP gap (both off)
     - 156, 115
     - 45, 42
   * - DN overlap, DN gap
     - 144, 93
     - 26, 26

Each dump takes its gate from its switch's gate through one inverter, so both of its edges come
after the switch's. At the start of the pulse switch and dump are both on, and the source's
current divides between VCTRL and DUMP. At its end both are off, the source charges its own node,
and the dump passes that charge to DUMP when it closes again. On the extraction the overlap and
the gap are 3 to 6 times the schematic's, and the dump gates do not reach the rails: UP_SW peaks
at 1.44 V and DN_DUMP falls to 0.46 V.

UP_S1 rests at 1.07 V, dips to 0.98 V while its switch is on and peaks at 1.38 V at the end of
the gap (874 ps); DN_S1 rests at 0.72 V, rises to 0.80 V in the overlap and falls to 0.32 V at
the end of the gap (824 ps). Both are back at their resting level by 1,200 ps, within the cycle. On the schematic UP_S1
rises from 1.06 to 1.28 V and DN_S1 falls from 0.72 to 0.57 V. The current into VCTRL swings from
-23 to +16 uA (-19 to +10 uA on the schematic).

Results
-------

``signoff run signoff/pfd_cp.toml`` ends SIGNOFF PASS (CI run of 1a0da2f, with the pump's own
supply pin and the detector's repair: M7 in each cell, the clear NAND at 2.52 um and the
direction flip-flop's first clock inverter at 0.4 um):

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - LVS (Magic's extraction, netgen)
     - match, with the schematics of ``pfd_cp`` and its children, which carry no wire estimates
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - ``pfd_cp.area_um2``
     - 18,530 um² (the stretch bound of 8,000 is missed); on the tree of f79390b, before the even
       code ladder and the repair, 17,954 um², the pump alone 7,438 um²
   * - planted fault: the UP sources' n-well and the UP switches' n-well drawn as one
     - LVS fails (VB joined to VDDCP)
   * - ``dead_zone_drawn``, extracted
     - 0 ps at tt, ss and ff

The block's own bench feeds IBIAS from a stand-in for the bias block (``benches/bias_standin.spice``,
an ideal 10.3 uA sink, the bias block's current at tt), so that it holds drawn cells only; every
bench of ``chequad`` feeds ``pfd_cp`` from the bias block itself.

The side rows stand at the top of the pump's sides and the logic rows above them, so the area is
set by the pump's height and the space under the side rows is empty. On the extraction REF
carries 42.9 fF and FB 45.3 fF of wire, DN 11.7 fF against 3.3 fF on UP (the hold flip-flop's
spine), UP_P and DN_P 9.5 and 9.3 fF, EN 34.1 fF and MISS 17.0 fF. Inside the pump UP_S carried
30.9 fF and DN_S 20.6 fF (design review C7). These are the figures of the drawing of e39cad3;
since the hold flip-flop samples the reference watch (D4) DN's spine is gone and UP and DN carry
3.28 fF each, and the pump's slices are described under Pump.

The drawn block against its schematic
-------------------------------------

The column "pump in slices" is from the clean-clone CI run of 6f744c5 (``signoff run
signoff/chequad.toml``, every bench that holds ``pfd_cp`` on its extraction; the hold rows at 27 C
and -40 and 125 C from ``signoff sim`` of the hold bench on 63dae09, the same drawing), with the
hold latch sampling the reference watch (design review D4). The column "shared source nodes" is
from the CI run of e39cad3, before the pump's slices (D1). The first drawing,
with the side rows at the bottom beside the pump, is from ``signoff sim signoff/chequad.toml`` on
the tree of 8805278. The schematic column is the clean-clone CI run of 75622eb, whose schematics
still carried their wire estimates. Mismatch samples only where a row says so.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted, pump in slices
     - extracted, shared source nodes
     - first drawing
     - schematic
     - limit
   * - ``pfdcp.slope_min_rel`` (``pd_monotonic``)
     - 0.727 (tt), 0.530 (ss), 0.702 (ff), 0.738 (sf), 0.647 (fs)
     - 0.747 (tt), 0.533 (ss), 0.636 (ff), 0.595 (sf), 0.545 (fs)
     - 0.0018 (tt), 0.542 (ss), 0.458 (fs); no rising zero crossing at ff and sf
     - 0.536 (tt), 0.458 (ss), 0.568 (ff), 0.541 (sf), 0.468 (fs)
     - at least 0.01
   * - the same, 8 mismatch samples at ss
     - 0.469 to 0.610
     - 0.487 to 0.614
     - 0.48 to 0.65 (7 samples)
     - at least 0.441
     - at least 0.01
   * - ``pfdcp.dead_zone_ps``
     - 0 at every corner and in every sample
     - 0 at every corner and in every sample
     - 0 at tt, ss, fs and in 7 samples at ss
     - 0 everywhere
     - under 10 ps
   * - ``pfdcp.delay_ps``, mean UP and DN pulse in lock
     - 219 (tt), 310 (ss), 165 (ff)
     - 214 (tt), 306 (ss), 160 (ff)
     - 210 (tt), 300 (ss)
     - 196 (tt), 272 (ss)
     -
   * - ``pfdcp.static_offset_ps``, at the cells' pins
     - 29.8 (tt), 27.7 (ss), 25.5 (ff), 34.3 (sf), 12.6 (fs); 10.5 to 42.1 in the ss samples
     - 42.0 (tt), 63.0 (ss), 27.8 (ff), 33.8 (sf), 44.0 (fs); 46 to 86 in the ss samples
     - -2.3 (tt), 17.5 (ss), 3.6 (fs)
     - 8.8 (tt), 10.3 (ss), 6.6 (ff), 16.4 (sf), 4.4 (fs)
     -
   * - ``pfdcp.gain_inside_fc_per_ps``, near lock
     - 0.113 (tt), 0.072 (ss), 0.175 (ff)
     - 0.172 (tt), 0.103 (ss), 0.244 (ff)
     -
     - 0.085 (tt)
     -
   * - ``pfdperiod.blind_armed_ps`` (``pd_no_blind_armed``)
     - 50 (tt), 50 (ss), 0 (ff), 50 (sf), 50 (fs)
     - 100 (tt), 100 (ss), 50 (ff), 50 (sf), 200 (fs)
     - 50 (tt), 150 (ss), 0 (ff), 50 (sf), 100 (fs)
     - 0 at every corner
     - 0
   * - ``hold.hold_false``, ss, 27 C, -40 C and 125 C
     - 20, 21, 20 (all at 30% duty)
     - 42, 42, 42
     - 42 (-40 C), 42 (125 C)
     - 0
     - 0
   * - ``hold.stop_ns``, ss, 27 C, -40 C and 125 C
     - 2.33, 2.33, 2.33
     - 2.35, 2.37, 2.35
     - 2.38 (-40 C), 2.36 (125 C)
     - 1.92 (ss)
     - under 2 ns
   * - ``stuck.stuck_high_fc``, 20 cycles
     - -0.39 (tt), -0.42 (ss), -0.41 (ff), -0.40 (sf), -0.47 (fs), from the lock phase (D3)
     - 0.02 (tt), -5.81 (ss), -1.13 (ff), -0.16 (sf), -4.55 (fs)
     -
     - at most 0.086 in magnitude
     - within +-1 fC
   * - ``pump.mismatch_pct``, ss at -40 C; ff at 125 C, 1.71 V
     - 1.09, 2.49
     - 1.09, 2.49
     - 1.09, 2.49
     - 1.11, 2.49
     - at most 3
   * - ``model.bw_mhz``, highest over the judged bands at the reset table
     - 38.9 (tt), 25.5 (ss), 43.9 (ff)
     - 59.9 (tt), 34.7 (ss), 68.7 (ff)
     -
     - 29.85 (tt), 19.59 (ss), 29.46 (ff)
     - 10 to 30 MHz
   * - ``loop.hold_pp_ps``, last 100 cycles
     - 0.214 (tt), 0.608 (ss), 0.125 (ff)
     - 0.161 (tt), 0.504 (ss), 0.062 (ff)
     - 0.087 (tt), 0.219 (ss), 0.761 (ff)
     - 0.50 (tt), 1.06 (ss), 1.88 (ff)
     - under 20 ps
   * - ``loop.static_err_ps``
     - 10.1 (tt), 3.5 (ss), 10.7 (ff)
     - 25.1 (tt), 35.9 (ss), 18.4 (ff)
     - 12.0 (tt), 4.0 (ss), 14.1 (ff)
     - 3.6 (tt), 1.0 (ss), 1.2 (ff)
     - under 25 ps (stretch)
   * - ``loop.lock_ns`` from a quarter-period error
     - 124 (tt), 278 (ss), 207 (ff)
     - 110 (tt), 185 (ss), 234 (ff)
     - 59 (tt), 110 (ss), 199 (ff)
     - 148 (tt), 296 (ss), 76 (ff)
     -
   * - ``loop.power_mw``
     - 8.10 (tt), 6.91 (ss), 9.62 (ff)
     - 7.99 (tt), 6.80 (ss), 9.50 (ff)
     - 7.81 (tt), 6.63 (ss), 9.27 (ff)
     - 6.85 (tt)
     - under 12 mW

The side rows' move cured the flat spot at the first drawing's lock point and the missing zero
crossings, and the loop locks at every corner. The pump's slices brought the charge's slope near
lock from twice the schematic's to 1.2 to 1.4 times it and the loop's static error under 11 ps,
but the bandwidth still leaves its range at tt and ff (design review C7, D1). The hold rows stay
missed: the watch's clear does not fire on a 30% duty REF, and the hold flip-flop's tile takes
500 ps from FB270 to MISS (C6, D4, attempt record "The hold rows on the drawn detector").

In the CI run of e39cad3 a whole ``loop`` run on the extraction took 42 (tt), 37 (ss) and 45
minutes (ff), three at once beside the other benches; on the first drawing, with other
simulations on the machine, 51 to 70 minutes. signoff's ``values.csv`` labels these rows
``schematic``, because each bench also holds blocks that are not drawn yet (the bias block at
least); every one of them simulated the extraction of ``pfd_cp``.
