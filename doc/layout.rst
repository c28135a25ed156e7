pfd_cp layout
=============

The detector and pump ``pfd_cp`` is drawn by one Magic script, ``layout/pfd_cp.tcl``, from the
kit's device generators. ``make layout`` runs it in batch and writes ``build/gds/pfd_cp.gds``
(about 3 s); ``make layout_plot`` draws ``doc/pfd_cp_layout.png`` from that file with KLayout.
The pump ``cp`` is drawn by its own script, ``layout/cp.tcl``, which the top script sources.

.. image:: pfd_cp_layout.png

The plot is from the layout without the pump, whose place is left empty on this branch.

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
   * - ``pfd_core``
     - the detector cell's ratioed node, lag compensation and the 0.42/1 keepers
   * - ``pfd_dffr``, ``pfd_dffr_dir``, ``pfd_dffr_hold``
     - the flip-flop in the sizes of the counts and pulse watch, the direction flip-flop
       (0.84 clock inverters) and the hold flip-flop (clock, slave gate and output NOR sized up)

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
     - the UP side (``pfd_cell`` with REF on A, its inverter and pump NAND), the pump, and the DN
       side, the same cell mirrored, so the two detector cells are matched and mirrored about
       the pump
   * - first logic row
     - the seen latch's clear chain and pulse watch, the force gates, and the hold latch; the seen
       gate stands at the middle of the block, with its clear gate beside it
   * - second logic row
     - the direction flip-flop, the reference watch and its two-stage count, and the enable

The pump's inputs are routed as mirror images: UP_B and DN_B, FORCE_UP_B and FORCE_DN_B rise on
spines beside the pump to gates at the middle of the first logic row. The direction flip-flop
stands at the left end of the second row, beside the spines, so that REF and FB carry about the
same wire. DN also feeds the hold flip-flop, which the schematic gives to DN alone; that
flip-flop stands just right of the middle, on a spine beside the pump. The hold latch's and the
enable's nets (MISS, HOLD_N, ARM) rise on spines at the right end, where those gates are, since
MISS sets the time to stop the pump.

The pump's pins are found by their labels. UP and DN are met on met2 in the gaps beside the
pump; EN, ICP2 to ICP0, IBIAS and VCTRL rise on met2 above the pump's outline and on met4 from
there, EN to the enable and the others to the top edge. The pump's VDD and VSS join straps under
the block or over the pump, whichever is nearer to their labels. Every port is labelled in the
top cell: REF, FB, FB270, ARM, CLR, FREEZE and HOLD on met3, ICP2 to ICP0, IBIAS, VCTRL, VDD and
VSS on met4.

Results
-------

All figures are from the extracted layout of this branch, which does not hold the pump yet.
They come from ``signoff run`` on a configuration kept in ``build/`` that lists ``pfd_cp`` with
this layout against a copy of the schematic without ``xcp``, with ``--only drc,lvs,pex``:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - LVS
     - 308 devices and 9 ports match
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - ``pfd_cp.area_um2``
     - 4944 um², with the pump's place held by a 40 by 20 um gap
   * - ``pfd_cp.wiring_fF``
     - 664 fF, without the pump

The same script with two stand-in pumps of our own (pins and supply labels only, not
committed), 40 by 20 um and 50 by 45 um, gave no DRC violation and the same LVS match; the area
was 5111 and 8390 um². A pump taller than the side rows leaves their upper part empty, so the
area follows the pump's height. Its top-edge pins must stand at least 0.7 um apart, for their
met4 spines.

The extracted wiring on the pump's inputs, each net's capacitance to all others:

.. list-table::
   :header-rows: 1

   * - UP side
     - fF
     - DN side
     - fF
   * - UP
     - 3.3
     - DN
     - 10.1
   * - UP_B
     - 14.4
     - DN_B
     - 13.7
   * - FORCE_UP_B
     - 14.5
     - FORCE_DN_B
     - 13.0
   * - REF
     - 39.8
     - FB
     - 41.7

The wire on REF and FB inside the block is new: the schematic of ``pfd_cp`` carried no estimate
there, and the benches put 8 fF at each pin for the wire outside it.

Simulations of the drawn logic
------------------------------

We ran two benches on the extracted logic with the pump's schematic in its place (the
extracted netlist above with an ``xcp`` line added), through ``signoff sim`` on a configuration
kept in ``build/`` that lists that netlist as ``pfd_cp``. The schematic column is the same
bench on this branch's schematic, which no longer carries wire estimates, through
``signoff sim signoff/chequad.toml``. Neither is a sign-off run.

.. list-table::
   :header-rows: 1

   * - figure
     - drawn
     - schematic
     - limit
   * - ``pfdcp.dead_zone_ps``, tt
     - 0
     - 0
     - under 10 ps
   * - ``pfdcp.static_offset_ps``, tt
     - 6.6
     - 10.5
     -
   * - ``pfdcp.delay_ps`` (mean UP and DN pulse in lock), tt
     - 217.9
     - 160.8
     -
   * - ``pfdcp.gain_inside_fc_per_ps``, tt
     - 0.0772
     - 0.0942
     -
   * - ``pfdcp.slope_min_rel``, tt
     - 0.542
     - 0.575
     - at least 0.01
   * - ``hold.hold_false``, ss, 125 C
     - 42
     - 0
     - 0
   * - ``hold.stop_ns``, ss, 125 C
     - 2.17
     - 1.91
     - under 2 ns

The extracted wire lengthens the detector's pulse in lock by 57 ps, and the hold latch misses
both of its rows at ss. The hold bench counts the phases at which HOLD rose over its three duty
cycles. Earlier layouts gave 21 false holds and 2.24 ns with a 297.7 ps pulse (delay lines on
met3 tracks), and 39 and 2.24 ns with the chain tiles before the flip-flop's gates were moved
beside its clock inverters, so the false holds do not follow the pulse width alone; their
cause is not found yet. The flip-flops' own nets carry wire the schematic never had: 5.5 and
8.1 fF on the hold flip-flop's two clock nets, and 4.9 to 7.8 fF on its master and slave nodes.

Not run yet: DRC and LVS with the pump, the area with it, the ``dead_zone_drawn`` row of the
``pfd_cp`` configuration, which needs the drawn pump, and the other corners.
