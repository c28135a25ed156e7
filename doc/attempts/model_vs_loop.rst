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
