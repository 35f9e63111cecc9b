# Charge pump dummy follower lost its mirror at the top of the window

The dummy follower was a five-transistor amplifier with a low-threshold NMOS pair and a standard-threshold PMOS mirror. At ss, −40 °C and 1.71 V the mirror's diode took the pair's drain so low that the input device left saturation above about 1.1 V. With the pump idle the dummy node then trailed vctrl by 117 mV at 1.2 V and 161 mV at 1.25 V, and it ran 65 mV above vctrl at 0.45 V, where the NMOS pair's tail collapses. Every pulse then moved the steering nodes by that difference, and the zero-skew charge gave 142 ps of static phase error at 1.25 V.

The mirror is now low-threshold PMOS, and a second amplifier with a low-threshold PMOS pair and NMOS mirror drives the same node from its own 10 µA tail. One of the two holds vdum at every point of the window. At code 7, the worst code, the pump deck (bench/cells/pump.spice) now shows the dummy node within 15.4 mV of vctrl from 0.45 to 1.25 V at tt, ss_hot, ff_cold and the ss, −40 °C, 1.71 V crossing, and the zero-skew offset at 1.25 V at that crossing is −17.4 ps. The remaining 10 to 15 mV at the window ends is the systematic offset of whichever amplifier is starved there.
