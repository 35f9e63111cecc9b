# qpll datasheet

qpll multiplies a 50 MHz reference by N = 12 to 16 and delivers quadrature clocks at 600 to 800 MHz on SKY130 at 1.8 V. This edition covers the analog blocks as schematics with estimated wire loads, since no block is drawn yet, and the controller as RTL. Every figure below names the run that made it and says whether it comes from the schematic or the model. The analog benches hold the controller's codes static at the values it would set in lock.

| parameter | tt | ss_hot | ff_cold | unit | run |
|---|---|---|---|---|---|
| reference frequency | 50 | 50 | 50 | MHz | |
| divide ratio N | 12 to 16 | 12 to 16 | 12 to 16 | | |
| supply | 1.8 | 1.71 | 1.89 | V | |
| output load, each phase | 200 | 200 | 200 | fF | |
| ring range, band 0 at 0.45 V to band 31 at 1.25 V | 475 to 1997 | 449 to 1444 | 436 to 2812 | MHz | ring bench, schematic |
| static phase error | +22.2 | −13.9 | −27.3 | ps | loop bench, settling run, schematic |
| power of qpll_analog at 800 MHz | 8.12 | 7.30 | 9.05 | mW | loop bench, short runs, schematic |
| reference spur | −66.7 | −70.4 | −62.5 | dBc | pump bench, schematic |
| cold-start lock time | 19.1 | 19.1 | 19.1 | µs | model bench, RTL around the model |
| jitter, 10 kHz to 25 MHz | 20.6 | 21.6 | 22.5 | ps | model bench, estimate |
| duty cycle before trim, no mismatch | 49.1 | 50.8 | 48.6 | % | buffer bench, schematic |
| I/Q error after trim, no mismatch | +0.207 | +0.297 | +0.108 | degrees | quad bench, schematic |

Every figure in this table is from `.ci/run` on a fresh clone at commit b5daebd on 2026-12-23, and `.ci/run` at commit 63393f3 on 2026-12-24 gave the same figures.

## Operation

The reference enters through a Schmitt receiver (ref_buffer) and meets the divided ring clock (fb_clk) in a tri-state PFD built from kit flip-flops. The PFD drives a current-steering charge pump whose unity-gain dummy branch keeps the idle current at vctrl, and the pump charges a passive second-order filter (a poly resistor in series with a MIM capacitor, and a second MIM capacitor across both).

vctrl tunes a two-stage differential RC ring. Each stage is a differential pair of LVT NMOS loaded by a poly resistor, a cross-coupled LVT latch and five binary-weighted switched NMOS+PMOS triode resistors. The band code switches the triode resistors, and vctrl steers current out of the latch tail through a degenerated pair, so a higher vctrl weakens the latch and raises the frequency. The replica bias copies half a stage with the same band code and vctrl, and holds the ring's swing and common mode with one OTA per loop. Stage A gives the I phase and stage B the Q phase.

Each phase passes through a CML-to-CMOS buffer (AC-coupled self-biased inverters and a chain that drives 200 fF) with a 6-bit binary-weighted load trim. clk_i clocks a TSPC 2/3 prescaler, and clk_q carries an identical prescaler as a dummy load. A static program counter (P = 6) with a swallow counter (S = N − 12) gives N = 2P + S. While cp_en is low it holds fb_clk low and runs its count only while ref_clk is high, so a cp_en launched on a reference edge re-phases it there, and the first feedback edge follows that reference edge by N periods and the counter's delay. The quadrature detector compares the XOR and XNOR averages of clk_i and clk_q on a StrongARM comparator clocked by ref_clk, with chopping that complements clk_i and swaps the I and Q front-end chains. The controller qpll_ctrl runs the start-up, the band search, the pump-gain measurement, lock detection and the quadrature trim from counts of fb_clk.

## Ports of qpll_analog

| port | direction | function |
|---|---|---|
| ref_in | in | 50 MHz reference |
| en_bias, en_vco | in | enable the bias generator and the charge pump, and the ring with its replica |
| cp_en | in | releases the divider's output and the PFD; the divider re-phases on the reference edge where it rises |
| lf_preset, lf_preset_lo, lf_preset_hi | in | preset vctrl and the filter's C1 node to vmid, vlo or vhi; the PFD is held cleared while any is high |
| band[4:0] | in | ring band code |
| swallow[2:0] | in | S = N − 12 |
| icp[4:0] | in | pump current (5 + icp) × 1 µA, 5 to 36 µA |
| trim_i[5:0], trim_q[5:0] | in | load trim of the I and Q buffers |
| iq_chop | in | detector chop state |
| ref_clk, fb_clk | out | PFD inputs, for the controller |
| iq_late | out | quadrature decision, resolved on ref_clk |
| clk_i, clk_q | out | quadrature clocks, 200 fF each |
| vdd, vss | supply | 1.71 to 1.89 V |

## Controller qpll_ctrl

