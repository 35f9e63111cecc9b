# Duty run started from the band trial's state did not settle sooner

The buffer bench's duty run starts from the ring's balanced operating point with a 10 mV kick, and most of its 60 ns goes to the bias of the buffers' input stages. Each gate of cml_to_cmos is biased through its 150 µm xhigh poly resistor to its first inverter's output. While the ring runs, the mean of that gate sits about 10 mV above the DC switching point (0.8586 V against 0.8481 V at tt), and it moves there with a time constant of about 10 ns. The aim was a start with every slow node at its running level, so that a shorter run would read the same duty cycle.

A reference was made by running the CI deck of tt without mismatch at commit 63393f3 (duty.spice) by hand to 120 ns. Its eight-cycle window ending at 60 ns gave the CI figures (49.059% and 49.074%), and every window from 60 to 118 ns lay within 49.056 to 49.067% for clk_i and 49.066 to 49.074% for clk_q.

The attempts started the duty run from the state of the chosen band's search trial: every ring phase, every node of both buffers and the ring's bias nodes, read an eighth of a cycle after the I phase crosses, where neither buffer's gate is near its switching point. Each buffer gate was then moved to where the mean offset between the gate and its first inverter, taken over one cycle at 12 ns and one at 18 ns, extrapolates to zero. The runs were made by hand on the schematic at tt without mismatch, with bench/buffer.py changed on top of commit d9f1a4d (`python3 bench/buffer.py --corner tt`) and decks derived from its output. The changes were not kept.

| start of the duty run | clk_i, windows ending at 15 / 20 / 25 ns (%) | clk_q (%) |
|---|---|---|
| the reference run's own state at 101.3 ns (ring, gates, first inverters and bias nodes, with the I buffer's trim banks set near their level) | 49.049 / 49.050 / 49.051 | 49.010 / 49.036 / 49.048 |
| balanced ring with the 10 mV kick, gates at the reference run's settled means | 48.787 / 48.826 / 48.886 | 48.982 / 48.973 / 49.003 |
| trial state, gates extrapolated, an 8 ns settling run, gates extrapolated again | 48.788 / 48.887 / 48.952 | 48.629 / 48.793 / 48.886 |
| trial state, each buffer's two gates at their DC switching points plus the extrapolated shift of their common mode | 48.961 / 48.998 / 49.026 | 48.073 / 48.445 / 48.672 |
| trial ring phases, gates at their switching points plus the extrapolated common-mode shift and 0.72 of the ring's swing | 49.323 / 49.243 / 49.179 | 48.261 / 48.572 / 48.765 |

Only the reference run's own state started settled. The search trial starts with a 0.2 V kick on the I phase, which leaves the Q buffer's gates 26 and 43 mV from their settled means at 18 ns. So far from settling, the offset between gate and inverter is not a straight function of the gate's mean, and the extrapolated levels were off by up to 4.6 mV, with opposite signs on the two gates of one buffer. The duty cycle follows that difference, so every extrapolated start read up to 1% from the reference at 15 ns and still 0.04 to 0.4% from it at 25 ns, approaching it no faster than the present start does. No run shorter than the present one gave a settled state to start from.

Two further changes were tried on the same deck. A 40 or 60 ps step ceiling over the first 40 ns gave 1505 and 1478 time points (13.3 and 15.8 CPU seconds) against about 2100 at 20 ps, because the truncation error still sets most steps, and it moved the window ending at 40 ns to 49.201 / 49.110% and 49.252 / 49.345%, against 49.119 / 49.131% at 20 ps. A nodeset of every node of the search's operating point in the duty deck, to spare it the gmin stepping, did not spare it, and it moved tt's figures to 49.062 / 49.080%. None of these was kept, and the duty run keeps its start and its 60 ns.
