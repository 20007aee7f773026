# ---------------------------------------------------------------------------
# test_model_bench.py   checks of the model bench's resistor placement
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from meas.figures import MeasurementError

# the bench's file shares its name with the model package, so it is loaded
# from its path
ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CORE = [("X1", "xota_t1", "xota_b1", 1.0), ("X2", "xcomp_ncc", "XB", 1.0)]


def string(*nets):
    return [(f"X{10 + k}", a, b, 1.0) for k, (a, b) in enumerate(zip(nets, nets[1:]))]


def test_known_resistors_and_a_string_in_any_order():
    resistors = CORE + string("xslew_xdrv_vd", "net_1", "net_2", "xslew_xdrv_vf")
    resistors = [resistors[k] for k in (3, 0, 4, 1, 2)]
    assert bench.resistor_labels(resistors) == ["rw2", "r1", "rw3", "rf", "rw1"]


def test_string_turned_round():
    resistors = [("X1", "net_1", "xslew_xdrv_vd", 1.0), ("X2", "xslew_xdrv_vf", "net_1", 1.0)]
    assert bench.resistor_labels(resistors) == ["rw1", "rw2"]


def test_string_that_stops_short_fails():
    with pytest.raises(MeasurementError, match="does not end"):
        bench.resistor_labels(CORE + string("xslew_xdrv_vd", "net_1", "net_2"))


def test_branch_off_the_string_fails():
    resistors = string("xslew_xdrv_vd", "net_1", "xslew_xdrv_vf") + [("X9", "net_1", "net_7", 1.0)]
    with pytest.raises(MeasurementError, match="does not end"):
        bench.resistor_labels(resistors)


def test_stray_resistor_fails():
    with pytest.raises(MeasurementError, match="fits no place"):
        bench.resistor_labels(CORE + [("X9", "xota_xa", "net_3", 1.0)])
