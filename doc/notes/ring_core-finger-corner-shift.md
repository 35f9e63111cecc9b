# Fingers merged into nf instances took a smaller corner shift

Magic extracts each finger of the drawn ring core as a transistor of its own, 530 in all, dummies included, against 69 in the schematic, and a ring deck on that netlist took three times as long as on the schematic. The first netlist with merged fingers gave each device one instance with the summed width and nf set to the finger count, as the schematic draws it. Band 31 of the ring bench (`bench/ring.py --top --core`) then ran 0.07% slower than on Magic's netlist at tt, 1.8% faster at ss_hot (1053.2 against 1034.4 MHz at 1.25 V) and 1.8% slower at ff_cold (2106.9 against 2145.4 MHz).

An operating point of one LVT NMOS (l = 0.3 µm, 0.9 V on gate and drain) showed the cause. A single w = 40 µm, nf = 20 instance and twenty w = 2 µm fingers carry the same current at tt, 1.6% more at ss_hot and 1.7% less at ff_cold. The kit's device subcircuit shifts the threshold voltage at a corner by a factor that holds (0.017 × 7/w + 0.983) with w the instance's whole width, so an nf instance of 40 µm takes the shift of one 40 µm finger, 5% less than the 2 µm fingers that are drawn. The schematic's multi-finger devices take that smaller shift too, in every block.

bench/merge_fingers.py now keeps the finger's own width and sets m and mult to the finger count, with each side's junction area and perimeter averaged over the fingers. m makes ngspice copy the device, and mult, which the kit uses only in its mismatch term, gives the mismatch of all the fingers together. Twenty w = 2 µm fingers and one w = 2 µm instance with m = 20 carry the same current at every corner, and band 31 on the merged netlist is within 0.01% of Magic's netlist at every corner (1472.44, 1034.41 and 2145.21 against 1472.44, 1034.41 and 2145.43 MHz).
