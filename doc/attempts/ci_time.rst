CI time
=======

We aim at a whole ``.ci/run`` of at most 45 minutes on 8 cores and 300 CPU-minutes. signoff runs
8 simulations at a time, starts the benches in the order of the locked rows (ring, pfdcp, model,
loop, then the rest) and runs the planted faults after every other run, two runs a fault at a
time. The critical path is therefore the wait for the loop's slot, the slowest of the three
transistor loop runs (ff), and the slowest fault. Every time below is from a clean-clone run of
``.ci/run`` unless it says otherwise.

Starting point. The CI run of dedcd7f took 3,510 s (59 minutes): the loop runs began 475 to 532 s
in and took 28 to 35 minutes, each of them running the whole ring table (about 4 minutes) only for
its preset and a separate free run (about 2 minutes); the faults took 813 s, because the
filter-resistor fault's three model runs (7 to 10 minutes each) take two rounds.

Attempt 1: the loop's simulator settings
----------------------------------------

Change. Device bypass, only the four vectors that the figures read kept, run lengths in reference
cycles (previous CI runs).

Result. The loop went from 35 to 51 minutes a corner to 28 to 35, and CI to 59 minutes. A 32 ps
step with ``trtol=14`` ran 1.4 times faster but moved the static error at tt from 8.9 to 21.9 ps,
and ``reltol=2e-3`` saved 7% of the points while moving the lock time by 22 ns (scratch runs, tt).

Attempt 2: less work in the loop, model and detector benches
------------------------------------------------------------

Change. The loop bench's preset comes from the ring deck's circuit with VCTRL held (a search and
secant steps, 17 s at tt) in place of the whole ring table, and the free run retunes it. The model
bench runs its whole-period detector deck beside its other decks, one ngspice each (4.2 minutes
at tt against 7.6). The pfdcp bench finds its operating point by source stepping, runs 31 phases
of 1 ps with device bypass, and the ring deck's control loops visit only the steps with a
crossing.

Result. CI took 3,173 s (53 minutes) and 265 CPU-minutes of user and system time. The faults took
471 s against 813. The spec check took 2,641 s against 2,605: the loop runs began 419 to 465 s in
but took 29 to 36 minutes, because the model benches' second ngspice and the pfdperiod, stuck and
hold runs shared the machine with them. The ff loop's settling run advanced about 5.2 s a ns in
its first 19 minutes and 2.9 s a ns once only the three loops ran. The pfdcp runs took 186 to
270 s against 201 to 303. The figures are the same as the scratch runs of the same code (lock
1.00, 2.40 and 1.41 ps at tt, ss and ff).

Attempt 3: a cheaper settling run
---------------------------------

Each was run at tt and ss, and at ff where it says so, with ``signoff sim`` on a copy of the tree
(schematic); none is kept.

