Design review
=============

The plan of qpll was reviewed before design work started, by working concrete cases through it by hand and with small loop models. Each finding below is kept with its failing case, its severity, the fix taken into the plan, and the test or run that covers it. The last column says whether that test exists now or comes with a later part; a finding whose test is still to come stands in the project's pending list under the part that brings it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - After a 1 ns phase step the error undershoots and then drifts by less than 10 ps a cycle, so a lock test on a ten-cycle window passes early and its mean reads about 150 ps against a true offset of zero.
     - high
     - Lock also needs the mean of the last ten cycles within 2 ps of the ten before; the run lasts 80 cycles after the step and the static phase error is averaged over ten cycles starting 60 cycles after it.
     - Exists: the measurement tests feed sampled ±1 ns step responses with no offset (under 5 ps) and with a 40 ps offset (recovered within 2 ps), and the loop bench applies the rule at tt. To come: the loop run with each step sign, with the two figures within 10 ps.
   * - DR-2
     - At ss_hot with N = 16 the top band reads a count of 62 at vmid yet locks near 1.05 V, so a search that ends at the top code would set band_fail on a working loop (and the mirror case at code 0 at ff_cold).
     - high
     - End bands are judged by their count against the fine range at that corner, and band_fail is also set when lock does not follow within 8 windows.
     - To come with the controller: logic bench cases for band 31 and band 0 at 1.5% and 10% from target.
   * - DR-3
     - A trim LSB sized at tt grows by 1.68 times at ss_hot, and one sized at ss_hot leaves a 5-bit bank short of range at ff_cold and 600 MHz.
     - high
     - A 6-bit bank per phase (signed 7-bit code) with its LSB at most 0.4° at ss_hot at every code transition, full scale checked at ff_cold and 600 MHz, chopping inside each step.
     - Applied now in cml_to_cmos (6-bit binary-weighted load trim); its characterisation deck prints the LSB at the major carries. To come: the quad bench at every corner and its mismatch run at ff_cold with N = 12.
   * - DR-4
     - Chopping by swapping clk_i and clk_q changes nothing, because an XOR is symmetric, so both searches keep the detector offset.
     - high
     - Chop complements clk_i through a path matched to clk_q and inverts the decision.
     - Applied now in iq_detector. To come: two planted detector faults (comparator offset, stretched averaging branch) that must move the trimmed error by less than 0.2°.
   * - DR-5
     - In lock the comparator samples the XOR ripple at one fixed phase, and a single RC slow enough to hide it has not settled when the votes are taken.
     - medium
     - Two-pole averaging that settles within the 8-cycle wait; the quad bench runs the search on the controller's timing.
     - Applied now in iq_detector; its characterisation deck prints the settling. To come: the quad bench at 600 MHz from 16 LSB away.
   * - DR-6
     - With lock at 64 ± 1 and loss at 3 counts off, a loop 1.9% short reads 62 or 63 for ever and keeps lock while slipping cycles.
     - high
     - The count is sampled half a reference period from the feedback edges; lock after two windows of exactly 64, loss after two windows of any other count, and every divide write re-runs band search.
     - To come with the controller: logic bench cases for 1.9% and 1.2% short and a 1000-window hold with offset and jitter.
   * - DR-7
     - A reset pulse from kit flip-flops is 0.45 ns at tt and 0.95 ns at ss_hot, which with 5% pump mismatch gives about 111 ps of static phase error at ss_hot.
     - high
     - Static phase error budgeted per corner, pump match within 2% at the locked vctrl, balanced up and down paths, the shortest reset that clears the dead zone at ff_cold.
     - Applied now in pfd and charge_pump; the loop bench prints the pump current each way and its offset, and phase_error at each corner. To come: the pump bench with the reset width at every corner.
   * - DR-8
     - The extracted ring runs at 0.45 to 0.8 of its schematic, so a band plan drawn from the bare schematic misses 800 MHz at ss_hot, and buying the speed back with current breaks the power budget.
     - high
     - The schematic with wire loads reaches 1000 MHz on its top band at ss_hot; speed lost to layout is won back by cutting node capacitance.
     - Applied now in ring_core; its characterisation deck prints the top band at ss_hot. To come: the ring bench on the extracted ring at every corner.
   * - DR-9
     - A filter sized for a 2 MHz crossover gives a 2.9 MHz closed-loop bandwidth, and Icp proportional to N spreads it further.
     - medium
     - Icp and the filter are sized for a 2.0 MHz closed-loop bandwidth at N = 16 from the measured Kvco; Icp is a register field held over N.
     - Applied now: the loop bench measures the Kvco of the band in use and the filter is sized from it. The model bench prints bandwidth and phase margin over N = 12 to 16: the worst bandwidth is 2.51, 3.13 and 2.73 MHz at tt, ss_hot and ff_cold, outside the 1.6 to 2.4 MHz window, with 51 to 56° of margin (model).
   * - DR-10
     - The plan's CI time did not add up: repeated measurements, faults and the quad bench's searches could exceed the CI budget several times over.
     - medium
     - The cost of one device-step is measured once and each bench's time derived from it; the loop bench measures only the band in use.
     - Exists: the loop bench prints its device count, timepoints, cost per device-step and CPU minutes, and the datasheet's section on simulation cost records them with the CPU minutes of the CI run.
   * - DR-11
     - The model was compared with transistors only inside the linear range, while cold start begins with the pump off, any phase and up to 4% frequency error.
     - medium
     - The divider is re-phased on the ref_clk edge where cp_en rises, and the model carries pump compliance and the whole f(vctrl).
     - Applied now in program_counter, whose characterisation deck prints the re-phase error. At ss_hot and N = 16 its late end reaches 1.28 ns against one input period (1.25 ns), which stands in the pending list. To come: a recorded make target with a 4% frequency step on transistors against the model.
   * - DR-12
     - With the ring's common mode at 1.3 V the NMOS half of each band switch is off at ss_hot, so each band is a lone PMOS whose resistance follows the swing.
     - medium
     - Common mode near 1.0 V with the headroom of latch, steering pair and tail held at 1.71 V.
     - Applied now in replica_bias; its characterisation deck prints the common mode. To come: the ring bench at ss_hot and at the slow-cold crossing.

