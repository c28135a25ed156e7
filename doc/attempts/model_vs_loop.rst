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
