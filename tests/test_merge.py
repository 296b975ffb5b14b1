"""Finger merge tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).parent / "cases"


def parameters(line):
    return dict(word.split("=", 1) for word in line.split()[6:])


def test_parallel_fingers_become_one_device():
    lines = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    devices = [line for line in lines if merge_fingers.device(line)]
    print("\n".join(devices))
    assert len(devices) == 2
    merged = parameters(devices[0])
    assert devices[0].split()[:6] == ["X0", "A", "G", "VDD", "VDD", "sg13_lv_pmos"]
    assert float(merged["w"]) == pytest.approx(8e-6)
    assert merged["ng"] == "2" and merged["l"] == "0.25u" and merged["pre_layout"] == "0"

    # the second finger has its drain on VDD, so its drain area belongs to the source side
    assert float(merged["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(merged["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(merged["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert float(merged["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert parameters(devices[1])["w"] == "2e-06"


def test_other_lines_are_kept_in_place():
    lines = merge_fingers.merge((CASES / "fingers.spice").read_text().splitlines())
    assert lines[1] == ".subckt cell A B G H VDD VSS"
    assert "X3 A B cap_cmim w=10u l=10u" in lines and "C0 A VSS 1.5f" in lines
    assert lines[-1] == ".ends"


def test_garbled_lines_fail():
    with pytest.raises(merge_fingers.MergeError, match="unread word"):
        merge_fingers.merge(["X0 A G VDD VDD sg13_lv_pmos w=4u l=0.25u stray"])
    with pytest.raises(merge_fingers.MergeError, match="no w"):
        merge_fingers.merge(["X0 A G VDD VDD sg13_lv_pmos l=0.25u"])
    with pytest.raises(merge_fingers.MergeError, match="not a number"):
        merge_fingers.merge(["X0 A G VDD VDD sg13_lv_pmos w=4x l=0.25u"])
    with pytest.raises(merge_fingers.MergeError, match="differ in pre_layout"):
        merge_fingers.merge(["X0 A G VDD VDD sg13_lv_pmos w=4u l=0.25u pre_layout=0",
                             "X1 A G VDD VDD sg13_lv_pmos w=4u l=0.25u pre_layout=1"])
