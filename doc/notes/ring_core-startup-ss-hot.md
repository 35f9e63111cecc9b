# Ring did not start on some bands at ss_hot

A sweep of all 32 codes with the ring and replica of bench/cells/ring_core.spice at ss_hot gave no frequency for bands 10 and 11 with vctrl at 1.25 V. A 40 ns run of band 10 showed the .ic imbalance dying away (1.2 mV peak to peak at 2 to 6 ns, 4 uV at 30 to 40 ns), so the balanced state was stable.

At the top of the vctrl window the latch carries its least current, and at 125 C its gain against the load was only just above one. A change of the band bank elsewhere was enough to tip bands 10 and 11 below it.

The latch sinks were widened from 24 um to 28 um (from 1.2 to 1.4 times the tail), with the replica's copy following. The same 40 ns run of band 10 then reached a steady 0.35 V peak to peak within 6 ns, at 699 MHz. The sweep then stopped on band 23 alone (a 40 ns run decayed from 29 mV to 1 uV), so the steered current was cut from 0.12 to 0.10 of the latch sink (M8 in replica_bias lengthened to 0.6 um), which leaves more latch current at the top of the window. The final sweep oscillates on every band at both ends of the window at tt, ss_hot and ff_cold.
