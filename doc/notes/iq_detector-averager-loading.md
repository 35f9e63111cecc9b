# Averager settled too slowly

The first averager had 50 kΩ into 200 fF followed by 20 kΩ into 500 fF. In an exploratory transient at tt and 800 MHz, a 5° phase step still left about 3 mV (0.13°) at the comparator input eight reference cycles later, against the 0.05° that the trim search needs.

The large second capacitor was charged through both resistors, which pushed the slow pole out to about 45 ns. A later version with 50 kΩ into 200 fF in both stages still settled only at the eighth reference edge in the characterisation deck (bench/cells/iq_detector.spice at tt, 800 MHz, then run with 20 ps steps). The final averager has 60 kΩ (two 120 kΩ gate loads in parallel) into 165 fF, then 100 kΩ into 100 fF. The product of the two time constants, which sets the ripple at twice the clock frequency, stays near 100 ns², and the small second capacitor limits the loading between the stages. The same deck now settles to 0.05° in seven reference cycles after a 6.4° phase step and after a chop step at that error.
