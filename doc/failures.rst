Design failures
===============

Each failure met while designing, with its cause and the fix. Figures are from the schematic.

Filter
------

- Preset switch starved near 1 V. A plain 0.84/0.15 transmission gate reached 16 kOhm there,
  because body effect raises the NMOS threshold to 0.88 V, so preset settling took 12 ns against
  23 ns for R alone. Low-threshold devices at l = 0.35 um bring it to 2.6 ns.
- Preset settling misread. ``cross=last`` caught the step when PRESET opened and gave 30 ns. The
  measure is now limited to the window while PRESET is high.

Bias
----

- No headroom in the mirror. A standard PMOS needed 1.13 V of gate drive at 10 uA, leaving 0.45 V
  at MN2's drain. A low-threshold PMOS mirror leaves about 0.6 V.
- Slow start-up. With a 0.42/1 kick device and 1.8 pF of decoupling the current reached 1% only
  600 ns after the ramp. A 2/0.5 kick and 1 pF give 48 ns.
- Slow restart from standby. The sink's drain step coupled 3.5 mV into the decoupled VBN line and
  the current took about 120 ns to settle to 1%. A separate output diode branch gives 5 to 7 ns.
- False creep in the bias bench. Currents read through 0 V sources at steps up to 1 ns showed a 1%
  creep that halving the step removed (integration error). The bench reads currents across 1 kOhm
  sense resistors with a 50 ps maximum step.
- A resistor from VBN to VSS, tried to flatten the temperature drift, gave several operating
  points and was dropped.
- Pump reference from the beta multiplier alone. Its current goes as 1/(mu Cox R^2), 6.5 uA at
  ss, -40 C and 14.8 uA at ff, 125 C, 1.71 V, so Icp times the filter's R spread 2.3:1 and the
  loop bandwidth left 10 to 30 MHz at the crossings. The pump reference is now VREF over five
  copies of the filter's resistor, held by an amplifier, with VREF the PNP's Vbe plus the core
  current across a resistor.
- The first V/R amplifier had a low-threshold PMOS input pair. Its output stops about a
  source-gate drop under the tail, near 1.3 V, while the output device needs its gate near 1.4 V
  when hot, so at tt, 125 C VR sat at 0.87 V against VREF 0.64 V and the current was 11.4 uA in
  place of 8.3 uA. An NMOS pair with a PMOS mirror load swings to within a saturation voltage of
  VDD.
- The first V/R reference (VREF the Vbe at half the core current plus 14 kOhm, Icp times R 184,
  163 and 132 mV at -40, 27 and 125 C, tt) gave 9.89 MHz at ss, -40 C and 9.92 MHz at ss with
  the old ICP table (model bench). No table fitted it: over every band the search can choose at
  tt, ss, ff and the two crossings the best table still reached 30.75 MHz (tt, band 53, 0.45 V).
  One entry serves eight bands, and bands 40 to 55 carry the lowest ring gain at ss, -40 C and a
  high one at tt, while bands 24 to 39 are shared by tt and ff, -40 C. A quarter of the core
  current in the PNP gives 177, 155 and 121 mV, a steeper fall with temperature at a lower level.
  Scaled from the first design's parameters, the refitted table (0x2222, 0x1231) was to fit it
  with about 1% to spare, but the model bench on the new bias gives 9.73 MHz at ss, -40 C (band
  48, 1.25 V): the bandwidth there fell about twice as fast as the pump reference. Those runs
  drove the pump before its repair; on the repaired pump the same reference, with bands 24 to 31
  at code 1 (0x1222, 0x1231), gives 10.07 to 29.85 MHz over every judged band at the five
  conditions (model).
