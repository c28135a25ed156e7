Model against the transistor loop
=================================

The loop bench (``benches/closed_loop.sh``) compares the event-driven model with the whole
transistor loop on two steps, each in a transistor run of its own, and runs the model from the
state of each run at the freeze. Every transistor figure here is from the whole loop with the
extracted ``pfd_cp`` and the other blocks as schematics; every model figure is from the model with
the parameters that the block decks measured in the same bench run at the same corner.

Method
------

Both transistor runs start from the preset band, the retuned preset VCTRL on both filter
capacitors and the reset table's ICP code. STBY falls at 0.5 ns, FREEZE at 8 ns and ARM at
300.5 ns, and both end at 680 ns. They run side by side, one ngspice each. The pump's bias runs
through standby (design review A3), so it starts settled, except at ff, where the bench's
operating point leaves the bias block away from its own (D15, below).

.. list-table::
   :header-rows: 1

   * - Run
     - Reference
     - Judged from
   * - settling (phase step), ``loop_wave.txt``
     - pulse source, delayed for a quarter-period error at the freeze
     - the first REF rise at or after the freeze
   * - frequency step, ``frequency_step/loop_wave.txt``
     - PWL source with the same 60 ps edges, delayed for no error at the freeze; from the first
       source rise 200 cycles after the freeze (329.1 ns) the period is that of 637.5 MHz, phase
       continuous, each fall half its own period after its rise
     - that rise

The settling run is the one the lock, static error and power rows judge, unchanged. Both
references reach the detector through the same pad driver (50 Ohm, pad, two inverters).

The parameters come from ``benches/model_parameters.sh``, which the model bench runs with its
decks side by side (``parallel``) and the loop bench runs one deck at a time (``serial``) in its
``model`` folder beside the two transistor runs, so that the loop bench holds at most three
simulations at once.

``loop_model state PARAMS STATE`` runs the model with its logic outputs held (band, ICP code,
FREEZE, ARM). ``compare_figures state`` reads the transistor run at the freeze: VCTRL, the C1 node,
the first REF rise at or after the freeze and the phase error there (FB rise minus the REF rise
nearest it). The model starts frozen 2.5 periods before that rise, with the two capacitors at
those voltages and the ring's phase set so that its own frequency gives the same error at that
rise. Its REF rises fall on the transistor run's, FREEZE falls and ARM rises at the bench's
times, and the step is taken at the REF rise nearest the source's. It writes the error at every
REF rise.

``compare_figures phase`` and ``frequency`` pair the two error lists by reference cycle (each
transistor REF rise with the model's within a quarter period; a cycle without a partner, or
fewer than 100 cycles, fails) and print

- ``model_err_phase_pct``, ``model_err_freq_pct``: the largest ``|model - transistors|`` over
  the paired cycles from the step on, as a share of the largest ``|transistor error|`` over the
  same cycles;
- ``model_static_err_ps``: the magnitude of the model's mean error over the last 100 cycles of
  the phase step, beside the transistors' ``static_err_ps`` over the same window.

Results
-------

``signoff sim -j 3 signoff/chequad.toml loop --corner tt --samples 0 --out
/tmp/wt-pumpbias/loop_tt``, then the same at ss and at ff, one corner after the other, on the
tree of b2b9360 with the pump's bias kept through standby (design review A3). The corners are
the bench's own: ss at 125 C and 1.71 V, ff at -40 C and 1.89 V. Each transistor run took 954 s
(tt), 855 s (ss) and 1,009 to 1,060 s (ff) with up to four other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``model_err_phase_pct``
     - ``model_err_freq_pct``
     - static error, model / transistors
     - largest difference, phase step
     - largest difference, frequency step
   * - tt
     - 29.9 %
     - 36.6 %
     - 35.7 / 2.24 ps
     - 125.6 ps, 42.5 ns after the freeze (transistors 420.6 ps at most)
     - 117.6 ps, 91.1 ns after the step (transistors 321.0 ps at most)
   * - ss
     - 34.3 %
     - 23.1 %
     - 25.0 / 8.78 ps
     - 138.9 ps, 46.0 ns after the freeze (404.7 ps at most)
     - 80.0 ps, 105.3 ns after the step (346.3 ps at most)
   * - ff
     - 103.9 %
     - 29.1 %
     - 31.2 / 13.74 ps
     - 410.8 ps, 11.8 ns after the freeze (395.3 ps at most)
     - 84.1 ps, 67.6 ns after the step (289.5 ps at most)

Both rows still miss the specification's 20 % at every corner run. Attempt 1's figures, with the
pump's bias off in standby, are in ``doc/attempts/model_vs_loop.rst``. The settling run's lock,
static error and power are 0.250, 0.996 and 0.904 ps peak to peak, 2.24, 8.78 and 13.74 ps, and
8.2314 mW at tt.

