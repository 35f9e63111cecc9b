# Disabled replica drew 46 uA

With en_vco low, bench/cells/ring_core.spice at tt printed current_off_replica = 45.5 uA, of which 10 uA is the ib current drawn by bias_gen.

The reference divider was switched off at its bottom, so ref_hi floated to vdd. The rail OTA's input device on ref_hi then conducted and, with its tail off, drove current backwards through the other input device into vhead, which the enable clamp holds at ground.

The divider is now switched at its top by a PMOS, so both references fall to ground when en_vco is low. The same deck then printed 10.0 uA, which is the ib current alone.
