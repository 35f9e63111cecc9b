# PFD reset without a delay failed at ff_cold

The reset path was tried with the NAND of the two flip-flop outputs driving both RESET_B pins directly, which gives the shortest possible reset pulse. In the pump testbench (bench/cells/pump.spice at ff_cold, code 3, vctrl held at 0.6 V) the net charge at zero offset was −149 fC instead of a few fC, and the charge no longer followed the offset (five times Icp at ±5 ps). The NAND releases reset as soon as the faster flip-flop clears, which at ff_cold is too early for the pair to be cleared cleanly.

Two kit inverters now follow the NAND. That is the shortest non-inverting delay that can be added, and with it the same bench shows no dead zone and a linear charge at every corner.