qpll_ctrl (rtl/qpll_ctrl.sv) is synthesisable SystemVerilog clocked by ref_clk at 50 MHz. It counts fb_clk edges in windows of reference cycles, and every decision is taken on those counts at run time, so it holds no table of the ring or the pump.

| port | direction | function |
|---|---|---|
| clk_ref, rst_n | in | ref_clk from qpll_analog, asynchronous reset (active low) |
| reg_addr[2:0], reg_wdata[7:0], reg_write | in | register write, taken on a clock edge while reg_write is high |
| reg_rdata[7:0] | out | register read, combinational on reg_addr |
| lock | out | locked |
| fb_clk, iq_late | in | from qpll_analog |
| en_bias, en_vco, cp_en, lf_preset, lf_preset_lo, lf_preset_hi, iq_chop, band[4:0], swallow[2:0], icp[4:0], trim_i[5:0], trim_q[5:0] | out | to qpll_analog |

| address | register | bits |
|---|---|---|
| 0 | control | 0 run (1 after reset), 1 band written, 2 trim written, 3 relock on loss (1 after reset) |
| 1 | divide | 4:0 N, 12 to 16 (16 after reset). A value outside 12 to 16 is refused and sets bad_write, a valid one clears it, and a valid write outside idle and bias re-runs band search |
| 2 | band | 4:0 written band; reads back the band in use |
| 3 | trim | signed trim code, −63 to 63 (larger values are clamped); positive codes load the I buffer, negative ones the Q buffer |
| 4 | status | 0 lock, 1 lost lock since run, 2 band_fail, 3 trim_fail, 4 bad_write, 7:5 state (0 idle, 1 bias, 2 band search, 3 gain, 4 closed, 5 locked and trimming, 6 locked, 7 failed) |
| 5 | count | fb_clk count of the last window, saturated at 255 |
| 6 | pump | 4:0 written pump code (19 after reset), 5 pump code written; bits 4:0 read back the pump code in use |

### Sequence

| step | length (reference cycles) | what happens |
|---|---|---|
| bias | 50 | en_bias high, then en_vco |
| band search | 5 or 6 windows of 8 + 64 | successive approximation from band 16 with vctrl preset to vmid and the PFD held, keeping each bit whose count is at most 64, then a count of the neighbouring band; the band whose count lies nearer 64 is kept |
| gain | 2 windows of 8 + 128 | counts with vctrl preset to vlo and to vhi; their difference D sets the pump code as the number of k = 6 to 36 with 2 GAIN_TARGET ≥ (2k − 1) D (GAIN_TARGET = 352). band_fail is set if the count at vmid is further from 64 than D |
| close | 8 | vmid preset with cp_en low, so the divider returns to its start, then cp_en rises on a reference edge with the presets released |
| lock | windows of 64 | lock after two windows in a row that count exactly 64. band_fail if lock has not come after 8 windows |
| hold | windows of 64 | lock is lost after two windows in a row with any other count, or when the sum of count − 64 since lock reaches ±2. Loss of lock re-runs band search when relock is set |
| trim | 2 × 6 × (16 + 8) | a binary search from ±32 down to ±1 in each chop state, each step waiting 16 cycles after the code or chop change and voting on 8 detector decisions; the applied code is the mean of the two results. trim_fail is set, with the codes left in place, if either search ends at ±63 |

The logic bench (tests/logic/run.py) runs the RTL in Icarus under cocotb around the sampled loop model (model/loop_model.py, with the detector of model/detector.py), and a reset test fails on any output left unknown after reset. The cases and their figures from `python3 tests/logic/run.py` on 2026-12-22 at the commit that added the fourth pump DAC bit (model, 64 s of CPU) are below. The cold starts use each corner's ring, pump and filter figures from the block benches of the first loop, typed into tests/cases/.

| case | result |
|---|---|
| cold start at N = 12 and 16, tt, ss_hot, ff_cold | all lock in 19.1 µs; loop gain within −0.5% (ss_hot, N = 16) to +8.3% (ff_cold, N = 12) of its target |
| top band 1.5% slow / 10% slow | locks in 17.7 µs / band_fail at 13.7 µs |
| bottom band 1.5% fast / 10% fast | locks in 19.1 µs / band_fail at 15.1 µs |
| divide 15 to 16 with the top band 1.9% short | lock lost 0.04 µs after the write |
| top band 1.2% short, and the same band as the ceiling | band_fail at 13.7 µs and 24.1 µs |
| 0.5% short drift after lock | lock lost 6.4 µs after lock (counts 64, 63, 64, 64, 63) |
| 1000-window hold with ±100 ps offset and 20 ps rms jitter | holds lock (mean errors +112.9 ps and −110.7 ps) |
| 3° detector offset | trimmed to code 11, −0.13° |
| negative quadrature error | trimmed to code −9, +0.32° |
| quadrature error beyond the trim range | trim_fail, codes left in place |
| ring below target | band_fail, codes left in place |
| written band, pump code and trim | applied |
| divide write outside 12 to 16 | refused, bad_write |
| divide write while locked | lock lost, relock in 18.1 µs |
| reset test | no unknown output |

