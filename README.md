# chequad

chequad is the quadrature sampling clock of a four-way time-interleaved 2.5 GS/s ADC, built at
transistor level on the open SKY130 kit (1.8 V, 5% either way, -40 to 125 C). It is a
divider-less charge-pump PLL. A four-stage pseudo-differential ring locks to a 500 to 800 MHz
reference at its own rate and hands the ADC the rising edges I, Q, IB and QB, 90 degrees apart.
Its detector is reset-free and open-loop, with separate UP and DOWN cells, and drives a pump whose
PMOS sources are bulk-driven, each in its own n-well, so that the two currents stay matched over
the control range.

```
 REF ─┬─► pfd_cp ─────────────── VCTRL ──► ring (4 pseudo-differential stages, BAND[5:0])
      │   UP = pfd_cell(REF, FB)   ▲          │ eight buffered phases
      │   DN = pfd_cell(FB, REF)   │          ├─ P0 P90 P180 P270 ─► outgate ─► outbuf(TRIM) ─► CK_I CK_Q CK_IB CK_QB
      │   cp (bulk-driven PMOS)   lpf (R, C1, C2; SEARCH, PRESET)                                   │
      │   hold (missing-edge latch, FB270)    ├─ P0 ─► clkbuf ─► FB ─► pfd_cp, presc16 ─► FB_DIV     │
      │                                       └─ P270 ─► clkbuf ─► FB270 ─► hold                    │
      └─► clkbuf ─► presc16 ─► REF_DIV      bias (beta multiplier, V/R pump reference), VPRESET  │
 qed: I toggles, the others sample ─► XOR/XNOR of the chosen test ─► average ─► cmp ─► CMP_OUT ◄───┘

 chequad_ctrl (50 MHz logic): registers, start-up, band search on REF_DIV/FB_DIV, lock, loss of lock
 and of reference (HOLD), standby, edge-spacing trim ─► BAND ICP TRIM STBY GATE_EN SEARCH PRESET
 FREEZE ARM CLR QED_* CMP_CLK; flags READY LOCK LOL LOR BAND_FAIL TRIM_FAIL
```

## Results

Every figure below comes from one CI run of `signoff run signoff/chequad.toml` on this tree (the
clean-clone run of `.ci/run` timed below), whose rows are in `build/signoff/chequad/spec/values.csv`
and whose other figures are in each run's log. Transistor figures are from the schematic (no block
is drawn yet); model figures are from the event-driven loop model with its parameters measured by
the block decks at the same corner. `signoff/pending` lists all that is not met or not built.

| quantity | limit | figure | source, run |
|---|---|---|---|
| lock: peak-to-peak phase error, last 100 cycles | under 20 ps | 1.00 (tt), 2.40 (ss), 1.41 (ff) ps | schematic, whole transistor loop, `loop` bench |
| lock time from a quarter-period error | | 185 (tt), 240 (ss), 165 (ff) ns | schematic, `loop` bench |
| static phase error, untrimmed (stretch) | under 25 ps | 8.2 (tt), 20.9 (ss), 2.9 (ff) ps | schematic, `loop` bench |
| supply power at 625 MHz, 100 fF per output, tt | under 12 mW | 6.82 mW | schematic, `loop` bench |
| lowest frequency, every corner | at most 500 MHz | 298 (tt), 200 (ss), 443 (ff), 310 (sf), 249 (fs) MHz | schematic, `ring` bench |
| highest frequency, every corner | at least 800 MHz | 1209 (tt), 908 (ss), 1622 (ff), 1257 (sf), 1042 (fs) MHz | schematic, `ring` bench |
| smallest band overlap | at least 15% | 72.5% (ff) | schematic, `ring` bench |
| band reversals | 0 | 0 at every corner | schematic, `ring` bench |
| band 63 and band 0 at VPRESET (project rows) | at least 816, at most 490 MHz | 821 (ss), 482 (ff) MHz, the worst corners | schematic, `ring` bench |
| detector and pump slope, smallest step over +-300 ps | at least 0.01 of the mean | 0.358 (fs); 0.442 (ss, mismatch sample 5) | schematic, `pfdcp` bench, five corners and 8 mismatch samples at ss |
| dead zone, ss with mismatch | under 10 ps | 0 ps in every sample | schematic, `pfdcp` bench |
| loop bandwidth, worst of both ends of the searched band | 10 to 30 MHz | 13.6 to 23.1 (tt), 14.9 to 25.9 (ss), 13.7 to 24.3 (ff) MHz; the worst against the limits 13.6, 25.9, 13.7 MHz | model, `model` bench |
| closed-loop peaking (stretch) | under 1 dB | 1.37 (tt), 1.08 (ss), 1.68 (ff) dB, at the 1.25 V end | model, `model` bench |
| relock after a 100 us standby, worst start phase | under 300 ns | 177 (tt), 223 (ss), 157 (ff) ns | model, `model` bench |
| loss of reference flagged | under 1 us | 289 ns at tt, ss and ff | model, `model` bench |
| frequency drift over 10 us after the flag | under 3% | 0.86 (tt), 1.05 (ss), 0.85 (ff) % | model, `model` bench |
| relock after an 800 ps phase step in lock (project row) | under 300 ns | 136 (tt), 149 (ss), 125 (ff) ns | model, `model` bench |
| no HOLD with the reference present, 800 MHz, armed (project row) | 0 | 0 at ss, 125 C and -40 C | schematic, `hold` bench |
| pump stopped after the first missing edge, 500 MHz, ss (project row) | under 2 ns | 1.94 ns | schematic, `hold` bench |
| charge from a stuck-high reference, 20 cycles, ARM low (project row) | within +-1 fC | at most 0.067 fC (fs) | schematic, `stuck` bench |
| charge from a reference stopped low, 100 ns, ARM low (project row) | within +-130 fC | -54.5 to -58.4 fC | schematic, `stuck` bench |
| phases with no charge or the long way, armed (project row) | 0 ps | 0 at tt, ss, ff, sf, fs | schematic, `pfdperiod` bench |
| logic bench failures | 0 | 0 of 14 cases | model around the Verilated logic, `logic` bench |
| unknown logic outputs after reset | 0 | 0 | Icarus, `reset` bench |
| jitter, model against transistors, edge spacing after trim, standby gate, flow | | not built | pending |

