chequad datasheet
=================

chequad is a divider-less charge-pump PLL that generates four sampling clocks, 90 degrees apart,
at the reference rate of 500 to 800 MHz, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). The
detector and pump ``pfd_cp`` is drawn: 18,530 um² with its pump capacitors (``signoff run
signoff/pfd_cp.toml`` in the CI run of 1a0da2f, ``doc/layout.rst``), and every figure of a
bench that holds it, the loop model's included, is from its extraction. The logic is placed and
routed by the kit's stock OpenROAD flow: 25,074 um² of cells at 50 MHz (``flow`` bench, ``doc/flow.rst``).
The other blocks are not drawn yet, so no total area is given; they are simulated from their
schematics with estimated wire loads. Each figure names its run in the README's results table.

Operation
---------

The reference drives the reset-free detector directly, with no divider in the loop. The detector
compares REF with FB, a buffered copy of the ring's 0-degree phase, in two separate cells (UP and
DN). Inside +-d of lock both cells pulse, so the detector gain there is Icp/pi, twice that outside.
Near half a period neither cell pulses; a pulse watch then forces one pulse the short way, UP or
DN by FB's level at REF's rise, so no phase is blind (0 ps of such phases at every corner,
``pfdperiod`` bench, extracted ``pfd_cp``, CI run of 1a0da2f). A cell whose pulse has begun
holds its lag compensation released, so it gives a whole pulse or none.
The pump drives a second-order filter (15 kOhm, 5.1 pF, 0.25 pF) whose voltage VCTRL tunes the
ring through control footers in each half of each stage: one on VCTRL itself with a low-threshold
one beside it, and one on VCTRL shifted up by about 0.6 V by a low-threshold PMOS follower, so the
ring's gain (1/f) df/dV stays within 1.5 to 1.8:1 over VCTRL 0.45 to 1.25 V (``ring`` deck,
schematic). The ring's 6-bit capacitor band sets its range. The logic measures the reference's
frequency with its count window and takes the pump code from an ICP table of eight frequency bins
about 6% apart (reset values 0x2334 and 0x0011), fitted on the model bench's runs on the
extracted ``pfd_cp`` to hold the loop bandwidth within 10 to 30 MHz over every band the search
can choose and every control voltage, at tt, ss, ff and at ss, -40 C and ff, 125 C, 1.71 V; it
misses by 0.33 MHz at ff and by 0.14 MHz at ss, -40 C (Known limits). The pump's reference is a voltage near a PNP's Vbe, held
by an amplifier across five copies of the filter's resistor, so Icp times R follows neither the
resistor's corner nor its temperature, and it rises by about 13% from 27 to -40 C (155 mV at tt,
174 to 179 mV at -40 C, 119 to 122 mV at 125 C, schematic, ``bias`` deck). The pump has its own
supply pin inside the drawn block (VDDCP), tied to VDD in the core. The outputs are gated for standby and buffered into
100 fF each, with a 6-bit delay trim on each output for the edge-spacing calibration.

Figures
-------

Every row of the specification and of the project, with its limit, its figure at each corner or
condition it is judged at, and the figure's source, is in ``doc/figures.rst``, written by
``doc/figures.py`` from the ``values.csv`` of a whole sign-off run (the run is named at the top of
each table). A row that is not met, or whose part is not built, is marked there as listed in
``signoff/pending``; the known limits below say why. The main ones, from the README's results
table:

- Lock on transistors at tt, ss and ff (peak-to-peak error under 20 ps), power under 12 mW at
  625 MHz: met (whole transistor loop, extracted ``pfd_cp``).
- Range 500 to 800 MHz with band overlap and no reversals at all five corners: met (schematic ring).
- Detector slope, dead zone, relock, loss of reference: met (extracted ``pfd_cp``; model).
- Loop bandwidth 10 to 30 MHz: missed at ff and at ss, -40 C (model); edge spacing after trim:
  missed in one of 16 mismatch samples (schematic). Jitter: an estimate from the ring's impulse
  sensitivity and each device's noise (model), in ``doc/jitter.rst``.

.. include:: figures.rst

