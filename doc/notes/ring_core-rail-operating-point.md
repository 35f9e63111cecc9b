# Operating point of the ring's rail landed on a non-physical state

The first ring bench run at tt (signoff sim ring) stopped on band 15 with vctrl at 0.45 V, where clk_i gave no edge from 12 to 25 ns. The run's initial transient solution had the ring's rail at 6.49 V and band switch nodes between -8.6 V and 115 V, while i_p and i_n were held at 1.1 V and 0.9 V by the .ic line. The replica's nodes were seeded as in the replica_bias note and were correct. From that state i_p settled near 6.3 V and the ring never ran. The same deck with the loop bench's longer run (10 ps step, 35 ns) gave the same operating point, so the time step played no part.

The rail is the source of a native NMOS follower, which sources current but cannot sink it. That is the likely reason that the solver could accept a rail far above the follower's gate. Every ring run of bench/loop.py (ring_job) now also seeds the ring's rail with .nodeset at 1.3 V. The same band 15 deck then started at a rail of 1.287 V, as in the neighbouring bands, and ran at 843.8 MHz. The bench also refuses a ring whose first and last period in the measuring window differ by more than 1%, or that gives fewer than three edges there.
