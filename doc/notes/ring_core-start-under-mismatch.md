# Ring gave no edge on a low band in one mismatch sample

In the CI run at commit bd7f25f, tt sample 6 of the buffer bench stopped in its band search: band 8 gave no rising edge on clk_i between 12 and 20 ns, and the search's measure failed. Two hand runs of the same 20 samples moved the failure to sample 14 (band 2) when the start also held q_p and q_n, or when the search window was widened to 32 ns.

A hand deck of sample 6 on band 8 (seed 6, the buffer bench's circuit, 60 ns) printed every node at its first time point. The ring was not latched. Its operating point was not a physical one: the tap of bit 1 behind the xhigh poly resistor on q_n stood at 16.9 V, the resistor's inner node at 22.6 V, and the ring's rail at 4.4 V, with i_p at 4.5 V and q_n at -1.3 V. The ring then held that state for the whole run.

The kit's xhigh poly model scales its body resistance by 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2), which falls to zero and turns negative some 24 V across a 3.5 µm body. gmin stepping from the start that the deck gives can therefore settle a band tap tens of volts out, where the tap's PMOS switch junction forward-biases into the rail and the rail follower cannot sink the current. No silicon gets there, so this is a false DC solution of the model, not a start-up fault of the ring.

Every bench that runs the ring now gives the ring's rail and its eight band taps starting guesses beside the replica's (bench/loop.py, replica_seed). With them, the same hand deck ran from 1.3 ns, and the buffer bench by hand at tt with seeds 6 and 14 chose bands 4 and 3 and gave 47.54% and 48.48% duty on the worse output.
