# Band 24 runs below band 23 at ss_hot

The ring bench's bands_rising row, added with the ring bench's check that every band runs faster than the one below it at both ends of the vctrl window, failed at ss_hot on its first run (signoff sim at ss_hot on commit 606b43d with the row added). Band 24 ran 0.09% below band 23 at 0.45 V (1051.5 against 1052.3 MHz) and at 1.25 V (1269.1 against 1270.3 MHz). The same table in `.ci/run` at 606b43d gives the same order, while tt and ff_cold rise at every step by 1.6% and 1.4% at least.

The carries into bits 2, 3 and 4 are the short steps at ss_hot: 2.9% from band 3 to 4, 1.9% from 7 to 8, 2.6% from 15 to 16 and −0.09% from 23 to 24, against 5 to 7% for the steps within the low bits. Bits 2 to 4 are triode MOS switches and bits 0 and 1 poly resistors, and at ss_hot the MOS bits lose more of their weight. The weights set above binary for this in the design note 'Band carries lost their margin at ss_hot' were chosen on the first ring, and the ring has since been scaled five times for charge, which left the carry into bit 4 with bits 0 to 3 outweighing it.

The fix is to weight bit 4 further above binary, about one LSB more, which needs a new ring core sizing. The benches of this part make no circuit changes, so the row stays open at ss_hot in the pending list. The bands that reach into 600 to 800 MHz at ss_hot are 0 to 13, below this carry, so the band that the controller chooses there is not affected.
