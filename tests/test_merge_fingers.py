# ---------------------------------------------------------------------------
# test_merge_fingers.py   checks of the finger merge of an extraction
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def params(line):
    return dict(field.split("=", 1) for field in line.split()[6:])


def test_parallel_fingers_become_one_device():
    lines, devices, fingers = merge_fingers.merge(CASE.read_text().splitlines())
    mos = [line for line in lines if "mos " in line]
    assert (devices, fingers) == (3, 5)
    merged = params(mos[0])
    assert mos[0].split()[:6] == ["X0", "A", "G", "B", "A", "sg13_hv_pmos"]
    assert merged["w"] == "60u" and merged["ng"] == "3" and merged["l"] == "0.5u"
    # X1 is drawn with drain and source swapped: its source area joins the drain
    assert merged["ad"] == "11.4p" and merged["as"] == "14.4p"
    assert merged["pd"] == "61.14u" and merged["ps"] == "81.44u"


def test_other_fingers_and_lines_pass_through():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    names = [line.split()[0] for line in lines if line[:1] in "XC"]
    assert names == ["X0", "C0", "X3", "X4", "X5"]
    assert params(next(line for line in lines if line.startswith("X3")))["w"] == "10u"
    assert "C0 G VSS 1.5f" in lines and lines[-1] == ".ends pair"


def test_multiplier_is_refused():
    text = CASE.read_text().replace("w=10u l=0.5u", "w=10u l=0.5u m=2")
    with pytest.raises(ValueError, match="m="):
        merge_fingers.merge(text.splitlines())
