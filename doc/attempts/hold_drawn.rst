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

Attempt 4: the hold flip-flop samples the reference watch
---------------------------------------------------------

Attempts 4 to 9 were run on branch ``hold`` with ``signoff sim -j 2 signoff/chequad.toml hold
--corner ss --samples 0`` on the extraction, and ``signoff run signoff/pfd_cp.toml``, unless
said; the copies of decks were taken from those runs' folders.

Change. Design review D4: the hold flip-flop samples the watch's first count stage C1 (set by
FB270, cleared by REF's rise) in place of DN, and DN's spine to the flip-flop is removed, so UP
and DN carry 3.28 fF each. The flip-flop stayed in the first logic row, with the enable gate
moved beside it.

Result. On the schematic (``signoff sim ... hold --corner ss --schematic``) 0 false holds and
a stop of 1.90 (-40 C) and 1.91 ns (125 C). On the extraction the ``pfdcp`` bench of ``signoff
run signoff/pfd_cp.toml`` set HOLD through the whole sweep at ff: C1 and the hold flip-flop
share the FB270 edge, and the flip-flop took C1's new value. With C1 delayed by two minimum
inverters HOLD was set at ss and ff instead. A copy of that deck at ss, 125 C showed why: C1
fell 740 ps after REF (REF_B 250 ps, the clear REF_ROSE 220 ps on 21 fF, C1 270 ps on 19.5 fF)
and its delayed copy another 210 ps later, after FB270 at phases where FB leads by 300 ps. The
``hold`` bench at ss, -40 C gave 41 false holds.

Attempt 5: the hold flip-flop beside the watch, over the pump's EN pin
---------------------------------------------------------------------

Change. The hold flip-flop and the enable gate moved to the second logic row, right of C1, with
the enable gate over the pump's EN pin; MISS and RESET rise to the first row on spines beside
them, and C1's spine stands between its users. C1's output NOR from 0.42/1.68 to 0.84/3.36 um,
the reference inverter from 0.42/0.84 to 0.84/1.68 um (REF 43.9 fF against FB's 44.5 fF), and C1
reaches the flip-flop through a skewed pair (0.42/1.68 and 1.26/0.42 um) that passes its fall
fast and its rise slowly.

Result. ``signoff run signoff/pfd_cp.toml`` passes. ``hold`` at ss: 21 false holds at -40 C and
at 125 C, stop 2.37 and 2.31 ns. Copies of the deck at ss, -40 C, one case each, gave 0 false
holds at 50% and 70% duty and all 21 at 30% duty: the 30% REF reaches the block as a runt
(1.26 V at its peak, 230 ps between its mid-level crossings), REF_B stays low 190 ps, and
REF_ROSE never rises, so C1 is never cleared. The watch before attempt 4 had the same NOR on the
same load, feeding the pulse watch and C2; it was not run at 30% duty. At 70% duty REF_ROSE rose 500 ps after REF and still covered
the FB270 edge, so C1 was not set there. In the stop case FB270 rose 1.480 ns after the missing
edge; the flip-flop's CK_I followed 180 ps later, its slave node 100 ps later, MISS 220 ps later
and EN 120 ps later, and the pump current fell under 10% 265 ps after EN. FB270 to MISS is
500 ps, as before the move: the flip-flop tile itself sets it, not the wire of MISS or EN. C1's
delayed copy rose 1.46 ns after FB270, longer than the 800 MHz period.

Attempt 6: a buffered clear
---------------------------

Change. The clear's NOR drives two inverters (0.84/1.68 and 1.68/3.36 um) that drive REF_ROSE,
so the NOR sees one gate. The slow inverter of the skewed pair from 0.42 to 0.84 um PMOS, and the
pulse watch's NOR takes C1's delayed copy, so C1 itself drives only the pair.

Result. ``hold`` at ss: 21 (-40 C) and 20 (125 C) false holds, stop 2.33 and 2.32 ns;
``signoff run signoff/pfd_cp.toml`` passes. In a copy at ss, -40 C, 30% duty, the NOR's output
rose 290 ps after REF in the first cycle only: the runt leaves REF_B low too briefly for it. On
the schematic (``--schematic``, ss) 0 false holds and a stop of 1.90 (-40 C) and 1.91 ns
(125 C). The ``pfdcp`` bench in the ``pfd_cp`` run: no dead zone, static offset 53.7 (tt), 71.3
(ss) and 41.4 ps (ff). At tt (``--corner tt``) 21 false holds at -40 C and 125 C, stop 2.12
and 2.14 ns; at ff 0 (-40 C) and 5 (125 C), stop 1.99 and 2.01 ns. Kept.

Attempt 7: the clear started by a NAND on REF
---------------------------------------------

Change. REF_PULSE_B = NAND(REF, REF delayed and inverted by eight inverters behind the
reference inverter), then a 1.68/3.36 um inverter drives REF_ROSE.

Result. 21 false holds at both temperatures, stop 2.33 and 2.31 ns. At 30% duty the NAND's
output fell to 0.56 V only, for 183 ps, and the inverter behind it did not switch. Reverted.

Attempt 8: a latch set by REF's rise
------------------------------------

Change. A NAND latch set by a three-gate pulse from REF and reset six gates later through four
inverters, so that the clear no longer follows REF's width.

Result. 63 false holds: the three-gate pulse on REF's slow edge never set the latch; the
``pfdcp`` bench's static offset moved to 100.5 ps at tt. Reverted.

Attempt 9: the latch set by REF's level
---------------------------------------

Change. The latch of attempt 8 set by REF_B itself.

Result. 20 false holds and a stop of 4.32 and 4.31 ns: while REF is high the latch and its
four inverters form a ring, and MISS came one period late. Reverted.

What is left
------------

The state of attempt 6 is kept. The false holds come from the reference watch's clear, which
cannot follow a 30% duty reference at 800 MHz at ss on the drawn block: the clear needs an edge
detector that a runt of 1.26 V still sets, without a ring while REF stays high (a set input
taken from a pulse no wider than the reset delay). The stop needs FB270 to pump-off 370 ps
shorter: the hold flip-flop as one compact tile with its inner nets in met1, and MISS taken into
the pump's drive gates in place of the enable gate, which saves the enable stage (120 ps) and
part of the pump's own 265 ps. That change lies in the pump's schematic and drawing. Both rows
stay on ``signoff/pending``, whose figures are still those of attempt 2.