- A 32 ps step alone (the architecture's 50 steps a cycle) moved hold_pp from 1.00 to 3.49 ps at
  tt and from 2.40 to 6.04 ps at ss, and the static error from 8.2 to 6.5 ps (tt) and 20.9 to
  17.5 ps (ss), and took 24 against 26 minutes at tt with other runs on the machine.
- One settling run that also does the free run's work (the reference held low for 8 ns, the run
  stopped there, the reference's phase set, the run resumed) saves one operating point and 9 ns
  of simulation, but the loop settled to a static error of 13.2 against 8.2 ps at tt (design
  review M9), so the free run stays separate.
- A shorter settling run: the figures of run lengths cut from the same waveforms (tt, ss and ff
  runs of the held preset). With the judged window 180 reference cycles after the freeze instead
  of 208, hold_pp rose from 2.40 to 4.62 ps at ss, where the window would start 56 ns after lock;
  with 160 cycles, to 7.28 ps and 24 ns after lock, with the static error at 23.0 ps. tt and ff
  held within 0.3 ps down to 160 and 120 cycles. The window stays at 208 cycles, because at ss the
  phase error still drifts by 2 to 5 ps for about 60 ns after lock.
- Device bypass in the pfdperiod deck's whole-period sweep took 111 instead of 199 s but moved the
  model's bandwidth at tt from 13.64 to 12.81 MHz, and in the pfdcp bench's 25 ps sweep it moved
  the smallest slope at ff from 0.507 to 0.331, so neither sweep uses it.

Analysis
--------

The critical path of the last run was 7.8 minutes to the loop's slot, 36 minutes of loop at ff
and 8 minutes of faults, with 1 minute of build and unit tests. The loop's cost is its time
points over about 1,600 transistors: about 64 points a ns, half at the 20 ps step and the rest at
the reference's and the ring's edges, and neither the step nor the tolerances can be loosened
without moving the figures (attempts 1 and 3). With 8 simulations at once on a shared 8 MiB cache
each run is about half again slower than alone, so the order that signoff imposes puts the loop
beside the rest of the benches for its first 20 minutes. Under 45 minutes would need the settling
run cut below what has settled at ss, or a settling run off the transistors: the specification
allows one with a behavioural oscillator past 30 minutes a corner, but the model is to be judged
against the transistor loop's own phase and frequency steps, so the transistor runs stay. CI
therefore stays over 45 minutes (53 in the last run), within its 120-minute limit, and under 300
CPU-minutes.

The loop at the product's pump code
-----------------------------------

The loop bench now runs at the reset ICP table's code for its band (code 2 at tt, 1 at ss) with
ARM raised as the sequencer does, and judges its last 100 cycles only once they move by under
2 ps. At ss the error creeps with a time constant near R C1 after lock, so the settling run grew
from 308 to 420 reference cycles (501 to 680 ns). With two to four other simulations on the
machine (``signoff sim``, schematic), the bench took 32.4 minutes at ss and 35.8 minutes at tt,
run side by side, and 41.0 minutes at ff, of which the preset deck and the free run took about
1.5 minutes. At the 36 minutes of the last CI run's ff loop for 501 ns, the ff run would take
about 49 minutes in CI, close to the bench's time-out of 50 minutes, and CI would grow by about
13 minutes.

The pfdcp bench's run time
--------------------------

We also aim at 3 minutes a run for the pfdcp bench (13 runs, all in CI's first minutes). The
attempts are noted in doc/failures.rst (detector section):

1. One transient a sweep, the phase stepped cycle by cycle, in place of about a hundred
   transients: 10 to 25 minutes a run down to 201 to 303 s in CI.
2. A 20 ps step, and one cycle a phase in the 25 ps sweep: the smallest slope moved by 10% at tt,
   and the first cycle after a step stayed 1.5 fC off at ss. Not kept.
3. The operating point by source stepping straight after Newton, and a 1 ps sweep of 31 phases
   with device bypass: 108 to 189 s a run beside one other run, 186 to 270 s in CI (the last two
   samples beside the model runs). Bypass in the 25 ps sweep moved the smallest slope at ff from
   0.51 to 0.33 and is not used.

The 25 ps sweep (52 cycles at the 10 ps step, about 77 s at tt alone) is now most of each run,
and in CI's first minutes eight runs share the machine, which makes each one about 1.5 to 1.9
times slower than alone. The bench stays at 186 to 270 s in CI, over its 3 minutes.

Measurement after the corner repairs
------------------------------------

One clean-clone run of ``.ci/run`` after the pump reference, the pump's repair, the crossings'
rows and the loop bench at the product's pump code (the run of the README's results) took
3,745 s (62 minutes) and 327 CPU-minutes: the loop runs start about 8 minutes in, the slowest
(ff) takes 41 minutes for its 680 ns settling run, and the faults 14.5 minutes after it. The
45-minute aim gives way to 90 minutes, which the run meets. The model and bias runs at the
crossings add CPU-minutes beside the loops, so the run is over the 300 CPU-minutes aimed at
before; on a two-core machine it would take about 2.7 hours.

The pfdcp bench ran 120 to 200 s a run, two of 13 runs over 3 minutes (the last two mismatch
samples, beside the three loop runs). Both sweeps now run without device bypass, and a 1 TOhm
node shunt lets every operating point converge by source stepping, where sample 6 had spent over
10 minutes in the transient search.

Measurement with the drawn block, the quad and gate benches
-----------------------------------------------------------

One clean-clone run of ``.ci/run`` on e39cad3, with the quad bench's 17 runs, the gate bench's 5,
every bench that holds ``pfd_cp`` on its extraction and the analog configuration beside the main
one, took 5,671 s (95 minutes) and 578 CPU-minutes. The locked rows put the quad and gate runs
before the loops, which began about 32 minutes in and took 37 (ss), 42 (tt) and 45 minutes (ff);
the faults took 16 minutes after the last of them. This is within the 120-minute limit and over
the 90 minutes aimed at; no attempt at the time has been made since, and ``ci_time`` stays listed.
The CI run of 8da4782, with the same benches on ``pfd_cp``'s schematic, took 5,791 s, so the
extraction did not lengthen the run.

Faults on short rows, the gate bench's band probes
--------------------------------------------------

The whole ``.ci/run`` was not rerun for these changes. Every figure below is from ``signoff sim -j
2 signoff/chequad.toml BENCH --samples 0`` on the tree of 148b117 (before) or on this change
(after), with ``pfd_cp`` extracted where a bench holds it. CPU times are the user and system time
of ``signoff sim`` (``/usr/bin/time -v``) with other simulations on the machine, so they are
rough, and the savings in CI are estimates from the per-run costs of the CI run of e39cad3.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Change
     - Figures before and after
     - Cost
   * - ``filter_resistor_quarter`` judged on ``bias_icp_r_typical`` in place of
       ``loop_bandwidth``
     - Icp times R at tt: 154.86 mV on the clean tree (within 140 to 158), 39.22 mV on a patched
       copy; the filter's R reads 15.01 and 3.80 kOhm (bias bench, tt).
     - One bias run at tt (the bench's four runs at tt and its crossings took 210 CPU-s) in place
       of three model runs (59 CPU-minutes for five in CI), about 35 CPU-minutes less in the fault
       phase, which follows the last loop run.
   * - ``lag_comp_node`` judged on ``stuck_high_no_charge`` in place of ``pd_monotonic``
     - Stuck-high charge on a patched copy after ``make layout``: 18.8 (tt), 30.4 (ss), 68.6 (ff),
       13.1 (sf) and 35.8 fC (fs), against +-1 fC; -0.36 to -0.67 fC on the clean tree.
     - Five stuck runs, 6.6 CPU-minutes two at a time, in place of five pfdcp runs (about 4.4
       CPU-minutes each in CI): about 15 CPU-minutes less in the fault phase.
   * - Gate bench: a probe of the band search runs 14 ns instead of 20, and a band already run
       is not run again
     - Identical at tt (band 42, 626.99 MHz, 0 runts, 0.0186 mV gated, nominal high time
       830 ps), at ss (band 55, 631.93 MHz, 0, 0.0086 mV, 826.25 ps) and at ff (band 22,
       627.44 MHz, 0, 0.0167 mV, 812.5 ps).
     - The search's simulated time falls from 160 to 84 ns of about 1,320 ns a run (both of the
       last two probes repeated a band at tt, ss and ff): about 6%, some 3 CPU-minutes of the
       bench's 57 in CI. CPU time 177 against 160 s at tt, 159 against 134 s at ss, 226
       against 205 s at ff.

A first version of the gate change kept the band inputs of the last probe run, which was not the
chosen band when the nearer of the last two was a repeated probe: at tt the gated level moved from
0.0186 to 0.0141 mV and the nominal high time from 830 to 813.75 ps. The band inputs are now set
after the search in every case, which gave the figures above.

The stuck deck now finds the block's own lock phase before its two cases (design review, fourth
round, D3): one run of five cycles at tt and sf, where zero phase is within 0.03 fC a cycle, and
four to six at ss, ff and fs. Its five corners took 390 CPU-s two at a time, against 66 and 68
CPU-s at tt and ss alone before; this adds under 2 CPU-minutes to CI.

