# Odd band codes ran slower than the even code below them

The first band bank made every bit from NMOS and PMOS triode devices, with the lower bits at minimum width and longer channels (the LSB at 1.4 um and 2.0 um). A sweep of all 32 codes at both ends of the vctrl window, with the ring and replica of bench/cells/ring_core.spice, showed every odd code above code 6 slower than the even code below it at tt (code 12 at 883 MHz, code 13 at 870 MHz, vctrl 0.45 V), and the same at ss_hot.

Conductance of a switch scales with W/L but its channel capacitance with W times L. At 2 um the LSB added about 12 fF to each output when on, which cost more frequency than its conductance gained once the load conductance was high.

The LSB was changed to a minimum-size switch pair in series with an xhigh poly resistor, with the switch on the rail side so that the output sees only the resistor. The MSB was widened from 1.68 um to 1.9 um to keep margin at the 15 to 16 carry. The same sweep then ran monotonic at tt and ff_cold, but at ss_hot bit 1 (still a long-channel pair) had lost enough to its own channel capacitance that code 30 ran 1.1 MHz below code 29. Bit 1 is now built like the LSB, with a switch of twice the width and half the resistor (4.5 um), so the two lower bits keep their 1 to 2 ratio at every corner.
