# ---------------------------------------------------------------------------
# budget.py   untrimmed output error from the kit's mismatch
# ---------------------------------------------------------------------------
"""Output-error budget of the regulator from the kit's local mismatch.

A MOS device of gate area A has a threshold spread sigma_vt = A_vt / sqrt(A)
and a current-factor spread sigma_beta = A_beta / sqrt(A). Two matched
devices carrying I differ in current by

    sigma_dI / I = sqrt(2) * sqrt((gm/I * sigma_vt)^2 + sigma_beta^2)

and a current error dI on a folding node is an input offset dI / gm_1, with
gm_1 the transconductance of one side of the input pair. The input pair's
own offset is sqrt(2) * sqrt(sigma_vt^2 + (I/gm * sigma_beta)^2). Every
input offset reaches VOUT multiplied by 1 / beta = 2.

The divider is four rppd units over four. A unit of area A has a relative
spread s_r / sqrt(A), so each half has half of it and the ratio error moves
VOUT by sigma_v / VOUT = (1 - beta) * sqrt(2) * sigma_unit / 2.

Each term is taken at 3 sigma, and the terms are added linearly, as the
architecture's budget does, and also root-sum-square.
"""

import math
import re
from pathlib import Path

# device pairs whose current mismatch is an input offset: (role, role)
CURRENT_PAIRS = (("m3", "m4"), ("m7", "m8"), ("mf", "mt"), ("maa", "mab"))


def kit_mismatch(models_dir):
    """A_vt (V um) and A_beta (um) of the HV devices, and the rppd sheet
    spread (um), as the kit's mismatch libraries give them."""
    models_dir = Path(models_dir)
    text = (models_dir / "sg13g2_moshv_mismatch.lib").read_text()
    values = {}
    for kind in ("nmos", "pmos"):
        for name, key in (("delvto", "a_vt"), ("factuo", "a_beta")):
            match = re.search(rf"sg13g2_hv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)", text)
            if not match:
                raise ValueError(f"sg13g2_hv_{kind}_{name}_mm not found in the kit's mismatch library")
            values[f"{kind}_{key}"] = float(match[1])
    text = (models_dir / "resistors_mod_mismatch.lib").read_text()
    section = text[text.index(".model res_rppd"):]
    match = re.search(r"smm_rsh\s*=\s*([0-9.eE+-]+)", section)
    if not match:
        raise ValueError("smm_rsh of rppd not found in the kit's mismatch library")
    values["rppd_s_rsh"] = float(match[1]) / 100
    return values


def current_mismatch(device, kind, kit):
    """Relative 1-sigma current difference of two devices like `device`."""
    area = device.area_um2
    sigma_vt = kit[f"{kind}_a_vt"] / math.sqrt(area)
    sigma_beta = kit[f"{kind}_a_beta"] / math.sqrt(area)
    return math.sqrt(2) * math.hypot(device.gm / device.ids * sigma_vt, sigma_beta)


def output_error(core, kinds, divider_unit_area_um2, kit, beta=0.5, vout=1.2):
    """3-sigma output error terms in mV, by name."""
    pair = core["m1"]
    sigma_vt = kit["pmos_a_vt"] / math.sqrt(pair.area_um2)
    sigma_beta = kit["pmos_a_beta"] / math.sqrt(pair.area_um2)
    terms = {"pair": math.sqrt(2) * math.hypot(sigma_vt, pair.ids / pair.gm * sigma_beta)}
    for first, _ in CURRENT_PAIRS:
        device = core[first]
        terms[first] = current_mismatch(device, kinds[first], kit) * device.ids / pair.gm
    terms = {name: 3e3 * offset / beta for name, offset in terms.items()}
    sigma_unit = kit["rppd_s_rsh"] / math.sqrt(divider_unit_area_um2)
    terms["divider"] = 3e3 * vout * (1 - beta) * math.sqrt(2) * sigma_unit / 2
    return terms


def totals(terms):
    """Linear and root-sum-square totals of the terms."""
    return sum(terms.values()), math.sqrt(sum(value ** 2 for value in terms.values()))
