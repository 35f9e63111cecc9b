# Chop swaps the I and Q chains

Chopping used to complement clk_i alone, so a delay difference between the detector's I and Q front-end chains kept its sign in both chop states and the trim search kept it as an offset (up to 2° at tt under mismatch, as "Detector offset under mismatch is not removed by chopping" records). The chop-high state now also sends clk_q down the I chain and clk_i down the Q chain. A crossover of four transmission gates (1.5 µm NMOS, 3.0 µm PMOS) at the pins drives the two chain inputs, ahead of the splitter inverters and the always-on gate of the matched complement. The complement in the I chain is kept.

The average of an XOR gate is even in the phase difference, so the swap alone leaves the sign of the decision unchanged while it turns the sign of a chain delay difference. The complement still turns the sign of the signal at the averager and leaves the offsets of the gates and the comparator in place, and the xor on the latch output turns the decision back. iq_late therefore means a late clk_q in both states, and the controller's rule (one search in each chop state, the two codes averaged) is unchanged. The RTL was not touched.

## Input capacitance

A hand deck at tt (ideal 100 ps ramps at 800 MHz on both pins, charge over one rising edge) gave 8.6 fF on each pin before the change and 22.1 fF after it in either chop state, equal on the two pins within 0.12 fF. The crossover adds 13.5 fF, or 6.7% of the 200 fF load. The trim full scale at the three corners fell by 9 to 10% against the runs at commit 9aa9d11, which had the old detector on the same pins. The added load is the likely cause, but no run separated it from the node shunts added to the bench at the same time.

## Characterisation deck

