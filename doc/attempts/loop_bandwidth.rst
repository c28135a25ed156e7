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

Attempt 5: control footers resized for a flatter gain
------------------------------------------------------

Aim. The loop model now judges the bandwidth at every 0.1 V from 0.45 to 1.25 V, so the ring's
gain must be flat over the whole range and not only alike at its two ends. We read the gain from
the ring deck's own tuning table as kappa(V) = (1/f) df/dV, a central difference over 0.2 V
divided by the band's frequency at 0.45 V, for every band that reaches 500 to 800 MHz. The aim was
kappa within 1.3:1 over the nine points at tt, ss, ff, ss -40 C and ff 125 C 1.71 V, and about
0.11 to 0.15 per volt (a span of 9 to 12%). The design gave 1.9 to 2.2:1 with a peak near 0.85 V,
where the direct and the shifted footers overlap.

Change. Three changes were run first with the ring deck at tt, ss -40 C and ff 125 C 1.71 V
(schematic, the design of attempt 4 with the change), each as the largest over smallest kappa
over the bands that reach 500 to 800 MHz:

.. list-table::
   :header-rows: 1

   * - change
     - tt
     - ss -40 C
     - ff 125 C 1.71 V
   * - none (the design of attempt 4)
     - 1.97
     - 1.94
     - 2.15
   * - both control footers over a 0.7 kOhm high-resistance poly resistor (w = l = 1 um)
     - 2.23
     - 1.86
     - 2.38
   * - the shifted footer alone over the same resistor
     - 1.97
     - 3.03
     - 2.18
   * - follower load 11 instead of 21 kOhm
     - 1.84
     - 1.75
     - 2.01

The resistors lowered the gain but kept the peak, and at ss -40 C the shifted footer's resistor
deepened the dip at 0.65 V. To size the footers we then fitted each condition's table of the
design, band 42, as f = 1/(a + b/I), with I the DC current of one half's three footers with their
drain held at 0.2 V. The fit holds within 0.7% from 0.35 to 1.35 V at tt, ss -40 C and ff 125 C
1.71 V. We searched the footer sizes, the follower load and the source resistors on this fit at
the seven conditions, with the frequency at VPRESET held within 1% at tt, not lower at ss and not
higher at ff (the margins of the preset rows). The search and its DC decks were scratch work
outside the repository. The sizes kept:

.. list-table::
   :header-rows: 1

   * - device
     - before
     - now
   * - fixed footer
     - 1.4 / 0.15 um
     - 1.6 / 0.15 um
   * - direct control footer
     - 3 / 0.3 um
     - 2 / 0.3 um
   * - low-threshold direct footer, same gate (new)
     - none
     - 0.5 / 0.35 um
   * - shifted control footer
     - 2.5 / 0.3 um
     - 2 / 0.3 um
   * - follower load
     - 21 kOhm (l = 20 um)
     - 11 kOhm (l = 10 um)

The low-threshold footer turns on about 0.1 V before the standard one and fills the dip where the
shifted footer fades when cold. Stage 0's B half takes it on VC0 like its other direct footer, so
the standby scheme is unchanged. The stronger follower runs 12 to 58 uA over the range at tt.

Result. Ring deck (``signoff sim -j 3 signoff/chequad.toml ring --corner tt,ss,ff,sf,fs
--samples 0``, and ``--corner ss --at temp=-40`` and ``--corner ff --at temp=125 --at vdd=1.71``,
schematic), before on the tree of bdfd090 and after on that of 863414f. Kappa in 1/V at 0.45, 0.65,
0.85, 1.05 and 1.25 V for the band named, then the largest over smallest kappa over the nine points
and every band that reaches 500 to 800 MHz, then the smallest span:

