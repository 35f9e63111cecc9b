# Nand latch on the comparator gave hysteresis

In the first version the StrongARM outputs drove a kit nand2 SR latch directly. In an exploratory transient at tt and 800 MHz, after a run of late decisions in the chop-low state, the comparator kept returning the same decision with −6 mV at its inputs (about 0.3°) in the chop-high state.

The input capacitance of a nand2 depends on its output state through the Miller effect, so the two comparator outputs saw unequal loads that followed the previous decision. Identical kit inverters now sit between the comparator and a nor2 SR latch, so both outputs see the same load whatever the latch holds. After the change the same transient resolved −6.7 mV correctly. The averager was resized in the same step, so the two changes were not separated.