Not changed, for want of a change that keeps the figures:

- Quad bench. One duty-skew run at tt took 170 CPU-s alone. Its main transient (72 ns at a 16 ps
  step and ``reltol=1e-4``) had 9,787 accepted and 4,013 rejected time points; the comparator's
  offset run had 1,005. The 11.2 ns of ring start-up before phase A is the only span that settling
  from a stored state could remove; it was not tried. A looser tolerance moved the trim (the
  duty-skew run at tt, the deck run by hand in its signoff folder, schematic blocks):

  .. list-table::
     :header-rows: 1

     * - ``reltol``
       - CPU time
       - Spacing after trim
       - Codes Q, IB, QB
       - Duty skew
       - qed offset
     * - 1e-4 (the deck)
       - 162 s
       - 0.050 deg
       - 6, 31, 30
       - 2.472%
       - 6.36 mV
     * - 2e-4
       - 130 s
       - 0.472 deg
       - 7, 30, 31
       - 2.372%
       - 10.39 mV
     * - 3e-4
       - 89 s
       - 0.159 deg
       - 5, 30, 30
       - 2.638%
       - 4.28 mV

  The codes moved by one LSB and the spacing after trim by up to 0.42 degrees, so the deck
  keeps ``reltol=1e-4``.
- The pfdcp, hold and pfdperiod benches and the loop bench's 420 settling cycles were not
  attempted; the last needs tt, ss and ff loop runs of 35 to 45 minutes each.

