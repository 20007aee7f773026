# ---------------------------------------------------------------------------
# test_model.py   checks of the regulator model's solver and budget
# ---------------------------------------------------------------------------
import math
import os
from pathlib import Path

import numpy as np
import pytest

from model import budget, regulator
from model.network import BOLTZMANN, Mos, Network
from model.regulator import Finger

# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------


def test_rc_lowpass_pole():
    r, c = 1e3, 1e-9
    pole = 1 / (2 * math.pi * r * c)
    net = Network()
    net.drive("in", gain=1.0)
    net.resistor("in", "out", r)
    net.capacitor("out", "0", c)
    v = net.solve(pole)["out"]
    assert abs(v) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert math.degrees(np.angle(v)) == pytest.approx(-45, abs=1e-7)


def test_common_source_gain_and_sign():
    net = Network()
    net.drive("in", gain=1.0)
    net.drive("vdd", gain=0.0)
    net.mos("out", "in", "0", "0", Mos(gm=1e-3, gds=10e-6))
    net.resistor("out", "vdd", 10e3)
    gain = net.solve(1.0)["out"]
    assert gain.real == pytest.approx(-1e-3 / (10e-6 + 1e-4), rel=1e-9)


def test_follower_node():
    net = Network()
    net.drive("in", gain=2.0)
    net.drive("bias", "in", 0.25)
    net.resistor("bias", "out", 1e3)
    net.resistor("out", "0", 1e3)
    assert net.solve(1.0)["out"].real == pytest.approx(0.25, rel=1e-9)


def test_resistor_noise_is_4ktr():
    net = Network()
    net.drive("vdd", gain=0.0)
    net.resistor("out", "vdd", 1e3, temp_c=27.0, name="r")
    z = net.transimpedances(1e3, "out")
    name, a, b, density = net.noise[0]
    power = abs(z.get(b, 0) - z.get(a, 0)) ** 2 * density(1e3)
    assert power == pytest.approx(4 * BOLTZMANN * 300.15 * 1e3, rel=1e-9)


def test_flicker_slope():
    net = Network()
    net.mos("d", "g", "0", "0", Mos(sid=1e-24, sfl=1e-20, ef=1.2), name="m")
    density = net.noise[0][3]
    assert density(100.0) == pytest.approx(1e-24 + 1e-20 / 100 ** 1.2, rel=1e-12)


# ---------------------------------------------------------------------------
# Margins
# ---------------------------------------------------------------------------


def test_first_order_margin():
    freqs = np.logspace(2, 9, 701)
    gain = 100 / (1 + 1j * freqs / 1e4)
    ugf, margin = regulator.margins(freqs, gain)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.01)
    assert ugf == pytest.approx(1e4 * math.sqrt(100 ** 2 - 1), rel=0.01)


def test_no_crossing_fails():
    freqs = np.logspace(2, 9, 71)
    with pytest.raises(ValueError):
        regulator.margins(freqs, 0.5 / (1 + 1j * freqs / 1e4))


# ---------------------------------------------------------------------------
# Roles of the drawn core
# ---------------------------------------------------------------------------


def finger(name, kind, d, g, s, gm=1e-6):
    return Finger(name, kind, d, g, s, "vss", Mos(gm=gm, fingers=1))


def full_core():
    return [finger(role, kind, d, g, s) for role, (kind, d, g, s, _) in regulator.CORE_ROLES.items()]


def test_fingers_add_up_and_dummies_and_slew_stand_apart():
    fingers = full_core() + [finger("x9", "pmos", "xota_tail", "VFB", "xa", gm=2e-6),
                             finger("x10", "pmos", "xota_tail", "xota_tail", "xota_tail"),
                             finger("x11", "nmos", "GATE", "xslew_xdrv_b", "VSS")]
    core, slew, dummies = regulator.assign(fingers, regulator.CORE_ROLES)
    assert core["m1"].gm == pytest.approx(3e-6)
    assert core["m1"].fingers == 2
    assert dummies == ["x10"]
    assert [f.name for f in slew] == ["x11"]


def test_unplaced_device_fails():
    fingers = full_core() + [finger("x12", "nmos", "xa", "xb", "VSS")]
    with pytest.raises(ValueError, match="x12"):
        regulator.assign(fingers, regulator.CORE_ROLES)


def test_missing_role_fails():
    fingers = [f for f in full_core() if f.name != "m6"]
    with pytest.raises(ValueError, match="m6"):
        regulator.assign(fingers, regulator.CORE_ROLES)


# ---------------------------------------------------------------------------
# Budget
# ---------------------------------------------------------------------------

KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def test_kit_mismatch_values():
    kit = budget.kit_mismatch(KIT_MODELS)
    assert kit["nmos_a_vt"] == pytest.approx(0.007)
    assert kit["pmos_a_vt"] == pytest.approx(0.0045)
    assert kit["rppd_s_rsh"] == pytest.approx(0.015)


def test_output_error_terms():
    kit = {"nmos_a_vt": 0.007, "pmos_a_vt": 0.0045, "nmos_a_beta": 0.005,
           "pmos_a_beta": 0.004, "rppd_s_rsh": 0.015}
    device = Mos(gm=10e-6, ids=1e-6, area_um2=100)
    core = {role: device for role in ("m1", "m3", "m7", "mf", "maa")}
    kinds = {"m3": "nmos", "m7": "pmos", "mf": "nmos", "maa": "nmos"}
    terms = budget.output_error(core, kinds, 64, kit)
    pair = math.sqrt(2) * math.hypot(0.00045, 0.1 * 0.0004)
    assert terms["pair"] == pytest.approx(3e3 * pair / 0.5, rel=1e-9)
    sink = math.sqrt(2) * math.hypot(10 * 0.0007, 0.0005) * 1e-6 / 10e-6
    assert terms["m3"] == pytest.approx(3e3 * sink / 0.5, rel=1e-9)
    assert terms["divider"] == pytest.approx(3e3 * 1.2 * 0.5 * math.sqrt(2) * 0.015 / 8 / 2, rel=1e-9)
    linear, rss = budget.totals({"a": 3.0, "b": 4.0})
    assert (linear, rss) == (7.0, 5.0)