The bench printed failures = 0 and reset_unknowns = 0. A copy of the RTL with the drift sum cleared every window (tests/faults/logic_drift_cleared.patch, a planted test bug) fails the bench, which is how CI checks that the bench can catch a slip.

## Loop

The loop bench (bench/loop.py) is judged at every corner in two kinds of run, because a whole-transistor settle costs 17 to 32 CPU minutes a corner. It first measures the blocks at its corner: vmid, vlo and vhi of bias_gen; the controller's band search on the ring with its replica, both buffers, their prescaler loads and the top level's wire estimates at vmid; the chosen band's frequency at seven vctrl points from 0.45 to 1.25 V, each the mean over 15 to 25 ns of a 25 ns run (15 to 35 ns of a 35 ns run until commit d9f1a4d, which read the ring about 0.03% slower); the pump code from the controller's gain rule on the frequencies at vlo and vhi; the filter's R, C1 and C2 from its impedance; the pump's gain each way, its zero-charge offset and the PFD reset pulse at feedback skews of 0 and ±300 ps, with the reference through ref_buffer; and the divider's delay on transistors.

The settling run has transistor bias_gen, ref_buffer, pfd, charge_pump and loop_filter around a behavioural ring and divider fitted to those measurements (a count of feedback cycles whose rate is the measured f(vctrl), which drives two kit inverters). It starts with vctrl and the C1 node at the value where the measured curve gives 800 MHz, the reference is delayed by 1 ns after four cycles, and it runs until the lock rule holds: 100 cycles after the step, then 200 and 400, and it fails past that. The two short runs are qpll_analog whole on transistors, started with vctrl and the C1 node at the same lock point as the settling run. The settling run ended within 0.1 mV of that point at every corner in a sign-off run at commit 23722c9, where the short runs still started from its end, so the short runs now run beside it, and the filter and pump runs beside both. The first reference edge comes 10 ns after the start, because the ring runs within 1% of its lock frequency from its first cycle. A first run finds the divider's first edge after cp_en, the reference edge after it is placed on that edge, and the next five reference edges are moved by +300 ps in one run and by −300 ps in the other, so the two runs step ten reference cycles in all. Each must show N = 16 ring cycles between feedback edges, and a vctrl step across each PFD event whose sign is that of the measured phase error wherever that error exceeds 100 ps (three such cycles at least). Each run stepped ten cycles and waited a reference period before its first edge until commit d9f1a4d. At ff_cold the −300 ps run drifts towards zero error within five cycles, so it judges three cycles, the least the rule allows, as the first five cycles of the ten-cycle run did. locked is 1 only when the settling run and both short runs pass.

The loop is locked when, over the last ten reference cycles, every PFD phase error is within ±250 ps, the mean of those ten is within 2 ps of the mean of the ten before, and the ring's mean frequency is 800 MHz within 0.1%, at least 80 cycles after the step. The static phase error is the mean of those last ten cycles (positive when the feedback edge is late). Power is the mean supply power of qpll_analog over the five stepped cycles of each short run, averaged over the two runs, without the controller. model_error compares the sampled loop model (model/loop_model.py), with the parameters measured in the same run, against the settling run's errors over the 80 cycles after the step (as a share of 1 ns) and against half the difference of the two short runs (as a share of 300 ps), and the larger is judged.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vmid, vlo, vhi (V) | 0.849, 0.755, 0.944 | 0.807, 0.717, 0.896 | 0.892, 0.792, 0.991 |
| band chosen at vmid | 4 | 9 | 2 |
| ring at vmid (MHz) | 817.1 | 802.5 | 786.9 |
| oscillator gain between vlo and vhi (MHz/V) | 619 | 437 | 1017 |
| count difference D over 128 cycles, pump code | 19, 14 | 13, 22 | 32, 6 |
| filter R, C1, C2 from its impedance (kΩ, pF, pF) | 11.17, 28.07, 1.811 | 13.25, 31.49, 2.031 | 9.42, 24.83, 1.604 |
| pump gain up / down near zero skew (µA) | 18.62 / 20.41 | 26.97 / 28.21 | 11.31 / 10.92 |
| pump zero-charge offset (ps) | +6.4 | −11.9 | −59.2 |
| PFD reset pulse (ps) | 384 | 481 | 327 |
| settling run: cycles after the step to lock | 80 | 92 | 81 |
| settling run: static phase error (ps) | +22.22 | −13.89 | −27.33 |
| short runs: count, correction sign (cycles judged +, −) | N, right (6, 5) | N, right (5, 6) | N, right (10, 7) |
| short runs: power (mW) | 8.117 | 7.295 | 9.051 |
| model error against the settling run / short runs (%) | 8.32 / 2.96 | 5.40 / 3.10 | 6.98 / 5.71 |
| loop bench CPU minutes | 15.7 | 14.3 | 25.8 |