These runs drive the model's detector decks through the bench drivers of the Method.
In attempt 3 (tree of fe3e50b, not kept: see below) the model's detector curve was measured as the
loop drives the cells (``benches/pfdloop.sp`` on that tree). REF comes through the loop bench's pad
model (50 Ohm, 200 fF pad, two inverters, 20 fF wire) and FB and FB270 from a ring tap: an inverter
into 20 fF that gives the ring node's edges at tt (about 190 ps rising and 165 ps falling, 20 to
80%), the ring's output buffer with an outgate on it, and the core's clkbuf with its wire and the
prescaler's input. At the pins REF then rises in 83 to 86 ps and FB in 181 to 191 ps (20 to 80%,
fine sweeps at tt), where the loop's waveforms, written at about 16 ps steps, give 85 to 90 and 182
to 184 ps; at ss 95 to 97 and 205 to 219 ps against the loop's 97 and 208 ps. The tap takes about
330 ps longer than the pad, so the fine deck first runs four cycles to read that lead and then moves
FB's sources ahead by it. Each fine point's phase is read at the pins as ``compare_figures`` reads
the loop's error: FB rise minus REF rise at half the supply. The pins' phase is not the sources'
offset plus a constant: over the fine sweep it departs from its mean offset by up to 8.9 ps at tt
(its steps are 4.2 to 5.7 ps for the sources' 5 ps), because the cells' state loads the FB edge. The
model takes the mean of the two directions at each point, in phase as in charge. The whole-period
sweep on the same circuit keeps pfdperiod's control block, so its points are moved by the fine
sweeps' mean offset and taken back into one period; a scratch copy that read its pins at tt found
the offset 310 to 343 ps over the period against the mean's 328.4 ps, so far from lock its 50 ps
points lie up to 19 ps from their place.

With those decks and the pump's bias switched off in standby as before (attempt 3; the same
commands on the tree of 2ea47dc at tt and of f3a406f at ss and ff) the bench gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``model_err_phase_pct``
     - ``model_err_freq_pct``
     - settled error, model / transistors
   * - tt
     - 61.9 %
     - 30.3 %
     - +10.2 / +2.3 ps
   * - ss
     - 74.5 %
     - 16.9 %
     - -7.2 / +8.9 ps
   * - ff
     - 102.9 %
     - 24.2 %
     - +14.2 / +13.8 ps

``model_frequency_step`` is met at ss there; the other five figures miss. Attempt 3 was not
kept: with it the model bench at ss, -40 C failed its own check (the two sweep directions' pin
phases 4.4 ps apart over most of the sweep and up to 14.5 ps at the rising sweep's start,
against the 5 ps it allows), so the rows judged there had no figure, and its steeper curve
raised the model's bandwidth to 32.81 MHz at ff and 34.13 MHz at ff, 125 C, 1.71 V (``make
cases`` on the tree of 3fc2803; ``doc/attempts/model_vs_loop.rst``).

.. image:: model_vs_loop_tt.png

Where the two part
------------------

