# Rail loop held the replica rail 90 mV low

In the prototype ring-and-replica deck at tt the replica rail settled at 1.21 V against a 1.30 V reference, with the follower gate well inside the supply.

The rail OTA had an NMOS input pair at 1.3 V and a regular pfet_01v8 mirror. At 0.5 um length that PMOS needs about 1.2 V of gate drive for 10 uA, so the diode node sat at 0.58 V, only 40 mV above the pair's common source. The input device on the diode side was in triode and the OTA had a large systematic offset.

The mirror is now pfet_01v8_lvt, which puts the diode node near 1.3 V. The swing OTA, whose inputs sit near 0.8 V, was changed to a PMOS LVT input pair for the same reason.
