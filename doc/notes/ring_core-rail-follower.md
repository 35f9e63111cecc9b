# Ring rail set by a PMOS header drifts from the replica

The load rail of the ring was first fed by a PMOS header whose gate came from the replica's rail loop, with a scaled copy of the header in the replica. In the prototype ring-and-replica transient deck at tt the ring's rail sat at 1.00 V at band 0 and 1.29 V at band 31 while the replica's rail was held at 1.18 V and 1.14 V.

The header runs saturated with 0.5 V across it, so it is a current source and the rail has no low-impedance path. A few percent of difference between the oscillating ring's average current and eight times the replica's static current moved the rail by more than 0.1 V. At band 31 the rail loop also ran out of gate drive.

The rail is now the source of a native NMOS follower (nfet_03v3_nvt) in both cells. Its output impedance is a few hundred ohm, so in the same deck the ring's rail followed the replica's to within 20 mV at bands 0 and 31, with the follower gate between 1.4 and 1.55 V for a 1.3 V rail.
