# qpll datasheet

qpll multiplies a 50 MHz reference by N = 12 to 16 and delivers quadrature clocks at 600 to 800 MHz on SKY130 at 1.8 V. This edition covers the first closed loop on schematic transistors. Every figure below names the run that made it, and all come from schematics with estimated wire loads, because no block is drawn yet. The controller is not built yet, so the codes that it would set are held static in the benches.

## Operation

The reference enters through a Schmitt receiver (ref_buffer) and meets the divided ring clock (fb_clk) in a tri-state PFD built from kit flip-flops. The PFD drives a current-steering charge pump whose unity-gain dummy branch keeps the idle current at vctrl, and the pump charges a passive second-order filter (a poly resistor in series with a MIM capacitor, and a second MIM capacitor across both).

vctrl tunes a two-stage differential RC ring. Each stage is a differential pair of LVT NMOS loaded by a poly resistor, a cross-coupled LVT latch and five binary-weighted switched NMOS+PMOS triode resistors. The band code switches the triode resistors, and vctrl steers current out of the latch tail through a degenerated pair, so a higher vctrl weakens the latch and raises the frequency. The replica bias copies half a stage with the same band code and vctrl, and holds the ring's swing and common mode with one OTA per loop. Stage A gives the I phase and stage B the Q phase.

Each phase passes through a CML-to-CMOS buffer (AC-coupled self-biased inverters and a chain that drives 200 fF) with a 6-bit binary-weighted load trim. clk_i clocks a TSPC 2/3 prescaler, and clk_q carries an identical prescaler as a dummy load. A static program counter (P = 6) with a swallow counter (S = N − 12) gives N = 2P + S and holds the divider in its start state until cp_en rises, so the first feedback edge follows the reference edge that launched cp_en by N periods. The quadrature detector compares the XOR and XNOR averages of clk_i and clk_q on a StrongARM comparator clocked by ref_clk, with chopping that complements clk_i.

## Ports of qpll_analog

| port | direction | function |
|---|---|---|
| ref_in | in | 50 MHz reference |
| en_bias, en_vco | in | enable the bias generator, and the ring with its replica |
| cp_en | in | enables the pump and releases the divider from its start state |
| lf_preset | in | presets vctrl to vmid |
| band[4:0] | in | ring band code |
| swallow[2:0] | in | S = N − 12 |
| icp[1:0] | in | pump current 25, 50, 75 or 100 µA |
| trim_i[5:0], trim_q[5:0] | in | load trim of the I and Q buffers |
| iq_chop | in | detector chop state |
| ref_clk, fb_clk | out | PFD inputs, for the controller |
| iq_late | out | quadrature decision, resolved on ref_clk |
| clk_i, clk_q | out | quadrature clocks, 200 fF each |
| vdd, vss | supply | 1.71 to 1.89 V |

## Loop

@LOOP@

## Blocks

The figures in this section come from each cell's characterisation deck in bench/cells, run once per corner with `make cells CORNER=...` (schematic netlists, kit models of that corner). These decks are not part of CI.

@BLOCKS@

## Simulation cost

@COST@
