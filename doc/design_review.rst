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
     - Applied now: the loop bench measures the Kvco of the band in use and the filter is sized from it. To come: the model bench prints bandwidth and phase margin at N = 12 and 16.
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
