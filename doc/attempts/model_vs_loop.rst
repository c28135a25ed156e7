Model against the transistor loop: attempts
===========================================

Rows ``model_phase_step`` and ``model_frequency_step`` (at most 20 % at tt, ss and ff). The
method and the runs are in ``doc/model_vs_loop.rst``.

Attempt 1: the comparison as built
----------------------------------

The loop bench's settling run (quarter-period error at the freeze) and a frequency-step run (2%
at 329 ns, from no error) on transistors, extracted ``pfd_cp``; the model from each run's state at
the freeze with the parameters of the same bench run (``signoff sim signoff/chequad.toml loop``
at tt, ss and ff, tree of 234fd30):

- ``model_err_phase_pct`` 58.5 (tt), 68.1 (ss), 103.5 % (ff);
- ``model_err_freq_pct`` 36.7 (tt), 24.4 (ss), 28.9 % (ff);
- static error, model against transistors: 35.7 / 2.25, 25.0 / 8.83, 31.2 / 13.76 ps.

Analysis (``doc/model_vs_loop.rst``, Where the two part): the phase step's largest difference
comes in the first 12 to 36 ns after the freeze, where the pump's UP bias PCODE is still settling
from standby (about 30 ns, tt) and the transistor pump gives about -1 fC a cycle where the model's
curve gives +13 fC (at ff about 120 fC against 17 fC, and VCTRL rings); the model has no start-up
state of the pump. The frequency step's largest difference comes in the recovery, 68 to 101 ns
after the step, and follows the detector curve's zero, which lies 33 to 37 ps from the loop's
lock point (design review T6's offset): the detector decks and the loop do not drive the cells'
REF and FB pins alike. A scratch comparison at tt that started the model 16 to 32 ns after the
freeze, past most of the pump's start, still missed the phase step by 32 to 55 %.

Not yet attempted, in the order they bear on the rows: the detector decks driven as the loop
drives the cells (the core's REF buffer and the pad model in every bench that holds ``pfd_cp``,
which moves the curve's zero onto the loop's; design review E2); the pump's start from standby,
either as a state of the model measured by a block deck or by a faster settling of PCODE in the
pump itself (design review D12); the ring table measured with VCTRL held rather than on a ramp.
Both rows stay listed with these figures.

Attempt 2: the pump's bias kept through standby
------------------------------------------------

Change (design review A3, D12): the bias block no longer opens its output in standby, so IB_CP
and the pump's whole internal bias keep running while STBY is high; FREEZE alone holds the pump's
switches open, and the idle sources flow into DUMP as before. The output switch is now a
cascode with its gate at VDD, so the running current and the port's compliance are unchanged
(``bias`` deck at tt: 10.31 uA, 243.0 mV of headroom, 154.86 mV for Icp times R, the same to the
last digit printed as the former block in a scratch copy of the deck; ``ib_cp_standby_ua`` equals
``ib_cp_ua``). The bias block's STBY input is not connected.

Runs: ``signoff sim -j 3 signoff/chequad.toml loop --corner CORNER --samples 0 --out
/tmp/wt-pumpbias/loop_CORNER`` at tt, ss and ff, one corner after the other, on the tree of
b2b9360 with the pump's bias kept through standby (extracted ``pfd_cp``, the other blocks as
schematics):

- ``model_err_phase_pct`` 29.9 (tt), 34.3 (ss), 103.9 % (ff), from 58.5, 68.1 and 103.5;
- ``model_err_freq_pct`` 36.6 (tt), 23.1 (ss), 29.1 % (ff), from 36.7, 24.4 and 28.9;
- static error, model against transistors: 35.7 / 2.24, 25.0 / 8.78, 31.2 / 13.74 ps;
- lock (peak to peak over the last 100 cycles) 0.250, 0.996, 0.904 ps; power 8.2314 mW at tt.

In a scratch copy of the tt settling deck (80 ns) PCODE stays within 0.684 to 0.692 V from the
start to 72 ns after the freeze, where it used to settle from 1.27 V, and VCTRL climbs smoothly
after the freeze. At ff the phase step did not move: the surge of attempt 1 is still there (about
116 fC a cycle at a 399 ps lag, VCTRL from 0.87 to 1.51 V within four cycles), and scratch
copies of the ff settling deck show that it comes from the bench's operating point, which leaves
the bias block at VBP 0.42 V, VREF 1.78 V and IB_CP 0.55 V, far from its own point (design
review D15), and not from the pump's start.

