# qpll datasheet

qpll multiplies a 50 MHz reference by N = 12 to 16 and delivers quadrature clocks at 600 to 800 MHz on SKY130 at 1.8 V. This edition covers the loop on schematic transistors with its controller. Every figure below names the run that made it, and all come from schematics with estimated wire loads, because no block is drawn yet. The analog benches hold the controller's codes static at the values it would set in lock.

## Operation

The reference enters through a Schmitt receiver (ref_buffer) and meets the divided ring clock (fb_clk) in a tri-state PFD built from kit flip-flops. The PFD drives a current-steering charge pump whose unity-gain dummy branch keeps the idle current at vctrl, and the pump charges a passive second-order filter (a poly resistor in series with a MIM capacitor, and a second MIM capacitor across both).

vctrl tunes a two-stage differential RC ring. Each stage is a differential pair of LVT NMOS loaded by a poly resistor, a cross-coupled LVT latch and five binary-weighted switched NMOS+PMOS triode resistors. The band code switches the triode resistors, and vctrl steers current out of the latch tail through a degenerated pair, so a higher vctrl weakens the latch and raises the frequency. The replica bias copies half a stage with the same band code and vctrl, and holds the ring's swing and common mode with one OTA per loop. Stage A gives the I phase and stage B the Q phase.

Each phase passes through a CML-to-CMOS buffer (AC-coupled self-biased inverters and a chain that drives 200 fF) with a 6-bit binary-weighted load trim. clk_i clocks a TSPC 2/3 prescaler, and clk_q carries an identical prescaler as a dummy load. A static program counter (P = 6) with a swallow counter (S = N − 12) gives N = 2P + S. While cp_en is low it holds fb_clk low and runs its count only while ref_clk is high, so a cp_en launched on a reference edge re-phases it there, and the first feedback edge follows that reference edge by N periods and the counter's delay. The quadrature detector compares the XOR and XNOR averages of clk_i and clk_q on a StrongARM comparator clocked by ref_clk, with chopping that complements clk_i.

## Ports of qpll_analog

| port | direction | function |
|---|---|---|
| ref_in | in | 50 MHz reference |
| en_bias, en_vco | in | enable the bias generator and the charge pump, and the ring with its replica |
| cp_en | in | releases the divider's output and the PFD; the divider re-phases on the reference edge where it rises |
| lf_preset, lf_preset_lo, lf_preset_hi | in | preset vctrl and the filter's C1 node to vmid, vlo or vhi; the PFD is held cleared while any is high |
| band[4:0] | in | ring band code |
| swallow[2:0] | in | S = N − 12 |
| icp[2:0] | in | pump current (5 + icp) × 3 µA, 15 to 36 µA |
| trim_i[5:0], trim_q[5:0] | in | load trim of the I and Q buffers |
| iq_chop | in | detector chop state |
| ref_clk, fb_clk | out | PFD inputs, for the controller |
| iq_late | out | quadrature decision, resolved on ref_clk |
| clk_i, clk_q | out | quadrature clocks, 200 fF each |
| vdd, vss | supply | 1.71 to 1.89 V |

## Loop

The loop bench (bench/loop.py) is judged at every corner in two kinds of run, because the whole-transistor settle costs 42 to 77 CPU minutes a corner. It first measures the blocks at its corner: the controller's band search on the ring with its replica, both buffers, their prescaler loads and the top level's wire estimates at vmid; the chosen band's frequency at seven vctrl points from 0.45 to 1.25 V; the filter's R, C1 and C2 from its impedance; the pump's gain each way, its zero-charge offset and the PFD reset pulse at feedback skews of 0 and ±300 ps, with the reference through ref_buffer; and the divider's delay on transistors.

The settling run has transistor bias_gen, ref_buffer, pfd, charge_pump and loop_filter around a behavioural ring and divider fitted to those measurements (a count of feedback cycles whose rate is the measured f(vctrl), which drives two kit inverters). It starts with vctrl and the C1 node at the value where the measured curve gives 800 MHz, the reference is delayed by 1 ns after four cycles, and it runs until the lock rule holds: 100 cycles after the step, then 200 and 400, and it fails past that. The two short runs are qpll_analog whole on transistors, started from the settling run's vctrl and C1 node. A first run finds the divider's first edge after cp_en, the reference edge after it is placed on that edge, and the next ten reference edges are moved by +300 ps in one run and by −300 ps in the other. Each must show N = 16 ring cycles between feedback edges, and a vctrl step across each PFD event whose sign is that of the measured phase error wherever that error exceeds 100 ps (three such cycles at least). locked is 1 only when the settling run and both short runs pass.

