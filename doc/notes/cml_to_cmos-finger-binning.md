# Multi-finger devices fail model checks

With the trim switches drawn as 0.42 µm fingers (bit 4 as W = 6.72 µm, nf = 16), the buffer testbench at tt stopped at the first operating point. ngspice reported "u0 at current temperature is not positive" for that switch in nshort_model.16. After the switches went to one finger, the testbench at ff_cold stopped the same way on the output NMOS (W = 6 µm, nf = 2).

Operating point checks on single devices showed that some width and finger combinations pass the model check and still give wrong currents. An NMOS of W = 6 µm with nf = 3 at ss_hot conducted 7.7 µA at Vgs = Vds = 0.9 V, where the same device with nf = 1 conducts 253 µA. Combinations that passed also differed from their single-finger equivalents by up to a third near threshold at ff_cold.

Every device in the cell now uses nf = 1 with the kit's default junction formula. The drain area of the wide output devices is therefore that of one finger, which overstates their junction capacitance against a folded layout. Extraction will replace these estimates.