The model runs about 2.1 million times faster than the transistor loop per simulated microsecond
(0.0016 s/us in the model, 3,480 s/us for the whole transistor loop's 501 ns settling run at tt,
in the same CI run).

The lock transient and the ring's tuning curves at tt, from the `loop` and `ring` runs of the same CI
run (schematic), drawn by `make plots`:

![lock at tt](doc/lock_tt.png)
![tuning at tt](doc/tuning_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make loop` | builds the measurement programs and runs the typical closed loop (tt, 625 MHz, whole transistor loop), printing its figures |
| `bash .ci/run` | installs what CI uses, builds everything and runs `make test`: the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and each bench's time |

`make loop` takes about 36 minutes. It prints the loop's figures and then ends in
`Error 1`, because `signoff sim` exits non-zero while two rows of the `loop` bench
(`model_phase_step` and `model_frequency_step`, the model against the transistor loop) get no
figure: that comparison is not built yet. The lock, power and static error are printed above the
error.

Other targets: `make bench BENCH=ring CORNER=ss` runs one bench at one corner while designing,
`make cases` regenerates the logic bench's parameter files from the block benches at tt, ss and ff,
`make logic` runs the logic bench as CI does (the model cases, the Icarus sequence and band-search
benches, lint and synthesis), `make lint`, `make synth`, `make sequence` and `make band_search` run
one part of it, `make reset` runs the reset test, and `make plots` redraws the plots from a run's
folders (installing matplotlib if it is missing).

The project needs these tools, all on this machine's kind: ngspice 45, g++ (C++17), GNU make,
Verilator 5 (the logic inside the loop model, and its lint), Icarus Verilog (the reset test and
the behavioural benches), Yosys with `read_slang` (the logic's synthesis check), the SKY130 kit
under `$PDK_ROOT`, and `signoff`, the sign-off command. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed on `signoff/pending`.

## CI time

Measured by `.ci/run` in a clean clone on 8 cores, with `signoff run` using every core. The whole
test run took 3,173 s (53 minutes), of which the sign-off's spec check took 2,641 s and its faults
471 s; build and unit tests take under two minutes. Every process of the run used 265 CPU-minutes
(user and system time, the shell's own count), under the 300 we aim at, but the run is over the
45 minutes we aim at (the hard limit is 120). The table sums each run's wall time.

| bench | runs | summed run time | what bounds it |
|---|---|---|---|
| `loop` | 3 (tt, ss, ff) | 5,777 s | the preset deck, the free run and the 501 ns whole transistor loop, 29 to 36 minutes a corner |
| `pfdcp` | 13 (five corners, eight mismatch samples at ss) | 2,716 s | the 25 ps sweep, then the 1 ps sweep, 186 to 270 s a run (the last two beside the model runs) |
| `pfdperiod` | 5 | 1,881 s | two whole-period sweeps, HOLD, ICP table and compliance |
| `model` | 3 | 1,561 s | the whole-period detector deck beside the ring, filter, trim and detector-gain decks; the model itself takes seconds |
| `ring` | 5 | 1,173 s | 64 bands, one control ramp each |
| `stuck` | 5 | 1,116 s | stuck-high and stopped-low reference, ARM low |
| `hold` | 3 | 369 s | false-HOLD sweep at 800 MHz and the pump stop at 500 MHz, ss |
| `bias` | 2 | 163 s | IB_CP headroom at ss, hot and cold |
| `logic`, `reset` | 1 each | 5 s | |
| faults: `pfdcp`, `model`, `logic` | 5, 3, 1 | 658 s, 693 s, 2 s | the lag-compensation, filter-resistor and band-search faults |

signoff starts the benches in the order of the locked rows, 8 at a time, so the loop runs begin
after the ring and pfdcp runs (7 to 8 minutes in) and the faults only after the last loop run:
the critical path is about 8 + 36 + 8 minutes. The model bench runs its two longest decks side by
side, so each fault round of two model runs takes under 4 minutes. The loop's cost is its time
points (the 20 ps step and the edges) over about 1,600 transistors, and it slows by about half
while seven other simulations share the machine's memory: the ff loop advanced about 5 s a ns in
its first 20 minutes and 3 s a ns once it ran beside the other two loops alone. The attempts to
bring the run under 45 minutes are in `doc/attempts/ci_time.rst`. A later session on a two-core
machine would need about two and a half hours.

## Tree

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices |
| `benches/` | ngspice decks and the closed-loop script |
| `behav/` | behavioural blocks with the same ports, used to close the first loop; never listed, never in CI |
| `rtl/` | the control logic `chequad_ctrl` in SystemVerilog, one module a file |
| `tb/` | the logic's reset test (Icarus), its behavioural benches and the logic bench around the model |
| `model/` | C++17 measurements (`measure/`), the event-driven loop model (`loop/`) and their tests (`tests/`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, failures, the control logic's sequences, plots |
| `tests/` | planted faults (`faults/`) and the logic bench's generated parameter files (`cases/`) |
