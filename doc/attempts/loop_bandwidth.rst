Loop bandwidth over the control range
=====================================

Row ``loop_bandwidth`` asks for 10 to 30 MHz of closed-loop bandwidth at tt, ss and ff in the
loop model, at both ends of the control range (0.45 and 1.25 V) of the band that the search picks
at 500, 625 and 800 MHz. The bandwidth goes nearly as the ring's gain, so the gain over 0.45 to
1.25 V must stay within about 2.5:1 in every band at every corner.

Starting point. The ring's control footer (a standard-threshold NMOS, w = 4.3, l = 0.3 um, beside
a fixed footer of 2.1 um) gave an S-shaped tuning curve. The model (schematic ring table, last CI
run) gave 23.2, 20.1 and 24.5 MHz at the 1.25 V end (tt, ss, ff) but 1.52, 1.92 and 0.75 MHz at
the 0.45 V end, with 6.7, 4.8 and 9.6 dB of peaking.

Most gain figures below come from a one-band sweep deck kept outside the repository: the ring
with the ring deck's sources and loads, band 42 held, VCTRL held at 0.45 to 1.25 V in 0.1 V steps
and the frequency taken from the third to the seventh rising edge of P0 (schematic, the corner
headers of the sign-off runs). Each gain is the slope over one 0.1 V step, from 0.45 V upwards, in
MHz/V. The starting design gave:

.. list-table::
   :header-rows: 1

   * - corner
     - gain over 0.45 to 1.25 V, MHz/V
     - largest over smallest
   * - tt
     - 1, 12, 59, 132, 158, 139, 112, 90
     - 107
   * - ss
     - 5, 24, 74, 123, 126, 104, 83, 68
     - 25
   * - ff
     - 1, 6, 47, 139, 196, 185, 150, 118
     - 370

Attempt 1: low-threshold control footer
---------------------------------------

Change. The control footer became ``nfet_01v8_lvt``, w = 4.3 um at its least length, 0.35 um.

