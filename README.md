# qpll

qpll is an 800 MHz quadrature clock PLL for a multi-lane serial receiver on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 16 and delivers I and Q clocks at 600 to 800 MHz, each driving 200 fF, for the half-rate samplers of 1.6 Gb/s lanes. The oscillator is a two-stage differential RC ring whose stages are loaded by cross-coupled latches and switched triode resistors, so the quadrature phases come from the ring itself. Coarse bands switch the triode resistors, fine tuning steers the latch tail current, and a replica bias holds the ring's common mode and swing. A tri-state PFD, a current-steering charge pump with a 5-bit current DAC and a passive second-order filter close the loop through a TSPC 2/3 prescaler and a static program counter, and CML-to-CMOS buffers with a 6-bit load trim carry the phases out. The controller qpll_ctrl, in SystemVerilog, sequences start-up, searches the band, measures the oscillator gain to set the pump current, detects lock and trims the quadrature.

```
 ref_in ─► ref_buffer ─ref_clk─► pfd ─up/dn─► charge_pump ─vctrl─┬─► ring_core ═I═► cml_to_cmos ─► clk_i ─► prescaler
                                  ▲               ▲ icp           │      ║  ▲         trim_i            │
                                  │               │          loop_filter ╚Q═► cml_to_cmos ─► clk_q      │ pre_out
                                  │               │                     replica_bias  trim_q    │       │
                                  └──────────fb_clk─── program_counter ◄────────────────────────┼───────┘
                                                  │                       iq_detector ◄─────────┘ (clk_i, clk_q)
 bias_gen: unit currents, vmid, vlo, vhi          └── qpll_ctrl (RTL): sequencer, band search, pump gain, lock, trim
```

## Known failures

- Jitter misses its limit at every corner: the model bench estimates 21.0 to 22.6 ps against 12 ps, almost all of it from the ring's own phase noise (−84 to −85 dBc/Hz at 1 MHz). Three recorded attempts, the five-times ring core, a filter on the ring's tail bias and a larger replica OTA, reached 18.4 ps at best, and the two bias-noise changes were not kept. Halving the ring's own noise needs about twice its charge, beyond its share of the power budget in the plan, so the row stays missed with its best figure.
- Duty cycle before trim under mismatch misses at tt: three sigma of the worse output spans 47.25 to 50.41% over 20 samples, against 47.5 to 52.5%. After three recorded attempts, every sizing of the buffer moves ss_hot 1.2 to 1.4 times as far as tt, so sizing cannot centre both corners, and the row stays missed with its best figure. These figures are from the schematic ring. On the extracted ring core the ss_hot samples fail the row.
- The quadrature detector's offset after chopping reaches 0.47° under mismatch against the 0.3° in its budget, although every sample meets the ±2° row after trim.
- Under one seed, the decks of a quad bench sample each draw their own mismatch, so a band is searched on one ring and measured on another.
- At ff_cold and N = 12, one of five mismatch samples run by hand ends a chop-state trim search at the bank edge, so the trim's full scale is short there, and that case is not yet a bench row.
- The whole-transistor settle (`make settle`) did not meet its settling rule within its 82 cycles at ss_hot and ff_cold, on the design before the ring was re-sized.
- At ss_hot band 24 runs 0.09% below band 23, so the bands_rising row misses there. Band 24 sets bits 4 and 3 and band 23 bits 4, 2, 1 and 0, and with bit 4 set the MOS bit 3 no longer outweighs the bits below it there, so the fix needs a new ring sizing with bits 2 and 3 further above binary. The bands that reach 600 to 800 MHz at ss_hot are 0 to 13, below that carry.
- The ring core is drawn and signed off in its own configuration, but the loop's benches still simulate its schematic, so no other row has its extracted figure yet. Run by hand on the extracted core (`make tuning-extracted`), the ring keeps 0.64 to 0.78 of its schematic speed, and at ss_hot every carry into bits 2 and 3 runs backwards at the low end of the window, so the band bank must be re-weighted before the loop moves to the extracted core.
- The controller has not been through the flow.
- CI takes 39.3 minutes wall and 219.5 CPU minutes on 8 cores (`.ci/run` at commit 5bc232d), 43.5 and 221.7 in a second run at bebd996, and 50.8 and 277.7 in a third at 28df35b, where every deck ran about a quarter slower, over the 45 minutes that CI may take and the 30 minutes and 150 CPU minutes aimed at. With the ring core's own configuration added, `.ci/run` at 1584aeb took 46.0 minutes and 254.7 CPU minutes, and at 1fd0717 45.1 and 244.9, with the loop bench at ff_cold at 17.5 minutes. Each bench runs one ngspice at a time, so the loop bench at ff_cold runs its decks one after another and took 15.9 minutes there, over the 15 minutes that one run is allowed.

