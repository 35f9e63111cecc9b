import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))

from merge_fingers import MergeError, merge  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell out in tail vss
X0 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.3
X1 tail in out vss sky130_fd_pr__nfet_01v8_lvt ad=0.30 pd=2.30 as=0.31 ps=2.31 w=2 l=0.3
X2 out in tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58
+ w=2 l=0.3
X3 out vss tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.3
X4 out tail vss sky130_fd_pr__res_high_po_0p35 l=9.7
C0 out vss 1.5e-15
.ends cell
"""


def instances(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_either_way_round_become_one_device():
    text, before, after = merge(NETLIST)
    assert (before, after) == (4, 2)
    merged = instances(text)["X0"].split()
    assert merged[1:6] == ["out", "in", "tail", "vss", "sky130_fd_pr__nfet_01v8_lvt"]
    params = dict(field.split("=") for field in merged[6:])
    assert float(params["w"]) == pytest.approx(2)
    assert params["m"] == params["mult"] == "3"
    # X1 has its drain on tail, so its areas go to the other side
    assert float(params["ad"]) == pytest.approx((0.58 + 0.31 + 0.29) / 3)
    assert float(params["as"]) == pytest.approx((0.29 + 0.30 + 0.58) / 3)
    assert float(params["pd"]) == pytest.approx((4.58 + 2.31 + 2.29) / 3)
    assert float(params["ps"]) == pytest.approx((2.29 + 2.30 + 4.58) / 3)


def test_other_gates_and_passives_are_kept():
    text, _, _ = merge(NETLIST)
    found = instances(text)
    assert "m=1" in found["X3"]
    assert found["X4"] == "X4 out tail vss sky130_fd_pr__res_high_po_0p35 l=9.7"
    assert "C0 out vss 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends cell"


def test_unknown_parameter_fails():
    with pytest.raises(MergeError):
        merge(NETLIST.replace("w=2 l=0.3\nX3", "w=2 l=0.3 m=2\nX3"))