These figures are from the schematic, in `.ci/run` on a fresh clone at commit b5daebd on 2026-12-23. The pump's up and down gains near zero skew differ by up to 10% at tt, although its currents match within 1.5% in the pump deck, because the charge of short pulses is not proportional to their width. The filter is sized by model/filter_sizing.py for a 2.0 MHz closed-loop bandwidth at N = 16 at its design point (24 µA at 508 MHz/V), with the zero at 0.4 of the crossover, and the controller's pump code holds the loop gain as the oscillator gain moves. The power rose from 4.8 to 7.1 mW at tt when the ring core was scaled five times for charge, and to 8.1 mW with the buffers' wider front end and the detector's wider chop crossover.

![lock transient at tt](lock_transient.png)

The plot shows the PFD phase error per reference cycle and vctrl of the settling run at tt, drawn by bench/plot_lock.py from the loop bench's folder of `.ci/run` on a fresh clone at commit b5daebd on 2026-12-23.

### Whole-transistor settle

`make settle CORNER=...` runs qpll_analog whole on transistors for 82 cycles after the 1 ns step, from the same preset, and judges the last two ten-cycle means against the same 2 ps rule. It is kept out of CI for its cost. It was run once at every corner by hand on 2026-12-22 at commit f46b3ee, with the three-bit pump and the filter presets, before the buffer's output stage was widened and before the ring core was scaled, and it has not been run on the present design.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked within 82 cycles | yes | no | no |
| change of the ten-cycle mean over the last ten cycles (ps) | −0.56 | −2.84 | 15.04 |
| static phase error, last ten cycles (ps) | +6.23 | −23.8 | −34.9 |
| power (mW) | 4.531 | 4.114 | 5.143 |
| CPU minutes | 20.4 | 17.3 | 32.4 |

At ss_hot and ff_cold the ten-cycle mean was still moving at the end of the run, so the settle did not meet its rule within its fixed length. A longer run was not made, and these two results stand as failures of that make target.

## Block benches

Each block bench measures what it needs at its own corner and shares nothing with the others. The figures in this section are from the schematic, or from the model where a table says so, in `.ci/run` on a fresh clone at commit b5daebd on 2026-12-23, unless a paragraph names another run.

### Pump and detector (bench/pump.py)

pfd, charge_pump and loop_filter with bias_gen, the reference through ref_buffer and the feedback through two kit inverters. The bench first measures the ring's gain between vlo and vhi on the band the controller's search picks and sets the pump code by the controller's rule. It then holds vctrl at 0.45, 0.85 and 1.25 V and at the lock point, steps the feedback skew through 0, ±100 and ±200 ps, and takes the zero-charge offset from the pump's net charge per cycle. A ten-cycle run with vctrl free at the zero-charge skew gives the ripple, the reset pulse and the reference spur, which is the largest vctrl harmonic over five cycles turned into a sideband with the measured gain. The project's own rows hold the offsets at 0.45, 0.85 and 1.25 V to the static phase error limit.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, gain between vlo and vhi (MHz/V), pump code | 4, 619, 14 | 9, 437, 22 | 2, 1017, 6 |
| charge gain near zero skew (µA) | 20.8 | 30.2 | 13.3 |
| zero-charge offset at 0.45 / 0.85 / 1.25 V (ps) | −6.7 / −9.5 / −40.8 | −39.7 / −36.2 / −31.2 | −62.1 / −76.2 / −59.8 |
| zero-charge offset at the lock point (ps) | −12.0 | −30.6 | −48.0 |
| vctrl ripple, peak to peak (mV) | 2.80 | 2.17 | 4.19 |
| reference spur (dBc) | −66.7 | −70.4 | −62.5 |
| PFD reset pulse (ps) | 334 | 410 | 254 |
| CPU minutes | 3.13 | 3.15 | 3.40 |

A copy of charge_pump with the dummy follower's inputs swapped (tests/faults/follower_inputs_swapped.patch, a planted test bug) must fail the offset row at 1.25 V, which is how CI checks that the bench catches that slip.

### Buffer (bench/buffer.py)

ring_core with replica_bias and bias_gen drives both cml_to_cmos with 200 fF each, the I buffer's prescaler and the Q buffer's dummy prescaler, and iq_detector, with the top level's wire estimates. vctrl is held at 0.472 of the supply, the band comes from the controller's search in the same deck, and the duty cycle of each output is averaged over eight cycles after 50 ns. Each band trial of the search ends at 16.5 ns, once the three clk_i edges after 12 ns that give its frequency have passed, and a trial whose ring runs below 667 MHz runs again to 20 ns (design note 'Band search of the buffer bench'). duty_pct is the output further from 50%. The specification's duty row runs 20 mismatch samples at tt, and the project's own row runs 20 more at ss_hot, because the untrimmed duty cycle is widest there.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band | 4 | 9 | 2 |
| duty cycle of clk_i / clk_q, no mismatch (%) | 49.06 / 49.07 | 50.81 / 50.83 | 48.61 / 48.59 |
| power of one buffer (mW) | 1.64 | 1.49 | 1.85 |
| CPU minutes of one run | 1.49 | 1.23 | 2.08 |

