# Detector offset under mismatch is not removed by chopping

The quad bench measures the skew at the detector's pins at which iq_late flips in each chop state, with the detector fed by two output buffers. Without mismatch both thresholds lie within 0.08° of zero at tt, ss_hot and ff_cold. The ten mismatch samples at tt (signoff sim, bench quad, commit 0ddc28e, schematic) gave these thresholds.

| sample | chop low (°) | chop high (°) | mean (°) | untrimmed error (°) | error after trim (°) |
|---|---|---|---|---|---|
| 1 | −2.01 | −1.51 | −1.76 | −2.15 | −2.03 |
| 2 | 2.66 | 1.41 | 2.03 | 3.26 | 2.14 |
| 3 | 0.58 | −1.67 | −0.55 | −1.69 | −0.54 |
| 4 | −2.24 | −1.36 | −1.80 | 3.59 | −1.87 |
| 5 | 3.15 | 0.41 | 1.78 | 0.35 | 1.70 |
| 6 | 1.33 | −0.30 | 0.51 | 0.02 | 0.43 |
| 7 | 0.47 | −0.27 | 0.10 | −1.26 | 0.20 |
| 8 | −2.24 | 0.26 | −0.99 | −0.25 | −0.94 |
| 9 | 3.18 | 0.16 | 1.67 | −0.83 | 1.47 |
| 10 | 2.24 | 1.23 | 1.74 | 3.87 | 1.80 |

The mean of the two thresholds is the offset that the trim search keeps, and the error after trim follows it within 0.2°. It is far beyond the 0.3° that the budget allows after chopping, and samples 1 and 2 miss the ±2° limit. Chopping complements clk_i only, so a delay difference between the I and Q chains ahead of the crossover keeps its sign in both states, as the review of the first transistor loop expected.

In sample 1 the drive buffers' own mismatch split the pins' rising-edge and falling-edge errors by 3.6°, and the detector flipped where the falling-edge error was near zero (−0.18° and +0.32°) rather than where their mean was. Whether the detector weighs the two edges unequally was not settled by a dedicated run.

An earlier bench searched the skew only to ±3.94° at the source, and four of the same ten samples ended at that edge because the drive buffers' own skew added up to 2.7°. The search now reaches ±7.9°. The cell itself was not changed.
