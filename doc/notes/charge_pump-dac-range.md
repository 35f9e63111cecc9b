# Pump DAC bottomed out at ff_cold

The model bench's cold starts at ff_cold (CI run of .ci/run at commit daa0e99, schematic) found the controller's pump code at 0, the DAC's lowest, at every N from 12 to 16, and the cocotb cold start at N = 12 reported a loop gain 24.4% above the rule's target. The three-bit DAC gave (5 + code) × 3 µA, 15 to 36 µA, a range of 2.4, while the count difference D of the gain measurement spans 11 (ss_hot, N = 16) to 34 (ff_cold, N = 12), a range of 3.1. The pump current at ff_cold also ran 15% above its nominal value, which the gain rule can't see.

A four-bit DAC, (5 + code) × 2 µA, 10 to 40 µA, was tried first. It held the loop gain within −9.5% to +13.4% at ff_cold with the first ring (`signoff sim signoff/qpll.toml model --corner ff_cold`, commit 3ad756f). The five-times ring then raised the oscillator gain at ff_cold, so the code sat at 0 again for N = 12 to 15 and the loop gain reached +28.6% at N = 13 (same command on the merge of both changes).

The DAC now has five bits, (5 + code) × 1 µA, 5 to 36 µA, a range of 7.2 with steps of 20% or less. Every branch is a whole number of the 1 µA fingers of the reference diode. The design point of the filter (24 µA at 508 MHz/V and N = 16) is code 19, near the middle of the range, and GAIN_TARGET is 352.

The loop gain that the model bench measures runs above the rule's own target at ss_hot and ff_cold, for two reasons the rule can't see: the pump's charge per unit code runs up to 8% above nominal at ff_cold, and the ring's local gain at the lock point exceeds the secant between vlo and vhi by up to 12% there. Three targets were run with the five-bit DAC and the five-times ring (`signoff sim signoff/qpll.toml model --corner C`, schematic):

| GAIN_TARGET | what it is | ff_cold, worst over N |
|---|---|---|
| 384 | three times the first DAC's 128, the same loop gain | +20.0% at N = 13 |
| 368 | the count target that model/filter_sizing.py gives for the design point over the 128-cycle window | +20.7% at N = 15 |
| 352 | 4% below that, to centre the corners | +15.6% at N = 13 (−14.4% at N = 12); tt −8.8% to +5.5%, ss_hot −1.7% to +5.5% |

The value of 352 is a single constant centred on the schematic's corners, not a table, and it is to be checked again on the extracted ring. The written pump code moved from the control register to its own register at address 6, because the control register had no room for the wider code.

The model bench now prints the loop gain Icp Kvco / N at every N against that design point, with the pump current and the ring's local gain measured at the corner, and the project's own row loop_gain holds it within ±20%.
