# Model bench

The model bench (`bench/model.py`, bench `model` in signoff/qpll.toml) measures the blocks at its own corner on their schematics, sets up the loop as the controller would for every N from 12 to 16, and derives the loop dynamics, the cold-start lock time and the noise of the locked loop from those measurements. It takes its decks and measurements from the loop bench (`bench/loop.py`), shares no results with other benches and writes no cache. Every figure it prints is a model estimate fed by the schematic simulations of the same run.

Phase noise and jitter are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here is a noise simulation of the running loop.

## Loop set-up

| step | how it is modelled |
|---|---|
| vmid, vlo, vhi | transient of bias_gen loaded by the filter's preset inputs (loop bench `bias_levels`) |
| band | the controller's successive approximation on the band code (loop bench `band_searches`) against N × 50 MHz, first for N = 16 and then for the other N in lockstep, each band measured once at vmid and shared between the values of N |
| ring frequency | 35 ns run of ring_core, replica_bias, both buffers and the prescaler loads with vctrl held, wire estimates from qpll_analog (loop bench `ring_body`) |
| pump code | counts over GAIN_WINDOW_CYCLES at vlo and vhi in the chosen band and the rule of rtl/qpll_ctrl.sv with its GAIN_TARGET (loop bench `gain_rule`) |
| Icp | up and down gain of ref_buffer, pfd and charge_pump at the N = 16 code and lock point (loop bench `pump_figures`), and unit × (5 + code) at the other codes |
| filter | R, C1 and C2 fitted to the impedance of loop_filter on vctrl (loop bench `filter_values`) |
| Kvco | slope of the chosen band over ±20 mV around its lock point |

The band of N = 16 is measured over the whole pump window (vlo, vmid, vhi, 0.45, 0.65, 1.05 and 1.25 V). Every other band chosen for some N is measured at vlo, vmid and vhi and follows the shape of the N = 16 band outside vlo to vhi. Bands measured only during the search follow that shape throughout, and bands never measured are interpolated in log f between their measured neighbours. The lock point is where the band's table reaches N × 50 MHz. The bench fails if a band cannot reach it within the pump window, or if either pump gain is not positive.

The open-loop gain is (Icp / 2π) Z(s) (2π Kvco / s) / N, with the pump's sampling kept as a delay of half a reference period. `bandwidth_mhz` is the closed-loop −3 dB bandwidth of the N whose bandwidth lies nearest an end of its window, and `phase_margin_deg` the least margin over N.

## Lock time

The controller RTL (rtl/qpll_ctrl.sv) runs under cocotb and Icarus around the sampled loop model (model/loop_model.py) with the testbench and plant of tests/logic. The plant takes this run's figures: the three bias levels, the ring table of every band, the pump's unit current, up and down ratios, offset and reset pulse, the filter, and the divider delay. One cold start from reset is run for every N, and `lock_us` is the longest time from reset release to the lock output. The search, gain and lock-judging windows have fixed lengths, so the lock time mostly counts reference cycles and moves only by whole count windows when the loop settles late.

## Ring phase noise

The ring's phase noise follows the impulse sensitivity function (ISF) of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). One transient of the ring deck, in the band of N = 16 and with vctrl at its lock point, carries 32 charge kicks of 0.4 fC, eight on each of i_p, i_n, q_p and q_n, six cycles apart. The phase step each kick leaves gives the ISF at that phase. Each stage's ISF is a fourth-order Fourier fit over its two nodes, with the n node taken half a cycle away from the p node.

Eight operating points along one clean cycle of the same run are then frozen. The four ring nodes are held at their voltages by sources, vctrl is driven without its series resistor, and the rest of the circuit (replica and bias_gen included) finds its own operating point. At each point one .noise run gives the noise of every device of ring_core, replica_bias and bias_gen on dphi/dt = Σ h_k i_k, where i_k is the current into held node k. A DC sensitivity analysis (.sens) at the same point gives the transfer of a current injected at every other net, and so the sign of each device's DC transfer.

