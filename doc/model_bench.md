# Model bench

The model bench (`bench/model.py`, bench `model` in signoff/qpll.toml) measures the blocks at its own corner, sets up the loop as the controller would, and derives the loop dynamics and the noise of the locked loop from those measurements. It shares no results with the other benches and writes no cache. Every figure it prints comes from the model, fed by schematic simulations of that run.

Phase noise and jitter are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here is a noise simulation of the running loop.

## Loop set-up

For every N from 12 to 16 the bench repeats the controller's own decisions on simulated blocks.

| step | how it is modelled |
|---|---|
| vmid, vlo, vhi | operating point of bias_gen (vlo and vhi are taken 0.1 V either side of vmid while bias_gen has no such outputs) |
| band | the controller's 5-bit search and its final comparison of two bands, on window counts floor(64 f / (N × 50 MHz)), with f from a 30 ns run of ring_core, replica_bias and both buffers at vmid |
| gain | D = count at vhi minus count at vlo, each from a ring run with vctrl held at that level |
| pump code | round(GAIN_TARGET / D) − 5, clamped to 0 to 7, with GAIN_TARGET read from the controller RTL |
| Icp | mean of the up and down currents of charge_pump at that code, vctrl held at the lock point |
| filter | R, C1 and C2 fitted to an AC run of loop_filter with the idle pump and the vctrl wire |

The lock point is where the line through the vlo and vhi frequencies reaches N × 50 MHz. The open-loop gain is (Icp / 2π) Z(s) (2π Kvco / s) / N, with the pump's sampling kept as a delay of half a reference period, so the phase margin is about 5 degrees below that of the continuous-time sizing. The bandwidth row takes the N whose bandwidth lies nearest to an end of its window, and the phase-margin row the least margin.

## Ring phase noise

The ring's phase noise follows the impulse sensitivity function (ISF) of Hajimiri and Lee, "A General Theory of Phase Noise in Electrical Oscillators" (IEEE JSSC, 1998). One transient of ring_core with replica_bias and its buffers, at the band the search picks for N = 16 and vctrl at the lock point, carries 40 charge kicks of 0.4 fC, ten on each of i_p, i_n, q_p and q_n, six cycles apart. The phase step each kick leaves gives the ISF at that phase. Each stage's ISF is a fourth-order Fourier fit over its two nodes, the n node taken half a cycle away from the p node.

Sixteen operating points along one clean cycle of the same run are then frozen: the four ring nodes are held at their voltages by sources and the rest of the circuit, replica and bias_gen included, finds its own operating point. At each point one .noise run (default solver) gives the noise of every device of ring_core, replica_bias and bias_gen on dphi/dt = Σ h_k i_k, where i_k is the current into held node k, and a set of operating points with a 1 nA injection on every other net gives the sign of each device's DC transfer.

Two parts make up L(f):

| part | source | how it adds over the cycle |
|---|---|---|
| upconverted | all device noise near the offset, flicker included | signed amplitudes first, then squared (the ISF's DC term) |
| folded | white noise near the carrier's harmonics | power over the cycle less the DC term, taken at the carrier frequency |

L(f) is then the sum over devices divided by 2 (2π f)², and is scaled to an 800 MHz carrier. `ring_noise_dbc` is its value at 1 MHz.

## Locked-loop noise

Every other source is taken at its locked bias at N = 16 and shaped by its own transfer to the output.

| source | noise input | transfer to output phase |
|---|---|---|
| ring | free-running L(f) above | 1 / (1 + G) |
| charge pump | current into vctrl with up and dn both asserted, white part times the reset duty and flicker part times its square | Z (2π Kvco / s) / (1 + G) |
| loop filter | open-circuit voltage on vctrl with the pump idle | (2π Kvco / s) / (1 + G) |
| PFD, dividers, reference buffer | timing of every net that switches between the block's input edge and its output edge | 2π f_out G / (1 + G) |

The reset duty is the overlap of up and dn in a transient of ref_buffer, pfd and the pump with aligned inputs. For a switching net, every net of the cell level is held at its voltage at the moment the net crosses vdd/2, and .noise gives the noise current into it. The current that slews it and the time it takes from its rail to the threshold turn that noise into edge timing: white charge noise over that time gives each edge an independent error sampled at 50 MHz, and slow noise moves the edge by its current times the slew time over the slewing current. `jitter_ps` integrates the sum of all sources from 10 kHz to 25 MHz.

## Limits of the estimate

- The ring nodes are the only nodes held in the ring's noise runs. Inner nets of the ring follow their DC solution for those node voltages.
- Nets inside the kit's standard cells are not held in the edge runs and find their own operating point. The noise of a flip-flop's clock-to-output path is therefore counted only where it reaches the cell's output net.
- The output buffers (cml_to_cmos) add their own jitter after the loop, which this bench does not count.
- The sign of each device's transfer is taken at DC and applied to its noise at every offset.

## Printed figures

| figure | meaning |
|---|---|
| nN_band, nN_gain_counts, nN_icp_code, nN_icp_ua, nN_kvco_mhz_per_v | loop set-up at each N |
| nN_bandwidth_mhz, nN_phase_margin_deg | loop dynamics at each N |
| filter_r_kohm, filter_c1_pf, filter_c2_pf | fitted filter |
| bandwidth_mhz, phase_margin_deg | worst over N |
| ring_noise_dbc | free-running ring at 1 MHz from 800 MHz (dBc/Hz) |
| ring_upconverted_share_pct | share of the upconverted part at 1 MHz |
| reset_pulse_ns | up and dn overlap in lock |
| jitter_SOURCE_ps, jitter_ps | integrated jitter by source, and of their sum |
| cpu_minutes | CPU time of the run's simulations |

The run folder keeps phase_noise.csv, the output L(f) of every source. `bench/plot_noise.py` draws doc/phase_noise.png from it.