- The Vbe reference does not follow the process. Bands 48 to 55 carry the ring's lowest gain at
  ss, -40 C and a high one at tt, and the PNP's Vbe is the same at both processes. A VREF of
  10/14 of the PNP's Vbe and 4/14 of a wide low-threshold NMOS's Vgs in weak inversion, over four
  copies of the filter's resistor, raised Icp times R only from 174.0 to 175.6 mV at ss, -40 C,
  because the beta multiplier's current, which sets both diodes' level, follows the resistor
  corner, and its 1 pF then charged through the resistor chains, so IB_CP settled 1.15 us after a
  1 us supply ramp at ss. It was not kept: on the repaired pump the Vbe reference with the ICP
  table at 0x1222, 0x1231 gives the same worst margin (attempt record "Loop bandwidth at the
  crossings").

Ring
----

- VCTRL tuned under 1%. The fixed footer (4 um) swamped the control footer (1 um). The fixed
  footer is now 2.1 um and the control footer 4.3/0.30 um.
- Band order reversed at the carries 15 to 16 and 31 to 32. The wider switches' off-state
  junctions and on-resistance make the upper bits weigh less than binary, more so when slow and
  cold. The upper capacitors are sized above binary from measured steps, checked at ss, -40 C.
- An LSB of two MIM capacitors in series left a floating node, so the operating point met a
  singular matrix and took about 20 s a run. The LSB is now a MIM over a second MIM that its switch
  shorts, which gives a DC path.
- Band 0 reached only 520 MHz at ff, -40 C. At the low end ff runs 1.49 times faster than tt, not
  1.3. The bank was enlarged (292 MHz at tt, 433 MHz at ff).
- At ss, 1.71 V, -40 C the bit-1 step reached 5.6% and the overlap fell to 22%. The LSB capacitor
  was raised from 1x1.85 to 1x2.1 um (27.7% overlap).
- The ring bench took 4 min 45 s with three runs a band. It now makes one run a band from
  standby, with VCTRL stepped by PWL and three-cycle averages.
- A crossing found by ``meas`` after ``td=`` can lie one time step before td, so good values were
  dropped. The window checks allow 0.3 ns of slack.
- A vector first made by ``let`` after a ``tran`` is lost with ``destroy all``, so the wire-ratio
  run failed under sign-off. It is made before the first ``tran``.
- The wire ratio was 0.806 with 18 fF after the core was strengthened. Each node now carries
  20 fF of estimated wire.
- Band 63 gave only 786 MHz at ss with VCTRL at VPRESET (0.808 V), so a band search for 800 MHz
  ended on the top code. VCTRL tunes only the falling edge, and the pull-up's series header, twice
  the inverter's width, slowed the rising edge of every band. The header is now three times the
  inverter (17.4 um): band 63 gives 835 MHz at ss and VPRESET, band 0 gives 477 MHz at ff, and the
  smallest span at ff rose from 8.3% to 9.4%.
- Leaving standby the ring took about 55 fC from VCTRL, because all eight control footers had their
  gates pulled to ground in standby and recharged from the filter. Only stage 0's B-half footer
  must be off while B0 is clamped high. The other seven now stay on VCTRL, and the charge fell to
  11 to 13 fC (ss, tt, ff), which the bench writes for the model.
- Three control voltages put a 3:1 change of gain at the lock point, so the table has 13 points
  from 0.25 to 1.45 V. Measured at steady levels this took four times as long. Each band now runs
  one control ramp of about six cycles, and every rising edge of four phases gives a one-cycle
  sample, interpolated onto the grid. Against steady levels at the same time step (bands 0, 32 and
  63 at 0.45, 0.85 and 1.25 V and VPRESET, tt) the table differs by at most 0.18%. Against 10 ps
  steps it reads low by at most 0.32% at tt and 0.51% at ss, most of which is the coarser step.
- The first ramp deck measured each crossing with ``meas`` and took longer than the old deck,
  because every vector operation slowed with the hundreds of vectors saved from the ring. The deck
  saves only the phases and the control and supply nodes, and finds the crossings from the vectors.
- The first band's run is sized from a guess. A guess shorter than ss's period asked for a crossing
  that did not exist, and the failed ``meas`` would void the run. Band 0 is now run twice, first
  from long guesses, and no measure of the table can fail.
- The ring's gain fell from about 150 MHz/V near 0.9 V to 1 to 6 MHz/V at 0.45 V, so the loop
  bandwidth at the 0.45 V end was 0.75 to 1.9 MHz. The control footer's gate sat on VCTRL, and no
  NMOS of the kit, the low-threshold one included, is out of weak inversion at 0.45 V. A PMOS
  follower now shifts VCTRL up by about 0.6 V onto a second control footer in each half, which
  tunes the lower half of the range; band 42's gain now varies by 1.9 to 2.1:1 from 0.45 to
  1.25 V at the five corners.
- Read from the ring deck's tuning table over every band that reaches 500 to 800 MHz, the gain
  (1/f) df/dV still spread 1.9 to 2.2:1 from 0.45 to 1.25 V (2.95:1 at fs), with a peak near
  0.85 V where the direct and shifted footers overlap and a fall toward 1.25 V. The frequency goes
  as 1/(a + b/I) in the footers' current, with a fixed part near 70% of the period, and triode
  footers add current only linearly in their gate voltage, so the gain falls where the footers
  are strongest. Resized footers, a low-threshold direct footer beside the standard one and a
  stronger follower bring it to 1.5 to 1.8:1 and the span to 9.4 to 15.6% (schematic). Source
  resistors under the footers did not flatten it. The 1.3:1 aimed for is not reached.

Detector and pump
-----------------

- A standard-threshold PMOS pump switch dropped 0.25 V and pushed the UP source out of
  saturation. The switches are low-threshold devices at l = 0.35 um.
- The wide single pump devices fell into other model bins, so the pump did not copy the replica
  four times (35 against 43.5 uA). The pump is four copies of the replica device.
- The bulk loop sat at the end of its range: the replica was 85 mV above VCTRL, and the first load
  resistor gave 19 instead of 50 kOhm. The UP source is drawn a fifth weaker, so the loop centres
  near 0.1 V of forward bias, and the resistor is 48 um long.
- The idle UP source node rose to VDD and dumped about 15 fC into VCTRL at each pulse, an offset
  of over 100 ps. Idle current is steered into a node held at VCTRL by a follower.
- After steering, the DN dump switch opened before the DN switch closed and shared charge into
  VCTRL (+23 ps of offset at ss). The DN dump switch now opens two gates late, as on the UP side.
- The pulse-watch latch never cleared, because a 60 ps clear could not flip a NOR latch. It is a
  NAND latch with a clear pulse five gates wide.
- Narrow pulses died in the output inverter chain, leaving a double-gain band of only +-30 ps.
  Skewed gates over-stretched the pulses and gave 10 fC steps. Symmetric gates, wider M1, M2 and
  M6 and six delay inverters give about +-90 ps at tt, so d is about 190 ps.
- The hold flip-flop's clear forced its master low, so a clear released while FB270 was high
  loaded a one and HOLD rose in every armed run. The master now takes the inverted clear in a
  NAND, so a clear leaves it high.
- The bench's first cycle, run before the later clock started, made a 1.5 ns UP pulse inside the
  averaging window and a false HOLD. The earlier clock starts first and the later one phi after
  it, with CLR held through the first cycle.
- With 20 ps steps, a cycle's charge scattered by 0.2 to 1 fC, more than the 0.08 fC of a 1 ps
  phase step. The bench runs 10 ps steps with chgtol = 1e-16.
- Under mismatch the zero crossing left the fixed -20 to 20 ps fine sweep, so two samples at ss
  gave no dead zone. The fine sweep is centred on the coarse sweep's crossing.
- False HOLD with the reference present (800 MHz, ss, FB leading by about 410 ps). DN passed a
  NOR and an inverter (the sticky term) before the hold flip-flop, which made it end 110 ps later
  than the cell's output and just after the FB270 sample. DN now goes straight to the flip-flop,
  and a set-dominant latch after it keeps HOLD.
- The pump opened 2.26 ns after the first missing reference edge at 500 MHz, ss. The enable now
  comes from the flip-flop through one sized NOR, and the flip-flop's clock buffers, slave switch
  and output gate are twice minimum: 1.95 ns at ss, 125 C and -40 C.
- A reference stuck high was pumped UP every cycle while ARM was low, because the pulse watch saw
  no pulse. It now forces only in a cycle in which REF rose. Its REF-rise pulse first came from a
  minimum NOR five gates wide and never reached a threshold, so the count was never cleared and
  the pump stayed open; it is nine gates wide from a NOR four times minimum.
- The armed whole-period sweep had a 350 ps zero-charge band, because the pulse watch acted only
  while ARM was low. It now acts armed or not, and the forced pulse takes the short way: DN when
  FB is high at REF's rising edge, UP otherwise. With FB through two inverters to the direction
  flip-flop the decision fell 100 ps early (at 700 ps of phase error instead of 800) and forced
  the long way. With FB direct it fell 40 to 45 ps early at tt and ss, and two minimum inverters
  on the clock made it 40 ps late at ss. One inverter on FB and two of twice minimum on REF put
  it between 800 and 825 ps at tt and ss.
- In the whole-period sweep a phase's first two cycles are not steady: a cell remembers the
  previous FB edge, and the pulse watch forces on the cycle after the one it watched. Measured in
  its second cycle, the armed sweep showed a false zero at 650 ps. Each phase now holds for four
  cycles and the last two are measured.
- The pump's IBIAS diode held the bias output at 0.41 V at ss, -40 C, below the sink's
  compliance. The diode and its three mirrors are low-threshold devices.
- The whole-period sweep integrated each cycle from a fixed point before REF, so a forced pulse,
  which follows the FB edge, was split between a phase's first and second cycle. Those cycles are
  integrated from half a period after the FB edge before them.
- At ss the 25 ps sweep, one cycle a phase, dipped between 175 and 200 ps: a cell remembers the
  previous FB edge, so the first cycle after a 25 ps step is not steady. Each phase holds for two
  cycles and the second is measured.
- The blind-phase figure took phase zero as the lock point. With the static offset of -39 ps at
  ss, the charge at -50 ps was under 2% of the largest and counted as a blind phase. The lock
  point is now the sweep's own upward zero crossing.
- The compliance sweep stepped VCTRL every 6 ns, so the bulk loop never settled and UP read 34 to
  53 uA. Each 0.1 V step now holds 60 ns.
- At fs the armed whole-period sweep forced UP at -800 ps, where DN is the short way to the
  lock point at -51 ps (``blind_armed_ps`` 50), because the direction flip-flop decided relative
  to zero phase, near +800 ps, while the lock point moves with the static offset. Fixed below.
- The pfdcp bench ran about a hundred transients from their operating points. It now steps the
  phase cycle by cycle in three transients, one for each sweep.
- The forced pulse took the long way at fs (L6). The direction flip-flop, with one inverter on
  FB and a buffer of two on REF, turned at 777 to 797 ps of phase at tt, ss, ff and sf and at
  812 ps at fs (a scratch deck that read it after each REF edge), while the short way turns half
  a period from the lock point: at 741 (ss) to 774 ps (ff), because the armed sweep's lock point
  lies at -26 (ff) to -59 ps (ss). The buffer on REF delayed the decision by 40 to 55 ps, most
  at fs, where the lock point lies early. The flip-flop now samples FB itself on REF's rising
  edge and turns at 740 to 745 ps at ss, 750 to 755 ps at tt and 755 to 760 ps at ff, sf and fs
  (``pfddir`` bench), within 20 ps of the short way's turn at every corner.
- With that flip-flop's clock inverter at minimum size, REF carried less load and the lock point
  at fs moved by 10 ps. The clock inverter is twice minimum, as wide as the inverter REF drove
  before.
- The pfdperiod deck took about 5 minutes, three quarters of it in the whole-period sweep, whose
  10 ps steps gave half again as many points as its edges need, and a seventh in the compliance
  sweep, a DC hold at 0.5 ns steps. They run at 20 ps and 2 ns steps: 251 against 295 s at ff
  in copies of the deck run one after the other (the sweep 205 against 222 s, the compliance
  sweep 18 against 42 s), still over 3 minutes. Moving the falling FB edge ahead of each 25 ps
  step did not make the pfdcp bench's first cycle steady (1.5 fC at 200 ps, ss), so its 25 ps
  sweep keeps two cycles a phase, and 20 ps steps moved its smallest slope by 10% at tt, so it
  keeps 10 ps steps.
- Open: the decision does not follow the lock point under mismatch. In the ss mismatch samples
  of the pfdcp bench the static offset spans -58 to -13 ps. Copies of the pfdperiod deck run with
  samples 4 and 6 gave lock points of -26 and -69 ps and ``blind_armed_ps`` 0, but sample 4's
  disarmed sweep forces DN at 750 ps, 25 ps before the short way turns (``blind_ps`` 50). A
  decision that follows the lock point needs the pump's own imbalance, not a gate delay.
- The pfdcp bench took 201 to 303 s a run in CI. Its per-slot measures take 0.05 s; the cost is
  the two transients, whose time points lie at the 10 ps step for four fifths of the 25 ps sweep
  and two thirds of the 1 ps sweep, at about four Newton iterations each (tt). At ff Newton and
  both gmin stepping methods failed before source stepping found the operating point (about 15 s),
  and the deck found it three times. It is found twice now, by source stepping straight after
  Newton (4 s), with the same solution. Device bypass cut a transient by a third (scratch copies
  of the deck), but in the 25 ps sweep it raised the charges' scatter about straight lines from
  0.10 to 0.15 fC rms at tt and from 0.12 to 0.18 fC at ff, which moved the smallest slope from
  0.51 to 0.33 at ff; at reltol 2e-3 the scatter was 0.09 fC, but the sweep took longer than
  without bypass. Only the 1 ps sweep runs with bypass. With bypass, gmin stepping ended at ff on
  a false operating point (latches near mid-rail, IBIAS at the supply), and the first eight
  cycles' charges were off by up to 12 fC. Bypass can't be switched on after the operating point,
  because ngspice keeps a run's options when it resumes.
- The 1 ps sweep holds 31 phases instead of 41. Its zero crossing lies 2.5 ps before to 8.5 ps
  after the 25 ps sweep's at the five corners and the eight ss samples, so the sweep runs from
  12 ps before to 18 ps after it and keeps at least 9.6 ps on either side of the zero (ff). A dead
  zone that reaches an end of the sweep is an error. Run beside the old deck at the same time, the
  bench takes 15 to 26% less: 108 against 132 s at tt, 166 against 195 s at ss, 163 against 219 s
  at ff, 189 against 226 s at sf and 161 against 204 s at fs. Its 1 ps sweep takes 35 to 40% less;
  the 25 ps sweep is unchanged and is now most of the run.
- Copies of the deck that differed only in tolerances or bypass gave smallest slopes of 0.33 to
  0.51 at tt, so the figure carries that scatter.
- The bulk amplifier and the DUMP follower had PMOS input pairs only. At ss, -40 C and 1.71 V
  their tails left saturation above about 1.05 V, so the replica stopped near 1.04 V and DUMP fell
  80 mV under VCTRL at 1.25 V. At ff, 125 C and 1.71 V the follower's NMOS mirror diode (2/1 at
  28 uA a side) sat above VCTRL at 0.45 V, which put its input device in triode and held DUMP
  125 to 165 mV high. Each is now a PMOS half beside an NMOS half sharing the output, and the
  follower's mirror loads are 8/1 and 16/1: DUMP stays within 15 mV of VCTRL at ss, -40 C and
  within 31 mV at ff, 125 C, 1.71 V (``pump`` deck).
