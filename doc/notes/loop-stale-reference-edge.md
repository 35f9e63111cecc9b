# Reference edge stored before cp_en rose

In a short loop run at tt (bench/loop.py functions, nine reference cycles) the divider re-phased correctly, with its first feedback edge 0.37 ns ahead of the next reference edge, yet vctrl rose by about 20 mV every cycle and the ring ran away from the reference. The PFD had stored the reference edge that launched cp_en. That edge paired with the first feedback edge one period later, so every later reference edge was paired with the feedback edge of the cycle after it and the pump drove up for almost a whole period each cycle.

The PFD now holds both flip-flops cleared while cp_en is low (a NOR of the delayed reset and the inverted cp_en drives RESET_B), so the first reference edge it stores is the one after cp_en rises.
