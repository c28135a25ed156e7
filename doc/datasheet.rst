chequad datasheet
=================

chequad is a divider-less charge-pump PLL that generates four sampling clocks, 90 degrees apart,
at the reference rate of 500 to 800 MHz, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125 C). The
detector and pump ``pfd_cp`` is drawn: 18,034 um² with its pump capacitors, of which the pump
takes 7,438 um² (``signoff run signoff/pfd_cp.toml``, ``doc/layout.rst``), and every figure of a
bench that holds it, the loop model's included, is from its extraction. The other blocks and the
logic are not drawn yet, so no total area is given; they are simulated from their schematics with
estimated wire loads. Each figure names its run in the README's results table.

Operation
---------

The reference drives the reset-free detector directly, with no divider in the loop. The detector
compares REF with FB, a buffered copy of the ring's 0-degree phase, in two separate cells (UP and
DN). Inside +-d of lock both cells pulse, so the detector gain there is Icp/pi, twice that outside.
The pump drives a second-order filter (15 kOhm, 5.1 pF, 0.25 pF) whose voltage VCTRL tunes the
ring through two control footers in each half of each stage: one on VCTRL itself, one on VCTRL
shifted up by about 0.6 V by a low-threshold PMOS follower, so the ring's gain stays within about
2:1 over VCTRL 0.45 to 1.25 V. The ring's 6-bit capacitor band sets its range, and the logic's
per-band ICP table (reset values 0x1222 and 0x1231) was fitted to hold the loop bandwidth within
10 to 30 MHz over every band the search can choose, at tt, ss, ff and at ss, -40 C and ff, 125 C,
1.71 V, with the detector's schematic (model); the drawn detector and pump do not meet it (Known
limits). The pump's reference is a voltage near a PNP's Vbe, held by an amplifier across five
copies of the filter's resistor, so Icp times R follows neither the resistor's corner nor its
temperature, and it rises by about 13% from 27 to -40 C, where the ring and detector lose gain
(155 mV at tt, 174 to 179 mV at -40 C, 119 to 122 mV at 125 C, schematic, ``bias`` deck). The outputs are gated for standby and buffered into
100 fF each, with a 6-bit delay trim on each output for the edge-spacing calibration.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - REF
     - in
     - reference clock, 500 to 800 MHz
   * - BAND5..BAND0
     - in
     - ring band, frequency rises with the code
   * - ICP2..ICP0
     - in
     - pump current, 20 uA plus 22, 11 and 5.5 uA for the three bits (about 40 uA at code 4)
   * - TRIMI5..0, TRIMQ5..0, TRIMIB5..0, TRIMQB5..0
     - in
     - delay trim of each output, about 0.9 ps a step at tt
   * - STBY
     - in
     - stops the ring with every node at a rail, and the bias's pump leg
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

Known limits of this release
----------------------------

- Edge spacing after trim misses 2 degrees in 3 of 16 mismatch samples (0.33 to 2.75 degrees,
  ``quad`` bench, schematic, tt): under mismatch the edge-spacing detector's own readings are off
  by up to 18 ps of interval. Before trim the spacing is 0.32 to 3.07 degrees.
- On the drawn pump the charge near lock rises 0.113 (tt), 0.072 (ss) and 0.175 fC/ps (ff)
  against 0.090, 0.057 and 0.122 on the schematic, and the model's loop bandwidth at the reset
  ICP table is 13.2 to 38.9 (tt), 14.4 to 25.5 (ss) and 18.8 to 43.9 MHz (ff), 36.9 MHz at ss,
  -40 C and 42.1 MHz at ff, 125 C, 1.71 V; no ICP table keeps every band inside 10 to 30 MHz
  over the corners (model, extracted ``pfd_cp``, CI run of 6f744c5). Relock after standby takes
  143 to 199 ns. The transistor loop locks on the extraction at tt, ss and ff with 3.5 to 10.7 ps
  of static phase error.
- On the extraction HOLD rises with the reference present at 800 MHz when REF's duty is 30%
  (19 to 21 of 63 phases at tt, ss, sf and fs), the pump stops 2.08 to 2.33 ns after a missing
  edge at tt, ss, sf and fs, and the armed sweep has 50 ps of phases (tt, ss, sf, fs) where the
  pump gives no charge or pushes the long way.

- Under mismatch at ss the detector's forced pulse can take the long way from within 25 ps of
  half a period from the lock point (one of eight samples, disarmed), which slows a relock from
  there. Since the pump's repair moved the lock point to within 5 ps of zero phase, the direction
  flip-flop turns 17 (fs) to 35 ps (ss) before the short way (``pfddir`` deck).
- The closed-loop peaking is 1.1 to 1.4 dB over the bands (model, tt, ss, ff, extracted
  ``pfd_cp``), over the 1 dB aimed at.
- On the schematic the ICP table keeps the loop bandwidth inside 10 to 30 MHz by as little as
  0.07 MHz (bands 48 to 55 at ss, -40 C, model), because one entry serves eight bands.
- The pump reference settles 0.99 us after a 1 us supply ramp at ss, -40 C, just inside the
  sequencer's 1 us bias wait.
- Resetting the logic raises STBY and drops GATE_EN at once, so CK_IB and CK_QB can stay high
  until the ring runs again. Entering standby or clearing ENABLE closes the gates first and
  stops the ring 40 ns later, which leaves all four outputs low (``gate`` bench, schematic).
- Band 63 at VPRESET is 821 MHz at ss, 0.6% above the 816 MHz that keeps the band search off its
  top code at 800 MHz.
- The ring's switched-off band capacitors keep the charge of the start-up on their floating
  plates, which moves the top band's phase spacing by up to 1 degree at tt. The trim range covers
  it.
- qed and cmp draw about 1 mW while the trim runs, against 0.4 mW planned. The trim range at ff
  is 35.7 ps against +-28 ps asked (outbuf deck, schematic).
