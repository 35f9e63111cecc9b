# Run after trim gave another error when started from a saved point

The run after trim starts the ring cold at the chosen code and reads its error from 91 to 96 ns, 96 ns at a 10 ps step and about 50 CPU seconds of each quad run. To cut it, the run was started from node voltages saved by ngspice's `wrnodev` in another run of the same deck, so that under one seed it draws the same mismatch. The starts were tried on the schematic, in `signoff sim` runs of bench/quad.py on commit d9f1a4d with the start changed and in copies of the decks of the CI run at 63393f3, with the code that run applied (−1 at every corner), against its figures.

| start of the run after trim | tt | ss_hot | ff_cold |
|---|---|---|---|
| cold start, read from 91 to 96 ns (the bench's run) | +0.2066° | +0.2967° | +0.1081° |
| table run's last point (code 0 at 125 ns), code −1 from 1 ns, read from 2 to 7 ns | +0.370° | | |
| the same after 60 ns more of code 0 in the table run, code −1 from 0.5 ns, read up to 21.5 ns | +0.330° | | |
| table run's middle code-0 window (84.5 ns), read 40 to 45 ns after the change | +0.184° | +0.113° | +0.012° |
| cold start at a 20 ps ceiling to 90 ns, then 6 ns at 10 ps from its last point | +0.2027° | +0.2927° | +0.0968° |
| cold start at a 40 ps ceiling to 90 ns, then as above | +0.188° | | |

The table run leaves a state that remembers its codes for longer than the 90 ns that a cold start waits. From the table's middle code-0 window the ss_hot error still rose from +0.024° to +0.108° over the 40 ns after the change, and at tt it stayed near +0.185°, 0.02° below the cold start. Taking the voltages of bias_gen, replica_bias, the prescalers, the trim drivers or the detector's averager from the last point of the coarse cold start left the 0.370° at tt unchanged, so that state lies in the ring or the buffers, whose voltages cannot be swapped alone without stopping the ring. The same memory shows in the table itself, whose three code-0 windows read −0.134°, −0.022° and +0.206° at tt.

The coarse cold start came within 0.011° of the bench's run, but it saved little. Larger steps need more Newton iterations a point, and at ff_cold the ring's own truncation error held the 20 ps run to 6219 points, so the 90 ns took 72 CPU seconds against 50 for the whole 96 ns run at 10 ps (37 and 51 at tt). No start was kept, and the run after trim is the cold start it was. Times were taken with other simulations on the machine.