.. list-table::
   :header-rows: 1

   * - run
     - band
     - kappa before
     - kappa now
     - ratio before
     - ratio now
     - span before, now
   * - tt
     - 41
     - 0.208 0.220 0.266 0.213 0.136
     - 0.124 0.139 0.176 0.151 0.106
     - 1.97
     - 1.71
     - 15.9%, 11.0%
   * - ss (125 C, 1.71 V)
     - 55
     - 0.236 0.280 0.337 0.253 0.159
     - 0.144 0.172 0.217 0.176 0.122
     - 2.13
     - 1.81
     - 19.2%, 13.0%
   * - ff (-40 C, 1.89 V)
     - 19
     - 0.198 0.188 0.221 0.187 0.115
     - 0.114 0.117 0.149 0.132 0.090
     - 1.93
     - 1.71
     - 13.9%, 9.5%
   * - ss -40 C
     - 54
     - 0.248 0.150 0.195 0.173 0.135
     - 0.135 0.101 0.136 0.133 0.107
     - 1.94
     - 1.53
     - 12.8%, 9.4%
   * - ff 125 C 1.71 V
     - 36
     - 0.200 0.282 0.325 0.236 0.155
     - 0.135 0.177 0.203 0.159 0.113
     - 2.15
     - 1.84
     - 18.6%, 12.4%
   * - sf
     - all
     -
     -
     - 2.02
     - 1.79
     - 14.6%, 10.2%
   * - fs
     - all
     -
     -
     - 2.95
     - 1.76
     - 23.2%, 15.6%

Every ring row stays met at the five corners (after, with attempt 4's figures in brackets where
they moved): ``ring_top_preset`` 839.7 MHz at ss (820.8), ``ring_bottom_preset`` 484.6 MHz at ff
(481.5), ``ring_span`` 9.50% at ff (13.9), ``ring_top_step`` 4.68% at ss (4.60),
``ring_wire_ratio`` 0.7989 at tt (0.7988, band 42 still nearest 625 MHz), range_low 459.4 MHz at
ff, range_high 901.8 MHz at ss, band_overlap at least 58.3%, band_order 0. The ring draws 2.09 mW
at tt (2.05 before) and takes 10.3 fC from VCTRL on leaving standby (10.8 before). The gate and
quad benches at tt (``signoff sim -j 2 signoff/chequad.toml gate quad --corner tt --samples 0``,
schematic, tree of 514076c) keep their rows: no runt, a gated output at most 0.016 mV, and an
edge-spacing error of 0.66 degrees with a 2.67% duty skew applied.

The model bench on the extracted pfd_cp (``signoff sim -j 3 signoff/chequad.toml model --corner
tt,ss,ff --samples 0``, tree of 514076c, which is 863414f merged with main at 361cb1b) gives, with
the ICP table as it stands:

.. list-table::
   :header-rows: 1

   * - run
     - bandwidth over the lock points, MHz
     - peaking, dB
     - relock, ns
   * - tt
     - 12.04 to 35.93 (14.94 to 50.04)
     - 1.57 (1.39)
     - 187 (161)
   * - ss
     - 9.96 to 31.26 (12.47 to 43.12)
     - 1.38
     - 253 (199)
   * - ff
     - 15.11 to 42.99 (18.54 to 58.74)
     - 1.55 (1.36)
     - 173 (143)
   * - ss -40 C
     - 10.73 to 28.55 (13.07 to 45.34)
     - 1.26
     - 245 (211)
   * - ff 125 C 1.71 V
     - 13.34 to 44.43 (17.2 to 64.87)
     - 1.62 (1.53)
     - 365 (307)

The figures in brackets are the attempt 4 ring in the same loop: the same runs' parameter files
with the ring table and standby charge replaced by those of the ring deck runs on bdfd090, through
``loop_model figures``. At ss the phase-step relock does not settle within its limit with the new
ring (the model exits with an error and the ss rows have no figure), where the attempt 4 ring
relocks in 148 ns. The run of the fast-hot rows at ss, 125 C, 1.71 V is the same condition and
fails alike. The lowest bandwidth at ss fell from 12.5 to 10.0 MHz because the table's codes were
chosen for the larger gain. Relock at ff 125 C 1.71 V is over its 300 ns with either ring.

