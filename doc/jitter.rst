Integrated jitter
=================

The row ``jitter`` asks for under 8 ps rms from 100 kHz to 100 MHz at ss, 625 MHz, with an ideal
reference. We give it as an estimate from simulated sensitivities and device noise: the ring's
impulse sensitivity function (ISF) from charge kicks, each device's noise from ``.noise`` at the
cycle's bias points, and the model's closed-loop transfers at its lock point. No transistor run
of the loop gives this figure. The ``model`` bench prints ``jitter_ps`` at every corner it runs;
the row is judged at ss, and tt and ff are stretch figures.

Method
------

The model bench (``benches/model.sh``) runs three decks for it beside the block decks, one
ngspice at a time, in its ``jitter`` folder:

- **Preset** (``jitter/preset_run.sp``): the band and VCTRL at which the ring runs at 625 MHz.
- **Kicks** (``benches/model_isf.sp``): the ring at that band and VCTRL, 1 fC triangular kicks
  into stage 1's A output, 8.618 cycles apart, so that the 40 kicks after the first fall at
  phases spread round the cycle. Each kick's phase shift, from P0's rising edges before and after
  it, gives one point of the ISF, h = shift / charge in rad/C. The deck also writes the eight ring
  nodes' voltages at 16 phases of one cycle (the bias points), their rising phases and P0's slew.
- **Noise** (``benches/model_noise.sp``), on the sparse solver, since KLU breaks ``.noise``:
  each ring node held at each bias point in turn, with the current into it sensed, gives every
  ring device's current noise into that node (128 tables, 10 kHz to 100 MHz); the pump with UP on
  and with DN on, its output held at VCTRL, with its own bias block; the filter's voltage noise at
  VCTRL with the pump open; the output buffer at trim code 32, its input held at its threshold,
  into 100 fF.

``loop_model jitter`` (``model/loop/jitter.hpp``, ``jitter_run.hpp``) then takes each source to the
output:

- **Ring**: node n's ISF is node a1's shifted by the difference of their rising phases (the
  ring's symmetry). For each device, the white parts of its contributions to the eight nodes add
  with their ISFs at each bias point, and the mean over the cycle of the square is taken; the
  flicker part takes the square of the mean, which is what the ISF's mean converts. S_phi is that
  over (2 pi f) squared, and reaches the output through 1 - H.
- **Pump and detector, bias**: each switch passes its pulse's share of the cycle (the widths at
  the model's lock point) of the white density and the share squared of the flicker density;
  divided by the detector's gain squared, through H.
- **Filter resistor**: VCTRL's voltage noise times (Kvco / f) squared, through 1 - H.
- **Buffers**: each edge samples the buffer's input-referred noise, white up to the edge's own
  band, folded into 0 to f0/2; S_phi = (2 pi f0 / slew) squared times that.

H = G / (1 + G), with G from the detector's slope at the lock point, the filter's R, C1 and C2,
and the ring's gain at the band and VCTRL. Its -3 dB point is checked against the model's own
swept phase modulation at the same band, code and VCTRL (within 1.9% in the runs below). The
densities are integrated from 100 kHz to 100 MHz on a log grid of 400 points a decade.

Results
-------

Model on the extracted ``pfd_cp``; ``signoff sim signoff/chequad.toml model --corner ss`` and
``--corner ff`` on the tree of b2b9360, which also ran each row's other conditions. The ff
figure (-40 C, 1.89 V) is from ``loop_model jitter`` on that run's folder after its buffer path was rerun
with the trim switches' noise form mended (``doc/failures.rst``, Jitter estimate); the CI run
before the mend failed there.

.. list-table::
   :header-rows: 1

   * - Condition
     - ring
     - pump and detector
     - bias
     - filter R
     - buffers
     - total (ps rms)
     - H, -3 dB
   * - ss, 125 C, 1.71 V (the row)
     - 0.31
     - 0.75
     - 0.48
     - 0.20
     - 0.03
     - 0.96
     - 22.8 MHz
   * - ss, -40 C
     - 0.30
     - 0.63
     - 0.34
     - 0.11
     - 0.03
     - 0.78
     - 17.0 MHz
   * - ff, -40 C, 1.89 V
     - 0.16
     - 0.31
     - 0.17
     - 0.08
     - 0.02
     - 0.40
     - 27.0 MHz
   * - ff, 125 C, 1.71 V
     - 0.25
     - 0.34
     - 0.21
     - 0.15
     - 0.03
     - 0.50
     - 29.2 MHz

The row is met with a wide margin. The pump and its bias lead, as the budget expects, and the
ring's share is small, because the loop's 17 to 29 MHz bandwidth suppresses the ring's noise
over most of the band. The plot (``doc/phase_noise_ss.png``, drawn by ``make plots`` from the
model bench's ``phase_noise.txt``) shows each source's phase noise at ss.

.. image:: phase_noise_ss.png

Independent check
-----------------

``make jitter_check JITTER_RUN=<model run at ss>`` runs the free ring at the same preset with a
seeded ``trrandom`` white noise current into the kicked node (12.5 uA rms held for 32 ps, a
one-sided density of 1e-20 A^2/Hz, about 400 times the white density the noise deck finds into
one node, so that 100 cycles accumulate several ps), 620 cycles at 200 steps a cycle. It
compares the measured variance of the edges' spacing over 10, 20 and 50 cycles (after the first
20 cycles, less a quartic drift) with what the model's ISF predicts for that density. It checks
the ISF and the white-noise conversion, not the device noise tables or the loop's transfers.

Run once, ``make jitter_check JITTER_RUN=`` the ss run folder above (ss, 125 C, 1.71 V, band 55,
VCTRL 0.788 V; schematic ring):

.. list-table::
   :header-rows: 1

   * - Cycles
     - measured (ps rms)
     - from the ISF (ps rms)
   * - 10
     - 5.14
     - 2.65
   * - 20
     - 6.75
     - 3.75
   * - 50
     - 8.62
     - 5.93

The check does not confirm the ISF's conversion. The measured variance grows by 19.2 ps^2 from
10 to 20 cycles, 2.7 times the ISF's 7.0 ps^2, and part of it does not grow with the lag at all
(about 7 ps^2 at 10 cycles if the growth were linear). We have not found the cause. Candidates
we did not test: the noise current, large by design, moves the ring's two halves off the skew
that the kick deck sets with its first kick (the free ring of the check starts from standby,
where the halves sit about 1% of a period off and the ring runs 0.4% slower); the noise's 15 GHz
band adds edge noise that does not accumulate; the kicks' 16 ps triangles measure a smoother ISF
than the noise sees. If the ring's share of the variance were 2.7 times the estimate (0.51 ps
instead of 0.31 ps at ss), the ss total would be 1.06 ps, still far under the specification's
8 ps. The disagreement stands as design review D14.

What was not run: the tt and ff corners' own rows at their nominal conditions in this session
(the CI run gives them in the README); a transient noise run of the whole loop; mismatch samples.