With kit mismatch, all 20 samples at tt ran, and the worse output has a mean of 48.83% and a standard deviation of 0.53%, so three sigma spans 47.25 to 50.41% and the duty row misses on the low side. The 20 samples at ss_hot give 51.16% and 0.34%, so three sigma spans 50.15 to 52.17% and the project's own row is met. The buffer's front end is three times the width it had, which took the tt spread from 0.75% to 0.49% over seeds 1 to 8, and the pre-driver's PMOS is 6.8 µm. Every sizing tried moved ss_hot 1.2 to 1.4 times as far as tt, so no sizing centres both corners (design note 'Duty cycle at tt and ss_hot cannot both be centred by sizing'), and the tt row stays missed after its third recorded attempt. In the CI run at commit bd7f25f, before these changes, one tt sample stopped in its band search, on a false DC solution of the kit's xhigh poly model in the ring's band taps (design note 'Ring gave no edge on a low band in some mismatch samples'). The taps are now high poly, and no sample stopped.

The band trials end earlier since commit 2a93812, and the decks are otherwise unchanged. The first five samples at tt, run by hand at that commit (`python3 bench/buffer.py --corner tt --seed S`), give every printed figure of the CI run at commit 63393f3. Their worse outputs are:

| tt sample | duty_pct, CI at 63393f3 (%) | duty_pct, by hand at 2a93812 (%) |
|---|---|---|
| 1 | 48.507 | 48.507 |
| 2 | 49.074 | 49.074 |
| 3 | 48.856 | 48.856 |
| 4 | 49.173 | 49.173 |
| 5 | 48.592 | 48.592 |

All 43 runs were made by hand at 2a93812, and every one chose the CI run's band with the same trial frequencies. Of those, 38 gave every figure of the CI run. Five (tt sample 10 and ss_hot samples 4, 12, 14 and 15) differed by up to 0.004% in a duty figure and 0.03 MHz in ring_mhz, and the unchanged bench run by hand gave the same as the new one in those samples. By hand, ngspice prints the operating point to seven digits where signoff prints eleven, which moves the duty run's start by 1 µV.