The loop is locked when, over the last ten reference cycles, every PFD phase error is within ±250 ps, the mean of those ten is within 2 ps of the mean of the ten before, and the ring's mean frequency is 800 MHz within 0.1%, at least 80 cycles after the step. The static phase error is the mean of those last ten cycles (positive when the feedback edge is late). Power is the mean supply power of qpll_analog over the ten stepped cycles of the short runs, without the controller. model_error compares the sampled loop model (model/loop_model.py), with the parameters measured in the same run, against the settling run's errors over the 80 cycles after the step (as a share of 1 ns) and against half the difference of the two short runs (as a share of 300 ps), and the larger is judged.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band chosen at vmid | 10 | 16 | 6 |
| ring at vmid (MHz) | 804.2 | 789.7 | 810.2 |
| oscillator gain near vmid (MHz/V) | 508 | 370 | 762 |
| filter R, C1, C2 from its impedance (kΩ, pF, pF) | 11.88, 26.05, 1.653 | 14.09, 29.21, 1.852 | 10.01, 23.04, 1.463 |
| pump gain up / down near zero skew, icp = 0 (µA) | 22.67 / 25.65 | 23.64 / 24.40 | 21.47 / 30.71 |
| pump zero-charge offset (ps) | −13.3 | −21.4 | −43.3 |
| PFD reset pulse (ps) | 384 | 480 | 326 |
| settling run: cycles after the step to lock | 85 | 82 | 80 |
| settling run: static phase error (ps) | −21.1 | −25.1 | −23.4 |
| short runs: count, correction sign (cycles judged +, −) | N, right (6, 5) | N, right (9, 5) | N, right (5, 3) |
| short runs: power (mW) | 4.29 | 3.92 | 4.84 |
| model error against the settling run / short runs (%) | 7.3 / 1.7 | 2.5 / 2.7 | 12.9 / 6.4 |
| loop bench CPU minutes | 12.4 | 11.1 | 19.6 |

These figures are from the schematic, run with `signoff sim signoff/qpll.toml loop --corner CORNER` on 2026-12-22, with the pump and filter of the first loop (icp = 0) and the re-phasing program counter. The pump's up and down gains near zero skew differ by up to 35% at ff_cold, although its currents match within 1% in the pump deck, because the charge of short pulses is not proportional to their width. The filter is sized by model/filter_sizing.py for a 2.0 MHz closed-loop bandwidth at N = 16 from 456 MHz/V, with the zero at 0.4 of the crossover.

The whole-transistor settle of the first loop (qpll_analog whole for 82.5 cycles after the 1 ns step) stays as `make settle CORNER=...`. In the first CI run of the first loop it locked at tt (−11.8 ps, 4.28 mW) and ff_cold (−8.2 ps, 4.83 mW), and at ss_hot the last two ten-cycle means differed by 3.0 ps, so it did not meet the settling rule within its fixed length.

![lock transient at tt](lock_transient.png)

The plot shows the PFD phase error per reference cycle and vctrl of the settling run at tt, drawn by bench/plot_lock.py (`make`).

## Blocks

The figures in this section come from each cell's characterisation deck in bench/cells, run once per corner on the schematic netlists with the kit models of that corner: the pump deck with `make cells CORNER=...`, the others with the same files in a scratch folder. These decks are not part of CI.

The ring figures carry 15 fF on each phase in place of the buffers, so they run somewhat slower than the ring inside the loop, whose own runs are in the Loop section. The pump deck figures are from its runs after the PFD's reset gained the cp_en hold.

