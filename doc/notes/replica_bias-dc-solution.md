# Operating point of the replica loops landed on a non-physical state

At ff_cold, bench/cells/ring_core.spice printed kvco_band10 = -4.06e11. A 40 ns run of band 10 with vctrl at 0.80 V showed the ring resting at balance with every output at 0.63 V. Its operating point had vtail at the supply, the ring rail at 0.71 V and the replica's rep_rail and rep_out at 12.3 V and 21.5 V, so the solver had accepted a state that no supply can reach. The ring then never started, and the crossing measurement counted numerical noise as a 50 GHz oscillation.

The deck now seeds the replica loops with .nodeset (rep_rail 1.3 V, rep_out 0.8 V, vtail 0.7 V, vhead 1.45 V), which gives the expected operating point (rep_rail 1.34 V, rep_out 0.83 V, outputs at 1.01 V) in the same case. It also rejects a frequency unless the output swings by more than 0.1 V. Any deck that instantiates replica_bias, the loop deck included, needs the same seeding or a supply ramp.