The CI run's search deck of tt took 46.6 CPU seconds as it was and 41.0 s with its trials ending at 16.5 ns, run side by side by hand, so the change saves about a tenth of a run. Whole runs by hand varied more than that with the load from other simulations on the machine (49.2 CPU minutes for the 43 runs, against 44.8 in the CI run). A start of the duty run from the band trial's state was tried to shorten the run and was not kept (design note 'Duty run started from the band trial's state did not settle sooner').

### Ring (bench/ring.py)

ring_core with replica_bias and bias_gen, both buffers with 200 fF and their prescaler loads, and the top level's wire estimates. Every band from 0 to 31 runs at vctrl = 0.45 V and 1.25 V (64 runs of 25 ns), and the frequency is the mean over 12 to 25 ns. Each band's two runs share one deck, which alters vctrl between them, and two decks run at a time. The second run starts from its own operating point, and both gave the same frequencies as decks of their own in a `signoff sim` of the ring bench at tt. The bench fails if a band gives no edges, has not settled, or does not rise with vctrl. band_overlap is the least overlap of adjacent bands that reach into 600 to 800 MHz, (f_k(1.25 V) − f_k+1(0.45 V)) over the mean of those two frequencies.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0 at 0.45 V (MHz) | 474.9 | 448.7 | 435.8 |
| band 31 at 1.25 V (MHz) | 1996.8 | 1444.5 | 2812.4 |
| least overlap of judged bands (%), at band, meeting at (MHz) | 22.6, 7, 950 | 19.2, 13, 913 | 27.0, 3, 889 |
| bands that reach 800 MHz | 2 to 7 | 6 to 13 | 0 to 4 |
| band 0 at 1.25 V, band 31 at 0.45 V (MHz) | 732, 1677 | 629, 1218 | 838, 2320 |
| narrowest fine range (band 31, % of its centre) | 17.4 | 17.0 | 19.2 |
| swing per side, band 0 at 0.45 / 1.25 V (mV) | 502 / 428 | 457 / 395 | 555 / 457 |
| swing per side, band 31 at 0.45 / 1.25 V (mV) | 393 / 354 | 366 / 330 | 419 / 372 |
| CPU minutes | 8.5 | 7.5 | 13.0 |

![tuning curves](tuning_curves.png)

The ring core is five times the width of the first one at the same swing, with the band switches of bits 2 to 4 at the shortest channel of their device type (design note 'Ring core scaled for charge and speed'). The band taps of bits 0 and 1 are high poly resistors (design note 'Ring gave no edge on a low band in some mismatch samples'). The top band at ss_hot reaches 1444 MHz with the buffers' wider front end as load, which leaves room for an extracted ring down to 0.55 of its schematic speed. The plot is drawn by bench/plot_tuning.py from the ring bench's folders of the same CI run.

### Model (bench/model.py)

The model bench measures the blocks at its corner with the loop bench's functions, repeats the controller's band search and gain rule for every N from 12 to 16, and derives the loop's dynamics and the locked loop's noise from those measurements. lock_us is the cold start of the RTL under cocotb around the sampled model with that corner's measured band table, pump and filter. Jitter is an estimate from simulated sensitivities and device noise: the ring's from its impulse sensitivity (charge kicks in one transient) and .noise at eight points of its cycle, and the pump, filter resistor, PFD, dividers and reference buffer from .noise at their locked bias, each shaped by the loop. The document 'Model bench' describes the method and its limits. Every figure is a model estimate on the schematics. loop_gain is Icp Kvco / N against the filter's design point, with the pump's charge per code and the ring's local gain measured at the corner, and the project's own row holds it within ±20% at every N (review finding FL-2). The row reads the gain bench (bench/gain.py), which runs the model bench's band searches, band table and pump run alone and so gives the same figure at a third of the cost, and the loop-gain fault re-runs that bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter, 10 kHz to 25 MHz (ps) | 20.6 | 21.6 | 22.5 |
| of which ring / pump / filter / PFD / dividers / ref_buffer (ps) | 20.4 / 1.5 / 2.0 / 0.4 / 1.1 / 0.1 | 21.4 / 2.0 / 1.6 / 0.4 / 1.4 / 0.1 | 22.3 / 1.1 / 2.8 / 0.4 / 0.4 / 0.1 |
| free-running ring at 1 MHz from 800 MHz (dBc/Hz) | −84.7 | −83.9 | −85.1 |
| cold-start lock, worst over N (µs) | 19.10 | 19.10 | 19.10 |
| loop gain against the design point, worst over N (%) | +4.9 | +11.3 | −15.1 |
| closed-loop bandwidth, worst over N (MHz) | 2.31 | 2.90 | 1.71 |
| phase margin, least over N (degrees) | 55.4 | 56.3 | 48.3 |
| CPU minutes, CI at b5daebd | 18.9 | 18.7 | 18.0 |
| CPU minutes, signoff run at 9ea32cd with other benches beside it | 13.5 | 14.0 | 13.5 |

![phase noise by source at ff_cold](phase_noise.png)

The ring sets the jitter at every corner, and the other sources add 1 to 3 ps each. Scaling the ring five times lowered its noise by 5.5 to 6 dB, and the jitter row still misses by a factor of 1.7 to 1.9. At tt about 43% of the ring's noise at 1 MHz is the replica's noise on vtail, and two further attempts on it (a filter on the ring's tail bias, 18.4 ps, and a larger replica OTA, 19.3 ps, both at tt by hand) were not kept (design note 'Replica noise on the ring's tail bias'), so the row stays missed after three recorded attempts. The bandwidth leaves its stretch window at ss_hot, and the phase margin its stretch bound at ff_cold. The lock time is the controller's own sequence and hardly depends on the loop. A copy of charge_pump whose reference diode is drawn at half width (tests/faults/pump_reference_half.patch, a planted test bug) doubles every pump current and must fail the loop-gain row, which is how CI checks that the model catches a pump slip. The plot is drawn by bench/plot_noise.py from the model bench's folder at ff_cold, the worst corner, of the same CI run. Since commit 9ea32cd each ring noise point takes its DC transfers from one sensitivity run in place of 86 operating points, and each block's held noise runs share one ngspice process. A signoff run at tt then took 13.5 CPU minutes against 17.6 at commit d9f1a4d on the same machine, and every figure at the three corners stayed as in the CI run at 63393f3 apart from jitter_ps at ss_hot (21.549 against 21.550 ps). The document 'Model bench' gives the cost by deck.

### Quadrature (bench/quad.py)

ring_core with replica_bias and bias_gen, both buffers with their prescaler loads, and iq_detector, with the top level's wire estimates and vctrl held at vmid on the band from the controller's search. One transient steps the trim code through 0, ±1, ±15, ±16, ±31, ±32, ±62 and ±63, holding each for 5 ns after a 40 ns start, and gives the I/Q error against code as the mean of the rising-edge and falling-edge errors. The detector's threshold in each chop state comes from iq_detector alone, driven through two cml_to_cmos cells by sines with the ring's measured swing, with a search on the skew decided by iq_late. The controller's search (one per chop state, 16 cycles' wait, 8 votes, the two codes averaged) then runs in the model on the measured table and thresholds, and error_deg is measured on transistors at the chosen code, from 91 to 96 ns after the ring starts (design note 'Error after trim was not settled'). trim_step_deg is the largest change between adjacent codes among those stepped, scaled to 800 MHz. The decks carry 1 TΩ shunts on every node.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, ring frequency (MHz) | 4, 816.6 | 9, 802.2 | 2, 786.0 |
| untrimmed error (degrees) | +0.017 | −0.219 | −0.081 |
| detector threshold, chop low / high (degrees) | −0.178 / +0.203 | −0.415 / +0.217 | −0.019 / +0.114 |
| codes found, chop low / high / applied | 0 / −2 / −1 | 0 / −2 / −1 | 0 / −2 / −1 |
| error after trim (degrees) | +0.207 | +0.297 | +0.108 |
| largest trim step at 800 MHz (degrees) | 0.294 | 0.470 | 0.191 |
| trim full scale (degrees) | 23.4 | 34.0 | 13.6 |
| CPU minutes | 6.5 | 6.0 | 6.6 |

