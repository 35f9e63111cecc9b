# Source currents under trap mislead the settling figure

The first bias_gen testbench (bench/cells/bias_gen.spice at tt) read each output current as the current of the voltage source that feeds the consumer's diode. It reported a settling time of 1399 ns, although nbias and the diode's gate voltage were within about 0.1 mV of their final values 130 ns after en rose.

The source current carried a trap integration error. It decayed over about 1 µs from 10.6 µA towards 9.99 µA, and once the step grew to its 1 ns limit it alternated between 9.99 µA and 10.22 µA on successive points. The same run with xmu = 0.45 gave a steady 10.10 µA.

The testbench now reads the channel current of each diode (`@m.xdiode_cp.msky130_fd_pr__pfet_01v8_lvt[id]`), which is computed from the node voltages and carries no integrator state. It gives 10.10 µA and a settling time of 69 ns at tt. Currents of charge-storing nodes should be read this way in any trap run.