Second review
-------------

Three further cases were found by reading the plan and the specification, without simulation. Each held for the plan. None of the parts they concern is built yet, so each rule is written into the part's description here and the case stands in the pending list until that part and its test exist.

.. list-table::
   :header-rows: 1
   :widths: 22 34 8 36

   * - case
     - failing case
     - severity
     - rule for the part to come
   * - lock held while slipping
     - A loop 0.5% short of target (ring at the end of its fine range) counts 64, 64, 63, 64, 64, 63 over 64-cycle windows. Two wrong windows in a row never occur below 0.78% error, so lock stays asserted and band search never re-runs, and the same pattern asserts lock at start-up on a band that cannot reach the target.
     - high
     - While lock is asserted the controller accumulates count − 64 over successive windows without clearing it and declares loss of lock when the sum reaches ±2. A logic bench case holds the ring 0.5% short and expects loss of lock.
   * - chop dead zone
     - Summing one-bit decisions over the two chop states gives zero for every error inside ± the detector offset, so a search with a 3° offset stops at one edge of that dead zone and keeps about 3° of error.
     - high
     - The trim runs one search with iq_chop low and one with it high, waits 8 cycles after each chop change, and applies the mean of the two final codes. A logic bench case with a 3° detector offset expects the trimmed error within one LSB of zero.
   * - trim range at ff_cold
     - Scaled with gate delay, 63 trim steps cover about 12° at tt and 800 MHz but only about 6° at ff_cold and 600 MHz, so a part with 9° of ring mismatch keeps 3° there while every quadrature row passes.
     - medium
     - The quad bench measures the untrimmed error under fixed-seed mismatch and the trim full scale at ff_cold with N = 12, and its figure fails when the full scale is below three sigma of that error.