``loop_model icp`` on the five runs of the bandwidth rows (bands judged: tt 30 to 53, ss 46 to 63,
ff 2 to 36, ss -40 C 46 to 61, ff 125 C 1.71 V 21 to 49; for the attempt 4 ring those of the CI
run of 6f744c5: 30 to 53, 47 to 63, 2 to 37, 46 to 62, 23 to 50), with the best code for each
group of eight bands over every point from 0.45 to 1.25 V:

.. list-table::
   :header-rows: 1

   * - bands
     - attempt 4 ring: code, MHz, margin
     - now: code, MHz, margin
   * - 0 to 7
     - 0, 13.24 to 26.77, 3.23
     - 1, 13.36 to 23.29, 3.36
   * - 8 to 15
     - 0, 14.09 to 29.46, 0.54
     - 1, 14.16 to 25.45, 4.16
   * - 16 to 23
     - 0, 12.03 to 33.33, -3.33
     - 1, 11.75 to 28.50, 1.50
   * - 24 to 31
     - 0, 10.34 to 37.30, -7.30
     - 0, 8.50 to 26.01, -1.50
   * - 32 to 39
     - 0, 10.73 to 42.36, -12.36
     - 0, 8.76 to 28.77, -1.24
   * - 40 to 47
     - 0, 9.00 to 39.85, -9.85
     - 0, 7.33 to 26.36, -2.67
   * - 48 to 55
     - 0, 9.56 to 43.13, -13.13
     - 0, 7.70 to 28.01, -2.30
   * - 56 to 63
     - 1, 12.14 to 32.12, -2.12
     - 1, 11.75 to 26.81, 1.75

Within a group the bandwidth now spreads 1.7 to 3.6 times (2.0 to 4.5 before). With the code
chosen for each reference bin, as the logic now does, the best code per bin gives 2.63 to
2.86 times and a worst margin of -0.53 MHz (codes 2, 2, 1, 1, 1, 0, 0, 0 for bins 0 to 7),
against 3.11 to 3.31 times and -13.13 MHz for the attempt 4 ring, where code 0 was already too
strong for every bin. The ICP table was not changed.

What it taught. Each footer works mostly in triode, where its current is linear in its gate
voltage, and the ring's frequency follows f = 1/(a + b/I) with the fixed part a about 70% of the
period at 0.45 V (66 to 74% over the three fitted runs). For a flat df/dV the footers' current must therefore rise faster at the top of
the range, by about 1.7 times in slope from 0.45 to 1.25 V. The direct footers add slope only
where they turn on and the shifted one loses slope as VS nears the supply, so every mix of the two
gives a peak near 0.85 V (ss -40 C aside) and a fall of 40 to 45% from there to 1.25 V. On the
fitted model the best mix we found stays at about 1.65 to 1.75:1, with or without source
resistors or a third footer on VCTRL shifted down by an NMOS follower. The change brings the span
to 9.4 to 15.6% (12.8 to 23.2% before) and the gain near the aim's level, but not its flatness. A
flat gain needs a control whose current grows faster than linearly toward 1.25 V at every corner,
such as a V-to-I converter with a convex transfer into the stages, which was not tried. The ICP
table must be refitted to the lower gain before the loop rows can be judged again.

The rest of the spread is not the ring's. Over the judged points of the same model runs, the
bandwidth at code 0 over the ring's gain at that point is 0.13 (ss), 0.17 (tt, ss -40 C and
ff 125 C 1.71 V) and 0.25 MHz per MHz/V (ff), so ff stands 1.9 times over ss from the detector,
pump, bias and filter alone. For alike bandwidths the ring would need that much more gain at ss
than at ff, where it now has about 1.4 times.

Attempt 6: the pump code from the reference's frequency bin
-----------------------------------------------------------