| cell | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias_gen | unit current ib_cp, ib_rep (µA) | 10.10 | 10.09 | 10.50 |
| bias_gen | vmid (V) | 0.849 | 0.807 | 0.892 |
| bias_gen | settling after en, to 1% (ns) | 69 | 92 | 52 |
| bias_gen | power with both unit currents (µW) | 184 | 154 | 225 |
| ref_buffer | delay rising / falling (ps) | 263 / 294 | 304 / 318 | 228 / 265 |
| ref_buffer | hysteresis (V) | 0.380 | 0.325 | 0.401 |
| pfd | reset pulse width (ps) | 302 | 398 | 238 |
| charge_pump | up / down current at icp = 0 (µA) | 25.06 / 25.06 | 25.10 / 25.11 | 25.05 / 25.04 |
| charge_pump | up/down match at 0.6, 0.85, 1.1 V, icp = 0 (%) | +0.67, 0.00, −0.71 | +0.62, −0.02, −0.81 | +0.85, +0.01, −0.80 |
| charge_pump | current change over 0.45 to 1.25 V, icp = 0 (%) | 1.03 | 1.49 | 1.21 |
| pfd with charge_pump | zero-charge offset at 0.85 V, icp = 3 (ps) | 17.0 | 7.9 | 20.0 |
| cml_to_cmos | duty cycle at 800 / 600 MHz, code 0 (%) | 49.88 / 49.87 | 51.35 / 51.17 | 49.52 / 49.59 |
| cml_to_cmos | largest trim step at 800 MHz (ps, degrees) | 0.81, 0.23 | 1.24, 0.36 | 0.58, 0.17 |
| cml_to_cmos | trim full scale (ps) | 44.3 | 65.6 | 27.3 |
| cml_to_cmos | input capacitance (fF) | 5.6 | 5.7 | 5.4 |
| cml_to_cmos | power at 800 MHz into 200 fF (mW) | 1.19 | 1.11 | 1.33 |
| iq_detector | threshold after chopping at 800 / 600 MHz (degrees) | −0.077 / −0.040 | −0.21 / −0.057 | −0.098 / −0.036 |
| iq_detector | settling after a phase / chop step (reference cycles) | 7 / 7 | 8 / 9 | 5 / 6 |
| iq_detector | power at 800 MHz (µW) | 297 | 268 | 324 |
| prescaler | highest input frequency, ÷2 and ÷3 (GHz) | 4.0 | 3.2 | 4.5 |
| program_counter | re-phase error at N = 16, four clock phases (ns) | −0.13 to +0.80 | +0.34 to +1.28 | not run |
| prescaler and program_counter | power at 800 MHz (µW) | 87 | 80 | not run |
| ring_core | band 0 at vctrl 0.45 V (MHz) | 370 | 345 | 370 |
| ring_core | band 31 at vctrl 1.25 V (MHz) | 1559 | 1130 | 2229 |
| ring_core | oscillator gain near vmid, band 10 (MHz/V) | 439 | 297 | 669 |
| ring_core | common mode (V) | 0.97 to 0.98 | 0.92 to 0.94 | 1.01 to 1.03 |
| ring_core | swing per side, band 0 and band 31 (V) | 0.47, 0.33 | 0.41, 0.29 | 0.53, 0.34 |
| ring_core, replica_bias | power at band 8, vctrl 0.85 V (mW) | 0.89, 0.22 | not run | not run |


## Simulation cost

One device-step is one device (transistor, resistor or capacitor, kit cells counted by their transistors) solved at one accepted timepoint. The whole loop deck at tt holds 876 devices in qpll_analog and took 2295 s of transient analysis for 80,657 timepoints, which is 32.5 µs a device-step with three loop runs sharing the machine. The bench of that run counted only 577 devices, because it counted each kit cell as one; it now counts their transistors.

| run | CPU minutes |
|---|---|
| loop bench at tt, all its runs (second CI run) | 45.3 |
| loop bench at ss_hot, all its runs | 37.8 (38.2 in the second CI run) |
| whole-loop transient at tt | 38.2 |
| whole-loop transient at ss_hot | 33.6 |
| whole-loop transient at ff_cold (103,526 timepoints) | 73.3 |
| first CI run (`.ci/run` on a fresh clone), user CPU | 158.6 |
| first CI run, wall clock on 8 cores | 78.0 |

The bench printed its total CPU time only at ss_hot, because it stopped at the measurement at tt and ff_cold in that run; its band search, gain and pump runs took about 4 minutes there.

The loop bench exceeds the plan's 30 CPU minutes a corner at every corner, and more than doubles it at ff_cold. The three corners run in parallel, so CI stays within its time, but the two-run scheme (a behavioural settling run and ten cycles on transistors) will be needed once more benches and the faults join CI. The program counter's 220 transistors of kit cells are the largest single share of the deck.