- With the NMOS half, the amplifier's output current doubled where both halves conduct, which
  would have doubled the wells' forward bias. The output mirror is now 2:1 in series with a 4 uA
  limiter, so the cap stays near 0.2 V wherever either half conducts.
- With settled steps the mismatch still read 7.7% at code 0, ss, -40 C, because the replica had
  not caught up: its 0.8 pF was charged by the few percent that the well bias moves a 2.6 uA
  source, about 0.3 V/us. The replica capacitor is 0.2 pF: 0.58%.
- At ff, 125 C and 1.71 V the mismatch was then 2.4%. At code 7 and 1.25 V the UP sources were
  near triode (the code diode's gate at 0.51 V), and the amplifier reached its cap with the
  replica 84 mV under VCTRL; at 0.45 V the sinks were. The PMOS input pair's drains also sat at
  different voltages (the diode and VSS), an offset in l = 0.5 um devices. The code diode and the
  sources are twice as wide, the sink diode and the sinks too, and each pair's other drain has a
  diode like its load: 1.24% at ff, 125 C, 1.71 V and 0.68% at ss, -40 C (``pump`` deck).
- A ``.dc`` sweep of VCTRL with a cell held on (REF high, FB low) read no current at one point in
  seventeen at tt. The held cell's lag node is kept only by its keeper, and where Newton failed
  between points gmin stepping restarted from scratch and chose the other state. The pump deck
  steps VCTRL in one transient instead, 0.3 us a step, so each state follows from the clocks.
- In the same deck's first version both clocks low were taken as idle, but a cell's output node
  floats while both its inputs are low and kept DN on after the DN step, so DUMP read up to
  1.1 V off. The idle steps hold REF and FB high, where both cells pull their outputs low.
- The UP and DN pulses reached the pump's switches unequally: UP's PMOS switch, at l = 0.35 um,
  from a NAND, and DN's NMOS switch from a NAND and an inverter. With REF carrying less load than
  FB in the benches as well, the static offset read -22 to -47 ps. The PMOS switches (pump,
  dump and replica) are standard devices at l = 0.15 um, 1.5 um wide, which drop about 30 mV at
  the top of the range, ss, -40 C, and an always-on transmission gate stands in UP's path for
  DN's inverter; the benches load REF as FB. The 1 ps sweep reads the phase at the cells' pins,
  where the static offset is now 3.3 (fs) to 11.5 ps (sf); FB reaches its pins 5.8 to 7.4 ps
  later than REF, because it drives more gates inside pfd_cp (``pfdcp`` bench, five corners).
- Open: with REF loaded as FB and the pump's paths equal, the lock point moved from 25 to 60 ps
  before zero phase to within 5 ps of it (the ``pfdcp`` bench's zero charge, taken back to the
  clock sources), and the direction flip-flop, tuned to the former lock point, now turns at 765
  (ss) to 780 ps (fs) (``pfddir`` bench, five corners), 17 (fs) to 35 ps (ss) before the short
  way turns. A forced pulse between the two takes the long way. The armed whole-period sweep's
  50 ps grid holds no phase there, so ``blind_armed_ps`` does not see it.
- The detector benches' operating points need ngspice's fallbacks. From zero, Newton fails at ff
  and sf in the pfdcp deck's 25 ps sweep, and source stepping finds the point. In its 1 ps sweep
  at ss (with bypass) and in the pfdperiod deck at ff, gmin and source stepping fail as well and
  ngspice's transient fallback ends the search, which signoff flags as a node that may float
  (``signoff sim`` runs of both benches at the five corners). The floating nodes are the cells'
  ratioed outputs X: the benches start with REF and FB low, where none of M1, M2 and M6
  conducts and only leakage holds X. With both clocks high at the start, or with a 1 TOhm shunt
  at every node (``rshunt``), gmin stepping finds the pfdperiod deck's point at ff (scratch
  copies of its circuit). Newton alone still fails from zero at ff and sf with either, and with
  up to 1,000 iterations. With the pump taken out, taking out any one more group (the hold
  latch, the reference watch, the pulse watch, the direction flip-flop, the enable or the cells)
  let it converge, so that part is the count of latches and keepers that Newton must settle at
  once. The fallback is slow: the 1 ps sweep's operating point at ss took 337 s, against 3.6 s
  with both clocks high (a scratch copy), and a run of the pfdcp bench with the lag-compensation
  fault at tt ran past its 10 minutes. The pfdcp deck's clocks now start high and fall at 0.1 ns.
  Its 1 ps sweep still fell back at tt, ss and in an ss sample, because with device bypass source
  stepping failed there, and the run took 5.5 minutes at tt; without bypass source stepping
  finds the point (a copy of the ss sample's deck), so neither sweep uses bypass now.
- In ss mismatch sample 6 the 1 ps sweep's operating point still fell back to the transient
  search without bypass, and the run passed its 10 minutes (``signoff sim`` run of the pfdcp bench,
  all its rows). A copy of that sample's deck run alone was still in the transient search 8 minutes
  after the 1 ps sweep began. Mended with ``.option rshunt=1e12`` (1 TOhm from every node, about
  1e-6 fC a cycle): the same copy with the shunt found both operating points by source stepping and
  ran in 7.6 minutes beside thirteen other simulations (3.8 CPU-minutes), slope 0.524, dead zone
  0 ps, static offset 13.6 ps.
  Elsewhere it is benign: X is set by the first REF or FB rising edge, and each other latch is
  cleared by CLR or clocked within the two lead cycles before the first measured cycle. A copy of
  the pfdperiod deck at ff with the shunt gave the same figures as the bench's run with the
  fallback (``blind_armed_ps``, ``delay_ps``, ``hold_delay_ns``, ``icp_code4_ua`` and
  ``pump_mismatch_pct`` equal, ``gain_outside_fc_per_ps`` 0.04472 against 0.04484), with every
  cycle's charge within 0.13 fC.
  In the chip X also floats while both inputs stay low (standby, or a reference stopped low with
  the ring stopped), so its state after such a spell is set by leakage until the first edge. A
  weak keeper on X would make it static at some cost in the cells' speed; it is not tried yet.
- A cell pulse cut short, the pulse watch fooled (design review D9). On the extracted block at
  ss, 125 C, the armed sweep dipped to -2.3 fC at 650 ps (CI run of 1bb9907), and the model parked
  a -800 ps phase step there. Cause, from copies of that run's pfdperiod deck with the cells'
  nodes written out: REF rose while the UP cell's delayed FB (B_D) was still high from FB's last
  fall, so M4 and M5 began to set LAG; B_D fell about 190 ps later with LAG half set (0.37 V),
  X rose on M1 and was cut again some 150 ps later as the keepers flipped LAG. UP_P then reached
  1.1 to 1.7 V for about 150 ps, which the extracted pump turns into next to no charge (the
  switch's turn-on kick of about -2.4 fC and the current after it cancel), yet the seen latch
  counted the pulse, so the watch forced none. At ff, 700 ps the same runt left 0.25 fC in the
  steady cycles, and the DN cell gave the matching dips at -550 and -650 ps. Fix: M7 in each cell,
  a pFET from VDD to LAG driven by OUT_B, so that a pulse once started holds LAG released; the
  cell gives a whole pulse or none, and none is forced. At minimum width (0.42 um) the runt
  remained at sf, 700 ps; at 0.84 um no corner showed it (copies of the extracted deck at the five
  corners, ten cycles a phase).
- Seen latch half cleared at sf. With M7 in, sf at 750 ps still pumped nothing: the five-gate
  pulse of SEEN_CLR_B fell only to 0.32 V for about 200 ps through the minimum NAND's two series
  nFETs at sf, 125 C, and left SEEN at 0.94 V and SEEN_B at 0.8 V, from where the latch fell back
  to seen. No force followed. The clear NAND is now 2.52 um on both sides; the same copy then
  pumped 17.3 fC there.
- Forced pulse the long way after the lock point moved. When the pump's repair put the lock
  point 10 to 35 ps after zero phase (it lay 25 to 60 ps before), the direction flip-flop still
  decided 45 to 85 ps before half a period (its setup time, longest at ss, 125 C), so at ss and
  fs the phase of 750 ps was forced DN, the long way, in every steady cycle. Clocked two stages
  into the reference watch's delay line the decision moved 125 to 210 ps later, two stages into
  the DN cell's delay line 80 to 165 ps (copies of the pfddir deck from 600 ps). The flip-flop's first clock inverter at
  0.4 um length now delays it with the same gate delays that set the setup time: the decision
  falls 14 ps before to 2 ps after half a period from the lock point at the five corners
  (pfddir 820, 825, 825, 835 and 810 ps against lock points 34, 23, 28, 35 and 10 ps at tt, ss,
  ff, sf and fs; extracted block, tree of this change).
- The pfdperiod deck read an unsettled cycle. At ss, 650 ps the pulse watch took four cycles
  after the 50 ps phase step to settle (the second and third pumped -0.4 and -2.3 fC, the
  fourth and later 11.3 to 13.2 fC, in a ten-cycle copy of the deck), and the deck integrated the
  third. Each phase now holds five armed cycles and the fifth is integrated; the sweep takes half
  as long again.

Pump layout
-----------

Found by Magic's full rules, the kit's KLayout deck and LVS on the drawn ``cp`` (``layout/cp.tcl``,
checked alone through a scratch analog configuration).

- Guard rings of neighbouring devices drawn overlapping, one side shared, did not line up their
  contact rows: 233 diffusion-contact spacing errors (licon.2). Each ring now stands 0.3 um from
  the next.
- PMOS rings of different heights left n-well notches under the 1.27 um spacing (nwell.2a). Each
  group of PMOS in one well now gets one n-well over all its rings.
- The source and drain vias of a 0.15 um device, with their metal 1 pads across the stripes, came
  0.08 um apart (m1.2). The pads now run along the stripes. The generator's unused far gate contact
  of such a device has 0.067 um2 of metal 1 (m1.6) and gets a patch.
- Two pins of one net closer than 0.6 um (a tap beside a source, a gate beside its own drain)
  broke the via2 and metal 2 spacing. The second pin now shares the first one's via.
- A miscounted channel put the PMOS row's VB track 0.1 um from the NMOS row's VDD track, and the
  extraction showed the load resistor with both ends on one net. The lower channel is one track
  taller now.
- Via pads taller than their 0.3 um track left metal 3 notches (m3.2). Tracks are 0.34 um, so the
  pads lie inside them, and a track of a single pin and strap is drawn 0.8 um long for the metal 3
  minimum area.
- The first full extraction coupled 3.6 fF of DN_SW and 2.3 fF of UP_SW into VCTRL, several times
  the switches' own overlap: the DN switches' gate vias stood beside their VCTRL drains and the
  switch-drive tracks ran next to VCTRL's. The DN switches are turned so their gates sit beside
  DN_S, and VCTRL's tracks lie between quiet nets (VDD, VSS, DUMP, UP_S): 0.31 and 0.70 fF now.
  The extraction also gives UP_S 31 fF and DN_S 20 fF of wiring against the 1 fF estimates. The
  ``pump`` deck at tt on a scratch copy whose ``cp`` is Magic's extracted netlist gave 1.169%
  mismatch cold and 1.713% hot, against 1.167% and 1.708% on the schematic.
- The drawn pump's slope near lock followed the pulse's end (design review D1): every device in
  its own ring joined UP_S over 30.9 fF of wire and DN_S over 20.6 fF. The pump is now four UP
  and four DN slices, each source with its switch and dump beside it, joined in met1 (3.2 fF on
  each UP_S, 1.5 fF on each DN_S), and the DN dump is driven from DN_SW through one inverter. On
  the extraction at tt the gain near lock fell from 0.172 to 0.112 fC/ps and the static offset
  from 42.0 to 29.5 ps (schematic 0.091 fC/ps and 15.8 ps); the gain is still 20 to 47% over the
  schematic's at tt, ss and ff (``signoff sim signoff/chequad.toml pfdcp``, tree of 9c073e6).
- The switch drive sets the rest of that slope. Copies of the tt deck on the extractions of two
  intermediate drawings (0.134 and 0.166 fC/ps as drawn) gave 0.093 fC/ps without the wire of
  the six drive nets (the first), 0.102 fC/ps without that of the UP drive nets alone and 0.217
  fC/ps without that of the DN drive nets (the second): the slope grows as UP's switch and dump
  gates run slower than DN's. The DN dump inverter at 1.26/2.52 (as UP's) gave 0.134 fC/ps, at
  minimum size 0.112. With the larger inverter, a supply track and later empty levels between
  each switch gate's track and its dump gate's gave 0.166 fC/ps, although they cut the coupling
  between UP_SW_B and UP_SW from 4.7 to 1.7 fF. Both were taken back. Open: UP_SW_B (16.6 fF of
  wire, driven through the 1.26 um transmission gate) and UP_SW (15.8 fF) run 28 um across the
  UP slices.
- With the minimum DN dump inverter and 13 fF of wire on DN_DUMP, the DN dump stays closed 146
  ps after the DN switch closes and closes again 101 ps after it opens (gate crossings at half
  the supply, a copy of the tt deck on the extraction); the schematic gives 27 and 25 ps, and
  the former two-inverter drive 55 and 52 ps on the schematic. Open.
- The UP switch gates ran slower than DN's on the extraction, and the pump balanced with FB
  about 30 ps off REF. Copies of the tt deck on the extraction without the wire of the UP drive
  nets moved the balance to -23.5 ps, without that of the DN drive nets to +60.9 ps, and without
  both to 12.4 ps (schematic 15.8 ps); the slope near lock grew with the imbalance, from 0.088 to
  0.263 fC/ps. Sizing both paths up alike (transmission gate and DN's last inverter doubled, the
  dump inverters too) made it worse, 0.183 fC/ps and 42.2 ps, because DN's lighter gates gained
  more. Only the UP path is stronger now (NAND 3.78/5.04, transmission gate 3.78, dump inverter
  halved to 0.63/1.26): 0.102 fC/ps and 21.5 ps on the extraction at tt against 0.090 fC/ps and
  18.6 ps on the schematic (``signoff sim signoff/chequad.toml pfdcp``, tree of 03bbbde). The
  slope is still 13%, 20% and 35% over the schematic's at tt, ss and ff. Open.
- The pump's VDD and VSS joined the logic's rails on the power spines, so the logic's supply
  currents shared the metal that feeds the pump's wells, sources and replica amplifier (design
  review D5). The pump now has its own supply pin, VDDCP, on its own met4 strap, and its ground
  runs on its own straps to the top of the VSS spine, where the VSS pin stands. A second ground
  pin would be shorted to VSS through the substrate. The extraction holds no wire resistance, so
  the ``pfdcp`` figures on the extraction at tt moved by under 1% (0.1126 to 0.1122 fC/ps, 29.8
  to 29.7 ps; ``signoff sim signoff/chequad.toml pfdcp``, trees of bdfd090 and d27d0e8).