Each stands in `signoff/pending`, which CI prints, with its figure and reason.

## Results

Figures come from schematics with estimated wire loads, or from the model where the row says so. The drawn ring core's own row is in the second table. All of them are from one run of `.ci/run` on a fresh clone at commit 5bc232d on 2026-12-25. Where a figure differs from the run at commit 606b43d on the same day, which printed every row figure of the runs at 7d68357, f24d817 and 1da4ded, the earlier one follows in parentheses, and doc/figure_changes.md sets every row figure of the two runs side by side. The figures moved because the decks that measure the pump's charge now run with a tighter charge tolerance, and because the gain bench measures the pump and the ring at every N. The datasheet, 'qpll datasheet', gives the block figures behind them.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| range_low | ≤ 600 MHz | 475 | 449 | 436 | ring bench, band 0 at 0.45 V, schematic | met |
| range_high | ≥ 800 MHz | 1997 | 1444 | 2812 | ring bench, band 31 at 1.25 V, schematic | met |
| band_overlap | ≥ 5% | 22.6 | 19.2 | 27.0 | ring bench, schematic | met |
| bands_rising (own row) | 1, every band faster than the one below | 1 | 0 | 1 | ring bench, schematic | missed at ss_hot |
| quad_error | within ±2°, 10 samples at tt | −0.28 to +0.55 | | | quad bench, schematic | met |
| quad_error_corners | within ±2° | +0.207 | +0.297 | +0.108 | quad bench, schematic | met |
| trim_step | ≤ 0.5° | 0.29 | 0.47 | 0.19 | quad bench, schematic | met |
| duty | 47.5 to 52.5%, 3σ of 20 samples at tt | 47.25 to 50.41 | | | buffer bench, schematic | missed after three attempts |
| duty_corners | 47.5 to 52.5% | 49.1 | 50.8 | 48.6 | buffer bench, schematic | met |
| duty_ss_hot (own row) | 47.5 to 52.5%, 3σ of 20 samples at ss_hot | | 50.15 to 52.17 | | buffer bench, schematic | met on the schematic ring, fails on the extracted ring core |
| lock_tt, lock | locked | locked | locked | locked | loop bench, settling run and both short runs, schematic | met |
| phase_error | within ±100 ps | +14.9 (+22.2) | −2.4 (−13.9) | −0.2 (−27.9) | loop bench, settling run, schematic | met |
| power | ≤ 20 mW at tt | 8.12 | 7.29 | 9.05 | loop bench, short runs, schematic | met |
| model_agreement | ≤ 20% | 6.5 (8.1) | 6.2 (5.1) | 6.4 (7.2) | loop bench, model against the settling run and the short runs | met |
| spur | ≤ −33 dBc | −69.1 (−66.7) | −70.6 (−70.4) | −65.2 (−57.8) | pump bench, schematic with the measured ring gain | met |
| pump_offset_045, _085, _125 (own rows) | within ±100 ps | −11 / +3 / −44 (−7 / −9 / −41) | −31 / −30 / −41 (−40 / −36 / −31) | −16 / −26 / −55 (−62 / −76 / −60) | pump bench, schematic | met |
| loop_gain (own row) | within ±20% over N = 12 to 16 | +4.5 (+4.9) | +15.1 (+11.4) | −10.0 (−14.7) | gain bench, pump and ring measured at every N | met |
| jitter | ≤ 12 ps rms, 10 kHz to 25 MHz | 21.0 (20.8) | 21.4 (21.6) | 22.6 (22.2) | model bench, estimate | missed after three attempts |
| lock_time | ≤ 25 µs | 19.1 | 19.1 | 19.1 | model bench, RTL around the model | met |
| logic_bench | 0 failures | 0 | | | logic bench, RTL around the model | met |
| reset_unknowns | 0 | 0 | | | logic bench, Icarus | met |
| slack_setup, slack_hold, route_violations | ≥ 0 ns, ≥ 0 ns, 0 | | | | flow not built | pending |
| bandwidth (stretch) | 1.6 to 2.4 MHz | 2.26 (2.31) | 2.97 (2.91) | 1.66 (1.71) | model bench, worst over N | printed only |
| phase_margin (stretch) | ≥ 50° | 55.3 (55.4) | 56.1 (56.3) | 47.9 (48.3) | model bench, least over N | printed only |
| ring_noise (stretch) | ≤ −100 dBc/Hz at 1 MHz | −84.6 | −83.9 | −85.2 | model bench, estimate | printed only |

