import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", "typical", 1.8, 27),
    "ss_hot": ("ss", "high", "high", "high", "high", 1.71, 125),
    "ff_cold": ("ff", "low", "low", "low", "low", 1.89, -40),
}

corner = sys.argv[1]
process, res, cap, rescap_r, rescap_c, vdd, temp = CORNERS[corner]
combined = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")

print(f"* {corner}")
for line in (".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"):
    print(line)
for name in (f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap_r}__cap_{rescap_c}.spice",
             f"rescap/res_{rescap_r}__cap_{rescap_c}__lin.spice"):
    print(f".include {combined}/{name}")
print(f".temp {temp}")
print(f".param vdd={vdd}")
