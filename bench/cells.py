"""Runs the characterisation deck of each leaf cell at one corner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_SPINIT = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit"

# cells each deck needs besides its own
NEEDS = {
    "ring_core": ["ring_core", "replica_bias", "cml_to_cmos"],
    "pump": ["pfd", "charge_pump", "loop_filter"],
    "program_counter": ["prescaler", "program_counter"],
}
DECKS = {"pfd": "pump", "charge_pump": "pump", "loop_filter": "pump", "replica_bias": "ring_core"}


def run(deck, corner):
    folder = ROOT / "build" / "cells" / deck / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "build" / "corner" / f"{corner}.spice", folder / "corner.spice")
    (folder / "stdcells.spice").write_text(
        f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    cells = NEEDS.get(deck, [deck])
    (folder / "cells.spice").write_text(
        "\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in cells))
    shutil.copy(ROOT / "bench" / "cells" / f"{deck}.spice", folder)
    # the kit's ngspice settings (HSPICE compatibility) move the ring by about 10%
    shutil.copy(KIT_SPINIT, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", f"{deck}.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        print(f"{deck} {corner}: ngspice failed, see {folder / 'run.log'}")
        return False
    figures = re.findall(r"^\s*([a-z][a-z0-9_.]*)\s*=\s*(\S+)\s*$", result.stdout, re.M)
    for name, value in figures:
        print(f"{deck} {corner}: {name} = {value}")
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args()
    decks = sorted({DECKS.get(cell, cell) for cell in args.cells})
    failed = [deck for deck in decks if not run(deck, args.corner)]
    if failed:
        sys.exit(f"failed: {', '.join(failed)}")


if __name__ == "__main__":
    main()
