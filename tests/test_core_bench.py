# ---------------------------------------------------------------------------
# test_core_bench.py   checks of the booster-loop break of the core bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import core  # noqa: E402
from meas.figures import MeasurementError  # noqa: E402


def lines_of(text, subckt):
    body = text.split(f".subckt {subckt}", 1)[1].split(".ends", 1)[0]
    return [line.split() for line in body.splitlines()[1:] if line.strip()]


def test_flat_core_cascode_gates_move_to_the_probe():
    text, paths = core.break_loops((CASES / "core_flat.spice").read_text())
    assert paths == {"b1": ("xcore.", "xota_b1"), "b2": ("xcore.", "xota_b2")}
    lines = lines_of(text, "ldo_core")
    gates = {words[0]: words[2] for words in lines if words[0] in ("X1", "X2", "X3", "X4")}
    # only the cascodes move; the boosters' own drains stay on B1 and B2
    assert gates == {"X1": "xota_b1_cg", "X2": "xota_b2_cg", "X3": "xa", "X4": "xb"}
    probes = [words for words in lines if words[0].startswith(("Vtb", "Itb"))]
    assert ["Vtb_b1", "xota_b1", "xota_b1_cg"] in [words[:3] for words in probes]
    assert ["Itb_b2", "0", "xota_b2"] in [words[:3] for words in probes]


def test_schematic_core_is_probed_inside_the_amplifier():
    text, paths = core.break_loops((CASES / "core_hier.spice").read_text())
    assert paths == {"b1": ("xcore.xota.", "b1"), "b2": ("xcore.xota.", "b2")}
    assert "XM5 D5 B1_cg XA VSS" in text
    assert "Vtb_b2 b2 b2_cg" in text


def test_missing_cascode_is_an_error():
    text = (CASES / "core_flat.spice").read_text().replace("X2 GATE xota_b2", "X2 GATE xb")
    with pytest.raises(MeasurementError, match="b2"):
        core.break_loops(text)


def test_guesses_keep_only_nets_that_exist():
    text, _ = core.break_loops((CASES / "core_flat.spice").read_text())
    guesses = core.guesses(text)
    assert "v(xcore.xota_b1)" in guesses
    assert "v(xcore.xota_tail)" not in guesses       # not in the cut-down core
    # another block's node only where the netlist holds that block
    assert "v(xbias.vgn)" not in guesses
    bias = "\n.subckt ldo_bias VIN EN VBP VBN ENA ENB VSS\nX0 VGN VGN VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n"
    assert "v(xbias.vgn)" in core.guesses(text + bias)
    schematic, _ = core.break_loops((CASES / "core_hier.spice").read_text())
    # a schematic core holds none of the extraction's flat names
    assert "xcore.xota_" not in core.guesses(schematic)
