# Charge pump dummy follower lost its mirror at the top of the window

The dummy follower was a five-transistor amplifier with a low-threshold NMOS pair and a standard-threshold PMOS mirror. At ss, −40 °C and 1.71 V the mirror's diode took the pair's drain so low that the input device left saturation above about 1.1 V. With the pump idle, a DC sweep run by hand without signoff's compatibility mode showed the dummy node trailing vctrl by 117 mV at 1.2 V and 161 mV at 1.25 V, and running 65 mV above vctrl at 0.45 V, where the NMOS pair's tail collapses. Every pulse then moved the steering nodes by that difference, and the zero-skew charge at icp = 0 amounted to 142 ps of static phase error at 1.25 V (design review, finding FL-4).

The mirror is now low-threshold PMOS, and a second amplifier with a low-threshold PMOS pair and NMOS mirror drives the same node from its own 10 µA tail. One of the two holds vdum at every point of the window. At code 7, the worst code, the pump deck (bench/cells/pump.spice, in the HSPICE compatibility mode of signoff's runs) now keeps the dummy node within 12.4 mV of vctrl from 0.45 to 1.25 V at tt, 14.7 mV at ss_hot, 11.9 mV at ff_cold and 15.0 mV at the ss, −40 °C, 1.71 V crossing. The same deck gives a zero-skew offset of −19.4 ps at 1.25 V at that crossing (code 3), and the pump bench gives −56.9 ps there with the code that the gain rule picks (code 5). The remaining 10 to 15 mV at the window ends is the systematic offset of whichever amplifier is starved there.