`python3 bench/cells.py --corner tt iq_detector` at commit 47620a9 (the deck's quadrature sources drive the pins through kit inverters from the bench supply) gave these figures, against those given in "Deck thresholds depended on the time step", "Averager settled too slowly" and "Detector power over 0.3 mW".

| figure | before | after |
|---|---|---|
| threshold at 800 MHz, chop low / high (°) | −0.06 / −0.10 | +0.071 / −0.158 |
| chopped offset at 800 MHz (°) | −0.08 | −0.043 |
| threshold at 600 MHz, chop low / high (°) | not recorded | +0.147 / −0.011 |
| gain at 800 MHz (mV/°) | 22.6 | 23.4 |
| reference cycles to settle after a chop step | 7 | 7 |
| detector supply power at 800 MHz (µW) | 297 | 293 |

## Runs without mismatch

Quad bench at commit 47620a9, on the schematic, `signoff sim signoff/qpll.toml quad --corner tt -j 1 --out build/signoff/quad_tt` (which also ran the ten samples below) and the same with `--corner ss_hot --samples 0` and `--corner ff_cold --samples 0`. The decks of this bench now carry 1 TΩ shunts on every node.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, ring frequency (MHz) | 10, 803.5 | 16, 790.0 | 6, 809.5 |
| untrimmed error (°) | +0.019 | −0.053 | −0.035 |
| threshold, chop low / high (°) | +0.194 / −0.054 | +0.083 / −0.042 | +0.192 / −0.030 |
| mean of the thresholds (°) | +0.070 | +0.020 | +0.081 |
| codes, chop low / high / applied | 0 / 0 / 0 | 0 / 0 / 0 | −2 / 0 / −1 |
| error after trim (°) | +0.018 | +0.064 | +0.099 |
| largest trim step at 800 MHz (°) | 0.224 | 0.381 | 0.209 |
| trim full scale (°) | 23.3 | 33.7 | 14.3 |
| CPU minutes | 5.1 | 5.6 | 5.9 |

The chop-low threshold moved from +0.06° to +0.19° at tt and ff_cold (two steps of the skew search), while the chop-high threshold stayed at −0.03° to −0.05°. The mean stays within 0.08° of zero. The cause of the move was not found.

## Runs with mismatch

Ten samples at tt from the same command (51.6 CPU minutes in all), with the figures of the same samples before the change from "Detector offset under mismatch is not removed by chopping".

| sample | chop low (°) | chop high (°) | mean (°) | untrimmed error (°) | codes, low / high / applied | error after trim (°) | before: mean, after trim (°) |
|---|---|---|---|---|---|---|---|
| 1 | −1.50 | +2.99 | +0.75 | −2.30 | −4 / −26 / −15 | +0.74 | −1.76, −2.03 |
| 2 | +2.40 | −1.09 | +0.65 | +3.55 | 6 / 24 / 15 | +0.52 | +2.03, +2.14 |
| 3 | +1.07 | −1.45 | −0.19 | −1.73 | −16 / −2 / −9 | −0.24 | −0.55, −0.54 |
| 4 | −2.00 | +2.76 | +0.38 | +3.66 | 30 / 4 / 17 | +0.32 | −1.80, −1.87 |
| 5 | +2.51 | −2.50 | +0.01 | +0.69 | −10 / 16 / 3 | −0.10 | +1.78, +1.70 |
| 6 | +1.32 | −0.68 | +0.32 | +0.03 | −8 / 4 / −2 | +0.48 | +0.51, +0.43 |
| 7 | +0.08 | +0.60 | +0.34 | −1.22 | −8 / −10 / −9 | +0.47 | +0.10, +0.20 |
| 8 | −1.41 | +0.83 | −0.29 | −0.23 | 6 / −6 / 0 | −0.23 | −0.99, −0.94 |
| 9 | +3.28 | −2.86 | +0.21 | −0.75 | −20 / 10 / −5 | +0.18 | +1.67, +1.47 |
| 10 | +2.35 | −2.64 | −0.15 | +3.72 | 8 / 34 / 21 | −0.25 | +1.74, +1.80 |

The two thresholds of a sample now lie on either side of zero, and the error after trim spans −0.25° to +0.74° against −2.03° to +2.14° before, so every sample meets the ±2° row. The least bank margin is 4.8° and the largest trim step 0.31°. The mean of the thresholds still reaches 0.75° (mean +0.20°, standard deviation 0.35°), and five samples exceed the 0.3° that the budget allows after chopping.

A first ss_hot run without `--samples 0` started the ten ss_hot samples and was stopped after three, whose folders the later run then emptied. Their printed figures were these.

| ss_hot sample | chop low (°) | chop high (°) | mean (°) | untrimmed error (°) | error after trim (°) |
|---|---|---|---|---|---|
| 1 | −2.02 | +3.98 | +0.98 | −3.39 | +1.22 |
| 2 | +3.33 | −1.15 | +1.09 | +2.83 | +1.12 |
| 3 | +1.10 | −1.68 | −0.29 | −1.71 | −0.30 |

## What the chop still leaves

Hand runs on sample 1, with the bench's own detector deck and search, located the remaining offset inside the detector. The drive buffers were kept on dummy loads, so the detector drew the same mismatch as in the bench, and the pins were driven by ideal quadrature sources with 69 ps from 20% to 80% on both edges (the buffers give about 60 ps rising and 50 ps falling). Widths and gate connections were changed in each run's own netlist, which leaves the order of the devices and so their mismatch draws. The run with ideal sources repeated the bench's thresholds within 0.07°, which shows that the draw was the same.

| run on sample 1 | chop low (°) | chop high (°) | mean (°) |
|---|---|---|---|
| bench, drive buffers on the pins | −1.50 | +2.99 | +0.75 |
| ideal sources on the pins | −1.56 | +3.06 | +0.75 |
| ideal sources, chop-high swaps the chains without the complement | −1.56 | +0.44 | −0.56 |
| ideal sources, rail keepers twice as wide | −0.94 | +2.69 | +0.87 |
| ideal sources, I chain's splitter paths alone four times as wide | +1.56 | +0.19 | +0.87 |
| ideal sources, chop crossovers of both chains four times as wide (1.68 µm) | −1.94 | +2.44 | +0.25 |

Taken together, the chain difference in this sample comes out at 1.0°, the offset of the gates and the comparator at 0.56°, and the complement moves the chop-high threshold by a further 1.5°, half of which is left in the mean. The complement passes each rail through the other pair of minimum transmission gates in the I chain's crossover, while the Q chain's crossover is held, so the mismatch of those gates changes with the chop state. Four times the width in every crossover gate cut the mean to 0.25°, while wider keepers and wider splitter paths did not help (the latter in the I chain alone, so its nominal delay also moved both thresholds). That resize is not a fix as it stands. The characterisation deck at tt with the same sixteen gates at 1.68 µm drew 373 µW against 293 µW, and its thresholds without mismatch moved to −0.33° and +0.16° at 800 MHz, so it no longer resolved 0.2°. The crossover must be rebuilt for matching at low power, for example with longer gates or with the chop moved off the clock path, before the offset fits the budget.

## Trim range at ff_cold and N = 12

Hand runs `python3 bench/quad.py --corner ff_cold --divide 12 --seed K` at commit 47620a9, with the node shunts. The shunts carried every run past the start, but each detector run then reported "Too many iterations without convergence" at its first stop (112 ns) and resumed, so the bench stopped on it as it must. Removing the shunts from the same deck gave the same message, so the shunts do not cause it. Every deck of these samples (band search, table and detector) needed dynamic gmin stepping for its operating point, while no detector deck of the signoff runs above did, and only the detector deck pauses. ngspice's Newton loop sets that text only outside a transient, so the message is most likely the operating point's, reported at the first pause, and the transient itself went on. Latch states given by .ic and .nodeset, and an op before the transient, did not avoid the gmin stepping. The bench still needs an operating point that converges directly at this corner, or a log check that tells this message from a transient's failure. The figures below were computed by hand with the bench's own functions from the waveforms of the decks already run, with the final deck run afterwards and the message not judged, so they are not a bench result.

| seed | band, ring frequency (MHz) | untrimmed error (°) | trim full scale (°) | codes, chop low / high | bank edge | error after trim (°) |
|---|---|---|---|---|---|---|
| 1 | 3, 565.8 | −2.92 | 10.05 | −22 / −62 | no (margin 0.08°) | +0.51 |
| 2 | 3, 526.3 | +9.36 | 9.36 | 63 / 63 | both | +4.64 |
| 3 | 3, 590.4 | −1.87 | 10.49 | −34 / −6 | no (margin 2.26°) | −0.13 |
| 4 | 3, 533.8 | −10.12 | 9.45 | −63 / −63 | both | −5.30 |
| 5 | 3, 557.3 | +1.89 | 9.87 | −2 / 54 | no (margin 0.61°) | −0.29 |

The bench holds vctrl at vmid on the band from its own search, so these samples ran at 526 to 590 MHz rather than 600 MHz. Seeds 2 and 4 end at the bank edge in both chop states, since their untrimmed errors (+9.4° and −10.1°) are about twice what one side of the bank removes (full scale 9.4° to 10.5°), and their errors after trim are +4.6° and −5.3°. Seed 1 ends one code short of the edge, with 0.08° between its chop-high threshold and the error at code −63.

## Code jump on the controller's timing at ss_hot

`make quad-timing CORNER=ss_hot` at commit 47620a9 (9.4 CPU minutes) jumped from code 63 in the chop-low state to code 0 in the chop-high state. The decision 16 cycles later was late, and so was the settled one (jump_match = 1), but it was already the settled one at the first cycle. The table put code 0 just 0.011° beyond the chop-high threshold, while the run measured it 0.095° on the other side, so the stale and the settled decisions agree and the run does not test the settling. The ss_hot case stays open.
