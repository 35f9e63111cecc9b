# Ring core scaled for charge and speed

The first ring swung each node by about 0.4 V on roughly 25 fF, so a node carried only about 10 fC against the noise of its latch, pair and load devices, and the model bench put the jitter at 36 to 41 ps against 12 ps. Its top band also reached only 1166 MHz at ss_hot, against the 1400 MHz that the architecture asks of the schematic so that an extracted ring still covers 800 MHz. This is the first recorded attempt on the jitter row.

## What was scaled

Every ring device, load and band bit of ring_core is five times the first ring at the same swing (the band complement inverters are not), so each node carries five times the charge and device noise falls by about 7 dB against it. The bias voltages stay where they were, because every current and every width grows by the same factor. The buffers' inputs and the top level's wire estimates stay fixed, so they load the ring less.

| part | first ring | now |
|---|---|---|
| pair and latch devices (L 0.3 µm) | 8 µm | 40 µm |
| pair tail, latch sink (L 0.5 µm) | 20 µm, 28 µm | 100 µm, 140 µm |
| steering pair, steering tail (L 0.5 µm) | 8 µm, 16 µm | 40 µm, 80 µm |
| rail follower (nfet_03v3_nvt, L 0.5 µm) | 40 µm | 200 µm |
| load resistor | high_po 0.35 µm, L 3.0 µm (3.93 kΩ) | high_po 1.41 µm, L 2.31 µm (786 Ω) |
| degeneration | high_po 0.35 µm, L 1.1 µm (1.81 kΩ) | high_po 2.85 µm, L 2.04 µm (362 Ω) |
| bit 0 and bit 1 resistors | xhigh_po 0.35 µm, L 9 and 4.5 µm | xhigh_po 1.41 µm, L 7.17 and 3.54 µm |
| bit 0 and bit 1 switches | 0.42 and 0.84 µm | 2.1 and 4.2 µm |
| bits 2 to 4, NMOS | L 0.35 µm, 0.5 / 1.0 / 2.2 µm | L 0.15 µm, 1.07 / 2.14 / 4.71 µm |
| bits 2 to 4, PMOS | L 0.5 µm, 0.5 / 1.0 / 2.2 µm | L 0.35 µm, 1.75 / 3.5 / 7.7 µm |
| wire estimate per output, rail | 6 fF, 8 fF | 13 fF, 18 fF |

Resistances are the kit's contact plus body values at nominal. The load resistor's width grows four times for five times the current, which is the nearest kit width. The degeneration is 2.85 µm wide, because at 1.41 µm a fifth of 1.81 kΩ would be mostly contact resistance. The pair, latch, tail, steering and follower devices keep their finger widths, so they have five times the fingers. The ring's own wire estimates grow with the square root of its area. The rail capacitor (30 × 30 µm MIM) is unchanged.

