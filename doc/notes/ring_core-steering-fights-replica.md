# Fine range collapsed when the steered current left the stage

In the first steering arrangement the vctrl side of the degenerated pair dumped its current to ground and the vmid side took current out of the latch tail. The prototype ring-and-replica deck at tt gave a fine range of only 2.5% at band 31 (1.45 to 1.48 GHz over vctrl 0.45 to 1.25 V).

The replica copies the steering, so when vctrl lowered the latch current the swing loop raised vtail and put most of it back. The ratio of latch to pair current, which sets the frequency, hardly moved.

The pair now steers between the two tails of the stage. The vctrl side feeds the pair tail and the vmid side feeds the latch tail, so the current through the loads does not depend on vctrl and the replica no longer fights the tuning. The same deck then gave 33% at band 31, and the steered current was cut back from there.