The three planted faults were caught in that run: the pump follower's swapped inputs fail pump_offset_125, the half-width pump reference fails loop_gain, and the drift sum cleared every window fails logic_bench.

The ring core is drawn by layout/ring_core.tcl (97.7 × 204.9 µm) and signed off on its own by signoff/ring_core.toml, which ends in SIGNOFF PASS: zero DRC errors in Magic's and KLayout's rules, an LVS match, capacitance-only extraction, and range_high on the extracted core with its replica, bias and buffer loads as schematics. A band switch gate left unstrapped in a copy of the script is caught by its LVS. The figures below are from `signoff run signoff/ring_core.toml` at commit b05d4f3.

| row | limit | tt | ss_hot | ff_cold | run | status |
|---|---|---|---|---|---|---|
| range_high (ring core) | ≥ 800 MHz | 1472 | 1034 | 2145 | ring bench, band 31 at 1.25 V, extracted ring core | met |

The document 'Design review' keeps the reviews of the plan, of the first loop and of the benches, with the test or run that covers each finding. Design failures met on the way are kept in doc/notes.

## Building and checking

The project needs ngspice, xschem, Magic, the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Python 3 with numpy, pytest, matplotlib and cocotb, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does | time |
|---|---|---|
| `make` | netlists every leaf cell from its xschem schematic, runs the loop bench at tt with `signoff sim` and draws `doc/lock_transient.png` | 5.6 minutes wall and 11.3 CPU minutes at commit 8d29ede, netlists already built, on an otherwise idle 8-core machine; not timed since, and the loop bench at tt took 8.8 minutes wall and 8.7 CPU minutes inside `.ci/run` at commit 5bc232d, one deck at a time |
| `make check` | everything CI runs: netlists, the ring core's layout, the unit tests, and `signoff run` on `signoff/qpll.toml` and `signoff/ring_core.toml` at every corner, then prints `signoff/pending` | 46.0 minutes wall and 254.7 CPU minutes on a fresh clone on 8 cores (`.ci/run` at commit 1584aeb, 1.3 minutes of it the ring core's configuration), over the 45 minutes that CI may take and the 30 minutes and 150 CPU minutes aimed at; the datasheet's 'Simulation cost' gives each bench |

A bench runs at most `BENCH_WIDTH` ngspice processes at once (1 unless given, as in `make check BENCH_WIDTH=2`), and `make check` runs signoff with the machine's cores divided by that width, so the two never ask for more than the cores.

Other targets: `make netlists`, `make layout` (the ring core's GDS and its LVS netlist), `make layout-plot` (`doc/ring_core_layout.png`, drawn with KLayout's module from `$PYTHON_EXE`), `make tuning-extracted` (the ring bench by hand on the schematic and on the extracted core with its fingers merged, at three corners, with `doc/ring_extracted.md` and `doc/tuning_curves_extracted.png`), `make cells CORNER=tt` (each leaf cell's characterisation deck), `make tuning` (the ring bench at three corners and `doc/tuning_curves.png`), `make cost COST_TITLE="..."` (doc/simulation_cost.md, the CPU and wall minutes of every run of the last `signoff run`, from its folder), `make figures FIGURES_BEFORE=... FIGURES_TITLE="..."` (doc/figure_changes.md, the row figures of an earlier `signoff run` beside the last one's), `make phase-noise` (the model bench at the worst corner and `doc/phase_noise.png`) `make settle CORNER=tt` (the whole-transistor settle, 17 to 32 CPU minutes) and `make settle-ceilings CORNER=tt CEILINGS=50,25` (the loop bench's settling run alone at each step ceiling, side by side).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic each |
| netlist/ | qpll_analog, the hand-written top level with its wire estimates |
| layout/ | the ring core's Magic drawing script |
| rtl/ | the controller qpll_ctrl |
| bench/ | the block and loop benches, the cell characterisation decks and the behavioural stand-ins |
| model/ | the sampled loop model, the noise model, the detector model and the filter sizing |
| tests/ | unit tests of the measurement code, the controller's cocotb bench, its cases and the planted faults |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, model bench description, design notes and plots |
