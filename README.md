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

Unless its row names another run, every figure below comes from the clean-clone CI run of
`.ci/run` on dbf6145 (`signoff run signoff/chequad.toml`), whose rows are in
`build/signoff/chequad/spec/values.csv` and whose other figures are in each run's log. The
detector and pump `pfd_cp` is drawn, and every bench that holds it simulates its extraction;
the other blocks are simulated from their schematics with estimated wire loads. Model figures
are from the event-driven loop model with its parameters measured by the block decks at the same
corner. `doc/layout.rst` gives the extracted and schematic figures side by side, each with its
run. signoff's `values.csv` labels these rows `schematic`, because each of their benches also
holds blocks that are not drawn yet (the bias block at least).
`signoff/pending` lists all that is not met or not built.

| quantity | limit | figure | source, run |
|---|---|---|---|
| lock: peak-to-peak phase error, last 100 cycles of a 420-cycle settling run | under 20 ps | 0.266 (tt), 0.953 (ss), 0.909 (ff) ps | extracted `pfd_cp`, whole transistor loop at the reset table's ICP code for 625 MHz (2) with ARM raised 300 ns after STBY falls, the bias block started at its own operating point, `loop` bench |
| lock time from a quarter-period error | | 179 (tt), 257 (ss), 119 (ff) ns | extracted `pfd_cp`, `loop` bench |
| static phase error, untrimmed, with REF from the loop bench's 50 Ohm, 200 fF pad and inverter pair, rising in 85 ps (20 to 80%) at the pin (stretch) | under 25 ps | 2.3 (tt), 8.8 (ss), 13.8 (ff) ps; a slower REF edge, such as a kit `sky130_fd_sc_hd__clkbuf_4` driving the pin, moves the lock point, and the row is then missed at ss and ff (a whole transistor loop run with that driver, not one of the benches, so no figure of it is given) | extracted `pfd_cp`, `loop` bench; the REF edge from the loop's waveforms at tt (97 ps at ss), `doc/model_vs_loop.rst`, Method |
| supply power at 625 MHz, 100 fF per output, tt | under 12 mW | 8.23 mW | extracted `pfd_cp`, `loop` bench |
| lowest frequency, every corner | at most 500 MHz | 310 (tt), 210 (ss), 459 (ff), 322 (sf), 267 (fs) MHz | schematic, `ring` bench |
| highest frequency, every corner | at least 800 MHz | 1204 (tt), 902 (ss), 1616 (ff), 1253 (sf), 1041 (fs) MHz | schematic, `ring` bench |
| smallest band overlap | at least 15% | 58.3% (ff) | schematic, `ring` bench |
| band reversals | 0 | 0 at every corner | schematic, `ring` bench |
| band 63 and band 0 at VPRESET (project rows) | at least 816, at most 490 MHz | 840 (ss), 485 (ff) MHz, the worst corners | schematic, `ring` bench |
| detector and pump slope, smallest step over +-300 ps | at least 0.01 of the mean | 0.395 (ss); 0.345 (ss, mismatch sample 8) | extracted `pfd_cp`, `pfdcp` bench, five corners and 8 mismatch samples at ss |
| dead zone, ss with mismatch | under 10 ps | 0 ps in every sample and at every corner | extracted `pfd_cp`, `pfdcp` bench |
| static offset of the detector and pump, at the cells' pins | | 33.7 (tt), 25.3 (ss), 28.3 (ff), 35.2 (sf), 13.6 (fs) ps; -16.7 to 53.7 ps in the ss samples (design review C7, D1) | extracted `pfd_cp`, `pfdcp` bench at ICP code 4 |
| pump UP/DN mismatch over VCTRL 0.45 to 1.25 V, every code (project rows) | at most 3% | 1.09% (ss, -40 C), 0.94% (ff, 125 C, 1.71 V) | extracted `pfd_cp`, `pump` deck |
| Icp times the filter's R (project rows) | bounds from the bandwidth | 155 (tt), 119 (ss), 179 (ff), 121 (sf, fs), 174 (ss, -40 C), 121 (ff, 125 C, 1.71 V) mV | schematic, `bias` deck |
| loop bandwidth, worst over every band the search can choose and every 0.1 V of 0.45 to 1.25 V | 10 to 30 MHz | lowest 11.94 (tt), 10.63 (ss); highest 30.37 (ff) MHz (missed at ff by 0.37 MHz after eight attempts, listed; design review D6 to D8) | model on the extracted `pfd_cp`, `model` bench |
| the same at the crossings (project rows) | 10 to 30 MHz | 9.86 (ss, -40 C, the lowest; missed, listed), 29.98 (ff, 125 C, 1.71 V, the highest) MHz | model on the extracted `pfd_cp`, `model` bench |
| closed-loop peaking (stretch) | under 1 dB | 1.51 (tt), 1.33 (ss), 1.58 (ff) dB | model on the extracted `pfd_cp`, `model` bench |
| relock after a 100 us standby, worst start phase | under 300 ns | 213 (tt), 239 (ss), 177 (ff); 259 (ss, -40 C), 177 (ff, 125 C, 1.71 V) ns | model on the extracted `pfd_cp`, `model` bench |
| loss of reference flagged | under 1 us | 289 ns at tt, ss and ff | model on the extracted `pfd_cp`, `model` bench |
| frequency drift over 10 us after the flag | under 3% | 0.59 (tt), 0.58 (ss), 0.58 (ff) % | model on the extracted `pfd_cp`, `model` bench |
| relock after an 800 ps phase step in lock (project row) | under 300 ns | 160 (tt), 192 (ss), 150 (ff) ns (design review D9 repaired) | model on the extracted `pfd_cp`, `model` bench |
| the model's static phase error, beside the loop's 2.3, 8.8, 13.8 ps | | 35.7 (tt), 25.0 (ss), 31.2 (ff) ps | model on the extracted `pfd_cp`, `loop` bench |
| parameters against the committed case files (project row) | at most 0.1% | 0 at tt, ss and ff | model bench |
| no HOLD with the reference present, 800 MHz, armed, REF at 30, 50 and 70% duty (project row) | 0 | 21 (-40 C) and 21 (125 C) of 63 phases at ss, all at 30% duty (missed after nine attempts, listed; 19 to 21 at tt, sf and fs in a `signoff sim` of the hold bench at five corners on 63dae09) | extracted `pfd_cp`, `hold` bench |
| pump stopped after the first missing edge, 500 MHz, ss (project row) | under 2 ns | 2.32 (-40 C and 125 C) ns (missed, listed; 2.08 to 2.21 ns at tt, sf and fs in the same `signoff sim`) | extracted `pfd_cp`, `hold` bench |
| charge from a stuck-high reference, 20 cycles, ARM low (project row) | within +-1 fC | -0.43 (tt), -0.50 (ss), -0.57 (ff), -0.56 (sf), -0.61 (fs) fC, from the block's own lock phase (design review D3) | extracted `pfd_cp`, `stuck` bench |
| charge from a reference stopped low, 100 ns, ARM low (project row) | within +-130 fC | -43.3 (tt), -30.9 (ss), -58.1 (ff), -37.6 (sf), -34.4 (fs) fC | extracted `pfd_cp`, `stuck` bench |
| phases with no charge or the long way, armed (project row) | 0 ps | 0 ps at all five corners (design review D9 to D11) | extracted `pfd_cp`, `pfdperiod` bench |
| logic bench failures | 0 | 0 of 17 cases | model around the Verilated logic, `logic` bench |
| sequence and band-search bench failures, lint warnings, latches (project rows) | 0 | 0, 0, 0, 0 | Icarus, Verilator and Yosys, `logic` bench |
| unknown logic outputs after reset | 0 | 0 | Icarus, `reset` bench |
| logic through the kit's stock OpenROAD flow at 50 MHz: route and antenna violations | 0 | 0 and 0 | routed `chequad_ctrl`, sky130hd, `flow` bench |
| the same: setup and hold slack at ss, 100 C, 1.60 V and ff, -40 C, 1.95 V, 5% derate | at least 0 | setup 5.40 and 7.77 ns, hold 0.43 and 0.10 ns (slow, fast) | the flow's own timing on its extraction, the same run |
| the same: logic area | | 25,074 um² of cells | the same run |
| edge spacing after trim, worst of the four, 16 mismatch samples at tt | within 2 degrees | 0.70 to 2.87 degrees, 1 sample over 2 (sample 10; missed, listed) | schematic, `quad` bench |
| the same before trim (stretch) | | 0.35 to 2.28 degrees | schematic, the same run |
| one output's duty skewed by 2.67%, after trim (project row, design review R3) | within 2 degrees | 0.66 degrees | schematic, `quad` bench, the same run's nominal case |
| comparator offset in the 16 samples | | -3.9 to +11.2 mV | schematic, the same run |
| standby: runt pulses on any output, eight request phases, entered and left | 0 | 0 at tt, ss, ff, sf and fs | schematic, `gate` bench |
| standby: highest output level while gated | at most 180 mV | 0.0084 (ss) to 0.087 (fs) mV | schematic, the same runs |
| drawn `pfd_cp`: DRC (the kit's KLayout deck and Magic's full rules), LVS, planted well fault | 0 errors, a match, caught | 0 errors, match, caught (SIGNOFF PASS) | `signoff run signoff/pfd_cp.toml` in the same CI run |
| drawn `pfd_cp`: area, pump capacitors included (stretch) | under 8,000 um2 | 18,530 um2 (missed) | the same run |
| drawn `pfd_cp`: dead zone on the extraction, bias stand-in | under 10 ps | 0 ps at tt, ss and ff | the same run |
| integrated jitter, 100 kHz to 100 MHz, 625 MHz, ideal reference: an estimate from the ring's impulse sensitivity (charge kicks) and each device's noise (`.noise` at the cycle's bias points), through the model's closed-loop transfers | under 8 ps rms at ss | 0.96 ps (ss; ring 0.31, pump and detector 0.75, bias 0.48, filter R 0.20, buffers 0.03 ps); 0.53 (tt), 0.40 (ff) ps; its independent check disagrees on the ring's share (design review D14) | model with ISF and noise decks, extracted `pfd_cp`, `model` bench; `doc/jitter.rst` |
| model against transistors, phase step from a quarter-period error, largest difference a reference cycle over the largest transistor error | at most 20% | 29.9 (tt), 34.4 (ss), 17.2 (ff) % (missed at tt and ss after three attempts, listed; design review D13) | model against the whole transistor loop, extracted `pfd_cp`, `loop` bench; `doc/model_vs_loop.rst` |
| the same after a 2% step of the reference frequency | at most 20% | 36.7 (tt), 23.2 (ss), 29.1 (ff) % (missed after three attempts, listed) | the same runs |

The model runs about 3 million times faster than the transistor loop per simulated microsecond
(0.0012 s/us in the model, about 3,700 s/us for the whole transistor loop's 680 ns settling run
at tt on the extracted `pfd_cp`, 2,518 s, in the same CI run).

The lock transient (extracted `pfd_cp`) and the ring's tuning curves (schematic) at tt, from the
`loop` and `ring` runs of the clean-clone CI run of 26b05b2, whose `loop` and `ring` rows the
run of dbf6145 gave again to the digit, drawn by `make plots`:

![lock at tt](doc/lock_tt.png)
![tuning at tt](doc/tuning_tt.png)

The drawn detector and pump (`make layout`, then `make layout_plot`): the UP and DN sides beside
the top of the pump, the watch, direction, hold and enable logic in two rows above, the MIM
capacitors at the bottom. The floorplan and its figures are in `doc/layout.rst`.

![pfd_cp layout](doc/pfd_cp_layout.png)

## Set-up and use

Two commands do all the set-up on a fresh machine of this project's kind:

| command | what it does |
|---|---|
| `make loop` | builds the measurement programs and runs the typical closed loop (tt, 625 MHz, whole transistor loop), printing its figures |
| `bash .ci/run` | installs what CI uses, builds everything and runs `make test`: the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` and each bench's time |

`make loop` runs the loop bench at tt: the settling run from a quarter-period error and, beside
it, a run through a 2% step of the reference frequency, both on transistors, and the model from
each run's state. It prints the lock, power and static error and the model's agreement, and ends
with status 0 only when every row of the `loop` bench is met at tt; today it ends in `Error 1`,
because `model_phase_step` and `model_frequency_step` are missed (listed in `signoff/pending`).

Other targets: `make bench BENCH=ring CORNER=ss` runs one bench at one corner while designing,
`make cases` regenerates the logic bench's parameter files from the block benches at tt, ss and ff,
`make flow` runs the logic through the kit's stock OpenROAD flow under `build/flow`,
`make logic` runs the logic bench as CI does (the model cases, the Icarus sequence and band-search
benches, lint and synthesis), `make lint`, `make synth`, `make sequence` and `make band_search` run
one part of it, `make reset` runs the reset test, and `make plots` redraws the plots from a run's
folders (installing matplotlib if it is missing).

The project needs these tools, all on this machine's kind: ngspice 45, g++ (C++17), GNU make,
Verilator 5 (the logic inside the loop model, and its lint), Icarus Verilog (the reset test and
the behavioural benches), Yosys with `read_slang` (the logic's synthesis check), OpenROAD-flow-scripts
in `$FLOW_HOME` (the logic's place and route, sky130hd), Magic (the
layout script; `make build` draws the layout), Netgen and KLayout (which `signoff` runs for LVS
and DRC), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only the last line
`SIGNOFF PASS` of `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is listed on `signoff/pending`.

## CI time

Measured by `.ci/run` in a clean clone of dbf6145 on 8 cores, with `signoff run` using every
core and the analog configuration beside it. The whole test run took 4,483 s (75 minutes), of
which the sign-off's spec check took 4,142 s and its faults 237 s. Every process of the run used
522 CPU-minutes (user and system time, the shell's own count). The table sums each run's wall
time. That run ended SIGNOFF OPEN for `chequad`, every failing row being on `signoff/pending`,
and SIGNOFF PASS for `pfd_cp`.

| bench | runs | summed run time | what bounds it |
|---|---|---|---|
| `loop` | 3 (tt, ss, ff) | 8,068 s | the preset deck, the free run and two 680 ns whole transistor loops side by side on the extracted `pfd_cp`, with the model's block decks beside them; each transistor run 2,348 to 2,518 s |
| `quad` | 17 (16 mismatch samples and the duty-skew case, tt) | 5,010 s | ring, gates, buffers, qed and cmp, two CHOP polarities at two code sets, then the edges after trim |
| `model` | 5 (tt, ss, ff and the two crossings) | 4,380 s | the block decks, with the kick and noise decks for the jitter beside them |
| `gate` | 5 | 2,662 s | standby entered and left at eight request phases with the ring running |
| `pfdperiod` | 5 | 2,185 s | two whole-period sweeps, HOLD, ICP table and settled compliance steps |
| `pfdcp` | 16 (five corners, eight mismatch samples at ss; three corners in the analog configuration) | 2,034 s | the 25 ps sweep, then the 1 ps sweep |
| `stuck` | 5 | 1,223 s | the block's own lock phase, then stuck-high and stopped-low reference, ARM low |
| `flow` | 1 | 972 s | the stock OpenROAD flow on the logic, two cores |
| `hold` | 3 | 820 s | false-HOLD sweep at 800 MHz and 30, 50, 70% duty, and the pump stop at 500 MHz, ss |
| `ring` | 5 | 639 s | 64 bands, one control ramp each |
| `bias` | 8 | 598 s | IB_CP and Icp times R at five corners, two crossings and ss at 125 C |
| `pump` | 2 (the crossings) | 311 s | UP and DN currents at every code over 0.45 to 1.25 V |
| `logic`, `reset` | 1 each | 17 s | the model cases, Icarus benches, lint and synthesis; the reset test |
| faults: `stuck`, `bias`, `logic` | 5, 1, 2 | 393 s, 36 s, 14 s | the lag-compensation (layout rebuilt), filter-resistor, band-search and relock-guard faults |

signoff starts the benches in the order of the locked rows, 8 at a time, and the faults run after
the last of them. The run of 26b05b2, on the same circuits and benches, took 3,916 s and 433
CPU-minutes; the `quad` and `gate` benches took 3,291 and 1,809 s there for the same figures,
which points to the machine's speed and load (`doc/attempts/ci_time.rst`).

## Tree

| folder | contents |
|---|---|
| `circuits/` | one block a file, hand-written SPICE on the kit's devices |
| `benches/` | ngspice decks and the closed-loop script |
| `behav/` | behavioural blocks with the same ports, used to close the first loop; never listed, never in CI |
| `rtl/` | the control logic `chequad_ctrl` in SystemVerilog, one module a file |
| `flow/` | the script, configuration and constraints that take the logic through the stock OpenROAD flow |
| `tb/` | the logic's reset test (Icarus), its behavioural benches and the logic bench around the model |
| `model/` | C++17 measurements (`measure/`), the event-driven loop model (`loop/`) and their tests (`tests/`) |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `layout/` | the Magic scripts that draw `pfd_cp` and its pump, and the layout plot's script |
| `doc/` | design review, failures, the control logic's sequences, the layout, plots |
| `tests/` | planted faults (`faults/`) and the logic bench's generated parameter files (`cases/`) |
