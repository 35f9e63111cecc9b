# Operating point of the ring's rail landed on a non-physical state

The first ring bench run at tt (signoff sim ring) stopped on band 15 with vctrl at 0.45 V, where clk_i gave no edge from 12 to 25 ns. The run's initial transient solution had the ring's rail at 6.49 V and band switch nodes between -8.6 V and 115 V, while i_p and i_n were held at 1.1 V and 0.9 V by the .ic line. The replica's nodes were seeded as in the replica_bias note and were correct. From that state i_p settled near 6.3 V and the ring never ran. The same deck with the loop bench's longer run (10 ps step, 35 ns) gave the same operating point, so the time step played no part.

The rail is the source of a native NMOS follower, which sources current but cannot sink it. That is the likely reason that the solver could accept a rail far above the follower's gate.

A .nodeset of 1.3 V on the rail mended band 15 at tt (rail 1.287 V, 843.8 MHz), but band 7 at 0.45 V at ff_cold then found a rail of 6.80 V and did not run. The ring runs of bench/loop.py (ring_job) now hold the rail at 1.3 V in the .ic line with i_p and i_n, so the operating point is solved with the rail in place and the rail is released at the start of the transient. Hand runs of both failing decks then ran at 843.8 MHz (tt, band 15) and 661.6 MHz (ff_cold, band 7). Seeding q_p and q_n as well, by .nodeset or .ic, gave the same frequencies within 0.1%.

The bench refuses a ring that gives fewer than three clk_i edges in its measuring window, or whose first and last period there differ by more than 1%.
