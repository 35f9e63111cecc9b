# Replica loops too slow for the five-times ring

With every ring device five times wider, the ring bench at ss_hot (hand run of bench/ring.py) refused band 8 at vctrl 0.45 V because its period moved from 1473 to 1458 ps within the 12 to 25 ns window. A 40 ns run of the same band showed vtail rising from 0.601 V to 0.607 V and vhead from 1.231 V to 1.257 V over the first 20 ns, with the ring's period following them.

When the ring's rail and outputs are released from their .ic values at the start of the transient, the tail and follower gates couple that step into vtail and vhead. Those gates are now five times larger, while the swing OTA (10 µA tail) and the rail OTA (20 µA tail) still had the currents sized for the first ring. Doubling the vhead capacitor (20 × 20 µm, then 30 × 30 µm) made the kick on vhead smaller but left the period's drift unchanged, so vtail was the main cause.

The swing OTA's tail is now 30 µA and the rail OTA's 40 µA, with their pairs and mirrors widened by the same factors so that every device keeps its current density and its voltages. The same 40 ns run of band 8 then stayed within 0.4% from 12 ns on (1454 to 1448 ps), and band 31 at 1.25 V within 0.1%. The extra 40 µA of OTA current costs about 70 µW at 1.8 V.
