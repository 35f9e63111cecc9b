# Band search without the top level's wire estimates picked a band too slow

The first whole loop at tt (signoff sim, bench loop) chose band 7 from ring runs that carried the buffers but not the wire estimates of qpll_analog. In the loop the ring then ran near 727 MHz at its preset vctrl instead of 800 MHz, vctrl climbed to 1.68 V, the ring topped out at 786 MHz and the loop never locked. Each 5 fF on a ring output moves the frequency by several percent, because the ring's own node capacitance is only a few femtofarads.

The ring runs of the bench now carry the same wire estimates as qpll_analog on every net that sets the ring's frequency (the four outputs, the bias nets, vmid, ib_rep and vctrl).
