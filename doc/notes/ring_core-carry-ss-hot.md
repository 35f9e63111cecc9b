# Band carries lost their margin at ss_hot

The band bank mixes poly-resistor bits (0 and 1) with triode-MOS bits (2 to 4), and at ss_hot the MOS bits lose more than the poly bits. The 32-code sweep with the ring and replica of bench/cells/ring_core.spice at ss_hot showed the step from code 19 to code 20 at only 2.7 MHz. Widening bit 2 from 0.42 um to 0.5 um fixed that step but made code 24 run 7 MHz below code 23 at vctrl 0.45 V, because bits 0 to 2 together then outweighed bit 3.

Every MOS bit is now weighted above binary (bit 2 at 0.5 um, bit 3 at 1.0 um, bit 4 at 2.2 um), so each carry has margin at ss_hot. In the final sweep the smallest step at ss_hot is 11 MHz, and the larger carries at ff_cold (up to 159 MHz) still leave adjacent bands overlapping by 10% or more.
