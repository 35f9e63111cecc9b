# Ring operating point with q_p far above the supply

With the five-times ring, the ring bench at ss_hot (hand run of bench/ring.py) gave no edges for band 19 at vctrl 0.45 V, while bands 18 and 20 ran at 955 and 992 MHz. The transient's initial solution, printed at the first time point, had q_p at 6.19 V and q_n at 0.82 V, with the rail, i_p and i_n at their .ic values. From there the rail rose to 3.6 V and the ring never ran. A plain operating point of the same deck, without the .ic, solved with every output at 0.94 V.

The deck held i_p, i_n and the rail for the operating point but left q_p and q_n free, and the solver accepted a state in which no supply could hold q_p. The ring decks of bench/loop.py now hold q_p at 0.9 V and q_n at 1.1 V as well, which for the first ring moved no frequency by more than 0.1% (see the note on the operating point of the ring's rail). Band 19 then ran at ss_hot, and every band ran at tt, ss_hot and ff_cold.

The loop bench's whole-PLL runs and the quad bench hold only i_p and i_n, so the same state can still appear there.