| part | source | how it adds over the cycle |
|---|---|---|
| upconverted | all device noise near the offset, flicker included | signed amplitudes first, then squared (the ISF's DC term) |
| folded | white noise near the carrier's harmonics | power over the cycle less the DC term, taken at the carrier frequency |

L(f) is the sum over devices divided by 2 (2π f)², scaled to an 800 MHz carrier. `ring_noise_dbc` is its value at 1 MHz.

## Locked-loop noise

Every other source is taken at its locked bias at N = 16 and shaped by its own transfer to the output.

| source | noise input | transfer to output phase |
|---|---|---|
| ring | free-running L(f) above | 1 / (1 + G) |
| charge pump | current into vctrl with up and dn both asserted, white part times the reset duty and flicker part times its square | Z (2π Kvco / s) / (1 + G) |
| loop filter | open-circuit voltage on vctrl with the pump idle | (2π Kvco / s) / (1 + G) |
| PFD, dividers, reference buffer | timing of every net that switches between the block's input edge and its output edge | 2π f_out G / (1 + G) |

The reset duty is the overlap of up and dn in a transient of ref_buffer, pfd and the pump with aligned inputs. For a switching net, every net of the cell is held at its voltage at the moment the net crosses vdd/2, and .noise gives the noise current into it. The held runs of one block go one after another in a single ngspice process, one run for each crossing. White charge noise over the slewing time gives each edge an independent error sampled at 50 MHz, and slow noise moves the edge by its current times the slewing time over the slewing current. `jitter_ps` integrates the sum of all sources from 10 kHz to 25 MHz.

## Limits of the estimate

- The ring nodes are the only nodes held in the ring's noise runs. Inner nets of the ring follow their DC solution for those node voltages.
- Eight operating points sample the cycle, so the folded part is coarse where the ISF peaks.
- Nets inside the kit's standard cells are not held in the edge runs. The noise of a flip-flop's clock-to-output path is counted only where it reaches the cell's output net.
- The output buffers (cml_to_cmos) add their own jitter after the loop, which is not counted.
- The sign of each device's transfer is taken at DC and applied to its noise at every offset.
- The pump is measured at the N = 16 code and lock point alone, and the divider delay at N = 16 alone.
- With aligned inputs the PFD's two windows (ref_clk to up and fb_clk to dn) overlap, so a net that crosses inside both counts in both. At tt 9 of the PFD's 10 crossings do.

## Results

The figures below come from the model bench in `.ci/run` on a fresh clone at commit b5daebd, on the schematics with the ring core scaled five times, the five-bit pump DAC, the buffers' three-times front end and the ring's high poly band taps. Every one is a model estimate.

| figure | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| jitter_ps | 20.6 | 21.6 | 22.5 | at most 12 |
| jitter_ring_ps | 20.4 | 21.4 | 22.3 | |
| lock_us | 19.10 | 19.10 | 19.10 | at most 25 |
| loop_gain_pct (worst over N) | +4.9 | +11.3 | −15.1 | −20 to 20 (own row, judged on the gain bench) |
| bandwidth_mhz (worst over N) | 2.31 | 2.90 | 1.71 | 1.6 to 2.4 (stretch) |
| phase_margin_deg (least over N) | 55.4 | 56.3 | 48.3 | at least 50 (stretch) |
| ring_noise_dbc | −84.7 | −83.9 | −85.1 | at most −100 (stretch) |
| cpu_minutes | 18.9 | 18.7 | 18.0 | |
| cpu_minutes, signoff run at commit 9ea32cd | 13.5 | 14.0 | 13.5 | |

A signoff run of each corner at commit 9ea32cd, after the cuts in the cost section, printed the same figures apart from cpu_minutes and a jitter_ps of 21.549 against 21.550 ps at ss_hot, with other benches sharing the machine.

Since commit fd152f7 the pump run carries `.option chgtol=1e-17` (design note 'Pump charge passed over by the default charge tolerance'), which moved the model's figures, and since commit 1c32dea the gain bench measures the pump and the ring at every N, so the loop_gain row no longer equals the model's loop_gain_pct. The datasheet gives the figures of `.ci/run` at commit 5bc232d for both benches.

With the first ring the same bench gave 36.2 / 41.0 / 34.2 ps and −79.2 / −77.7 / −80.5 dBc/Hz (commit 1110233).

doc/phase_noise.png is drawn by bench/plot_noise.py from the CI run's model folder at ff_cold, the corner with the most jitter in the CI run at commit b5daebd. `make phase-noise` draws it from a hand run.

The ring dominates the jitter at every corner, and the other sources add 1 to 3 ps each. The notes on the ring's phase noise and on its five-times scaling give the cause and the first attempt, and the note on the replica's noise on the ring's tail bias the second and third. The bandwidth leaves its window at ss_hot, for the reasons in the note on the loop bandwidth over corners.

The lock time is the controller's own sequence and hardly depends on the loop. In the plant of a tt run with the first ring, scaling the pump current from 0.05 to 10 times, cutting the filter resistor to 1 Ω or raising C1 or C2 tenfold moved the cold start at N = 12 and 16 by at most one count window (19.09 to 20.38 µs). Only a pump whose down current fell to 5% of the up current kept N = 12 from locking within 40 µs.

The RTL's own choices in the cold starts can differ from the bench's set-up by one band or one pump code, because the RTL compares whole counts where the bench compares frequencies. In a run with the first ring and the three-bit DAC, at ss_hot, the RTL chose code 6 at N = 13 (bench 5), band 12 and code 7 at N = 14 (bench 13 and 6) and code 6 at N = 15 (bench 7). The bandwidth, phase-margin and loop-gain rows use the bench's set-up.

## Cost

Every deck goes through the loop bench's pool of four ngspice processes, in which the decks of the main chain go ahead of the others. That chain is the band search of N = 16, the table of its band, the ISF transient and the eight ring noise points, which run in two rounds of four. The searches of the other N, the band ends, the filter, pump and divider runs and the edge and noise runs go beside it. Neither the ISF transient nor the ring noise points can start before the lock point of N = 16 is known. The cold starts under cocotb take a few seconds.

The CPU seconds of each group of decks in a signoff run at tt, before and after the cuts of commits 7895aae and 9ea32cd, are given below. They were read from each ngspice process once a second, so a deck shorter than a second is missed and the sums are low by a few seconds. The divider's edge run now ends after three reference periods in place of four, with a quarter fewer timepoints and the same timing noise.

| decks | commit d9f1a4d | commit 9ea32cd | change |
|---|---|---|---|
| ring runs of the band searches, band ends and band table (loop bench functions) | 303 (20 of the 21 runs) | 288 | none |
| ISF transient | 177 | 181 | none |
| ring noise points (8) | 400 | 199 | one .sens run in place of 86 operating points each |
| held noise runs of ref_buffer, pfd, prescaler and program_counter | 27 (35 decks) | 12 (4 decks) | one ngspice process a block, and a crossing inside two windows run once |
| whole run (cpu_minutes × 60) | 1057 | 811 | |

The ring noise points spent nearly all their time in gmin stepping, as the design note 'Ring noise transfers spent their time in gmin stepping' describes with the attempts that were not kept. The ISF transient and the ring runs of the loop bench are now more than half of a run's CPU time. A 10 ps step ceiling would halve the ISF transient but moved the ring's noise by 0.5 dB (design note 'A 10 ps step ceiling moved the model bench's noise figures'), so it keeps 5 ps. The ring runs come from the loop bench's shared functions, which since commit 5a5300c run 25 ns in place of 35 ns and read the frequency over 15 to 25 ns, for every bench that uses them. The runs by deck above predate that change.

The runs below were made on the schematics on an 8-core machine while other benches ran beside them, so their times move with the load, and the CPU minutes rise with it too. "signoff" is `signoff sim signoff/qpll.toml model --corner C` and "by hand" is `python3 bench/model.py --corner C`. Every tt run up to commit a332da9 printed the same figures apart from cpu_minutes and wrote the same phase_noise.csv and the same decks, byte for byte apart from the paths they include, and both ss_hot runs of those commits printed the same figures. Commit 9ea32cd printed the same figures as the CI run at commit 63393f3 at every corner apart from cpu_minutes and jitter_ps at ss_hot, 21.549 against 21.550 ps.

| corner | run | decks | wall (min) | CPU (min) |
|---|---|---|---|---|
| tt | signoff, commit 1539506 | one after another | 8.3 | 13.5 |
| tt | signoff, commit 6b7d1ca | side by side, every N in lockstep | 5.6 | 13.1 |
| ss_hot | signoff, commit 6b7d1ca | side by side, every N in lockstep | 5.5 | 13.6 |
| tt | signoff, commit a332da9 | side by side, N = 16 first | 7.1 | 17.0 |
| ss_hot | signoff, commit a332da9 | side by side, N = 16 first | 6.4 | 17.7 |
| tt | by hand, commit 1539506 | one after another | 9.7 | 16.5 |
| tt | by hand, commit a332da9 | side by side, N = 16 first | 6.3 | 15.0 |
| tt | signoff, commit d9f1a4d | side by side, N = 16 first | 7.9 | 17.6 |
| ss_hot | signoff, commit d9f1a4d | side by side, N = 16 first | 6.3 | 18.2 |
| ff_cold | signoff, commit d9f1a4d | side by side, N = 16 first | 7.0 | 16.9 |
| tt | signoff, commit 9ea32cd | side by side, .sens transfers, held runs in one process a block | 5.9 | 13.5 |
| ss_hot | signoff, commit 9ea32cd | side by side, .sens transfers, held runs in one process a block | 5.6 | 14.0 |
| ff_cold | signoff, commit 9ea32cd | side by side, .sens transfers, held runs in one process a block | 6.4 | 13.5 |

The two hand runs were made one after the other under about the same load (load average near 5). The runs at d9f1a4d and 9ea32cd were made on 2026-12-24 with a load average between 2 and 14 from other benches, and the CI run at 63393f3 took 18.4, 20.7 and 20.0 CPU minutes and 15.3, 15.5 and 16.4 minutes wall at tt, ss_hot and ff_cold with the whole sign-off beside it.

## Printed figures

| figure | meaning |
|---|---|
| vmid, vlo, vhi | bias levels (V) |
| filter_r_kohm, filter_c1_pf, filter_c2_pf | fitted filter |
| icp_up_ua, icp_down_ua, pump_offset_ps, pfd_reset_ps, divider_delay_ps | pump and divider at N = 16 |
| bands_measured | bands run at vmid during the searches |
| nN_band, nN_gain_counts, nN_icp_code, nN_icp_ua, nN_vlock, nN_kvco_mhz_per_v | loop set-up at each N |
| nN_bandwidth_mhz, nN_phase_margin_deg | loop dynamics at each N |
| nN_lock_us, nN_lock_band, nN_lock_icp_code | cold start of the RTL at each N, and the codes it chose |
| bandwidth_mhz, phase_margin_deg, lock_us | worst over N |
| ring_noise_dbc | free-running ring at 1 MHz from 800 MHz (dBc/Hz) |
| ring_upconverted_share_pct | share of the upconverted part at 1 MHz |
| reset_pulse_ns | up and dn overlap in lock |
| jitter_SOURCE_ps, jitter_ps | integrated jitter by source, and of their sum |
| cpu_minutes | CPU time of the bench and its simulations |

The run folder keeps phase_noise.csv, the output L(f) of every source, and logic/ with the plant and the cold-start cases. `make phase-noise` runs the bench by hand at NOISE_CORNER and draws doc/phase_noise.png from it with `bench/plot_noise.py`.
