# Ring gave no edge on a low band in one mismatch sample

In the CI run at commit bd7f25f, tt sample 6 of the buffer bench stopped in its band search: with the five-times ring started from i_p = 1.1 V and i_n = 0.9 V, band 8 gave no rising edge on clk_i between 12 and 20 ns, and the search's measure failed. The other 19 samples ran.

Two hand runs of the same 20 samples (`signoff sim signoff/qpll.toml buffer --corner tt --samples 20 -j 8`) tried to cure it. Holding q_p and q_n at the start as well, as the ring bench's deck does, let sample 6 run but stopped sample 14 on band 2. Widening the search window to 22 to 32 ns as well still stopped sample 14, with no edge on band 2 by 32 ns. Neither change was kept.

The cause is not found. Whether the ring can settle in a latched state on low bands under mismatch, or only starts slowly from some start states, was not separated, so the case stands in the pending list as ring_start_mismatch.
