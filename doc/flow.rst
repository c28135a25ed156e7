Logic through the stock flow
============================

We take the control logic ``chequad_ctrl`` (``rtl/*.sv``) through the kit's stock OpenROAD flow
on sky130hd, at 50 MHz on ``clk``. ``flow/run.sh`` (``make flow``, or the ``flow`` bench) runs the
flow's ``finish`` target on two cores under ``build/flow`` and prints its figures from the flow's
own reports. Synthesis reads the RTL with Yosys's built-in ``read_slang``.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - ``CORNERS``
     - ``slow fast``
   * - ``SLOW_LIB_FILES``
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
   * - ``FAST_LIB_FILES``
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
   * - ``SKIP_CTS_REPAIR_TIMING``
     - 1, with ``flow/post_cts.tcl`` as ``POST_CTS_TCL``
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.60

The flow repairs only one corner unless both are loaded, so both Liberty views are given. Clock
tree repair is skipped and done in the post-CTS hook instead: it sets ``::clock_tree_built``,
reads the SDC again (the flow has dropped ``SDC_FILE`` by then, so the config passes its path as
``CHEQUAD_SDC``), repairs timing and legalises. The port budgets then count from the built tree's
mean arrival at the registers. The flow's own metrics give the worse of the two corners, so
``flow/corner_slack.tcl`` (``POST_FINAL_REPORT_TCL``) writes each corner's worst setup and hold
slack to ``6_corner_slack.rpt`` after the final extraction.

Constraints
-----------

``flow/chequad_ctrl.sdc`` holds the clocks, a 5 % derate (early 0.95, late 1.05 on cells and nets)
and the port budgets: 4.0 ns in and out at most, 0.5 ns and 0 ns at least, a ``buf_4`` driver on
every input and 10 fF on every output.

- ``clk`` has a 20 ns period. REF_DIV and FB_DIV are clocks of their own at 9 ns, because they
  reach 110 MHz while the ring runs fast during the band search.
- The Gray counts cross into ``clk`` through two-flop synchronisers. The crossings from REF_DIV and
  FB_DIV to ``clk`` are held to 9 ns (one divided-clock period) by ``set_max_delay
  -ignore_clock_latency``, with no hold check, so that the bits of one count stay within a period
  of each other.
- CMP_OUT and HOLD are asynchronous inputs into synchronisers. They are held to 10 ns the same way.
- The counters' reset release from ``rst_n`` is not timed against REF_DIV and FB_DIV, because only
  the difference of two counts over a window is used.

Results
-------

``signoff sim -j 2 signoff/chequad.toml flow --out /tmp/wt-flow/s1`` on the tree of 6f60ec3
printed these figures from the routed and extracted logic (the flow's OpenRCX extraction, both
Liberty corners loaded in one session). The flow took 6 min 53 s wall time on two cores. A direct
run of ``flow/run.sh`` on the same tree gave the same figures in 7 min 29 s. The clean-clone CI run of
f2825c3 gave the same six figures and area (554 s, beside the other benches).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - ``route_violations``
     - 0
     - at most 0
   * - ``antenna_violations``
     - 0
     - at most 0
   * - ``setup_slack_slow_ns``
     - 5.4021
     - at least 0
   * - ``hold_slack_slow_ns``
     - 0.4256
     - at least 0
   * - ``setup_slack_fast_ns``
     - 7.7709
     - at least 0
   * - ``hold_slack_fast_ns``
     - 0.1047
     - at least 0
   * - ``area_um2``
     - 25074
     - (datasheet)

The area is the flow's design area without fill, 47 % of the core. An OpenSTA session on the
direct run's final database and SPEF, with both corners, found ``check_setup`` clean. Its worst
slow setup path was the FB_DIV counter's increment at 9 ns, and its worst fast hold path a
synchroniser's second stage, at the hold margin that the flow repaired to.

Not run
-------

- The flow's ``make lvs`` fails as installed and is not used.
- The GDS is not checked by Magic's DRC, and the conb_1 padding against npc.2 from the kit notes is
  not applied.
- No sign-off timing of the routed logic (one corner a session, with sign-off's own extraction)
  was run. The slacks above are the flow's.
