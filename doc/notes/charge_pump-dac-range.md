# Pump DAC bottomed out at ff_cold

The model bench's cold starts at ff_cold (CI run of .ci/run at commit daa0e99, schematic) found the controller's pump code at 0, the DAC's lowest, at every N from 12 to 16, and the cocotb cold start at N = 12 reported a loop gain 24.4% above the rule's target. The three-bit DAC gave (5 + code) × 3 µA, 15 to 36 µA, a range of 2.4, while the count difference D of the gain measurement spans 11 (ss_hot, N = 16) to 34 (ff_cold, N = 12), a range of 3.1. The pump current at ff_cold also ran 15% above its nominal value, which the gain rule can't see.

The DAC now has four bits, (5 + code) × 2 µA, 10 to 40 µA, so its steps stay at 20% or less and its range is 4. The design point of the filter (24 µA at 508 MHz/V and N = 16) is code 7, the middle of the range, and GAIN_TARGET rose from 128 to 192 to keep the same loop gain. The written pump code moved from the control register to its own register at address 6, because the control register had no room for a fourth bit.

The model bench now prints the loop gain Icp Kvco / N at every N against that design point, with the pump current and the ring's local gain measured at the corner, and the project's own row holds it within ±20%. At ff_cold the codes are 1 to 3 and the loop gain is −9.5% to +13.4% (`signoff sim signoff/qpll.toml model --corner ff_cold`, schematic, before the commit that added the DAC bit).