- The extraction named the slices' source nodes by their place in the drawing
  (``net_48_25_99_565`` and so on), because LVS can match none of the four alike slices of a side
  to a schematic name, so a deck that probed UP_S1 ran on the schematic alone. The top cell now
  labels each source node with its flattened schematic name (``xcp_up_s1``).

Output gate, buffer, edge-spacing detector and comparator
---------------------------------------------------------

- The output gate never gated: two switch devices had their pins in the wrong order.
- The outbuf deck measured the wrong code, because the trim sources changed one segment early.
  The source delays were corrected.
- The outbuf deck counted every pulse as a runt, because it compared the width with T/2 while the
  chain's own high time is 0.84 ns. It compares with the open buffer's measured high time.
- The bit-0 trim load was two MIM capacitors in series, whose middle node floated at DC. Every
  closed-loop operating point then met a singular matrix and fell back to a transient start. It is
  now a MIM over a second MIM that its switch shorts.
- qed's reset never released, because the slave's keeper wrote back into the weakly held master
  node through the slave switch. The slave is driven from gate outputs.
- qed read -27 ps at zero skew. XOR against XNOR used a flip-flop's Q and QN, which cross 45 to
  65 ps apart. Every interval is now the XNOR of two true outputs.
- qed then read +6 ps at zero skew. A transparent master loads its driver only at some phases,
  which gave 7 ps of clock-to-output difference. D is buffered in every flip-flop and every output
  sees equal gate loads.
