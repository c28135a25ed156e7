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
there, EN to the enable and the others to the top edge. The pump's VDD and VSS join straps under
the block or over the pump, whichever is nearer to their labels. Every port is labelled in the
top cell: REF, FB, FB270, ARM, CLR, FREEZE and HOLD on met3, ICP2 to ICP0, IBIAS, VCTRL, VDD and
VSS on met4.

Results
-------

``signoff run signoff/pfd_cp.toml`` on this tree ends SIGNOFF PASS:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - LVS (Magic's extraction, netgen)
     - match, with the schematics of ``pfd_cp`` and its children, which carry no wire estimates
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - ``pfd_cp.area_um2``
     - 18,034 um², the pump alone 7,438 um² (the stretch bound of 8,000 is missed)
   * - planted fault: the UP sources' n-well and the UP switches' n-well drawn as one
     - LVS fails (VB joined to VDD)
   * - ``dead_zone_drawn``, extracted
     - 0 ps at tt, ss and ff

The block's own bench feeds IBIAS from a stand-in for the bias block (``benches/bias_standin.spice``,
an ideal 10.3 uA sink, the bias block's current at tt), so that it holds drawn cells only; every
bench of ``chequad`` feeds ``pfd_cp`` from the bias block itself.

The side rows stand at the top of the pump's sides and the logic rows above them, so the area is
set by the pump's height and the space under the side rows is empty. On the extraction REF
carries 42.9 fF and FB 45.3 fF of wire, DN 11.7 fF against 3.3 fF on UP (the hold flip-flop's
spine), UP_P and DN_P 9.5 and 9.3 fF, EN 34.1 fF and MISS 17.0 fF. Inside the pump UP_S carries
30.9 fF and DN_S 20.6 fF (design review C7).

The drawn block against its schematic
-------------------------------------

The extracted column is from the clean-clone CI run of e39cad3 (``signoff run
signoff/chequad.toml``, every bench that holds ``pfd_cp`` on its extraction). The first drawing,
with the side rows at the bottom beside the pump, is from ``signoff sim signoff/chequad.toml`` on
the tree of 8805278. The schematic column is the clean-clone CI run of 75622eb, whose schematics
still carried their wire estimates. Mismatch samples only where a row says so.

.. list-table::
   :header-rows: 1

   * - figure
     - extracted
     - first drawing
     - schematic
     - limit
   * - ``pfdcp.slope_min_rel`` (``pd_monotonic``)
     - 0.747 (tt), 0.533 (ss), 0.636 (ff), 0.595 (sf), 0.545 (fs)
     - 0.0018 (tt), 0.542 (ss), 0.458 (fs); no rising zero crossing at ff and sf
     - 0.536 (tt), 0.458 (ss), 0.568 (ff), 0.541 (sf), 0.468 (fs)
     - at least 0.01
   * - the same, 8 mismatch samples at ss
     - 0.487 to 0.614
     - 0.48 to 0.65 (7 samples)
     - at least 0.441
     - at least 0.01
   * - ``pfdcp.dead_zone_ps``
     - 0 at every corner and in every sample
     - 0 at tt, ss, fs and in 7 samples at ss
     - 0 everywhere
     - under 10 ps
   * - ``pfdcp.delay_ps``, mean UP and DN pulse in lock
     - 214 (tt), 306 (ss), 160 (ff)
     - 210 (tt), 300 (ss)
     - 196 (tt), 272 (ss)
     -
   * - ``pfdcp.static_offset_ps``, at the cells' pins
     - 42.0 (tt), 63.0 (ss), 27.8 (ff), 33.8 (sf), 44.0 (fs); 46 to 86 in the ss samples
     - -2.3 (tt), 17.5 (ss), 3.6 (fs)
     - 8.8 (tt), 10.3 (ss), 6.6 (ff), 16.4 (sf), 4.4 (fs)
     -
   * - ``pfdcp.gain_inside_fc_per_ps``, near lock
     - 0.172 (tt), 0.103 (ss), 0.244 (ff)
     -
     - 0.085 (tt)
     -
   * - ``pfdperiod.blind_armed_ps`` (``pd_no_blind_armed``)
     - 100 (tt), 100 (ss), 50 (ff), 50 (sf), 200 (fs)
     - 50 (tt), 150 (ss), 0 (ff), 50 (sf), 100 (fs)
     - 0 at every corner
     - 0
   * - ``hold.hold_false``, ss, 27 C, -40 C and 125 C
     - 42, 42, 42
     - 42 (-40 C), 42 (125 C)
     - 0
     - 0
   * - ``hold.stop_ns``, ss, 27 C, -40 C and 125 C
     - 2.35, 2.37, 2.35
     - 2.38 (-40 C), 2.36 (125 C)
     - 1.92 (ss)
     - under 2 ns
   * - ``stuck.stuck_high_fc``, 20 cycles
     - 0.02 (tt), -5.81 (ss), -1.13 (ff), -0.16 (sf), -4.55 (fs)
     -
     - at most 0.086 in magnitude
     - within +-1 fC
   * - ``pump.mismatch_pct``, ss at -40 C; ff at 125 C, 1.71 V
     - 1.09, 2.49
     - 1.09, 2.49
     - 1.11, 2.49
     - at most 3
   * - ``model.bw_mhz``, highest over the judged bands at the reset table
     - 59.9 (tt), 34.7 (ss), 68.7 (ff)
     -
     - 29.85 (tt), 19.59 (ss), 29.46 (ff)
     - 10 to 30 MHz
   * - ``loop.hold_pp_ps``, last 100 cycles
     - 0.161 (tt), 0.504 (ss), 0.062 (ff)
     - 0.087 (tt), 0.219 (ss), 0.761 (ff)
     - 0.50 (tt), 1.06 (ss), 1.88 (ff)
     - under 20 ps
   * - ``loop.static_err_ps``
     - 25.1 (tt), 35.9 (ss), 18.4 (ff)
     - 12.0 (tt), 4.0 (ss), 14.1 (ff)
     - 3.6 (tt), 1.0 (ss), 1.2 (ff)
     - under 25 ps (stretch)
   * - ``loop.lock_ns`` from a quarter-period error
     - 110 (tt), 185 (ss), 234 (ff)
     - 59 (tt), 110 (ss), 199 (ff)
     - 148 (tt), 296 (ss), 76 (ff)
     -
   * - ``loop.power_mw``
     - 7.99 (tt), 6.80 (ss), 9.50 (ff)
     - 7.81 (tt), 6.63 (ss), 9.27 (ff)
     - 6.85 (tt)
     - under 12 mW

The side rows' move cured the flat spot at the first drawing's lock point and the missing zero
crossings, and the loop locks at every corner. The drawn pump's source nodes move the zero by
28 to 63 ps and double the charge's slope near lock, which raises the loop's bandwidth out of its
range (design review C7); the hold flip-flop and the DN cell's fall path keep the hold rows
missed (C6, attempt record "The hold rows on the drawn detector").

In the CI run of e39cad3 a whole ``loop`` run on the extraction took 42 (tt), 37 (ss) and 45
minutes (ff), three at once beside the other benches; on the first drawing, with other
simulations on the machine, 51 to 70 minutes. signoff's ``values.csv`` labels these rows
``schematic``, because each bench also holds blocks that are not drawn yet (the bias block at
least); every one of them simulated the extraction of ``pfd_cp``.