Measurement after the pump's slices and the shorter faults
----------------------------------------------------------

One clean-clone run of ``.ci/run`` on 6f744c5 (the pump in slices, the hold latch on the
reference watch, the model's fine sweeps at two codes, the faults on short rows and the shorter
gate search above) took 2,787 s (46 minutes) and 271 CPU-minutes on 8 cores: the loop runs began
about 16 minutes in and took 22 to 26 minutes a corner, and the faults 224 s after the last of
them. This meets the 65 minutes and 420 CPU-minutes aimed at, but most of the fall is the
machine's speed: the ``quad`` bench, whose deck did not change, took 3,547 s against 7,363 in the
run of e39cad3. The model bench's second pair of fine sweeps adds about 4 CPU-minutes a run. On a
two-core machine the run would still take over two hours.

Measurement after the ring's resized footers and the frequency bins
-------------------------------------------------------------------

One clean-clone run of ``.ci/run`` on 1bb9907 took 2,704 s (45 minutes) and 266 CPU-minutes on 8
cores; the spec check 2,408 s and the faults 236 s. Nothing was changed for time; the model
bench judges more points (every 0.1 V of the control range, a few seconds a run) and took
2,013 s over its five runs against 1,890.

Measurement after the detector's repair
---------------------------------------

One clean-clone run of ``.ci/run`` on 1a0da2f took 2,618 s (44 minutes) and 247 CPU-minutes on 8
cores; the spec check 2,280 s and the faults 290 s. The pfdperiod deck now holds each phase for
six cycles instead of four (design review D10) and took 749 s over its five runs against 567; the
model bench, which runs the same deck, took 1,941 s against 2,013. Nothing else was changed for
time; the unchanged quad and gate benches took 2,932 and 1,524 s against 3,617 and 1,840, which
is the machine's load and speed.

One more clean-clone run, on f2825c3 (the same tree with the logic's OpenROAD flow added as the
``flow`` bench, two cores, 554 s), took 2,962 s (49 minutes) and 304 CPU-minutes; every other
bench gave the same figures, most of them slower than in the run of 1a0da2f (quad 31%, pfdcp 45%).

Measurement on the tree of dbf6145
----------------------------------

One clean-clone run of ``.ci/run`` on dbf6145 took 4,483 s (75 minutes) and 522 CPU-minutes on 8
cores; the spec check 4,142 s and the faults 237 s. Since the run of 26b05b2 (3,916 s, 433
CPU-minutes) only the logic bench's case files and documents changed, and every row but
``logic_cases_current`` gave the same figure. The unchanged benches took longer: ``quad`` 5,010 s
against 3,291, ``gate`` 2,662 against 1,809, the loop's two transistor runs at tt 2,518 s each
against 2,247 and 2,270. Nothing was changed for time.