Change. The logic takes the pump code from the reference's frequency, not from the band
(design review D7, ``doc/logic.rst``): a count window is 2048 reference periods, its length in
``clk`` cycles picks one of eight bins about 6% apart, and the table's entry k is the code for
bin k. The model judges each lock point (every band the search can choose, every 0.1 V) at the
code of the reference's bin there, and at both codes where a window can land on either side of a
bin's edge; ``loop_model icp`` prints every code's bandwidth at each judged point with its bins.

Result. On the model runs of the attempt 5 ring (tree 514076c, extracted ``pfd_cp``, the five
conditions) the best code for each bin gives a spread of 2.63 to 2.86 times within a bin and a
worst margin of -0.53 MHz (codes 2, 2, 1, 1, 1, 0, 0, 0), where groups of eight bands gave 1.7 to
3.6 times and -2.67 MHz. On the attempt 4 ring the bins gave 3.11 to 3.31 times; with that ring's
gain made linear in a scratch copy of its parameters, 1.72 to 1.82 times (groups of bands: up to
2.39).

What it taught. Within one corner the bins hold the bandwidth tight; what is left is the ring's
gain over the control range (the peak near 0.85 V against the fall at 1.25 V) and the corners'
own spread, ss at 125 C lowest and ff at -40 C highest. Bins 2 and 5 fell between two codes of
the pump's ladder (design review D8).

Attempt 7: an even code ladder and the table refitted
-----------------------------------------------------