Review of the first loop
------------------------

The first loop on transistors was reviewed as a design review reads it: the top level, the ring, pump, PFD and filter netlists, the loop bench, its waveforms and the datasheet, and every cell netlist. The pump finding was simulated on the pump deck at the slow-cold crossing, the loop-gain figures came from the filter sizing code with the measured oscillator gains, and the rest is arithmetic on the datasheet's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - FL-1
     - The whole-transistor loop costs 42 CPU minutes at tt and 77 at ff_cold, and the first CI run took 78 minutes on 8 cores, so the further benches, samples and faults would pass CI's two-hour stop.
     - high
     - The loop bench runs a settling run with behavioural ring and divider fitted at that corner and two ten-cycle runs of qpll_analog on transistors from one preset, with +300 ps and −300 ps steps. The whole-transistor settle is `make settle CORNER=...`.
     - loop bench at every corner (lock, phase_error, power, model_agreement), which prints its CPU minutes; the datasheet's simulation cost section records every bench's CPU minutes in the CI run and the whole-transistor settle at every corner.
   * - FL-2
     - At ss_hot the 1 ns step still moved the ten-cycle mean by 3.0 ps at cycle 82, and a fixed 25 µA pump spread the closed-loop bandwidth from 1.6 to 2.7 MHz over corners.
     - medium
     - The settling run lasts until the lock rule holds (100, 200, then 400 cycles, failing past that). The controller measures the oscillator gain from 128-cycle counts at vlo and vhi and sets the pump DAC from it. The first 3-bit DAC (15 to 36 µA) bottomed out at ff_cold, where the model bench's cold start at N = 12 had 24.4% more loop gain than the rule's target, and a 4-bit DAC of 2 µA steps did not reach low enough once the ring was scaled five times, so the DAC now has 5 bits, (5 + code) × 1 µA, 5 to 36 µA in steps of 20% or less, with the filter's design point at code 19.
     - lock at every corner; the logic bench's cold-start cases print the loop-gain error against the rule's target (within ±20%); the project row loop_gain holds Icp Kvco / N over N = 12 to 16, with the pump and ring measured at the corner, within ±20% of the design point (gain bench, which repeats the model bench's band searches, band table and pump run without its noise runs and cold starts), and the planted fault tests/faults/pump_reference_half.patch must fail it.
   * - FL-3
     - At ss_hot the schematic top band reached 1130 MHz at the top of the window with 15 fF loads, so an extracted ring meets range_high only at 0.71 of its schematic speed.
     - high
     - Every ring device and resistor is five times the first ring at the same swing, and the band switches of bits 2 to 4 use the shortest channel of their device type at the same W/L, which cuts their channel capacitance. The top band at ss_hot reaches 1473 MHz at 1.25 V with the buffers as load (ring bench, commit 1d3e7f0), against 1166 MHz before. The filter was not re-sized, because the controller sets the pump code from the measured gain, and the pump DAC gained two bits to reach the new ring's gain at ff_cold (FL-2).
     - ring bench at every corner (range_high prints the top band at the top of the window).
   * - FL-4
     - The pump's dummy follower ran out of headroom near vctrl = 1.1 V: 162 mV behind at 1.25 V at ss, −40 °C, 1.71 V, which gave 142 ps of static phase error.
     - high
     - A rail-to-rail follower (a low-threshold PMOS mirror on the NMOS pair, and a PMOS pair with an NMOS mirror). Its worst tracking error over 0.45 to 1.25 V is 12 to 15 mV at the three corners and at that crossing (pump deck).
     - pump bench at every corner with the project's own rows on the zero-charge offset at 0.45, 0.85 and 1.25 V; the planted swap of the follower's inputs is caught by the 1.25 V row.
   * - FL-5
     - Chopping complemented clk_i only, so a delay difference between the detector's I and Q front-end chains kept one sign in both chop states (about 2° at three sigma after trim).
     - medium
     - The chop-high state also sends clk_q down the I chain and clk_i down the Q chain, through a crossover of four transmission gates at the pins, so a chain delay difference changes sign with the chop and the average of the two searches cancels it. The remaining offset came mostly from the minimum gates of the chop crossover, which are now four times minimum width. The detector then draws 373 µW at tt, within the 0.8 mW that the plan gives bias_gen, ref_buffer and iq_detector together. The offset after chopping still reaches 0.47° against the 0.3° budget, so the item stays in the pending list.
     - quad bench mismatch samples with the detector's own mismatch in the search (commit 47620a9): over ten samples at tt the mean of the two thresholds spans −0.29 to +0.75°, and the error after trim −0.25 to +0.74°, against −1.80 to +2.03° and −2.03 to +2.14° before. With the four-times crossover (CI at commit b5daebd) they span −0.17 to +0.47° and −0.28 to +0.55°.
   * - FL-6
     - Duty cycle at ss_hot was 51.35% without mismatch, and with the tt sigma it reached 52.4% at three sigma, while the mismatch row ran only at tt.
     - medium
     - The output inverter is widened to 36/14 µm, which moves duty at ss_hot to 50.5% (49.2% at tt and ff_cold, buffer bench without mismatch). With 20 mismatch samples at ss_hot three sigma then still reached 53.1%, mostly from the ring's own crossing. After the ring core was scaled five times, the 20 samples at ss_hot span 47.8 to 52.2% at three sigma (CI run at commit bd7f25f), so the project's row is met there, while the duty row at tt still misses on the low side (46.9 to 50.0%). A third attempt widened the buffer's front end three times, which cut the tt spread, and set the pre-driver's PMOS to 6.8 µm. The CI run at commit b5daebd gives 47.25 to 50.41% at tt and 50.15 to 52.17% at ss_hot. Every sizing tried moves ss_hot 1.2 to 1.4 times as far as tt, so the tt row stays missed after three recorded attempts.
     - buffer bench: duty and duty_corners, and the project's own duty row with 20 mismatch samples at ss_hot.
   * - FL-7
     - The detector settled 9 reference cycles after a chop step at ss_hot against the controller's 8-cycle wait, and the program counter re-phased up to 1.28 ns after the reference edge at ss_hot against one input period.
     - medium
     - The controller waits 16 cycles after each code or chop change. The program counter takes the start of its count from ref_clk instead of cp_en and re-phases within 0.56 ns at ss_hot (0.88 ns worst at the crossings, N = 12).
     - program counter deck at every corner and at the ss and ff crossings; the logic bench's trim cases; the quad bench's settled-decision check at ss_hot.

Review of the revised plan
--------------------------

The plan as revised after the first loop was reviewed by hand calculation and a small sampled loop model, against the figures of the first loop.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RP-1
     - Ten transistor cycles started from the settling run's vctrl drift by the ring's error against its fitted curve (20 ps a cycle at 0.1%), so the model comparison and the correction sign could be judged against an error that was never there.
     - high
     - Two ten-cycle runs from one preset, with +300 ps and −300 ps, compared with the model on half their difference; count and correction sign judged against the measured PFD error.
     - loop bench at every corner (model_error_short_pct, and the count and sign of each short run).
   * - RP-2
     - A pump current chosen from the band in use can't hold the loop gain, because one band serves ff_cold at N = 16 and tt at N = 13 with gains 1.5 apart, and ff_cold needed 15 µA, below the lowest code.
     - medium
     - The controller counts at vlo and vhi and sets the code as round(GAIN_TARGET / D) − 5 on a DAC from 15 µA. Loop gain goes as Icp times Kvco / N and D as Kvco / N, so N drops out.
     - logic bench cold starts at N = 12 and 16 with each corner's figures (loop-gain error −8.3% to +4.2%); model bench bandwidth and phase margin over N.
   * - RP-3
     - One trim search on the controller's timing is 336 reference cycles, too long for CI on transistors, and a search from a static threshold can't show the averager's settling.
     - high
     - Per sample, the error against code on ring and buffers in one code-stepping transient and the detector's threshold in each chop state; the search runs in the model and the final error is measured on transistors. The run on the controller's timing (a code jump with a chop change) runs by hand (`make quad-timing`). At tt and ff_cold the decision 16 cycles later matched the settled one, and at ss_hot, at 800 and 600 MHz, the landing code fell within 0.023° of the threshold, too close to decide.
     - quad bench at every corner and ten samples at tt (about 6.6 CPU minutes a run).
   * - RP-4
     - A top band of 1300 MHz at ss_hot gives 780 MHz at 0.6 of its speed, and tables fitted to the schematic ring would all move with the extracted ring.
     - high
     - The schematic top band reaches 1400 MHz at ss_hot; the controller measures counts and gain at run time and the model takes its parameters from the benches of the same run.
     - ring bench at every corner; the loop and model benches measure the ring they run.
   * - RP-5
     - Each chop-state search converges where the error equals plus or minus the detector's unchopped offset, so each must reach the untrimmed error plus that offset, worst at ff_cold and 600 MHz.
     - medium
     - The trim full scale is to be sized against the untrimmed error plus the unchopped detector offset at ff_cold and N = 12. Not done: the quad bench at ff_cold and N = 12 stopped on an iteration-limit message that ngspice prints at the first pause of each detector deck after a gmin-stepped initial solution, which the bench runner now accepts, but the case is not yet a bench row. Five seeds replayed by hand from the waveforms, on the design before the ring was re-sized, put two of them at the bank edge in both chop states (untrimmed +9.4° and −10.1° against a 9.4° full scale). By hand at commit d4a9602, five seeds at ff_cold and N = 12 all ran, and seed 3 (untrimmed −5.04°) ended its chop-low search at the bank edge, 0.28° short, while the other four kept 1.5° to 4.1° of margin. The item stays in the pending list.
     - quad bench mismatch samples at ff_cold with N = 12 through both chop-state searches in the model, none at a bank edge.

Review of the benches
---------------------

The benches, the sign-off configuration and the tests as landed at commit 54ce261 were read against those of commit 23722c9, between which no circuit had changed. Two CI runs of one commit were compared, one with the shared runs switched off, and the settling run and a pump sweep were run by hand at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RB-1
     - Benches of one sign-off run shared ngspice results, keyed by a hash of the deck, its header and the subcircuits it reached, and a planted fault's run took the clean run's waveforms for the decks its patch left alone. The gain bench at ff_cold spent 0.18 CPU minutes, so its loop_gain figure came from the model bench's waveforms. The key missed the run's .spiceinit, files included by path and ngspice itself, and two benches waiting on one deck could both run it and fail on the second rename.
     - high
     - The shared runs are gone. Every bench runs every deck it reads in its own run folder, and a fault's run shares nothing with the main run.
     - `.ci/run` at commit 1da4ded, whose cost table is doc/simulation_cost.md and whose row figures doc/figure_changes.md sets beside those of the run at f24d817.
   * - RB-2
     - The core slots found the sign-off run's folder by climbing the parents of $SIGNOFF_DIR, so a change in signoff's folder layout, a stale SIGNOFF_DIR or a `signoff sim` beside CI bound the wrong runs or broke every bench's import.
     - medium
     - The slots are gone and a bench writes nothing outside its run folder. A bench runs at most BENCH_WIDTH ngspice processes at once, and `make check` runs signoff with the cores divided by that width, so the product stays within the cores.
     - tests/test_decks.py (the runner holds at most its width at once); `.ci/run` at commit 1da4ded with width 1 and eight jobs on 8 cores.
   * - RB-3
     - The loop, quad and buffer benches walk from the corner's usual band to the controller's, which reaches the controller's code only if every band is faster than the one below it, and no row checks that. Bands have run out of order before (design notes 'Band carries lost their margin at ss_hot' and 'Odd band codes ran slower than the even code below them').
     - medium
     - The ring bench prints bands_rising from the runs it already makes, judged by a project row with min 1 at every corner.
     - tests/test_ring_measure.py (a table with band 24 below band 23 at either end of the window gives 0); the ring bench at every corner in `.ci/run`. The row is met at tt and ff_cold and missed at ss_hot, where band 24 runs 0.09% below band 23, so it stands in the pending list (design note 'Band 24 runs below band 23 at ss_hot').
   * - RB-4
     - loop_gain is judged at N = 12 to 15 with an ideal DAC step from the one pump run at N = 16's code and a three-point secant for the ring's gain, up to 12% off the local gain at ff_cold, where the row sits at −14.7% against −20%.
     - medium
     - The gain bench measures the pump at each N's code and lock point and the ring's local slope (±20 mV) at each N's lock point in that N's band. Its first runs showed the pump run's charge passed over by ngspice's default charge tolerance, which every deck that measures the pump's charge now tightens (design note 'Pump charge passed over by the default charge tolerance').
     - tests/test_gain_bench.py (lock point and slope from a pair of ring runs); the gain bench at every corner in `.ci/run`, with the half-reference fault failing loop_gain.
   * - RB-5
     - The loop bench's short runs start at a preset that the settling run is said to reach, but the settled state is never compared with it.
     - low
     - The bench fails when the settled state and the preset differ by more than 1 mV.
     - tests/test_bench_errors.py (the distance and its 1 mV bound); the loop bench at every corner in `.ci/run`, which prints settle_preset_distance_mv.
   * - RB-6
     - The static phase error is not converged in its simulation. The settling run's figure at tt moves 9 ps when its step ceiling is halved and 49 ps when it is doubled, and the pump bench's zero-charge skew at the lock point reads 17 to 34 ps below the loop's figure at every corner.
     - low
     - The settling run's step ceiling is lowered until phase_error moves by less than 5 ps at half the ceiling, and the loop's and the pump's figures are set side by side with the cause of their difference. The hand runs found the cause in ngspice's charge tolerance, so the ceiling stays at 50 ps with `chgtol` at 1e-17.
     - `make settle-ceilings` at every corner, before and after the option, in the design note 'Settling run's static phase error moves with its step ceiling' (halving the ceiling moves phase_error by 0.2 ps at most); the loop bench's phase_error at every corner in `.ci/run`, beside the pump bench's figures in the datasheet.

Review of the drawn ring core
-----------------------------

The first drawing of ring_core was read against its schematic: Magic's extracted netlist net by net, the DRC and LVS reports of its own configuration, band 31 of the ring bench on the extracted core at every corner beside the schematic's, and the whole ring bench on the extracted core at every corner (`make tuning-extracted` at commit 8c62f08). No other bench has run the extracted core yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RL-1
     - Each ring node carries 114 to 119 fF of wiring, most of it coupling to its own stage's tail and latch nets and to the other stage's nodes, against 13 fF estimated in the schematic. Band 31 keeps 0.72 to 0.76 of its schematic speed (1034 MHz at ss_hot and 1.25 V), so every row that the ring touches moves.
     - high
     - The loop's benches move to the extracted core, and its bands are re-centred there if range, overlap or bands_rising fail, cutting node capacitance before adding current.
     - range_high on the extracted core in signoff/ring_core.toml at every corner (met); every other row on the extracted core comes with the loop on the extracted ring, and stands in the pending list as ring_core_layout until then.
   * - RL-2
     - The i pair carries about 3 fF (2.7%) less wiring than the q pair, because its inner-channel tracks run beside other neighbours.
     - medium
     - The quadrature trim is judged on the extracted core, and the channel order is revisited when the ring is sized again.
     - The quad bench's rows on the extracted core, with the loop on the extracted ring (pending as ring_core_layout).
   * - RL-3
     - Magic's extraction gives one device per finger, 530 transistors against 69 in the schematic, so a ring deck on the extracted core runs three times as long (30.1 against 9.9 s for band 31 at tt). With every bench on the extracted core, CI would grow by about that factor on its ring decks.
     - high
     - bench/merge_fingers.py merges the fingers of each device into one instance of the finger's width with m and mult set to their count. The ring bench on that netlist cost what it costs on the schematic, and band 31 came within 0.01% of Magic's netlist at every corner.
     - tests/test_merge_fingers.py; `make tuning-extracted` at 8c62f08 (CPU minutes of the ring bench on the schematic and on the merged netlist, in the datasheet); the cost table of the CI run that moves the loop to the extracted ring (pending as ring_core_layout).
   * - RL-4
     - Bit 4's switch fingers fall off the 5 nm grid, so its NMOS is drawn 4.70 µm wide (4.71) and its PMOS 7.68 µm (7.70), and the kit draws bit 3's PMOS 3.52 µm wide (3.50).
     - low
     - The next ring sizing, which also weights bits 2 and 3 further above binary for bands_rising, puts every switch width on the grid.
     - LVS in signoff/ring_core.toml (within 1%).
   * - RL-5
     - Writing the GDS from the flattened layout, or painting the PMOS wells in the top cell, makes Magic fill the inside of each n-tap ring with n+ implant, and LVS then finds no PMOS at all.
     - medium
     - The script paints each well inside its device cell and writes the GDS cell by cell (design note 'N+ implant filled the PMOS well rings').
     - LVS in signoff/ring_core.toml, and the planted band-gate slip (tests/faults/layout_band_gate_open.patch) caught by it.
   * - RL-6
     - On the extracted core at ss_hot every carry into bits 2 and 3 runs backwards at the low end of the window (band 4 2.4% below band 3, band 8 2.4% below band 7, band 12 0.8% below band 11, band 20 0.1% below band 19, band 24 0.7% below band 23), and bands 18 to 26, which reach 800 MHz there, hold two of those carries. At ff_cold the same carries are the largest steps. The switch wiring loads the MOS bits 2 to 4 more than the poly bits 0 and 1, and their weights move against the poly bits with the corner.
     - high
     - The band bank is re-weighted on the extracted core before the loop moves to it, so that every carry rises at every corner, cutting node capacitance first.
     - bands_rising on the extracted core at every corner (`make tuning-extracted` now; the ring bench in CI once the loop runs the extracted core), pending as qpll:spec:bands_rising and ring_core_layout.
   * - RL-7
     - The pair and latch devices put their drains, the ring nodes, on the outer diffusion strips, 11 of 21, where the schematic's junction areas count 10, so each ring node carries about one strip more junction than its schematic.
     - low
     - The drawing script puts the tail and latch-tail nets on the outer strips when the ring is drawn again.
     - LVS in signoff/ring_core.toml; the extracted netlist's junction areas (ad 6.38 against 5.8 µm² on the ring node of each pair device).
   * - RL-8
     - The kit's corner shift of the threshold voltage scales with the instance's whole width, so a multi-finger instance of the summed width takes less shift than its drawn fingers (1.6% more current at ss_hot and 1.7% less at ff_cold for a 20-finger LVT device). Merging the extracted fingers that way moved band 31 by 1.8% at both corners, and the schematics of every block take that smaller shift.
     - medium
     - Merged fingers keep their own width with m and mult (design note 'Fingers merged into nf instances took a smaller corner shift'). The blocks that stay schematics keep their nf instances, and the difference is stated wherever their figures are set beside an extracted block.
     - The operating-point comparison in that design note; band 31 on the merged and on Magic's netlist at every corner.
   * - RL-9
     - At ss_hot, kit mismatch samples run by hand on the extracted core put clk_q's three sigma above 52.5%.
     - medium
     - None; the duty row stays missed.
     - Buffer bench on the extracted core (pending as ring_core_layout).