The runs were read cycle by cycle (each cycle's pump charge from C1 and C2, the ring's period
against the model's table at the same VCTRL), and the pump was probed in scratch copies of the tt
and ff settling decks. Five differences, the first now removed, account for what they show:

- **The pump's start after standby, now removed.** With the bias block's output opened in
  standby, the UP sources' gate bias PCODE started from about 1.27 V and settled to 0.70 V only
  about 30 ns after the freeze (tt), and the pump gave about -1 fC a cycle at a 425 ps lag for
  eight cycles. This was the phase step's largest difference at tt and ss in attempt 1. The
  pump's bias now runs through standby (design review A3). In a scratch copy of the tt settling
  deck, 80 ns long, PCODE stays within 0.684 to 0.692 V from the start to 72 ns after the freeze
  and VCTRL climbs smoothly from 0.90 to 1.01 V over the first 17 ns. The transistor pump now
  gives 8.4 to 10.2 fC a cycle at 420 to 360 ps of lag (tt, code 2), and for the first four
  cycles the model and the transistors agree within 2.3 ps (tt) and 8.7 ps (ss).
- **At ff the bench starts the bias block away from its operating point.** Dynamic gmin stepping
  fails at ff (-40 C, 1.89 V) and true gmin stepping leaves VBP at 0.42 V, VREF at 1.78 V and
  IB_CP at 0.55 V (1.27, 0.86 and 1.08 V in an operating point of the core with VCTRL held). The
  transient leaves that point only slowly (IB_CP 0.49 V at 119 ns), so PCODE sits at 0.35 to
  0.44 V and the pump gives about 116 fC a cycle at a 399 ps lag, where the model's curve gave
  about 17 fC in attempt 1. VCTRL jumps from 0.87 to 1.51 V within four cycles, swings down to
  0.54 V and rings, and the difference (410.8 ps, 11.8 ns after the freeze) exceeds the
  transistors' largest error. Attempt 1's ff surge fits the same cause (scratch copies of the ff
  settling deck, 30, 120 and 10 ns long, with the pump's and the bias block's nodes written out;
  design review D15).
- **The transistor loop pulls in faster and overshoots, the model does not.** From the fifth
  cycle the transistor error falls faster than the model's (tt: 28 against 19.5 ps a cycle from
  12.8 to 19.2 ns after the freeze, that is about 98 against 68 mV of VCTRL above lock at the
  band's gain). The transistor loop swings to -98 ps (tt) and -101 ps (ss) near 50 ns, while the
  model settles without overshoot onto its offset lock point (below), so the largest difference
  falls at the transistors' trough. Its cause was not found: the model's curve gives more charge
  a cycle there (about 12.6 fC at 400 ps, its disarmed curve scaled to code 2, tt) than the
  transistor pump, and the state run does not write the model's VCTRL to compare. The ring
  table's offset (below) is worth about 8.8 ps a cycle, the size of this gap, but the first four
  cycles agree within 2.3 ps at tt, so it does not account for the gap alone. Attempt 1's
  scratch comparison from the transistors' state 16 to 32 ns after the freeze (32 to 55 % at tt)
  belongs here too.
- **The detector curve's zero follows VCTRL, which the model does not.** With one bench driver on
  REF and on FB and the sources' offset for the phase (attempt 1), the model's zero lay at 35.6,
  24.9 and 31.2 ps (tt, ss, ff, ICP 2) where the transistor loop settles at +2.3, +8.9 and +13.8
  ps, and on the way down after the frequency step the transistor pump gave about 2.7 fC a cycle
  more than the model's curve at the same error (6.3 against 3.5 fC at 108 ps, 1.7 against -1.4 fC
  at 12 ps, tt). With decks that drive the cells as the loop does and read the phase at the pins
  (attempt 3, not kept) the zero moved to 10.1, -7.2 and 14.2 ps, and at tt its slope from 0.065 to 0.072
  fC/ps; the model settles at +10.2, -7.2 and +14.2 ps. What is left follows VCTRL, at which the
  curve is measured once (0.85 V). At ff the loop settles at 0.859 V and the two agree within 0.4
  ps. Scratch fine sweeps at ICP 2 (rising only) put the zero at 9.95 ps at 0.85 V and 2.97 ps at
  0.905 V at tt, where the loop settles at 0.896 V, and at -8.85 ps at 0.85 V and +11.23 ps at
  0.735 V at ss, where it settles at 0.735 V; at 637.5 MHz and 0.85 V (tt) the zero stays at 10.23
  ps, so the reference frequency does not move it. After the frequency step the transistor loop
  settles at about -11 ps with VCTRL at 1.021 V, where the tt line gives -11.8 ps, while the model
  settles at +11 ps; in the recovery VCTRL is 1.04 to 1.06 V, where the line moves the zero by
  about -25 ps, or 1.8 fC a cycle, about what the model still lacks there (its curve gives 4.3 fC
  at 108 ps and 0.13 fC at 12 ps). The pump's DC mismatch between UP and DN changes by about 0.15
  % of its current from 0.8 to 1.0 V (the loop bench's compliance table, tt), far too little for
  0.5 fC a cycle, so the shift lies in the cycle's switching charge, and the model would need the
  curve at more than one VCTRL.
- **The ring table reads 0.5 to 0.6 % slow.** At the same VCTRL the loop's ring runs 0.49 to
  0.66 % faster than the model's table for band 41 at tt, over 0.88 to 1.06 V; the gain agrees.
  The table is measured on a VCTRL ramp of about six cycles. In a run from the transistor's
  VCTRL the offset acts on the model as a 0.55 % frequency step at the start, and it lengthens the
  model's settling after the phase step.

The frequency step's peak agrees to within the static offset (attempt 1, tt: 341 against 321 ps
about 35 ns after the step; ss: 317 against 336 ps), and the largest difference comes in the
recovery, 68 to 105 ns after the step, at every corner run. The frequency step starts from lock,
200 cycles after the freeze, so the pump's start never reached it, and its figures moved by
under 1.5 points.

What was not run: sf and fs (the rows name tt, ss and ff); mismatch samples; the model's VCTRL
beside the transistors' in the first 50 ns after the freeze; the ff runs with the bias block
started at its own operating point.

Run time
--------

.. list-table::
   :header-rows: 1

   * - Corner
     - each transistor run
     - block decks, one at a time
     - bench, wall
     - bench, CPU
   * - tt
     - 877 s
     - about 8.3 minutes
     - 15.3 minutes
     - 38.1 minutes
   * - ss
     - 733 s
     - about 7.5 minutes
     - 12.7 minutes
     - 31.6 minutes
   * - ff
     - 901 s and 949 s
     - about 10.5 minutes
     - 16.4 minutes
     - 41.9 minutes

These were measured on this machine with other simulations beside them, against 24 to
27 minutes a corner for the settling run in CI, where 8 cores are busy. The frequency-step run
is as long as the settling run and runs beside it, and the block decks finish well before the
two, so the bench's wall time is the settling run's plus the preset and free run (about
30 s).
