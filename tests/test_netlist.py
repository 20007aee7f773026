# ---------------------------------------------------------------------------
# test_netlist.py   checks of the SPICE number reader
# ---------------------------------------------------------------------------

import pytest

from meas.netlist import number


@pytest.mark.parametrize("text, value", [
    ("20u", 20e-6), ("3.8p", 3.8e-12), ("1.5F", 1.5e-15), ("100meg", 1e8), ("2m", 2e-3),
    ("1.036e-15", 1.036e-15), ("0", 0.0), ("-0.5n", -0.5e-9), (".5k", 500.0),
])
def test_numbers_with_their_scale(text, value):
    assert number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "20um", "2x", "1e", "w=20u", "1..2"])
def test_other_text_fails(text):
    with pytest.raises(ValueError):
        number(text)
