# Ring gave no edge on a low band in some mismatch samples

In the CI run at commit bd7f25f, tt sample 6 of the buffer bench stopped in its band search: band 8 gave no rising edge on clk_i between 12 and 20 ns, and the search's measure failed. Two hand runs of the same 20 samples moved the failure to sample 14 (band 2) when the start also held q_p and q_n, or when the search window was widened to 32 ns.

A hand deck of sample 6 on band 8 (seed 6, the buffer bench's circuit, 60 ns) printed every node at its first time point. The ring was not latched. Its operating point was not a physical one: the tap of bit 1 behind the xhigh poly resistor on q_n stood at 16.9 V, the resistor's inner node at 22.6 V, and the ring's rail at 4.4 V, with i_p at 4.5 V and q_n at -1.3 V. The ring then held that state for the whole run.

The kit's xhigh poly model scales its body resistance by 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2), where Efac is about the inverse of the body length. The body resistance falls to zero and turns negative some 27 V across a 3.5 µm body, and some 50 V across the 7.2 µm body of the LSB. The initial solution of a transient can therefore settle with tens of volts across one of these bodies, where the tap's PMOS switch junction forward-biases into the rail and the rail follower cannot sink the current. No silicon gets there, so this is a false DC solution of the model, not a start-up fault of the ring.

Starting guesses for the rail and the taps cured samples 6 and 14, but a 20-sample run of the buffer bench with them then stopped on samples 9, 18 and 19, where the solution put -14.7 V and +13.3 V on the inner nodes of one bit-1 resistor with its tap held. So the guess only moved the failure.

The eight tap resistors are now high poly, whose model is linear: 0.35 µm by 9.7 µm for the LSB and 0.69 µm by 10.1 µm for bit 1. At tt, ss_hot and ff_cold they come within 3.5% of the xhigh resistors they replace (10.6 kΩ and 5.3 kΩ at tt), and they track the ring's high poly load resistors over temperature. The other xhigh resistors of the design are 0.35 µm wide and at least 8.75 µm long, where the model turns negative only beyond 100 V.