- qed's averages settled slowly. Two equal RC sections have a slow pole at 2.6 times the section
  time constant, so the second section has four times the resistance and a quarter of the
  capacitance.
- The comparator decided wrong at -5 mV after a +13 mV decision, because the latch loaded the
  decision nodes differently after each decision. Equal buffer inverters and a NOR latch removed
  the hysteresis.
- The qedcmp deck used ``sgn``, which ngspice lacks, and read the last decision after the stop
  time.
- The qedcmp deck never finished a run in 120 minutes. It ran its four runs of four 54-cycle
  segments in one simulation each, about 350 ns of qed apiece, and kept every node. One such run
  alone took 15.5 minutes at tt beside two other simulations (qed runs at about 2.6 s a
  simulated ns). Half a run, two segments, still ran past 10 minutes beside two other
  simulations. The deck now runs one segment, one test of one run, selected by ``run`` and
  ``test``, and keeps only the vectors its measures read.
- The quad deck's first spacing read 4e10 degrees: ngspice's ``vector(n)`` holds 0 to n-1, not
  zeros, so every work vector began with the wrong sums. Work vectors are now ``vector(n)*0``.
- The quad deck's first trim moved IB by two codes on a nominal run whose spacing was already
  0.3 degrees. qed's averages are not settled in the deck's short windows, and their common mode
  drifts by up to 9 mV between phases A and B (the sides of every test moved together), so the
  gain fitted to each CHOP polarity alone came out 36.7 and 18.1 mV for the same edge step. The
  two polarities now share one gain, and phase B takes them in the reverse order, so the drift
  cancels in the mean code as it does in the logic's.
- A pull-up alone on the ring's 90-degree output, the duty-skew row's first stimulus, moved
  Q's rising edge 22 ps early for a 1.6% duty skew (25 uS), so a 2% skew would have used the
  whole trim range at nominal. A load on the same node delays both edges alike; 33 uS with 10 fF
  gives 2.19% with the rising edge 21 ps late, inside the range.
- Edge spacing after trim missed 2 degrees in 14 of 16 mismatch samples (1.65 to 6.50 degrees,
  ``quad`` bench, tt). qed's interval cells and flip-flops had 0.42 um NMOS, and the kit's model
  gives such a device a threshold sigma of 55 mV, four times what its area alone gives, so each
  interval read up to 47 ps off in both CHOP polarities and the chopped mean kept it. Widening
  every NMOS of the edge paths behind qed's first inverters to 1.26 to 5 um, with the PMOS,
  switches and drivers to match, brings the same samples to 0.33 to 2.75 degrees, 3 still over 2
  (attempt record "Edge spacing after trim", attempt 3).
- Standby could hold CK_IB and CK_QB high. The gate takes EN only while its own clock is low,
  and STBY stops the ring with P180 and P270 high, so a gate that saw no low phase between
  GATE_EN falling and STBY rising kept its output high until the ring restarted. With STBY
  0.3 ns after GATE_EN (a copy of the gate bench at tt) an output stayed at 1.85 V through
  standby at 6 of the 8 request phases. The sequencer raises STBY two control cycles (40 ns)
  after GATE_EN, at least eight ring periods in any band, and the gate bench then finds no runt
  and no output above 0.09 mV while gated at tt, ss, ff, sf and fs. The gate is kept. The logic
  must drop GATE_EN at least a ring period and the gate's delay before STBY rises on every path
  that stops the ring. Clearing ENABLE dropped GATE_EN and raised STBY on the same edge; it now
  closes the gates two cycles first, as standby does. The asynchronous reset still does both at
  once, which the datasheet states.

Closed loop
-----------

- The first whole transistor loop at tt never locked in 500 ns: it slipped cycles with VCTRL
  climbing from 0 V. The operating point had met a singular matrix at the floating bit-0 node of
  ``outbuf``, gmin and source stepping failed, and the transient start that ngspice fell back on
  ignored the preset ``.ic`` on VCTRL and C1. With the node given a DC path the preset holds and
  the loop locks in about 190 ns.
- A 10 ns stretch of the whole loop took 5 minutes with ngspice's default sparse solver and about
  one with KLU, so the transient benches now ask for KLU.
- Leaving standby the ring draws about 55 fC from VCTRL, which pulls the control node down by
  0.1 V for a few ns until C1 refills C2 through R. The closed-loop bench keeps the pump frozen for
  8 ns after the ring starts, so the loop starts from the preset frequency.
- The loop bench held ICP at code 4 and ARM low, while the logic's reset table gives code 2 to
  band 42 (tt) and code 1 to band 55 (ss), and ARM rises 300 ns after STBY falls. At code 1 the
  error swings to about -100 ps within 60 ns of the freeze and then creeps with a time constant
  near R C1 (100 ns) to about -18 ps, so the window 208 cycles after the freeze began 36 ns after
  lock and counted the creep: 9.45 ps of hold and 22.9 ps of static error, against 1.19 and
  18.2 ps over the last 100 of 440 cycles (ARM raised, ``signoff sim`` run ``loop_ss_r1``). The
  bench now takes the code from the table in the register block's source and raises ARM as the
  sequencer does, and loop_figures fails when the least-squares line through the judged 100
  cycles moves by more than 2 ps. The settling run is 420 cycles long, where that line moves by
  1.2 ps at ss and 0.1 ps at tt. A 1 ps limit would not do: at ss the line's move falls to about
  1 ps by 425 cycles and stays there to 440.

