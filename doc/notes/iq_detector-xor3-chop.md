# Chop through kit xor3 gates left a 1° offset

The first detector gates were two kit xor3 cells, with clk_i and clk_q swapped between them and iq_chop on the third input (inverted on the second cell). An exploratory transient of the gates alone at tt and 800 MHz, with exact quadrature and the averaged gate outputs compared, put the chop-low threshold 0.6° early and the chop-high threshold 1.3° early. The chopped offset was therefore about 1°, against 0.3°.

Chopping only cancels errors that keep their sign in the comparator's frame. Inside the xor3 the chop input selects between two internal paths of different structure, so the skew between clk_i and clk_q changed with the chop state and was read as phase.

The gates were replaced by transmission-gate XOR and XNOR pairs driven from complementary rails. Chop swaps the two clk_i rails in a crossover whose copy on clk_q is held, so the chop-high circuit is the mirror of the chop-low one, and every gate is built twice with data and select swapped to cancel the select-to-data skew.
