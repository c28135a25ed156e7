The hold rows on the drawn detector
===================================

Two project rows guard the missing-reference hold (design review F1 and F2), on the ``hold``
bench at ss, -40 C and 125 C:

- ``hold_none_with_reference``: no HOLD with the reference present, armed, at 800 MHz with FB
  leading by 350 to 450 ps (``hold.hold_false``, at most 0);
- ``hold_pump_stop``: from the first missing REF edge at 500 MHz to the end of the pump current
  (``hold.stop_ns``, under 2 ns).

The schematic meets both (0 and 1.92 ns at ss, CI run of 75622eb). Since ``pfd_cp`` is simulated
from its extraction, both are missed. Every figure below is from the extracted ``pfd_cp`` (``signoff
sim signoff/chequad.toml hold``, or a copy of its deck where it says so).

Where the time goes
-------------------

A copy of the ``hold`` deck at ss, -40 C, on the extraction with the side rows beside the top of
the pump (attempt 1), saved the flip-flop's nodes:

- stop: the missing REF edge at 9.262 ns; FB270 rises 1.498 ns later (three quarters of the
  500 MHz period, set by the architecture); MISS rises 515 ps after FB270 (221 ps through the two
  clock inverters, 75 ps through the slave gate, 220 ps through the output NOR into MISS); EN
  falls 124 ps later; the pump current is under 10% 273 ps after that. The schematic spends about
  420 ps after FB270, the extraction 910 ps. The flip-flop tile runs each inner net on a met3
  track across the tile, 5 to 8 fF of wire each (none on the schematic); MISS carries 17 fF and
  EN 34 fF.
- false HOLD, 50% duty: DN falls 603 ps after REF at the pin, so with FB leading by 350 to 450 ps
  it falls 953 to 1053 ps after FB, after FB270's edge at 937.5 ps, and every one of the 21
  phases sets HOLD. The fall comes from REF through the six-inverter delay line, the ratioed node
  and two output inverters, whose drawn wire (delay-line nodes 1 to 3 fF each, the ratioed node
  4.6 fF, DN 12 fF) the schematic does not carry.

The two rows pull the sample the opposite ways: the stop leaves 500 ps after FB270 at 500 MHz for
the flip-flop, the enable gate and the pump, and the false-HOLD margin at 800 MHz with a 450 ps
lead is 0.75 T - 450 ps = 487 ps for the DN cell's fall path and the flip-flop's setup.

Attempt 1: side rows beside the top of the pump
-----------------------------------------------

Change. The UP and DN sides moved from the bottom of the block to the top of the pump's sides,
just under the first logic row, so REF, FB, DN and the pump gates' nets reach the logic on short
spines (REF 72 to 43 fF, FB 72 to 45 fF).

Result. ``hold_false`` 42 of the 63 phases (all 21 at 50% duty in the copy above) and
``stop_ns`` 2.41 at ss, -40 C; ``stop_ns`` 2.19 ns at tt, -40 C and 125 C. The first drawing
gave 42 and 2.36 to 2.38 ns: neither path runs through REF's or FB's wire.

Attempt 2: the hold flip-flop's clock inverters doubled
-------------------------------------------------------

Change. The hold flip-flop's two clock inverters from 0.84/1.68 to 1.26/2.52 um (schematic and
tile). A larger output NOR (1.26/5.04 um) does not fit the row's PMOS height and was not drawn.

Result. ``stop_ns`` 2.37 (-40 C) and 2.35 (125 C), ``hold_false`` 42 at both. Kept, as the best
figure.

Attempt 3: a delay line of four inverters
-----------------------------------------

Change. Both detector cells' delay line from six minimum inverters to four (schematic and tile),
so that DN ends two gate delays earlier.

Result. The detector no longer works: at ss the ``pfdcp`` sweep's charge stays within 0.3 fC
from 0 to 75 ps of phase and has no rising zero crossing; at tt the dead zone reaches the end of
the sweep. The ``hold`` runs were stopped after 12 minutes without a figure. Reverted.

What is left
------------

Both rows need the drawn flip-flop and the DN cell's fall path to come close to the schematic: a
compact flip-flop tile with its inner nets in met1 inside the tile, the flip-flop and the enable
gate beside the pump's EN pin so that MISS and EN are short, and the DN cell's output stage and
delay-line nodes with less wire. Until then both rows stand on ``signoff/pending`` with the
figures of attempt 2.
