# N+ implant filled the PMOS well rings

While the ring core's drawing script was written, LVS found no PMOS at all in two versions of the GDS: one that painted the n-well of each PMOS row in the top cell, so that a row forms one well, and one written from the layout without keeping each cell's implants apart. Each PMOS is drawn by the kit's procedure inside its own n-tap guard ring. In both versions Magic's interaction pass, run where top-cell shapes overlap a device cell, filled the inside of each n-tap ring with n+ implant (NSDM), so the PMOS diffusion was no longer p-type.

The script now paints each well inside the PMOS device cell, stretched to half the gap to its neighbours and to the row's deepest ring, so that the wells of one row still merge, and writes the GDS with `cif *hier write disable`, which writes the implants of each cell from that cell alone. With either of the two left out the fill comes back. LVS in signoff/ring_core.toml matches every device.
