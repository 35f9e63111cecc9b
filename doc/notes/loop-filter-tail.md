# Filter zero too far below crossover for the lock test

The first filter sizing placed the zero a factor of four below the crossover (C1 = 16 C2), which gives 63° of phase margin at 2.0 MHz closed-loop bandwidth. Run through the sampled step response of tests/loop_step.py with the ring's measured gain (456 MHz/V at tt) and icp = 0, the slow tail was still moving 4.5 to 6.7 ps between the last two ten-cycle windows, 80 cycles after a 1 ns step. That fails the lock test's 2 ps settling rule and biases the static phase error by 13 to 17 ps.

The zero now sits at 0.4 of the crossover. The same step response then moves 0.5 ps between the last two windows and reads −0.9 ps of static error, with 60° of phase margin. model/filter_sizing.py holds the rule, and the filter is R = 11.9 kohm, C1 = 26 pF, C2 = 1.6 pF with icp = 0 (25 µA).
