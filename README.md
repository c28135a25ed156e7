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
      └─► clkbuf ─► presc16 ─► REF_DIV      bias (beta multiplier): pump current, VPRESET        │
 qed: I toggles, the others sample ─► XOR/XNOR of the chosen test ─► average ─► cmp ─► CMP_OUT ◄───┘

 chequad_ctrl (50 MHz logic): registers, start-up, band search on REF_DIV/FB_DIV, lock, loss of lock
 and of reference (HOLD), standby, edge-spacing trim ─► BAND ICP TRIM STBY GATE_EN SEARCH PRESET
 FREEZE ARM CLR QED_* CMP_CLK; flags READY LOCK LOL LOR BAND_FAIL TRIM_FAIL
```

## Results

Every figure below is from the schematic (no block is drawn yet) and comes from one CI run of
`signoff run signoff/chequad.toml` on this tree, whose figures are in
`build/signoff/chequad/spec/values.csv`. `signoff/pending` lists all that is not met or not built.

| quantity | limit | figure | source, run |
|---|---|---|---|
| lock: peak-to-peak phase error, last 100 cycles | under 20 ps | tt 0.745, ss 3.418, ff 0.102 ps | schematic, whole transistor loop, `loop` bench |
| lock time from a quarter-period error (tt, ss, ff) | | tt 188, ss 246, ff 92 ns | schematic, `loop` bench |
| static phase error, untrimmed (stretch) | under 25 ps | tt 6.3, ss 17.2, ff 3.6 ps | schematic, `loop` bench |
| supply power at 625 MHz, 100 fF per output, tt | under 12 mW | 6.43 mW | schematic, `loop` bench |
| lowest frequency, every corner | at most 500 MHz | 292 (tt), 200 (ss), 433 (ff), 302 (sf), 264 (fs) MHz | schematic, `ring` bench |
| highest frequency, every corner | at least 800 MHz | 1133 (tt), 865 (ss), 1509 (ff), 1189 (sf), 1009 (fs) MHz | schematic, `ring` bench |
| smallest band overlap | at least 15% | 53.0% (ff) | schematic, `ring` bench |
| band reversals | 0 | 0 at every corner | schematic, `ring` bench |
| detector and pump slope, worst step over +-300 ps | at least 0.01 of the mean | 0.49 (ss, mismatch sample 4) | schematic, `pfdcp` bench, five corners and 8 mismatch samples at ss |
| dead zone, ss with mismatch | under 10 ps | 1 ps (ss, mismatch sample 6) | schematic, `pfdcp` bench |
| loop bandwidth, peaking, relock, loss of reference, jitter | | not built | model pending |
| edge spacing after trim, standby gate | | not built | `quad` and `gate` benches pending |
| control logic, its bench, reset test and flow | | not built | pending |

The lock transient and the ring's tuning curves at tt, from developer runs of the same benches on
this tree (`benches/closed_loop.sh` with the tt header), drawn by `doc/plots/plot.py`:

![lock at tt](doc/lock_tt.png)
![tuning at tt](doc/tuning_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make loop` | builds the measurement programs and runs the typical closed loop (tt, 625 MHz, whole transistor loop), printing its figures |
| `bash .ci/run` | installs what CI uses, builds everything and runs `make test`: the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and each bench's time |

`make loop` takes about 35 to 45 minutes. It prints the loop's figures and then ends in
`Error 1`, because `signoff sim` exits non-zero while two rows of the `loop` bench
(`model_phase_step` and `model_frequency_step`, the model against the transistor loop) get no
figure: that comparison is not built yet. The lock, power and static error are printed above the
error.

Other targets: `make bench BENCH=ring CORNER=ss` runs one bench at one corner while designing,
`make cases` regenerates the logic bench's parameter files from the block benches at tt, ss and ff,
`make lint`, `make synth` and `make reset` check the logic, `make logic` runs the logic bench, and
`make plots` redraws the plots from a run's folders (installing matplotlib if it is missing).

The project needs these tools, all on this machine's kind: ngspice 45, g++ (C++17), GNU make,
Verilator 5 (the logic inside the loop model, and its lint), Icarus Verilog (the reset test),
Yosys with `read_slang` (the logic's synthesis check), the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed on `signoff/pending`.

## CI time

Measured by `.ci/run` on 8 cores, with `signoff run` using every core. The whole run took
3,672 s (61 minutes): build and unit tests take seconds, and the rest is the sign-off.

| bench | runs | summed run time | what bounds it |
|---|---|---|---|
| `loop` | 3 (tt, ss, ff) | 6,444 s | the 500 ns whole transistor loop, about 30 minutes a corner |
| `pfdcp` | 13 (five corners, eight mismatch samples at ss) | 8,901 s | about 100 short transients a run |
| `ring` | 5 | 1,088 s | 64 bands at three control voltages |

The loop runs are scheduled after the ring and pfdcp runs, so they set the critical path. A later
session on a two-core machine would need about three times as long.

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
