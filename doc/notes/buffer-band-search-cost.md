# Band search of the buffer bench

The buffer bench finds its band with the controller's successive approximation, five trials of the ring from a 0.2 V kick, each measured between the first and the third rising edge of clk_i after 12 ns. The search is most of a run's cost: the CI run's search deck of tt at commit 63393f3, run by hand, took 46.6 CPU seconds, against about 58 for a whole run by hand. Each trial ran to 20 ns, and everything after its third edge went unused.

A trial now stops at 16.5 ns, by which a ring at 667 MHz or more has given those edges. A slower trial runs again to 20 ns, and the bench ignores the missing-edge message of its first try. The lowest trial frequency of the 43 runs at 63393f3 was 692.7 MHz (ss_hot sample 10, band 4), so none of them would run again. The waveforms up to 16.5 ns are those of the 20 ns run, and every figure that the bench printed at tt, ss_hot and ff_cold and for tt samples 1 to 5 and ss_hot sample 10, run by hand at commit 2a93812, was that of the CI run to its last digit.

The trial itself was not shortened or coarsened, because the nearer-band rule leaves some samples close to the other band. A shift of both trial frequencies by a fraction of their value changes the difference of their distances from 800 MHz by about 1600 MHz times that fraction.

| run at 63393f3 | bands compared (MHz) | difference of distances (MHz) | common shift that swaps the band |
|---|---|---|---|
| ss_hot sample 10 | 7 at 790.9, 8 at 809.9 | 0.8 | −0.05% |
| tt sample 6 | 4 at 780.2, 5 at 821.2 | 1.4 | −0.09% |
| ss_hot sample 7 | 9 at 784.3, 10 at 812.5 | 3.2 | +0.2% |
| ss_hot sample 9 | 9 at 784.2, 10 at 812.2 | 3.6 | +0.22% |

A trial's frequency at 12 ns differs from the settled ring's by up to 0.2% (819.26 MHz in the search against 817.63 MHz in the duty run at tt). Earlier measures were read from the same trials of the two closest samples, with the CI run's search decks run by hand and two edges of clk_i, or of the I phase's difference, counted from an earlier time. The successive approximation took the same steps under every measure, and the nearer-band rule gave:

| measure from | ss_hot sample 10, bands 7 / 8 (MHz) | band | tt sample 6, bands 4 / 5 (MHz) | band |
|---|---|---|---|---|
| clk_i, 12 ns (the bench's) | 790.92 / 809.92 | 7 | 780.24 / 821.23 | 4 |
| clk_i, 4 ns | 787.80 / 804.38 | 8 | 782.41 / 823.73 | 4 |
| clk_i, 6 ns | 788.66 / 806.02 | 8 | 781.88 / 823.02 | 4 |
| clk_i, 8 ns | 789.79 / 808.14 | 8 | 781.24 / 822.25 | 4 |
| clk_i, 10 ns | 790.31 / 808.66 | 8 | 780.94 / 821.52 | 4 |
| I phase, 4 ns | 786.34 / 803.21 | 8 | 777.58 / 818.00 | 5 |
| I phase, 6 ns | 789.14 / 807.42 | 8 | 778.10 / 818.99 | 5 |
| I phase, 8 ns | 789.88 / 808.56 | 8 | 778.41 / 818.96 | 5 |
| I phase, 10 ns | 790.73 / 809.96 | 7 | 778.47 / 819.25 | 5 |

Every earlier clk_i window moves ss_hot sample 10 to band 8, and every measure on the ring's phase moves tt sample 6 to band 5. The duty run's settled ring on band 4 of that sample (778.36 MHz) lies 0.24% below its trial, as the measures on the ring's phase do. So no shorter trial keeps both bands, and the trial's measure was left as it is.

The operating point of each trial is a further cost that was left alone. In 27 of the 43 runs every operating point of the search went to gmin stepping (about 830 iterations and 1.4 s on the tt duty deck), in 2 one did, in 14 none did, and every duty deck did. A full nodeset of the tt duty deck's own solution gave the same point in 52 iterations (0.2 s), but a nodeset can only come from a run before it, and skipping the first Newton try (noopiter) would slow the 14 runs whose first try converges.