- The pump was not ready when FREEZE fell after standby. STBY opened the bias block's output
  switch, so IB_CP stopped and the pump's whole bias (NREF, PCODE, NCODE, the replica's VB and
  the dump follower) collapsed; leaving standby, PCODE started near 1.27 V and settled to 0.70 V
  about 30 ns after the freeze (tt). The sequencer releases FREEZE 20 ns after STBY falls, so
  the product met this start too. The bias block now keeps IB_CP flowing through standby (STBY
  is not connected there) and FREEZE alone keeps the pump stopped. In the loop bench PCODE stays
  within 0.684 to 0.692 V from the start to 72 ns after the freeze (a scratch copy of the tt
  settling deck), and the model's phase-step difference fell from 58.5 to 29.9% at tt and from
  68.1 to 34.3% at ss. The core's standby current rises by about 110 uA.
- At ff (-40 C, 1.89 V) the loop bench's operating point leaves the bias block far from
  its own. Dynamic gmin stepping fails and true gmin stepping ends with VBP at 0.42 V, VREF at
  1.78 V, VR at 1.87 V and IB_CP at 0.55 V, where an operating point of the core with VCTRL held
  gives 1.27, 0.86, 0.86 and 1.08 V. The transient leaves that point only slowly (IB_CP 0.32 V
  at 10 ns and 0.49 V at 119 ns), and meanwhile the pump's reference is far above its value:
  PCODE sits at 0.35 to 0.44 V, the pump gives about 116 fC a cycle at a 399 ps lag, and VCTRL
  jumps from 0.87 to 1.51 V within four cycles of the freeze (scratch copies of the ff settling
  deck, 30, 120 and 10 ns long). This, not the pump's start from standby, is the ff phase step's
  largest difference (design review D15). The block alone starts properly from a 1 us and a
  200 us supply ramp at the same corner (``bias`` deck, 14.25 uA). The loop bench now solves the
  block's own operating point first and holds it as initial conditions; a node set did not take,
  because gmin stepping discards it. At ff the phase step's model figure fell from 103.9 to
  14.6 % (loop bench, tree of 3fc2803 with the change).

Logic and loop model
--------------------

- The sequencer's timers first ran one cycle long (loaded with N and left at zero). They are
  loaded with N - 1.
- A reference lost 1 us after leaving standby raised LOL, not LOR, and the band search then moved
  the output by 18 to 49% (model, tt, ss and ff). Waking from standby set the same guard as a
  relock after LOR, under which a HOLD within one window counts as LOL (the rule against a rate
  drop cycling HOLD and LOR). Only a relock after LOR sets the guard now, so a HOLD after standby
  raises LOR and freezes the pump: 0.9% of drift at tt and ff in the model.
- The model's hold latch stayed set after LOL, so the pump stayed open through the new search. In
  the circuit the latch is held clear while ARM is low, and the model now does the same.
- The model stopped with an error when VCTRL left the ring table, which ended at 0.25 and 1.45 V,
  in the logic bench's cases of a reference out of range, a rate drop and a reference beyond the
  band. The ring deck's control ramp already ran from 0.1 to 1.7 V, so the table now spans 0.15 to
  1.65 V at no cost in run time. Those three cases still drove VCTRL to 0.14 and 1.65 V, so the
  model holds the ring at the table's end frequency outside it, where the measured gain is near
  zero (bottom) or a few tens of MHz/V (top).
- Open: the table's 0.15 V point reads up to 2% below the 0.25 V point in the top bands (tt),
  because the ring's first cycles after leaving standby, at the bottom of the ramp, are not
  settled. Only runs with VCTRL below 0.25 V (a reference out of range) read it.
- The loop bandwidth collapses at the low end of the control range. The ring's control footer is
  a standard-threshold device, so its gain falls from about 140 MHz/V near 0.9 V to about
  2 MHz/V below 0.6 V. At the band's 0.45 V end the model gives 1.2 MHz (tt) and 1.5 MHz (ss),
  against 20 to 24 MHz at the 1.25 V end. No ICP code reaches 10 MHz there. The fix is in the
  ring (a low-threshold control footer, with the bands and VPRESET recentred) and is not built.
- A case meant to test the relock guard did not reach it. The reference returned within 2 counts
  but 0.7% below the held band's reach (model, tt, band 43), so the ring ran fast of it. The ring
  only slips there and no reference edge goes missing, so no HOLD rose, and LOL came from the slip
  sum 11.5 us after the return with the guard and without it (a scratch copy). In the circuit the
  ``pfdperiod`` bench's armed sweep over the whole period (schematic, tt, 50 ps steps) kept HOLD
  under 0.1 mV at every phase, so a slow slip is not expected to raise it there either; a slipping
  transistor loop was not run. The case stays, and a second case stops the reference for three
  periods within the first window after a relock. Its HOLD gives LOL with the guard and a second
  LOR without it.

- The model's charge near lock came from the whole-period sweep's 50 ps points, four cycles each,
  so its zero lay at -35 ps at tt and its slope jumped between neighbours (design review T6). A
  fine sweep from -100 to 100 ps in 5 ps steps, four cycles a step, run once rising and once
  falling in phase (a scratch copy of the detector deck, tt), showed that a step still remembers
  the one before after four cycles. The two directions stayed 0.085 fC apart on average (up to
  0.17 fC), and each further cycle closed the gap by only 0.007 fC, a time constant of about 12
  cycles. Single cycles scattered by up to 0.3 fC with 20 ps steps at reltol 3e-3, and by about
  0.01 fC with 10 ps steps at 1e-3. The model bench runs the fine sweep both ways, two cycles a
  step at 10 ps and 1e-3, and the model takes the mean of the two directions, in which that
  history cancels to first order. Near lock (-60 to 0 ps) the two directions differ by 0.19 fC
  at tt, 0.24 fC at ss and 0.15 fC at ff on average, and the model now settles at -30.6 (tt),
  -42.8 (ss) and -21.8 ps (ff), where the whole-period table's zeros lay at -35, -59 and -26 ps
  (``signoff sim`` runs of ``make cases``).
- The model's detector curve put its zero 16 to 33 ps from the transistor loop's lock point
  (design review D13). Its decks drove REF and FB through one bench driver each and took the
  sources' offset for the phase, while in the loop REF comes through the pad and its two
  inverters (89 ps, 20 to 80%, at the pins) and FB through the ring's buffer and the clkbuf
  (182 ps), and the loop's error is read at the pins. Decks that drove the cells as the loop
  does and read each fine point's phase at the pins (``benches/pfdloop.sp`` on the tree of
  fe3e50b) were tried and not kept, because at ss, -40 C their two sweep directions disagreed by
  more than the model allows. The tap's
  path is about 330 ps longer than the pad's, and the pins' phase departs from the sources' offset
  by up to 8.9 ps over the fine sweep at tt, so neither a constant nor the sources' offset gives
  the loop's phase. With them the model's zero moved from 35.6, 24.9 and 31.2 ps to 10.1, -7.2 and
  14.2 ps (tt, ss, ff, ICP 2), where the transistor loop settles at 2.3, 8.9 and 13.8 ps. Open:
  what is left follows VCTRL (-127 ps/V at tt, -175 ps/V at ss in scratch fine sweeps), and the
  curve is measured at 0.85 V only; at ff, where the loop settles at 0.859 V, the two agree
  within 0.4 ps (``doc/attempts/model_vs_loop.rst``, attempt 3).
- The first bandwidth run over every band read ICP code 0 for every band: the registers read 0
  until the reset synchroniser releases, two ``clk`` cycles after ``rst_n``. The model reads the
  ICP table 100 ns after reset.
- Open: the logic bench's ``comparator_offset`` case misses, 2 LSB on QB at tt against 1. The
  model took qed's offset for the comparator's (``cmp_offset``, design review T9), so the case's
  offset-free run had no offset at all. qed's offset (2.1 mV at tt) now stays on in both runs and
  the comparator's own offset adds to it. The trimmed codes move by 0 to 2 LSB for changes of
  qed's offset under a millivolt (0.5 to 2.5 mV, tried on copies of the case files), so the
  1 LSB of the earlier runs was no margin.