iq_detector's chop also sends clk_q down the I chain and clk_i down the Q chain (review finding FL-5, design note 'Chop swaps the I and Q chains'), so a delay difference between the chains changes sign with the chop and the two searches cancel it. The gates of the chop crossover are now four times minimum width, which draws 373 µW in the detector's characterisation deck at tt, against 297 µW, within the 0.8 mW that the plan gives bias_gen, ref_buffer and iq_detector together (184 µW and 18 µW for the other two). With kit mismatch, ten samples at tt end from −0.28° to +0.55° after trim, and all meet the ±2° limit. Their untrimmed errors span −2.28° to +0.95°, and the least bank margin is 6.5°. The mean of the detector's two chop thresholds spans −0.17° to +0.47°, against −0.35° to +0.71° with minimum gates (CI at commit bd7f25f) and the 0.3° in the budget, so the item stays in the pending list. Under one seed the band search, the code-stepping run and the detector deck each draw their own mismatch, because the decks place different drivers ahead of the ring (design note 'One seed gave a different ring in each deck'), and that stands in the pending list too.

`make quad-timing CORNER=... N=...` adds one run on the controller's timing: the code jumps from a bank end in the chop-low state to a landing code in the chop-high state one flop delay after a reference edge, and the detector's decision 16 reference cycles later is compared with the settled one, which is the measured error at the landing code against the chop-high threshold. It was run by hand on 2026-12-22 at commit 9d6274e, and the 600 MHz run at 985641a, whose fix lets the bench search the band for its own N.

| figure | tt | ss_hot | ff_cold | ss_hot, N = 12 |
|---|---|---|---|---|
| jump | −63 to 0 | −63 to 0 | −63 to 0 | −63 to 0 |
| landing error less the chop-high threshold (degrees) | +0.056 | −0.023 | +0.165 | −0.008 |
| decision 16 cycles later, settled decision | 1, 1 | 1, 0 | 1, 1 | 1, 0 |
| first cycle from which the decision stays settled | 6 | none within 16 | 4 | none within 16 |
| CPU minutes | 10.6 | 10.4 | 11.0 | 9.1 |

These runs were made before the detector's chop swapped its chains. At ss_hot both runs landed within 0.023° of the threshold, which is inside the ±0.06° to which the threshold itself is resolved, so they do not decide whether the detector settles within the wait there. A run at ss_hot with the new chop (commit 47620a9) landed 0.095° from the threshold on the other side, with the stale and settled decisions alike, which does not decide the case either. At ff_cold with N = 12, for the trim's full scale, every detector deck of the quad bench stopped on ngspice's stale iteration-limit message at its first pause, which the bench runner now accepts (design note 'Paused detector run reported a convergence failure'). The case is not yet a bench row. By hand at commit d4a9602 (`python3 bench/quad.py --corner ff_cold --divide 12 --seed S`, seeds 1 to 5) every run finished, seed 3 (untrimmed −5.04°) ended its chop-low search at the bank edge, 0.28° short, and the other four kept 1.5° to 4.1° of bank margin, with every error after trim within 0.21°. Before the ring was scaled, five seeds replayed by hand from the waveforms put two at the bank edge in both chop states (untrimmed +9.4° and −10.1° against a 9.4° full scale). The full scale is still short there, and the case stays in the pending list.

## Cell characterisation

The figures in this section come from each cell's characterisation deck in bench/cells, run once per corner before the controller, the three-bit pump and the wider buffer output stage, on the schematic netlists with the kit models of that corner: the pump deck with `make cells CORNER=...`, the others with the same files in a scratch folder. These decks are not part of CI.

The ring figures carry 15 fF on each phase in place of the buffers, so they run somewhat slower than the ring inside the loop, whose own runs are in the Loop section. The pump rows are from `python3 bench/cells.py --corner CORNER charge_pump` runs at commit 70c9551, with the five-bit DAC at its design code and an ideal 10 µA reference into the pump. The ring rows are from the first ring, before it was scaled five times; the ring bench gives the present ring. The cml_to_cmos rows predate its three-times front end, and the iq_detector rows its four-times chop crossover, whose power at tt is 373 µW (`python3 bench/cells.py --corner tt iq_detector` at commit 129c94e, with a settling of 7 cycles after a phase or chop step); the buffer and quad benches give both cells as they are now.

