# A standard pfet diode cannot hold the bias window

Each bias_gen output sinks 10 µA from a diode-connected PMOS of W/L = 4/1 in its consumer, whose source-gate voltage must lie between 0.6 and 0.9 V. A DC check of that diode on its own (scratch deck, 10 µA forced, each corner) gave 1.26 V at tt, 1.15 V at ss_hot and 1.32 V at ff_cold for pfet_01v8, which is out of the window at every corner. The same check gave 0.75 V, 0.70 V and 0.76 V for pfet_01v8_lvt.

The consumers (charge_pump, replica_bias) must therefore use pfet_01v8_lvt for that diode, and the bias_gen testbench loads each output with it. With pfet_01v8 the output sinks would also lose about 0.5 V of drain headroom.
