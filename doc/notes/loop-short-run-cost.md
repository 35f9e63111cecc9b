# Short runs spend most of their time in the detector and the program counter

The loop bench's short runs simulate qpll_analog whole, and at ff_cold a ten-cycle run of the bench at commit d9f1a4d took 19 296 time points at 53 to 56 µs a device-step, about 17 CPU minutes. To find where that goes, the first 10 ns of the ff_cold short_plus deck of the CI run at commit 63393f3 was run with `rusage all`, first whole and then with instances of qpll_analog commented out of a copy of its cell library. The copies with blocks removed leave nets floating, so they diagnose the cost only and say nothing about the circuit. Runs were made with other simulations on the machine, so the seconds compare roughly.

| deck | transient iterations | time points | rejected | transient seconds |
|---|---|---|---|---|
| whole | 6633 | 700 | 142 | 34 to 44 |
| without iq_detector | 3917 | 612 | 107 | 26.0 |
| without program_counter | 4711 | 583 | 121 | 20.1 |
| without iq_detector and program_counter | 3057 | 559 | 100 | 5.6 |
| without charge_pump | 6733 | 707 | 146 | 45.1 |
| without loop_filter and charge_pump | 6341 | 692 | 141 | 24.9 |
| without ref_buffer, pfd and its gates | 5043 | 614 | 140 | 18.7 |
| without the buffers, prescalers, iq_detector and program_counter | 1242 | 408 | 15 | 1.8 |

The whole deck takes about 9.5 Newton iterations a time point, against 3.8 in the ring bench's deck, and iq_detector alone with ideal clocks takes 8.6. That count did not move with reltol = 1e-2, vntol, abstol, chgtol or gmin, so it is not set by the tolerances. Matrix load took 40 of the 54 seconds of the whole deck. The iq_detector (123 devices) and the program counter (262, nearly all in kit cells) hold 385 of the 979 devices and most of the cost. A cheaper run of either block is a matter for its circuit or its model, not for the bench, and no change was made.

The short runs were cut instead by their length. Each now steps five cycles in place of ten, so the two give ten stepped cycles in all, and the first reference edge comes at 10 ns in place of 22 ns. At ff_cold a short run took 10 701 time points in place of 19 296 in a `signoff sim` of the loop bench at commit 5a5300c. The −300 ps run at ff_cold judges three cycles, the least the sign rule allows, as the first five cycles of the ten-cycle run did, because the loop drifts towards zero error there within five cycles.
