# Code table read while the ring was still starting

The first code-stepping run of the quad bench at tt (bench/quad.py by hand, band 10 at vmid) started its first code 20 ns after the ring was kicked from its initial condition. Code 0 read +0.25° in the first window and +0.01° and +0.02° in the two later ones, and code 1 and code −1 were not symmetric about zero. The run after trim read −0.25° at code 2, where the table predicted −0.33°.

The I/Q error after the kick decays with a time constant near 6.5 ns (3.5° at 10 ns, 0.56° at 20 ns, 0.10° at 25 ns in the same run), so 20 ns leaves a tenth of a degree or more in the first windows.

The first code now starts 40 ns after the kick in both the table run and the run after trim, which leaves about 0.01° from the start. The bench prints the spread of the three code-0 windows (zero_code_spread_deg) to show what is left.