Analysis: the pump's start is gone from the phase step, and at tt and ss the model and the
transistors now agree for the first four cycles (within 2.3 ps at tt, 8.7 ps at ss). At ff the
bench's start of the bias block (D15) still sets the figure. At tt and ss what remains has two
parts. From the fifth cycle the transistor loop pulls in faster than the model (28 against 19.5
ps a cycle at tt) and overshoots to about -100 ps near 50 ns after the freeze, while the model
settles without overshoot; and the model settles onto its own lock point 16 to 33 ps from the
transistors' (D13). The largest difference falls at the transistors' trough and is the sum of
the two (tt: -93 ps on transistors against +32 ps in the model, 44.8 ns after the freeze). With
the model's offset removed the difference there would still be about 93 ps, 22 % of the
transistors' largest error, so D13's repair alone would not meet the row. The cause of the
faster pull-in was not found (``doc/model_vs_loop.rst``, Where the two part). The frequency step
starts from lock and was not touched by the change. Both rows stay listed with these figures.

Not yet attempted: the loop bench starting the bias block at its own operating point at ff
(D15); the model's VCTRL written beside the transistors' through the pull-in; the detector decks
driven as the loop drives the cells (D13, design review E2); the ring table measured with VCTRL
held.

Attempt 3: the detector curve measured with the loop's edges
-------------------------------------------------------------

Change: the model's detector decks (the fine sweeps and the whole-period deck that
``benches/model_parameters.sh`` builds) drive ``pfd_cp`` through ``benches/pfdloop.sp``: REF
through the loop bench's pad model, FB and FB270 from a ring tap (an inverter into 20 fF with the
ring node's edges at tt, the ring's output buffer loaded by an outgate, the core's clkbuf with its
wire and the prescaler's input). The fine deck reads the tap's lead over the pad in four cycles
first and moves FB's sources ahead by it, and reads each point's phase at the pins as the loop's
comparison reads its error (FB rise minus REF rise at half the supply). The model takes the mean
of the two directions in phase and charge, and moves the whole-period sweep by the fine sweeps'
mean offset of the pins' phase from the sources' (``doc/model_vs_loop.rst``, Method). The
``pfdcp`` and ``pfdperiod`` benches keep their bench drivers.

At the pins the fine sweeps' REF rises in 83 to 86 ps and FB in 181 to 191 ps (20 to 80%, tt),
where the loop's waveforms give 85 to 90 and 182 to 184 ps (95 to 97 and 205 to 219 ps against
97 and 208 ps at ss). The tap leads by 326.8 ps; the pins' phase is the sources' offset plus
328.4 ps (tt), within 8.9 ps over the fine sweep.

Runs: ``signoff sim -j 3 signoff/chequad.toml loop --corner tt --samples 0 --out DIR`` on the
tree of 2ea47dc, then the same at ss and at ff, one after the other, on the tree of f3a406f,
which only widens ``loop_model``'s limit on the pins' spread (ICP 0 and 4: 452.4 ps within
6.2 ps at ss, 250.8 ps within 8.6 ps at ff). The circuits are unchanged, and the transistor runs
give attempt 1's figures again (largest transistor errors 436.0 and 321.1 ps at tt, 430.9 and
335.8 ps at ss, 395.8 and 288.9 ps at ff).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``model_err_phase_pct``
     - ``model_err_freq_pct``
     - settled error, model / transistors
     - model's zero (ICP 2), attempt 1 / 3
     - largest difference, phase step / frequency step
   * - tt
     - 61.9 % (58.5)
     - 30.3 % (36.7)
     - +10.2 / +2.3 ps
     - 35.6 / 10.1 ps
     - 269.9 ps at 28.1 ns / 97.2 ps at 88.0 ns
   * - ss
     - 74.5 % (68.1)
     - 16.9 % (24.4)
     - -7.2 / +8.9 ps
     - 24.9 / -7.2 ps
     - 321.1 ps at 38.0 ns / 56.7 ps at 102.1 ns
   * - ff
     - 102.9 % (103.5)
     - 24.2 % (28.9)
     - +14.2 / +13.8 ps
     - 31.2 / 14.2 ps
     - 407.2 ps at 11.8 ns / 69.9 ps at 67.6 ns

The settled errors are the means of the last 100 cycles of the phase step, signed (the bench
prints their magnitudes, ``model_static_err_ps`` 10.151, 7.151 and 14.232 ps); attempt 1's zeros
are those of the committed case files, whose decks were attempt 1's. ``model_frequency_step`` is
met at ss and missed at tt and ff. ``model_phase_step`` misses at every corner and grows at tt
and ss, because the model's steeper curve falls faster while the transistor pump's UP bias is
still settling (design review D12): at ss the transistor error stays within 409.6 to 430.5 ps
for 33 ns after the freeze while the model's falls to 96.5 ps.