- The model bench's first comparison with the committed case file met the old name
  ``cmp_offset`` and exited non-zero, and ``signoff`` then dropped every figure of the bench. A
  failed comparison now leaves out only its own figure, so only its row fails.

Layout
------

Figures here are from the extracted layout of ``pfd_cp``, without the pump unless said (``doc/layout.rst``).

- N-tap too near the well's edge. Each tile's tap strip ran to its edge with the well, and the
  strip at a row's end sat under 0.18 um inside the well (diff/tap.10). The well now reaches
  0.2 um past each tile.
- Rail via stacks under the met3 minimum area (met3.6), since the via2 and via3 pads alone cover
  0.13 um². Each stack now carries a 0.6 by 0.4 um met3 pad.
- Stale cells. A second run in the same folder read the first run's cells from disk and placed
  tiles on copies of themselves, and the GDS was not written. ``make layout`` now starts from an
  empty folder, saves no cell and always redraws.
- A gap of 0.1 um between two tiles, left to centre the seen gate, put two tap strips 0.1 um
  apart (difftap.3, li.3). Gaps are now filled with rails, taps and well.
- Met2 notches. A 0.2 um stub between a pin's via1 pad and a track's via2 pad 0.095 um above it
  gave met2 spacing errors once the row tracks moved over the tiles. Stubs are now 0.28 um wide,
  as the via pads.
- Unmatched pump inputs. In the first floorplan the seen gate stood 30 um from the block's middle,
  so DN_B carried 28.6 fF against 20.7 fF on UP_B, and DN 18.9 fF against under 7.3 fF on UP,
  which would skew the pump's DN path. The UP_B, DN_B and force nets now rise on mirrored spines beside
  the pump to gates at the middle (15.2 against 13.6 fF), and the hold flip-flop stands by DN's
  spine (10.7 against 3.3 fF, from the flip-flop that only DN drives). REF and FB had 40.7 and
  58.6 fF until the direction flip-flop moved beside the spines (42.2 and 42.1 fF).
