# qpll

qpll is an 800 MHz quadrature clock PLL for a multi-lane serial receiver on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 12 to 16 and delivers I and Q clocks at 600 to 800 MHz, each driving 200 fF, for the half-rate samplers of 1.6 Gb/s lanes. The oscillator is a two-stage differential RC ring whose stages are loaded by cross-coupled latches and switched triode resistors, so the quadrature phases come from the ring itself. Coarse bands switch the triode resistors, fine tuning steers the latch tail current, and a replica bias holds the ring's common mode and swing. A tri-state PFD, a current-steering charge pump and a passive second-order filter close the loop through a TSPC 2/3 prescaler and a static program counter, and CML-to-CMOS buffers with a 6-bit load trim carry the phases out.

```
 ref_in ─► ref_buffer ─ref_clk─► pfd ─up/dn─► charge_pump ─vctrl─┬─► ring_core ═I═► cml_to_cmos ─► clk_i ─► prescaler
                                  ▲                               │      ║  ▲         trim_i            │
                                  │                          loop_filter ╚Q═► cml_to_cmos ─► clk_q      │ pre_out
                                  │                                     replica_bias  trim_q    │       │
                                  └──────────fb_clk─── program_counter ◄────────────────────────┼───────┘
                                                                          iq_detector ◄─────────┘ (clk_i, clk_q)
 bias_gen: unit currents and vmid        qpll_ctrl (not built yet): sequencer, band search, lock, trim
```

## Results

Figures come from schematics with estimated wire loads; no block is drawn yet. "loop" is the closed-loop bench (bench/loop.py), run with `signoff sim signoff/qpll.toml loop` at each corner on 2026-12-22. Its settling run has transistor bias_gen, ref_buffer, pfd, charge_pump and loop_filter around a behavioural ring and divider fitted at that corner, and its two short runs are ten reference cycles of qpll_analog whole on transistors. Rows of benches that are not built yet stand in `signoff/pending` with their reasons.

| row | limit | figure | run | status |
|---|---|---|---|---|
| range_low | ≤ 600 MHz at every corner | | ring bench, not built | pending |
| range_high | ≥ 800 MHz at every corner | | ring bench, not built | pending |
| band_overlap | ≥ 5% | | ring bench, not built | pending |
| quad_error | within ±2°, 10 mismatch samples | −2.03° to +2.14°, two samples outside | quad, tt, 10 samples, schematic | not met (detector offset under mismatch) |
| quad_error_corners | within ±2° at every corner | 0.01° (tt), 0.05° (ss_hot), 0.12° (ff_cold) | quad, every corner, schematic | met |
| trim_step | ≤ 0.5° | 0.23° (tt), 0.40° (ss_hot), 0.23° (ff_cold) | quad, every corner, schematic | met |
| duty | 47.5 to 52.5%, 3σ of 20 samples | | buffer bench, not built | pending |
| duty_corners | 47.5 to 52.5% at every corner | | buffer bench, not built | pending |
| lock_tt | locked at tt | locked (settling run in 85 cycles, both short runs) | loop, tt, settling and short runs, schematic | met |
| lock | locked at every corner | locked at tt, ss_hot (82 cycles) and ff_cold (80 cycles) | loop, every corner, settling and short runs, schematic | met |
| phase_error | within ±100 ps at every corner | −21.1 ps (tt), −25.1 ps (ss_hot), −23.4 ps (ff_cold) | loop, settling run, schematic | met |
| power | ≤ 20 mW at tt | 4.29 mW | loop, tt, short runs, schematic | met |
| model_agreement | ≤ 20% | 7.3% (tt), 2.7% (ss_hot), 12.9% (ff_cold) | loop, model against the settling run and the short runs' half difference | met |
| spur | ≤ −33 dBc | | pump bench, not built | pending |
| jitter | ≤ 12 ps rms, 10 kHz to 25 MHz | | model not built | pending |
| lock_time | ≤ 25 µs | | model not built | pending |
| logic_bench | 0 failures | | controller not built | pending |
| reset_unknowns | 0 | | controller not built | pending |
| slack_setup | ≥ 0 ns | | controller not built | pending |
| slack_hold | ≥ 0 ns | | controller not built | pending |
| route_violations | 0 | | controller not built | pending |
| bandwidth (stretch) | 1.6 to 2.4 MHz | | model not built | printed only |
| phase_margin (stretch) | ≥ 50° | | model not built | printed only |
| ring_noise (stretch) | ≤ −100 dBc/Hz at 1 MHz | | model not built | printed only |

The datasheet (doc/datasheet.md) gives the loop's figures at every corner, each cell's characterisation figures and the simulation cost, and doc/design_review.rst keeps the review of the plan with the test that covers each finding. Design failures met on the way are kept in doc/notes.

## Building and checking

The project needs ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | netlists every leaf cell from its xschem schematic and runs the closed loop at tt with `signoff sim`, then draws `doc/lock_transient.png` |
| `make check` | everything CI runs: netlists, the unit tests, and `signoff run` on `signoff/qpll.toml` at every corner, then prints `signoff/pending` |

`make netlists` alone writes the SPICE netlists to `build/netlist/`, and `make cells CORNER=tt` runs the characterisation deck of each leaf cell.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one schematic each |
| netlist/ | qpll_analog, the hand-written top level with its wire estimates |
| bench/ | the loop bench, the cell characterisation decks and the behavioural stand-ins |
| model/ | the sampled loop model and the filter sizing |
| tests/ | unit tests of the measurement code |
| signoff/ | sign-off configuration, the specification's limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