Analysis: at tt the model's zero moved by 25.5 ps toward the loop and is 7.9 ps from it; at ss it
moved by 32.1 ps and passed it, 16.1 ps on the other side; at ff it moved by 17.0 ps and settles
0.4 ps from the loop. What is left follows VCTRL, at which the curve is measured once (0.85 V): at
ff the loop settles at 0.859 V, next to it. Scratch fine sweeps at ICP 2 (tt, rising only, tree of
2ea47dc) put the zero at 9.95 ps at 0.85 V, 2.97 ps at 0.905 V and 10.23 ps at 0.85 V and 637.5
MHz: about -127 ps/V, and no frequency effect. The loop settles at 0.896 V (tt, the line gives 4.1
ps against 2.3), at 1.021 V after the frequency step (line -11.8 ps, transistors about -11 ps) and
at 0.735 V at ss. At ss the same scratch sweeps (tree of f3a406f) put the zero at -8.85 ps at 0.85
V and +11.23 ps at 0.735 V, about -175 ps/V, so at the loop's VCTRL the curve's zero lies within
about 2.3 ps of the transistors' +8.9 ps. The model at ICP 2 reads 0.13 fC at 12 ps and 4.3 fC at
108 ps (tt), against the transistors' 1.7 and 6.3 fC on the way down after the frequency step
(attempt 1's reading). There VCTRL is 1.04 to 1.06 V (40 to 100 ns after the step), where the tt
line moves the zero by about -25 ps, or 1.8 fC a cycle at the curve's 0.072 fC/ps: about the charge
the model lacks in the recovery.

The model's other rows move with the curve, whose slope at the zero rose by about 11 % at tt.
``signoff sim -j 1 signoff/chequad.toml model --corner tt --samples 0`` on the tree of b2b9360
(before) and of 2ea47dc (after):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - before
     - after
   * - ``bw_lowest_mhz`` to ``bw_highest_mhz``
     - 11.95 to 24.94 MHz
     - 13.15 to 27.43 MHz
   * - ``peaking_db``
     - 1.508 dB
     - 1.401 dB
   * - ``static_phase_ps``
     - 35.66 ps
     - 10.16 ps
   * - ``relock_ns``, ``relock_step_ns``
     - 213, 160.2 ns
     - 185, 156.2 ns
   * - ``jitter_ps``
     - 0.5267 ps
     - 0.5729 ps
   * - ``case_diff_pct``
     - 0
     - 100 (the committed case files hold the former curve)

After the change the same run gave, at tt, -40 C: 12.29 to 23.68 MHz, relock 205 ns; at tt,
125 C, 1.71 V: 12.79 to 29.00 MHz, relock 187 ns (the rows there are met; the run before the
change did not finish these two points). The highest bandwidth rises by about 10 %, so the
``loop_bandwidth`` row at ff, listed at 30.33 MHz, is expected to rise with it; the model bench
was not run at ss or ff.

Both rows stay listed. Not run: sf and fs, mismatch, the model bench at ss and ff, a fine sweep
at another VCTRL at ff. Next, in the order they bear on the rows: the pump's start from
standby (design review D12) for ``model_phase_step``; the fine sweeps at two or more VCTRL values
(the zero's shift with VCTRL as a charge per cycle in the model) for the static error and
``model_frequency_step``; the ring table measured with VCTRL held.

Attempt 3 was not kept. ``make cases`` on the tree that held attempts 2 and 3 together (3fc2803)
ran the model bench at tt, ss and ff with each row's other conditions: at ss, -40 C the model
refused the fine sweeps, whose two directions' pin phases lay 4.4 ps apart over most of the sweep
and up to 14.5 ps apart over the rising sweep's first ten points, against the 5 ps it allows, so
``loop_bandwidth_slow_cold`` and ``relock_slow_cold`` had no figure; and the steeper curve gave
32.81 MHz at ff and 34.13 MHz at ff, 125 C, 1.71 V (``loop_bandwidth``, listed at 30.33, and
``loop_bandwidth_fast_hot``, met at 29.98 with the former decks). The decks, the model's reading
and their tests went back to the former bench drivers; the figures above stay as the record of
what the loop's edges do to the curve, and the bandwidth they give at ff stands beside the
``loop_bandwidth`` rows in ``signoff/pending``.

Attempt 2 with the bench's start of the bias block
---------------------------------------------------

The clean-clone CI run of 26b05b2 holds attempt 2, the model's decks on their bench drivers, and
the loop bench starting the bias block at its own operating point (design review D15):
``model_err_phase_pct`` 29.9 (tt), 34.4 (ss), 17.2 % (ff, met); ``model_err_freq_pct`` 36.7,
23.2, 29.1 %; the model's static error 35.7, 25.0, 31.2 ps beside the transistors' 2.25, 8.81,
13.76 ps; lock time 178.5, 257.2, 119.0 ns. Both rows stay listed.