| cell | figure | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bias_gen | unit current ib_cp, ib_rep (µA) | 10.10 | 10.09 | 10.50 |
| bias_gen | vmid (V) | 0.849 | 0.807 | 0.892 |
| bias_gen | settling after en, to 1% (ns) | 69 | 92 | 52 |
| bias_gen | power with both unit currents (µW) | 184 | 154 | 225 |
| ref_buffer | delay rising / falling (ps) | 263 / 294 | 304 / 318 | 228 / 265 |
| ref_buffer | hysteresis (V) | 0.380 | 0.325 | 0.401 |
| pfd | reset pulse width (ps) | 302 | 398 | 238 |
| charge_pump | up / down current at icp = 19 (µA) | 24.06 / 24.14 | 24.12 / 24.12 | 24.07 / 24.25 |
| charge_pump | up/down match at 0.6, 0.85, 1.1 V, icp = 19 (%) | +0.38, −0.33, −0.98 | +0.61, 0.00, −0.80 | +0.17, −0.73, −1.52 |
| charge_pump | current change over 0.45 to 1.25 V, icp = 19 (%) | 1.09 | 1.69 | 1.37 |
| pfd with charge_pump | zero-charge offset at 0.85 V, icp = 19 (ps) | 25.7 | 12.4 | 25.2 |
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

One device-step is one device (transistor, resistor or capacitor, kit cells counted by their transistors) solved at one accepted timepoint. The short runs of the loop bench hold 979 devices and cost 37.5 µs a device-step at tt and 32.4 µs at ff_cold in the CI run, with other benches sharing the machine.

The table gives every bench's CPU minutes in `.ci/run` on a fresh clone at commit 63393f3 on 2026-12-24, on this 8-core machine with an empty HOME, beside those of a `signoff run` at commit 23722c9 on the same machine. The second run shared the machine with trial decks of the detector, so its times are high, and four quad runs and one buffer run stopped at their time-outs (10 and 5 minutes then) and printed no figure. doc/simulation_cost.md, generated by bench/cost_table.py (`make cost`) from the first run's folder, lists every run with its start, wall and CPU minutes.

| bench | runs | CPU minutes, 63393f3 | CPU minutes, 23722c9 | longest run, wall minutes, 63393f3 | `minutes` |
|---|---|---|---|---|---|
| ring | one a corner | 7.8, 6.7, 11.8 | 8.0, 7.1, 11.9 | 8.0 (ff_cold) | 16 |
| quad | one a corner, 10 samples at tt | 78.8 in all, 5.6 to 6.5 a run | 57.4 for the 9 runs that ended | 7.9 | 20 |
| buffer | one a corner, 20 samples at tt and 20 at ss_hot | 44.8 in all | 52.0 for the 42 runs that ended | 3.0 (ff_cold) | 10 |
| loop | one a corner | 16.7, 14.5, 32.9 | 17.2, 15.4, 29.1 | 26.9 (ff_cold) | 55 |
| pump | one a corner | 2.9, 2.9, 3.2 | 3.4, 3.3, 3.7 | 4.2 | 16 |
| model | one a corner | 18.4, 20.7, 20.0 | 18.9, 19.9, 19.0 | 16.4 | 35 |
| gain | one a corner | 6.1, 7.2, 5.3 | not a bench then | 6.6 | 14 |
| logic | once | 1.0 | 1.0 | 2.5 | 6 |
| fault: follower inputs swapped (pump bench) | one a corner | 8.7 | 8.3 | 2.3 | |
| fault: pump reference at half width (gain bench; model bench at 23722c9) | one a corner | 15.3 | 47.6 | 3.0 | |
| fault: drift sum cleared (logic bench) | once | 1.1 | 1.0 | 1.1 | |

The run at 63393f3 took 47.8 minutes wall and 331 CPU minutes (user and system time of `.ci/run` and everything it started), and ended SIGNOFF OPEN with every failed row in the pending list. Its spec group took 42.8 minutes and its faults 4.9, against about 14 minutes of faults in the run at 23722c9, because the loop-gain fault now re-runs the gain bench, a third of the model bench, in place of the model bench. Every row's figure in its values.csv equals that of the run at 23722c9, and the rows whose runs stopped there equal CI at b5daebd in the tables above. That is still over the 30 minutes and 150 CPU minutes that CI aims at. Each bench's `minutes` is at least twice its longest run in this CI run, so that a machine at half the speed still passes.

signoff starts the benches in the order of the rows they hold, so the loop bench starts about 16 minutes into the spec group, behind the ring, quad and buffer runs, and its ff_cold run (26.9 minutes wall, most of it the two short runs of 19 296 timepoints each) ends last. The loop bench now runs its short runs from the lock point beside the settling run, and the filter and pump runs beside both, and the pump bench runs its four held runs and its two gain runs side by side. Those changes left every figure as it was. Two cuts were tried and not kept, because they moved figures: a step ceiling above 12.5 ps in the quad bench's detector deck (design note 'Detector deck thresholds move with its step ceiling') and a shorter duty run in the buffer bench (design note 'Duty window still drifting at the end of the buffer deck'). The detector deck has stepped at 12.5 ps since commit 7fa8750, after this run. The buffer bench's band trials now end after the edges they are measured on, which left every figure as it was and saves about a tenth of a run (design note 'Band search of the buffer bench'). The whole-transistor settle stays outside CI as `make settle`.
