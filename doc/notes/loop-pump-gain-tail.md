# Pump current read 10% apart in a held PFD state

The loop bench first measured the pump current each way by holding the PFD in one state: reference edges with no feedback edge for 160 ns, then feedback edges with no reference edge. At tt with icp = 3 it read 100.8 µA up and 110.7 µA down, far from the 2% match of the pump's own deck.

The down current started at 150 µA after the long up state and settled towards 101 µA with a time constant near 50 ns. While the PFD holds up high for many cycles, the sink's drain node is pulled away from its operating point through the steering switch and recovers slowly. The loop never holds one state for long, so this figure does not describe it.

The bench now takes the pump gain from the net charge per reference cycle at feedback skews of 0, +1 and −1 ns, the way the PFD drives the pump in lock. The same run gave 98.6 µA up and 99.8 µA down, and a zero-skew charge of −2.8 fC a cycle (28 ps of static phase error at icp = 3).