Areas
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Source
   * - detector and pump ``pfd_cp``, with its pump capacitors
     - 18,530 um² (bounding box)
     - drawn, ``signoff run signoff/pfd_cp.toml``, ``doc/layout.rst``
   * - control logic ``chequad_ctrl``
     - 25,074 um² of placed cells at 50 MHz
     - routed by the kit's stock OpenROAD flow, ``flow`` bench, ``doc/flow.rst``
   * - ring, filter, bias, gates, buffers, qed, cmp, prescalers
     - not drawn
     - schematic only; no total area is given

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - REF
     - in
     - reference clock, 500 to 800 MHz. The static phase error's figures assume REF rising in
       85 ps (20 to 80%) at the pin, from the loop bench's 50 Ohm, 200 fF pad and inverter pair
       (the loop's waveforms at tt, 97 ps at ss, ``doc/model_vs_loop.rst``, Method); a slower
       edge moves the lock point
   * - BAND5..BAND0
     - in
     - ring band, frequency rises with the code
   * - ICP2..ICP0
     - in
     - pump current, 20.7 uA plus 8.6, 4.3 and 2.2 uA for the three bits at tt (20.7 to 35.6 uA)
   * - TRIMI5..0, TRIMQ5..0, TRIMIB5..0, TRIMQB5..0
     - in
     - delay trim of each output, about 0.9 ps a step at tt
   * - STBY
     - in
     - stops the ring with every node at a rail; the pump's bias keeps running
   * - GATE_EN
     - in
     - output enable, taken by each output gate only at its own clock's falling edge
   * - SEARCH
     - in
     - ties VCTRL to VPRESET for the band search
   * - PRESET
     - in
     - shorts the filter resistor on leaving standby
   * - FREEZE
     - in
     - opens both pump switches
   * - ARM
     - in
     - enables the hold latch; while low, the pump also opens after two FB270 edges with no
       reference edge
   * - CLR
     - in
     - clears the hold latch
   * - QED_SEL1, QED_SEL0, QED_CHOP, QED_RST
     - in
     - edge-spacing test select, chopping and reset
   * - CMP_CLK
     - in
     - comparator strobe
   * - CK_I, CK_Q, CK_IB, CK_QB
     - out
     - sampling clocks, 100 fF each
   * - REF_DIV, FB_DIV
     - out
     - reference and feedback divided by 16, for the logic's counters
   * - CMP_OUT
     - out
     - comparator decision
   * - HOLD
     - out
     - missing reference detected
   * - VDD, VSS
     - supply
     - 1.8 V

Registers
---------

The logic ``chequad_ctrl`` is programmed on a synchronous bus at its 50 MHz clock (``doc/logic.rst``,
Registers, gives each field).

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields (reset)
   * - 0
     - CTRL
     - ENABLE (0), STANDBY (0)
   * - 1
     - OVERRIDE
     - bits 0 to 5: BAND, ICP, TRIM_I, TRIM_Q, TRIM_IB, TRIM_QB taken from their registers (0)
   * - 2, 3
     - BAND, ICP
     - band while overridden (32); pump code while overridden (4)
   * - 4 to 7
     - TRIM_I, TRIM_Q, TRIM_IB, TRIM_QB
     - each output's trim code while overridden (32)
   * - 8, 9
     - ICP_TABLE_LOW, ICP_TABLE_HIGH
     - pump code for each of the reference's eight frequency bins (0x2334, 0x0011)
   * - 10
     - TRIM_CONFIG
     - SETTLE (10), CHECK_BOUND (4)
   * - 11
     - STATUS
     - READY, LOCK, LOL, LOR, BAND_FAIL, TRIM_FAIL (read only)
   * - 12
     - SEARCH_RESULT
     - band chosen, compares made, end-code flag, the reference's frequency bin (read only)
   * - 13, 14
     - TRIM_RESULT_A, TRIM_RESULT_B
     - trimmed codes of IB, Q and QB, and I's null code from the check (read only)

Modes and sequences
-------------------

The times are the logic's named parameters (``doc/logic.rst``, Times and counts).

- **Start-up** (ENABLE set): 1 us of bias settling with STBY, SEARCH and FREEZE high and the gates
  closed; the ring starts at band 32 with VCTRL tied to VPRESET; after 200 ns the band search (a
  step-halving search of BAND on 128-count windows of REF_DIV against FB_DIV, at most 12
  compares); ICP from the table's entry for the reference's frequency bin; SEARCH released, FREEZE
  100 ns later; LOCK after four windows in a row within one count; then GATE_EN and ARM, and the
  edge-spacing trim with the outputs running; READY after the trim. A window is 2048 reference
  periods (3.3 us at 625 MHz), so the four agreeing windows alone take about 13 us.
- **Edge-spacing trim**: IB, Q and QB trimmed in turn against I by qed and cmp, each a 6-bit
  halving search run with QED_CHOP low and high, the mean kept; a check of QB to I. TRIM_FAIL on an
  end code or a failed check.
- **Standby** (STANDBY set): the gates close at each output's low phase, two cycles later FREEZE and
  STBY; C1 holds VCTRL. Leaving: STBY released with a one-cycle PRESET, FREEZE released if the
  reference is present; GATE_EN and ARM 300 ns later. Relock within 300 ns of leaving a standby of
  up to 100 us (model; the ``relock`` rows). No longer standby was run: the charge on C1 leaks, so
  VCTRL drifts from lock and leaving a long standby starts a new acquisition. STBY stops the ring,
  and FREEZE holds the pump's switches open, while the pump's bias keeps running so that the pump is
  ready when FREEZE falls. In standby the core draws 245 uA (0.44 mW) at tt with the reference held
  low and 467 uA (0.84 mW) with it running at 625 MHz, of which about 110 uA is the pump's bias (an
  operating point and a 40 ns transient of the core with STBY and FREEZE high and VCTRL held at
  0.908 V, tt, 1.8 V, 27 C, schematic blocks with the extracted ``pfd_cp``, scratch decks on the
  tree of b2b9360 with the bias kept on; with the pump's bias off in standby, as before, the same
  decks gave 136 and 357 uA).