Change. The pump's code legs became 8.6, 4.3 and 2.2 uA on the 20.7 uA base (tt), so the codes
run 20.7 to 35.6 uA in steps of about 2.2 uA (design review D8; a first try with 8.4, 4.2 and
2.1 uA drawn legs gave 20.7, 23.4, 25.0, 27.7, 28.4, 31.0, 32.7 and 35.3 uA, uneven, and was
resized). ``signoff run signoff/pfd_cp.toml`` passes with the new legs (LVS, DRC, dead zone, the
n-well fault). The model bench ran on the extraction at the five conditions (``signoff sim -j 6
signoff/chequad.toml model --samples 0``, tree of eb14383 but for the table's entry 6), and the
table was refitted to the bins on those runs: ICP_TABLE_LOW 0x2345 and ICP_TABLE_HIGH 0x0112,
codes 5, 4, 3, 2, 2, 1, 1, 0 for bins 0 to 7.

Result (model, extracted ``pfd_cp``, ``loop_model figures`` on those runs with the final table):

.. list-table::
   :header-rows: 1

   * - run
     - bandwidth, MHz
     - worst point
     - relock after standby, ns
     - phase step, ns
   * - tt
     - 12.04 to 25.36
     - band 37 at 1.25 V
     - 185
     - 158.2
   * - ss (125 C, 1.71 V)
     - 9.74 to 22.09
     - band 51 at 1.25 V
     - 253
     - not settled (500 MHz, -800 ps)
   * - ff (-40 C, 1.89 V)
     - 14.63 to 29.99
     - band 32 at 0.95 V
     - 173
     - 141.8
   * - ss -40 C
     - 10.44 to 19.11
     - band 51 at 1.25 V
     - 241
     - 224.2
   * - ff 125 C 1.71 V
     - 12.93 to 29.51
     - band 26 at 0.85 V
     - 317
     - 140.8

``loop_bandwidth`` is met at tt and ff (by 0.01 MHz at ff) and missed at ss by 0.26 MHz; both
crossing rows are met (10.44 and 29.51 MHz). Within each bin the bandwidth still spreads 2.70 to
2.85 times over the five runs, so no code keeps 1 MHz of margin; with a code exactly where each
bin needs it the margins would be 0.8 to 1.3 MHz. Per bin the lowest point is ss at 1.25 V and
the highest ff or ff 125 C 1.71 V near 0.85 V. Scaling each run's bandwidth by a pump reference
with less or more temperature slope than the bias block's (a scratch sum on the same points)
made it worse either way: less slope lowers ss -40 C below 10 MHz, more raises ff.

Two relock rows got worse with the lower loop gain: relock after standby at ff 125 C 1.71 V takes
317 ns (151 ns in the CI run of 6f744c5), at the restart phases that begin near half a period
(500 MHz, phases 1 and 2 of 32: 317 and 223 ns; 625 MHz, phase 25: 273 ns), and at ss a -800 ps
step at 500 MHz leaves the loop at a second stable point, 786 ps late, with LOCK held: the armed
whole-period curve at ss (code 0 and 5 alike) gives -1.6 fC at 650 ps between +5.1 fC at 600 ps
and +9.2 fC at 700 ps, and 786 ps at 500 MHz maps onto 657 ps of the 625 MHz sweep (design
review D9). The curve had the same dip in the CI run of 6f744c5; the faster loop then crossed it.

What it taught. With the ring's gain flatter, the frequency bins and an even ladder bring the
bandwidth inside 10 to 30 MHz at four of the five runs and within 0.26 MHz at ss; the rest needs
a pump current that follows the process, lower at ff and higher at ss (the detector, pump and
bias give ff 1.9 times ss's bandwidth for the same ring gain, attempt 5), or a ring gain flat to
1.3:1. The lower loop gain exposes the detector's blind phases near half a period
(``pd_no_blind_armed``), which now set two relock rows.

Attempt 8: the table refitted after the detector's repair
---------------------------------------------------------

Change. The detector cells, the seen latch's clear and the direction flip-flop were repaired for
design review D9 to D11 (``doc/failures.rst``), which raised the detector's charge near lock at
ff more than at ss. With the table of attempt 7 the model bench (``signoff sim -j 5
signoff/chequad.toml model --samples 0``, five runs on the extraction) gave 12.29 to 25.88 MHz
(tt), 11.01 to 24.84 (ss), 15.01 to 31.51 (ff), 10.23 at ss -40 C and 31.29 at ff 125 C 1.71 V:
the miss moved from ss to ff. ``loop_model icp`` over those five runs (scratch fit, each bin's code
with the largest worst-case distance from 10 and 30 MHz) gave codes 4, 3, 3, 2, 1, 1, 0, 0 for bins
0 to 7, ICP_TABLE_LOW 0x2334 and ICP_TABLE_HIGH 0x0011, with a worst distance of -0.33 MHz (bin 7
at code 0, the ladder's floor) and -0.15 and -0.07 MHz in bins 4 and 5. A scratch scan of a
common scale on every code (a pump reference 85 to 110% of today's, bandwidth taken as
proportional to the current) found no scale with every bin inside: the best, 85%, reaches 0.00
MHz, since each bin's bandwidth spreads 2.83 to 2.87 times over the five runs against the 3 times
that 10 to 30 MHz allow, and the codes are about 8% apart.

Result (model, extracted ``pfd_cp``, the same bench rerun with the refitted table, whose fine
sweeps now run at codes 0 and 4):

.. list-table::
   :header-rows: 1

   * - run
     - bandwidth, MHz
     - worst point
     - relock after standby, ns
     - phase step, ns
   * - tt
     - 11.95 to 24.94
     - band 31 at 1.25 V
     - 213
     - 160.2
   * - ss (125 C, 1.71 V)
     - 10.64 to 24.84
     - band 47 at 1.25 V
     - 239
     - 192
   * - ff
     - 14.66 to 30.33
     - band 36 at 0.85 V
     - 177
     - 149.8
   * - ss -40 C
     - 9.86 to 18.13
     - band 53 at 1.25 V
     - 259
     - 216.2
   * - ff 125 C 1.71 V
     - 13.01 to 29.98
     - band 49 at 0.85 V
     - 177
     - 145.6

``loop_bandwidth`` is missed at ff by 0.33 MHz and ``loop_bandwidth_slow_cold`` by 0.14 MHz;
``loop_bandwidth_fast_hot`` is met by 0.02 MHz. Every relock row is met, the phase step settles at
every run. What it taught: with the detector's blind phases gone the relock rows no longer bind,
and the bandwidth rows are set by the spread within a bin alone; the repair remains a pump current
that follows the process or a ring gain flatter than 1.5:1, as attempt 7 found.