- Slow delay lines. With every inverter of the detector's delay line joined to the next through
  a met3 track (about 2 fF a stage against the schematic's 1 fF on two stages), the mean UP and
  DN pulse in lock grew from 160.8 ps (schematic) to 297.7 ps (pfdcp bench, tt, extracted logic
  with the pump's schematic). Chain tiles now join each drain to the next gate in met1 across
  the gap, and the pulse is 217.9 ps.
- Open: with the extracted logic the hold bench at ss, 125 C gives 42 false holds against 0 and
  stops the pump in 2.17 ns against 2 ns; the schematic gives 0 and 1.91 ns in the same bench.
  Before the chain tiles it gave 21 and 2.24 ns, and 39 and 2.24 ns before the flip-flop's
  transmission gates moved beside its clock inverters, which cut the hold flip-flop's clock
  nets from 10.7 and 10.0 fF to 5.5 and 8.1 fF. The cause of the false holds is not found.
- Supply short with a stand-in pump whose VDD and VSS labels stood at the same x: both dropped
  to straps under the block on met4 and met. Each supply now goes to straps below or above the
  pump, whichever is nearer its label.
- With the pump in place, the VDD and VSS straps over the pump stood 0.1 um apart on met3
  (met3.2, 16 marks in Magic, 1 in KLayout). They are now 0.5 um wide and 0.3 um apart, between
  the pump's pin pads and the first logic row's rail stacks.
- The whole drawn block missed the detector's rows (design review C6): with the side rows at
  the bottom beside the pump, REF and FB carried 72 fF each, ``pd_monotonic`` was 0.0018 at tt
  and the ``pfdcp`` sweep had no rising zero crossing at ff and sf. The side rows now stand at
  the top of the pump's sides, just under the first logic row (REF 43 fF, FB 45 fF), and the
  sweep gives a slope of 0.73 (tt), 0.53 (ss) and 0.64 (ff) with no dead zone (``signoff sim``
  of the ``pfdcp`` bench on the extraction).
- The hold rows stay missed on the extraction: 42 false holds at ss, -40 C and 125 C, and the
  pump stopped 2.35 to 2.37 ns after the first missing edge. The hold flip-flop takes 515 ps from
  FB270 to MISS at ss, -40 C (its inner nets carry 5 to 8 fF of track each), and DN falls 603 ps
  after REF, after FB270 at the 450 ps lead. Three attempts are recorded (attempt record "The
  hold rows on the drawn detector"); the flip-flop's doubled clock inverters are kept.
- A delay line of four inverters in place of six, to end DN earlier, left the detector with a
  dead zone from 0 to 75 ps at ss (charge under 0.3 fC) and no rising zero crossing. Reverted.
- The drawn pump's source nodes shift the detector's zero. At zero phase the extracted block
  gives -5.6 fC a cycle against -0.3 fC on the schematic (copies of the ``pfdcp`` deck at tt),
  almost all of it in the 250 ps after the switches close: UP_S carries 30.9 fF of wire and DN_S
  20.6 fF (1 fF each estimated), the DN dump switch stays closed for 104 ps after the DN switch
  closes and closes again 99 ps after it opens (55 and 53 ps on the schematic), and UP_S climbs
  from 1.0 to 1.34 V while UP's switch turns off. The static
  offset at the cells' pins is 42.0 ps at tt and 63.0 ps at ss (8.8 and 10.3 on the schematic),
  and the loop's static error 35.9 ps at ss (CI run of e39cad3). Not mended (design review C7).
- Taking the wire estimates out of the schematics, as LVS requires, raised the schematic's model
  loop bandwidth at tt to 34.4 MHz (bands 40 to 47 at ICP 3) before the drawn block replaced the
  schematic in the benches. Every bench that holds ``pfd_cp`` now simulates its extraction, and
  the ICP table is fitted to the extracted model runs.
- The hold flip-flop, sampling the watch's first count stage C1 on the same FB270 edge that
  sets C1, took C1's new value at ff on the extraction, and HOLD stayed high through the
  ``pfdcp`` sweep (``signoff run signoff/pfd_cp.toml``, branch ``hold``). C1 now reaches the
  flip-flop, C2 and the pulse watch through a skewed pair of inverters that passes its fall fast
  and its rise slowly. With 0.42 um PMOS in the second inverter the delayed copy rose 1.46 ns
  after FB270 at ss, -40 C, longer than the 800 MHz period; that PMOS is now 0.84 um.
- Open: the watch's clear misses a 30% duty reference at 800 MHz on the extraction at ss. REF
  reaches the block as a runt (1.26 V peak at -40 C), REF_B is low for 190 ps and the clear
  never rises, so C1 is not cleared. The hold bench counts 21 false holds at -40 C and 20 at
  125 C; at -40 C all 21 are from the 30% case (copies of the deck, one case a run). A NAND on REF and two latches did not mend it (attempt record "The hold
  rows on the drawn detector", attempts 7 to 9).
- With DN's spine to the hold flip-flop removed (UP and DN 3.28 fF each) and the reference
  inverter doubled, the ``pfdcp`` bench's static offset on the extraction is 53.7 ps (tt),
  71.3 ps (ss) and 41.4 ps (ff), against 42.0 and 63.0 ps in the CI run of e39cad3; the
  closed loop was not rerun.

Benches
-------

- In an ngspice control block ``>`` redirects output, so comparisons use ``gt``. Vectors of one
  analysis are gone after the next, so values are carried in variables.
- The sequence bench never ended under the band-search fault. With no LOCK, a fork waited for
  GATE_EN to fall and another for LOR to rise, and neither came. A run limit of 3 ms, above the
  sum of its time-outs, now ends it as one more failure.
- The loop bench took 35 to 45 minutes a corner. Its operating point spent about half a minute
  in gmin stepping, and it kept every node. With ngspice's device bypass the operating point takes
  13 s instead of 73 s and the transient a fifth less time at the same count of iterations (40 ns
  of the ff loop), and only the four vectors that the figures read are kept. A preset deck that
  ran the logic's search and two bands' ramps on the ring alone gave the table's band and VCTRL
  within 1 mV in about a minute less than the whole table, but repeated most of the ring deck.
  The preset deck that replaced the table (below) appends its own control block to the ring
  deck's circuit instead.
- With bypass the operating point lands on other states of the latches at ss (the detector's
  direction and reference-watch flip-flops) and at ff (the keepers of the output gates and of the
  edge-spacing detector, which the plain operating point left near 0.34 V). They are clocked in
  the first cycles and the start error comes from the same run's free run. The loop bench's
  hold_pp, static error and power stay within 0.3 ps, 0.7 ps and 0.1% of the runs before at tt,
  ss and ff. Lock time moves by 10 ns (tt), 5 ns (ss) and 45 ns (ff), because the error nears
  the 10 ps band around the window's mean by about 0.1 ps a ns, so a shift of a ps in the path
  or the mean moves the first edge that stays inside.
- The settling run is still the bench's cost: about 64 time points a ns, half of them at the 20 ps
  step and most of the rest at the reference's edges. A 32 ps step with ``trtol=14`` ran
  1.4 times faster but moved the static error at tt from 8.9 to 21.9 ps. ``reltol=2e-3`` saved
  7% of the points and moved the static error by 0.4 ps and the lock time by 22 ns (tt). The step
  and the tolerances stay.
- A settling run cut to 456 ns, with its window of 100 cycles starting about 40 ns after lock at
  ss, doubled hold_pp (0.69 to 1.48 ps at tt, 2.7 to about 5 ps at ss), because the phase error
  creeps by 1 to 2.5 ps for about 150 ns after lock. The window starts 208 cycles after the
  freeze, where it stood before.
- The ring table's ramp reads the frequency 0.6 to 2.3 MHz below the ring held at the same VCTRL
  (band 42 at 0.85 and 0.95 V, tt). With the shifted footer the loop bench's preset from the table
  started the loop about 1% fast (0.874 V against 0.826 V in lock at tt), and the phase error
  took about 200 ns to creep from -200 ps to its final value. The bench no longer reads the table.
  Its preset deck holds VCTRL on the ring deck's circuit, halves the band codes at VPRESET as the
  search does and keeps the nearer code either side of 625 MHz, then takes secant steps in VCTRL
  until the band is within 0.02% of 625 MHz: 17 s at tt against about 4 minutes for the whole
  table. At ss it picks band 55 where the table picked 56. The filter holds VCTRL a few mV from
  where the deck's source held it (the free run gave 626.2 MHz at tt, 626.0 at ss and 624.7 at
  ff), so the free run's frequency retunes the preset by the band's gain. Lock came 27 ns (tt)
  and 25 ns (ss) sooner and hold_pp fell to 1.00 (tt) and 2.40 ps (ss) (``signoff sim`` runs at
  tt, ss and ff). The model still reads the table (design review M8).
- A settling run that also did the free run's work (the reference held low for 8 ns, the run
  stopped there, the reference's phase set from the last two feedback edges, the run resumed)
  saved the free run's own operating point, but it settled to another static error: 13.2 ps at
  tt against 8.2 ps from the same preset with the reference present from the start, with VCTRL
  the same in lock (0.8264 V). The detector keeps some state from a spell without the
  reference. The bench keeps the separate free run, with the reference running as in the chip's
  own start (design review M9).
- The model bench took 455 s at tt (one run, with three to five other simulations on the
  machine): the pfdperiod deck 224 s, the ring deck 153 s, the qed deck 55 s, the blocks deck
  10 s and the model 11 s. At ff the ring deck took 153 s, the pfdperiod deck 243 s, the qed deck
  72 s and the blocks deck 40 s (a scratch copy). The ring deck's control loops visited every
  time step of each band's run and scanned every sample for each grid point, about 0.4 s a band
  (tt). They now visit only the steps with a crossing and take each grid point's neighbours from
  vector operations, about 0.08 s a band. The blocks deck solved eight operating points, one for
  each of its two frequencies and one more at each preset level only to read VDD, about 4 s each
  at ff. It now solves four, with both frequencies from one AC analysis of three points, because
  ``ac lin 2`` gives one point: 22 s at ff. The qed and trim decks keep only the vectors their
  measures read (qed 54 against 56 s at tt, side by side). All four decks write the same files at
  tt, ss and ff, so the model's parameters are unchanged. Run side by side with the former decks,
  with four to six other simulations on the machine, the ring bench took 168 against 187 s at tt,
  157 against 168 s at fs and 143 against 155 s at sf, with the same figures. In two such runs at
  tt the model bench took 501 against 523 s (ring deck 149 against 162 s) and 549 against 556 s,
  where the unchanged pfdperiod deck alone took 254 and 235 s.
- Open: the bench still takes about 7 minutes, because the pfdperiod deck's whole-period sweep
  (about 200 s at tt) stays as it is. Its charges near the lock point move with what the sweep
  ran before them and with the solver's settings, and the model's bandwidth moves with them.
  Copies of the deck with eight phases from -150 ps (scratch runs) gave charges up to 0.44 fC
  (tt), 1.06 fC (ss) and 0.29 fC (ff) away from the whole sweep after two lead cycles, and still
  0.29 fC (tt) and 0.90 fC (ss) after forty. With the two-cycle charges in the tables the model
  gave 14.37 against 13.64 MHz at tt, 22.85 against 25.94 MHz (highest) at ss and 25.94 against
  24.34 MHz (highest) at ff. With ngspice's device bypass the sweep took 111 instead of 199 s,
  but its charges moved by up to 0.6 fC and the model's bandwidth at tt to 12.81 MHz, a quarter
  of its margin. With bypass in every deck (a scratch copy of the bench) the bench still took
  481 s at tt and 441 s at ss, with six to seven other simulations on the machine, and the model
  gave 12.82 MHz at tt and 14.27 MHz (lowest, from 14.92) at ss. On the qed deck bypass saved a
  fifth and left the model's figures in place at tt and ff, but moved the ripple by 5% (0.71 to
  0.68 mV at tt), close to bypass's own voltage tolerance. On the ring deck it gained nothing that
  stood out from the machine's load and moved the ring bench's figures in their fourth to sixth
  digit. None of these decks uses it. An ``option bypass=1`` in a control block does take effect
  in the analyses that follow it: the pfdcp deck's 1 ps sweep at tt gave other charges with it
  than with ``bypass=0`` (up to 0.16 fC, a copy of the CI run's deck), and it cannot change a
  transient that is resumed.
- ``option interp`` gave the gate bench's probe runs output values of up to 180 V in magnitude
  and ring crossings 0.25 ns apart (tt, 30 ns), where the same run without it stayed within the
  rails at 515 MHz. The gate deck keeps ngspice's own steps and linearizes the four outputs onto
  a 5 ps grid before counting pulses.
- With the whole qed on the outputs the gate bench took 41 s of analysis for 30 ns of ring at tt
  against 10 s with qed's input stage alone, because qed's flip-flops and XNOR cells are about
  three quarters of the bench's transistors. The bench carries qed's first inverters and the
  inverters behind them, and leaves out the flip-flops, which are held in reset outside the trim.
  Eight whole standby sequences with the sequencer's 300 ns wait would still take about 17
  minutes a corner, so the bench waits 300 ns at the first request phase and about 20 ns at the
  other seven, where the restarted ring already runs as it does at 300 ns.

Jitter estimate
---------------

- The ring's two halves leave standby about 1% of a period off the skew that they keep after
  any charge kick, and in that state the ring runs about 0.4% slower. Kicks taken from that
  start read the first kick's period change as sensitivity. The kick deck's first kick now only
  sets the halves' skew, and the 40 kicks after it give the ISF (``benches/model_isf.sp``).
- ``.noise`` on the buffer path gave ``-nan`` for one term at ff, -40 C: the channel noise of
  trim switch ``s5``, which is on at trim code 32 with no drain bias (its node sits behind a MIM
  capacitor). The kit's channel-noise form (tnoimod 1) is not defined there, and the model bench
  rightly refused the table, so the ff run gave no jitter and none of the rows that the bench
  judges after it. The noise deck now gives the six trim switches the charge-based form
  (tnoimod 0, through ``altermod`` on each switch's own model copy), which at zero drain bias is
  the channel's thermal noise; at ss the two forms gave that switch's term within 7% of each
  other. After the change the ff, -40 C buffer path has no NaN and the model gives 0.40 ps
  (``loop_model jitter`` on the run folder of ``signoff sim signoff/chequad.toml model --corner
  ff``, tree of b2b9360 with the changed buffer section rerun by hand).