replica_bias keeps its half stage and band copies, which only set gate voltages, so they now stand for a twentieth of a ring side instead of a quarter. Its two OTAs had to be made faster (see the note on the replica loops' recovery), and the ring deck's operating point now holds q as well as i (see the note on the ring operating point with q_p far above the supply).

## Why the band switches are short

Scaling alone did not reach 1400 MHz. Hand runs of the ring deck of bench/loop.py at ss_hot, band 31 at 1.25 V, with the band switches scaled at their old lengths and the replica's OTAs as they were then, gave periods that were still moving in the 12 to 25 ns window, part of it from the replica loops:

| scale | period, 12 to 25 ns (ps) |
|---|---|
| 4 | 719 to 730 |
| 5 | 708 to 718 |
| 6 | 694 to 713 |
| 8 | 689 to 708 |

Above a scale of four the ring's own capacitance dominates, and at band 31 much of it is the channel of the triode band switches. A switch's conductance goes with W/L and its channel capacitance with W × L, so bits 2 to 4 now use the shortest channel of each device type (0.15 µm NMOS, 0.35 µm LVT PMOS) at the same W/L. The same hand run then gave 1456 MHz at a scale of five, settled within the window, and the ring bench below gives 1473 MHz with the final degeneration and replica. These switches give less conductance than the long ones at the same W/L, so the swing at band 31 rose from 268 to 333 mV at ss_hot, closer to the 0.4 V that the replica holds. Widening them by 1.25 times to restore the old swing made the ring start too slowly at band 31 (period 662 to 677 ps at a scale of four), so they were left at the same W/L.

Shorter pair or latch devices were tried as well, at a scale of four. A pair at 0.15 µm stopped band 31 at ss_hot, and a latch at 0.15 µm left its period moving by 1.4% in the window, so both stay at 0.3 µm.

## Results

Every run below is on the schematic. The ring and model runs are at commit 1d3e7f0, and the later runs at commits that changed only notes.

Ring bench, `signoff sim signoff/qpll.toml ring --corner C --out build/signoff/ring_C`:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band 0 at 0.45 V (MHz) | 497.04 | 467.0 | 460.3 |
| band 31 at 1.25 V (MHz) | 2032.7 | 1473.1 | 2856.0 |
| least overlap of judged bands (%), at band | 24.18, 6 | 18.54, 12 | 26.58, 3 |
| bands spanning 800 MHz | 1 to 6 | 5 to 12 | 0 to 3 |
| narrowest fine range (%) | 17.1 | 16.79 | 18.73 |
| swing per side, band 0 at 0.45 / 1.25 V (mV) | 499.5 / 428.2 | 456.0 / 396.1 | 551.2 / 455.7 |
| swing per side, band 31 at 0.45 / 1.25 V (mV) | 395.3 / 357.4 | 368.4 / 332.8 | 421.1 / 374.1 |
| CPU minutes | 6.42 | 5.73 | 10.12 |

The first ring gave 340 / 336 / 295 MHz for band 0 and 1594 / 1166 / 2267 MHz for band 31. The top band at ss_hot now reaches 1473 MHz, above the 1400 MHz asked for, and range_low, range_high and band_overlap are met at every corner.

The characterisation deck of ring_core (`python3 bench/cells.py --corner tt ring_core`, at commit 7795696, without buffers, 15 fF per phase) gives the ring's power at vctrl 0.85 V as 2.81, 4.29, 5.70, 7.11 and 8.16 mW at bands 0, 8, 16, 24 and 31, and the replica's as 0.25 to 0.39 mW. At tt, 800 MHz lies in bands 1 to 6 (the model bench's band search picks band 3 for N = 16), so the ring stays within the 7.0 mW of its budget there. The top bands draw more, because the swing loop holds the swing against a lower load resistance.

Model bench, `signoff sim signoff/qpll.toml model --corner C --out build/signoff/model_C` (model estimate):

| figure | tt | ss_hot |
|---|---|---|
| free-running ring at 1 MHz from 800 MHz (dBc/Hz) | −85.17 | −83.24 |
| upconverted share of the ring's noise (%) | 46.0 | 76.8 |
| jitter, 10 kHz to 25 MHz (ps) | 20.62 | 21.69 |
| of which ring / pump / filter / PFD / dividers / ref_buffer (ps) | 20.44 / 1.44 / 2.02 / 0.35 / 1.04 / 0.08 | 21.48 / 2.15 / 1.43 / 0.45 / 1.44 / 0.09 |
| closed-loop bandwidth, worst over N (MHz) | 2.412 | 3.092 |
| phase margin, least over N (degrees) | 54.9 | 55.8 |
| cold-start lock, worst over N (µs) | 19.10 | 19.10 |
| CPU minutes | 13.93 | 13.88 |

The first ring gave −79.2 and −77.7 dBc/Hz and 36.2 and 41.0 ps. The ring's noise fell by 6.0 dB at tt and 5.5 dB at ss_hot, close to the 7 dB of a five-times scale, and the jitter row still misses by a factor of 1.7 to 1.8. Meeting 12 ps with the ring alone needs about another 5 dB, which would take about three times the charge again, beyond the ring's 7 mW at the same swing. The model bench was not run at ff_cold.

The bandwidth stays outside its 1.6 to 2.4 MHz window at both corners, as it was with the first ring (2.51 and 3.13 MHz). At tt the controller picks pump code 0 for N = 12 and 13, so the pump's range has reached its floor for the higher oscillator gain of the low bands (678 MHz/V at N = 12), and the bandwidth at N = 12 is set by that floor.

Loop bench, `signoff sim signoff/qpll.toml loop --corner C --out build/signoff/loop_C`, at commit 7795696, whose schematics are those of 1d3e7f0:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band chosen at vmid, ring there (MHz) | 3, 782.89 | 8, 793.15 | 2, 817.85 |
| oscillator gain between vlo and vhi (MHz/V) | 658.33 | 435.07 | 1033.4 |
| count difference, pump code | 20, 1 | 12, 6 | 33, 0 |
| locked | 1 | 1 | 1 |
| static phase error (ps) | 3.53 | −22.31 | −30.32 |
| power of qpll_analog (mW) | 7.059 | 6.706 | 8.276 |
| model error, settling run / short runs (%) | 5.52 / 1.38 | 6.09 / 3.95 | 17.25 / 12.92 |
| CPU minutes | 10.92 | 10.39 | 16.69 |

The loop locks at every corner, and the power, phase error and model agreement rows are met. The first ring's loop runs gave 4.82, 4.39 and 5.45 mW, so the five-times ring and the faster replica add about 2.2 mW at tt. At ff_cold the oscillator gain in band 2 is 1033 MHz/V (763 MHz/V in band 6 with the first ring), the count difference of 33 puts the pump at code 0, its lowest, and the model error rose from 16.85% to 17.25% against its 20% limit. The pump's range has no room left there for a higher oscillator gain, so a ring whose low bands tune faster would need a lower pump floor or a wider filter.

## Duty cycle under mismatch

Buffer bench with kit mismatch, `signoff sim signoff/qpll.toml buffer --corner tt --samples 20 -j 1 --out build/signoff/buffer_tt_mc`, at commit b8a6954 (the schematics of 1d3e7f0). This is the second recorded attempt on the duty rows. All 20 samples ran, at 17.6 CPU minutes in all.

| figure | first ring | five-times ring |
|---|---|---|
| duty without mismatch, I / Q (%) | 49.2 | 48.70 / 48.75 |
| sigma of the I output (%) | not recorded | 0.51 |
| sigma of the Q output (%) | 0.92 | 0.755 |
| worse output: mean, sigma (%) | 48.79, 0.66 | 48.35, 0.544 |
| worse output: 3 sigma span (%) | 46.82 to 50.76 | 46.72 to 49.99 |

The wider ring cut the Q output's spread by a fifth, less than the square root of five that its device areas alone would give, which suggests that the buffer's own mismatch now carries a larger share. The duty row still misses at tt, because the whole distribution moved down by about 0.5% as the centre of the nominal run did. The duty rows at ss_hot were not run.
