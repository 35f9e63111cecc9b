# Band 24 runs below band 23 at ss_hot

The ring bench's bands_rising row, added with the ring bench's check that every band runs faster than the one below it at both ends of the vctrl window, failed at ss_hot on its first run (signoff sim at ss_hot on commit 606b43d with the row added). Band 24 ran 0.09% below band 23 at 0.45 V (1051.5 against 1052.3 MHz) and at 1.25 V (1269.1 against 1270.3 MHz). The same table in `.ci/run` at 606b43d gives the same order, while tt and ff_cold rise at every step by 1.6% and 1.4% at least.

Band 23 sets bits 4, 2, 1 and 0, and band 24 sets bits 4 and 3, so the failing step is the carry into bit 3 with bit 4 set. A schematic ring bench at ss_hot (signoff sim on commit f6af29a, every step at 0.45 V) shows the carries into bits 2 and 3 shrinking as more of the bank conducts:

| carry | from band | step at 0.45 V | step at 1.25 V |
|---|---|---|---|
| into bit 2 | 3, 11, 19, 27 | 2.90, 1.82, 0.80, 0.41% | 1.71, 1.30, 0.64, 0.34% |
| into bit 3 | 7, 23 | 1.88, −0.08% | 0.99, −0.09% |
| into bit 4 | 15 | 2.60% | 2.06% |

Steps that change only bits 0 and 1 run from 1.9 to 7.5%. Bits 2 to 4 are triode MOS switches and bits 0 and 1 poly resistors. At ss_hot the MOS bits lose more of their weight than the poly bits, and more so as more of the bank conducts. The weights set above binary in the design note 'Band carries lost their margin at ss_hot' were chosen on the first ring, and the ring has since been scaled five times for charge.

The fix is to weight bits 2 and 3 further above binary against bits 0 and 1, which needs a new ring core sizing. The benches of the part that added this row make no circuit changes, so the row stays open at ss_hot in the pending list. The bands that reach into 600 to 800 MHz at ss_hot are 0 to 13, below the failing carry, so the band that the controller chooses there is not affected.