- **Loss of reference**: HOLD with ARM set, or REF_DIV silent for 200 ns, sets LOR and FREEZE; the
  ring runs on the held VCTRL within 3% (model; ``lor_drift``). On the reference's return within
  two counts the loop relocks as after standby, otherwise LOL and a new search.
- **Loss of lock**: a slip sum of three counts, or no LOCK within 12 windows, sets LOL and runs the
  search and trim again.
- **Overrides**: OVERRIDE's bits take BAND, ICP or any trim code from its register; the band search
  or that trim test is then skipped.

Plots
-----

Each is drawn by ``make plots`` (or ``make layout_plot``) from the run named in its title.

.. image:: lock_tt.png
.. image:: tuning_tt.png
.. image:: pump_edges_tt.png
.. image:: pfd_cp_layout.png
.. image:: model_vs_loop_tt.png

Known limits of this release
----------------------------

- The model agrees with the whole transistor loop within 29.9 (tt), 34.4 (ss) and 17.2% (ff) of
  the largest error after a quarter-period phase step and within 36.7, 23.2 and 29.1% after a 2%
  frequency step (``loop`` bench, extracted ``pfd_cp``, clean-clone CI run of 26b05b2;
  ``doc/model_vs_loop.rst``), against 20%: the transistor loop pulls in faster and overshoots
  where the model does not, and the model settles 16 to 33 ps from the loop's lock point because
  its detector curve is measured at one VCTRL (design review D13). The pump's bias runs through
  standby, so the pump has no start-up of its own when FREEZE falls (D12).
- Edge spacing after trim misses 2 degrees in 1 of 16 mismatch samples (0.70 to 2.87 degrees,
  ``quad`` bench, schematic, tt, CI run of 1a0da2f): under mismatch the edge-spacing detector's
  own readings are off by up to 18 ps of interval. Before trim the spacing is 0.35 to 2.28
  degrees.
- The loop bandwidth reaches 30.33 MHz at ff (band 36 at VCTRL 0.85 V), over the 30 MHz limit,
  and 9.86 MHz at ss, -40 C (band 53 at 1.25 V), under the 10 MHz limit; it is 11.95 to 24.94 MHz
  at tt, 10.64 to 24.84 MHz at ss and 13.01 to 29.98 MHz at ff, 125 C, 1.71 V (model over every
  band the search can choose and every 0.1 V of the control range, extracted ``pfd_cp``, CI run
  of 1a0da2f). Within one frequency bin it spreads 2.83 to 2.87 times over the corners, against
  the 3 times the limits allow, and the pump codes are about 8% apart, so no table keeps every
  bin inside. On the drawn pump the charge near lock is 25% (tt), 26% (ss) and 44% (ff) over the
  schematic's (``pfdcp`` at ICP code 4, tree of 361cb1b, before the even code ladder).
- On the extraction HOLD rises with the reference present at 800 MHz when REF's duty is 30%
  (19 to 21 of 63 phases at tt, ss, sf and fs), and the pump stops 2.08 to 2.33 ns after a
  missing edge at tt, ss, sf and fs.

- The forced pulse's direction turns 14 ps before to 2 ps after half a period from the lock
  point at the five corners (``pfddir`` deck, extracted ``pfd_cp``, tree of 64a2966), but under
  mismatch at ss it turns at 815 to 850 ps (``pfddir``, eight samples, tree of dd0fe1d), while
  the samples' static offsets are -16.7 to 53.7 ps (``pfdcp``, CI run of 1a0da2f): taking those
  offsets as the lock points of the samples of the same number, samples 4 and 7 turn 38 and 67 ps
  after the short way, so a phase jump that lands in that gap relocks the long way round, at
  most about 134 ps of phase further than the short way. The armed sweep of those samples was
  not run.
- The closed-loop peaking is 1.33 to 1.58 dB at its worst point (model, tt, ss, ff, extracted
  ``pfd_cp``), over the 1 dB aimed at.
- The pump reference settles 0.99 us after a 1 us supply ramp at ss, -40 C, just inside the
  sequencer's 1 us bias wait.
- Resetting the logic raises STBY and drops GATE_EN at once, so CK_IB and CK_QB can stay high
  until the ring runs again. Entering standby or clearing ENABLE closes the gates first and
  stops the ring 40 ns later, which leaves all four outputs low (``gate`` bench, schematic).
- The ring's switched-off band capacitors keep the charge of the start-up on their floating
  plates, which moves the top band's phase spacing by up to 1 degree at tt. The trim range covers
  it.
- qed and cmp draw 2.85 mW while the trim runs (``qedcmp`` deck at tt, schematic, tree of 0b7cbb5,
  ``doc/crossings.rst``), against 0.4 mW planned. The trim range at ff
  is 35.7 ps against +-28 ps asked (outbuf deck, schematic).
