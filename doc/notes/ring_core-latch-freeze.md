# Ring stopped on low bands at the low end of vctrl

With the steered current at 40 to 100% of the latch sink current, the prototype ring-and-replica deck at tt showed band 0 with vctrl at 0.45 V sitting still at a fixed level instead of oscillating, while band 31 ran.

At that end of the tuning range the pair tail has lost the steered current and the latch has gained it. At band 0 the currents are smallest, so the devices are deepest in weak inversion and the latch gain against the load is highest. The latch then holds its state and the pair can no longer flip it.

The steered current was reduced to about an eighth of the latch sink current and the degeneration raised to about 1 kohm. The same failure came back later when the latch sinks were widened to 32 um (1.6 times the tail) to help start-up at ss_hot: the 32-code sweep with the ring and replica of bench/cells/ring_core.spice stopped on bands 0, 1, 2 and 8 at ff_cold and band 1 at ss_hot, all at vctrl 0.45 V. The latch sinks went back to 28 um, which leaves the latch at about 1.6 times the pair current at the low end of vctrl. The final sweep runs on all 32 bands at both ends of the window at every corner.