Result (one-band sweep, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - gain over 0.45 to 1.25 V, MHz/V
     - largest over smallest
   * - tt
     - 15, 67, 132, 150, 128, 103, 83, 69
     - 10
   * - ss
     - 23, 71, 116, 117, 96, 78, 65, 55
     - 5.2
   * - ff
     - 11, 68, 156, 189, 169, 133, 104, 84
     - 18

What it taught. The low-threshold device moves the curve down by only about 0.1 V. A DC sweep of
both devices (w = 4.3 um, 0.3 V across) gives 0.15 uA for the low-threshold one at 0.45 V and tt
against 0.01 uA for the standard one, so both are still in weak inversion there, and more so at
ff, -40 C. A gain ratio of 5 to 18 cannot fit 10 to 30 MHz, so the attempt was not taken to the
model. No NMOS with its gate on VCTRL conducts usefully at 0.45 V.

Attempt 2: PMOS header on the cross-coupled pair
------------------------------------------------

Change. A PMOS with its gate on VCTRL, which is fully on at 0.45 V, fed the PMOS half of each
stage's cross-coupled pair, so that the pair weakens and the ring speeds up as VCTRL rises. The
pair was widened from 0.84 to 1.68 um (header 2 um) and to 2.5 um (header 4 um), with the control
footer reduced to 2 um in the second case.

Result (one-band sweep, tt, schematic): 4, 13, 59, 125, 141, 121, 99, 81 MHz/V with the 1.68 um
pair, and 5, 10, 29, 58, 67, 65, 62, 56 MHz/V with the 2.5 um pair.

What it taught. With the 2.5 um pair the band sat only about 4% lower (576 against 600 MHz at
0.45 V), so the whole pair is worth a few percent of frequency and its header adds almost no gain
at the low end. A pair strong enough to tune by 10% would approach one that holds a stage against
its inverter. The attempt was dropped.

Attempt 3: a shifted control footer
-----------------------------------

Change. A low-threshold PMOS follower, in its own well with its body on its source, and a
21 kOhm high-resistance poly load shift VCTRL up by 0.58 to 0.62 V to a node VS (1.07 to 1.64 V
over the range at tt). Each half of each stage gets a second control footer with its gate on VS.
The shifted footer is well into inversion at the low end and tunes the lower half of the range,
while the direct footer tunes the upper half; the shifted one flattens as VS rises, where the
direct one takes over. VCTRL still sees only gates, and stage 0's B-half takes VS through its own
transmission gate, pulled off in standby, as it does VCTRL. Footers: fixed 1.6 um, direct
3 um and shifted 2.5 um (all nfet_01v8; the control footers at l = 0.3 um).

Result. One-band sweep (schematic), gain ratio 1.84 (tt), 2.03 (ss), 1.82 (ff), 1.96 (sf) and
1.98 (fs); at tt 95, 88, 103, 131, 132, 110, 89, 72 MHz/V. The ring deck at tt, ss and ff met
every ring row but the wire ratio, 0.803 at tt. The loop model, with the ring tables of those
runs and every other block from the committed model cases, and the old ICP table, gave 15.9 to
25.8 MHz at tt and 14.4 to 28.5 MHz at ff, with 1.24 and 1.61 dB of peaking.

What it taught. The gain now fits the row. The wire ratio is a property of the band that the
deck judges (the one nearest 625 MHz at VPRESET) and not of the footers: the one-band sweep at
0.85 V gives 0.803 for band 41 and 0.798 for band 42 with either footer split, and the faster
ring had moved the choice from band 42 to band 41.

Attempt 4: fixed footer 1.4 um and a new ICP table (the design)
---------------------------------------------------------------

Change. The fixed footer went from 1.6 to 1.4 um, which slows the ring by about 2% so that band
42 is again the one nearest 625 MHz at VPRESET. The smaller fixed footer raises the share of the
control footers, so the gain rises by about a fifth; the ICP table was re-chosen with
``loop_model icp`` on the three corners to 0x3445 and 0x1122 (codes 5, 4, 4, 3, 2, 2, 1, 1 for
BAND[5:3] = 0 to 7), the code that leaves the most margin to 10 and 30 MHz over every band of each
group at tt, ss and ff.

Result. One-band sweep (schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - gain over 0.45 to 1.25 V, MHz/V
     - largest over smallest
   * - tt
     - 114, 105, 119, 150, 150, 126, 100, 80
     - 1.88
   * - ss
     - 93, 92, 112, 132, 124, 100, 79, 64
     - 2.08
   * - ff
     - 154, 136, 141, 176, 186, 161, 128, 100
     - 1.87
   * - sf
     - 98, 108, 136, 150, 137, 113, 92, 76
     - 1.98
   * - fs
     - 125, 141, 171, 205, 200, 164, 127, 101
     - 2.03

The ring deck (``signoff sim`` of the ring bench, schematic) meets every ring row at the five
corners:

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - sf
     - fs
     - limit
   * - range_low, MHz
     - 297.7
     - 200.2
     - 442.7
     - 310.4
     - 248.5
     - at most 500
   * - range_high, MHz
     - 1208.9
     - 907.8
     - 1621.5
     - 1256.8
     - 1042.4
     - at least 800
   * - band_overlap, %
     - 82.3
     - 78.7
     - 72.5
     - 81.3
     - 86.3
     - at least 15
   * - band_order
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ring_top_preset, MHz
     - 1118.5
     - 820.8
     - 1525.6
     - 1186.8
     - 913.2
     - at least 816
   * - ring_bottom_preset, MHz
     - 324.3
     - 219.9
     - 481.5
     - 339.5
     - 277.4
     - at most 490
   * - ring_span, %
     - 15.9
     - 19.1
     - 13.9
     - 14.5
     - 23.3
     - at least 9
   * - ring_top_step, %
     - 3.16
     - 4.60
     - 4.22
     - 3.01
     - 3.46
     - at most 5
   * - ring_wire_ratio
     - 0.799
     -
     -
     -
     -
     - at most 0.8 (tt)

The charge taken from VCTRL on leaving standby is 10.8 fC at tt (12.1 fC before), and the ring
draws 2.05 mW at tt (1.99 mW before); the follower's own 8 to 35 uA are part of it. The deck
still runs in about 2.5 minutes at tt.

The model bench (``signoff sim`` of the model bench, block decks on the schematic, the same runs
that wrote the model cases) gives, at each lock point, the bandwidth and the peaking:

.. list-table::
   :header-rows: 1

   * - corner
     - search at 500 MHz
     - search at 625 MHz
     - search at 800 MHz
   * - tt
     - band 31, ICP 3: 21.2 / 13.8 MHz
     - band 43, ICP 2: 23.1 / 15.6 MHz
     - band 52, ICP 1: 23.3 / 16.6 MHz
   * - ss
     - band 48, ICP 1: 18.3 / 12.4 MHz
     - band 56, ICP 1: 22.4 / 16.0 MHz
     - band 62, ICP 1: 26.1 / 20.1 MHz
   * - ff
     - band 4, ICP 5: 23.6 / 14.3 MHz
     - band 21, ICP 4: 25.7 / 15.4 MHz
     - band 36, ICP 2: 23.3 / 14.8 MHz

Each cell gives the bandwidth at 0.45 V, then at 1.25 V. Row ``loop_bandwidth`` is met: 13.8
(tt), 12.4 (ss) and 14.3 MHz (ff) at the worst lock point. The peaking is 1.36, 1.20 and 1.62 dB,
above the 1 dB of the stretch row ``peaking``. Relock after standby (173, 195, 155 ns), the loss
of reference rows and the phase-step relock (134, 148, 122 ns) stay met. With every band of every
group in ``loop_model icp`` the table leaves at least 2.3 MHz to either limit (12.35 MHz at tt,
band 32, 1.25 V).

The closed loop still locks on transistors (``signoff sim`` of the loop bench at 625 MHz,
schematic); its model-comparison rows have no figure yet, so the bench exits non-zero:

.. list-table::
   :header-rows: 1

   * - corner
     - preset band
     - lock time, ns
     - hold, ps peak to peak
     - static phase error, ps
     - supply power, mW
   * - tt
     - 42
     - 205.6 (201 before)
     - 1.23
     - 8.1 (8.2 before)
     - 6.84 (6.80 before)
   * - ss
     - 56
     - 263.4 (246 before)
     - 4.24
     - 20.6 (19.4 before)
     - 5.87
   * - ff
     - 21
     - 175.0 (156 before)
     - 0.28
     - 3.2 (3.9 before)
     - 8.13

The thin margins are ``ring_top_preset`` at ss (0.6%) and ``ring_bottom_preset`` at ff (1.7%),
against 2.3% and 2.7% before, because the spread between ss (hot) and ff (cold) grew by about
2.6%. The likely cause is that the shifted footer is well into inversion at VPRESET, where its
current falls with temperature, while the control footer it partly replaces sat near its
threshold, where the current rises with temperature; this was not run apart.

What it taught. The gain ratio of about 2:1 leaves the bandwidth at 1.4 to 1.9:1 between the two
ends, which fits 10 to 30 MHz with one ICP code per group of eight bands. The peaking follows the
bandwidth and is highest at the 1.25 V end; at 1 dB or less it would need the 1.25 V end above
about 20 MHz, and the 0.45 V end would then pass 30 MHz.

Addendum: the top group's ICP entry after the detector's direction change
--------------------------------------------------------------------------

Change. The detector's direction flip-flop now samples FB on REF (L6), which moves the armed
sweep's lock point at ss from about -47 to about -60 ps. The model takes the detector's gain from
the whole-period table in 50 ps steps, and the zero crossing moved into a steeper segment, so the
gain at lock rose by about 16% at ss. ``make cases`` on the merged tree then gave 14.92 to
30.35 MHz at ss: band 62 at 0.45 V, searched at 800 MHz with ICP code 1, passed 30 MHz.

Result. The entry for BAND[5:3] = 7 went from code 1 to code 0 (ICP_TABLE_HIGH 0x0122). The
loop model on the regenerated cases gives 13.64 to 23.08 (tt), 14.92 to 25.94 (ss) and 13.70 to
24.34 MHz (ff), peaking 1.37, 1.08 and 1.68 dB; ``loop_model icp`` leaves at least 2.2 MHz to
either limit over every band that reaches 500 to 800 MHz (band 32 at tt).

What it taught. The model's gain at lock follows where the zero crossing falls on the 50 ps grid
of the whole-period table, so a shift of 13 ps in the lock point moved the bandwidth by 16%. The
ICP table keeps 2.2 MHz of margin for such moves; a finer table near lock would make the model's
gain steadier.

Addendum: the ICP table on the drawn block
------------------------------------------

Change. None kept. After the pump was drawn in slices with the stronger UP drive and the hold
latch sampling the reference watch (design review D1, D4), the model bench ran on the extraction
at tt, ss and ff with their temperature and supply combinations (``signoff sim
signoff/chequad.toml model --corner tt,ss,ff``, tree of 63dae09, the fine sweeps at codes 1 and 3,
D2), and ``loop_model icp`` printed every code's bandwidth at both ends of each band at tt, ss,
ff, ss -40 C and ff 125 C 1.71 V.

Result. At the reset table (0x1222, 0x1231) the bandwidth runs 13.17 to 38.87 (tt), 14.44 to
25.49 (ss) and 18.75 to 43.92 MHz (ff), 14.45 to 36.91 at ss -40 C and 15.79 to 42.07 at ff
125 C 1.71 V (model, extracted pfd_cp); relock at ss -40 C is 197 ns (653 before). No table fits:
with an entry for eight bands the best code leaves -8.65 MHz at entry 5 (bands 40 to 47), and even
an entry for each band misses for bands 26 to 41 and 48 to 49 (band 41 at code 0 runs 13.1 MHz at
ss to 38.7 MHz at ff). Within one band the bandwidth spreads up to three times over the five runs,
where 10 to 30 MHz with 1 MHz of margin allows 2.6 times; code 0 is the lowest current, and a
lower code only scales both ends.

What it taught. The table cannot absorb the spread: the extracted slope near lock is 35% over the
schematic's at ff and 20% at ss (``doc/attempts/pump_slope.rst``), on top of Icp x R at 119 (ss)
to 179 mV (ff) from the bias block and the ring's gain. The repair is in the design: the slope's
corner spread brought back to the schematic's (the pump's drive paths timed alike as drawn), a
pump current that tracks the ring's gain over the corners, or a lower ICP floor with the table
refitted. The table stays fitted to the schematic until then.
