#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# replica.py   current ratios of the pass-device replicas over corners
# ---------------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "replica"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# corner         MOS       resistor   capacitor  temp  VIN
CORNERS = {
    "tt":        ("mos_tt", "res_typ", "cap_typ",   27, 3.3),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs",  -40, 2.2),
    "fast_hot":  ("mos_ff", "res_bcs", "cap_bcs",  125, 3.6),
}

# No load leaves the divider's 40 uA in the pass device, the level that
# XMGD is sized for.
LOADS = (0.0, 1e-3, 5e-3, 20e-3)

PASS_WIDTH = 4000.0
PASS = [f"xpass.{name}" for name in ("xmpa", "xmpb", "xmpc", "xmpd")]

# replica  instance under ldo_reg    width  drain
REPLICAS = {
    "XMRT": ("xcore.xota.xmrt",          8.0, "xcore.xota.tail"),
    "XMRS": ("xcore.xota.xmrs",          8.0, "xcore.xota.nad"),
    "XMGD": ("xcore.xslew.xdrv.xmgd",   48.0, "xcore.xslew.xdrv.g0"),
    "XMHE": ("xcore.xslew.xdrv.xmhe",    2.0, "xcore.xslew.xdrv.he"),
    "XMHU": ("xcore.xslew.xdrv.xmhu",    2.0, "xcore.xslew.xdrv.hu"),
}

# Below this source-drain voltage a replica is taken as held by its own
# sink rather than by its gate, and its ratio is marked.
HELD_VSD = 0.3

SETTLE = 80e-6
WINDOW = 5e-6
DRIFT = 0.01


def probe(instance):
    """Drain current of a kit PSP device, which sits inside the kit's
    subcircuit as N<model>."""
    return f"@n.xdut.xreg.{instance}.nsg13_hv_pmos[ids]"


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def deck(corner, iload):
    mos, res, cap, temp, vin = CORNERS[corner]
    cells = sorted((ROOT / "cells").glob("*.spice")) + [ROOT / "benches" / "ldo_reg.inc"]
    includes = "\n".join(f".include {path}" for path in cells)
    load = f"{1.2 / iload:.6g}" if iload > 0 else "1e12"
    currents = [probe(name) for name in PASS] + [probe(r[0]) for r in REPLICAS.values()]
    drains = [f"v(xdut.xreg.{r[2]})" for r in REPLICAS.values()]
    vectors = " ".join(["v(vin)", "v(vout)", "v(xdut.xreg.gate)", *drains, *currents])
    return f"""* replica currents at {corner}, {iload * 1e3:g} mA
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.option reltol=1e-4 method=gear
.temp {temp}
{includes}
Vsup  VSUP 0 pwl(0 0 2u {vin})
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Xdut  VIN VOUT VREF EN 0 ldo_wired
Rload VOUT 0 {load}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
tran 20n {SETTLE * 1e6:g}u 0 50n uic
wrdata settled.txt {vectors}
.endc
.end
"""


def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform over [start, stop]."""
    area = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 > t0:
            slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
            v0 = values[k - 1] + slope * (t0 - times[k - 1])
            v1 = values[k - 1] + slope * (t1 - times[k - 1])
            area += (v0 + v1) / 2 * (t1 - t0)
    return area / (stop - start)


def run_one(case):
    corner, iload = case
    folder = OUT / f"{corner}_{iload * 1e3:g}mA"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "replica.sp").write_text(deck(corner, iload))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "replica.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "replica.log").write_text(result.stdout + result.stderr)
    data = folder / "settled.txt"
    if result.returncode != 0 or not data.exists():
        return case, f"ngspice failed, see {folder.relative_to(ROOT)}/replica.log"

    lines = data.read_text().split("\n")
    names = lines[0].split()
    rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    columns = dict(zip(names, zip(*rows)))
    times = columns[names[0]]
    late = lambda name: average(times, columns[name], SETTLE - WINDOW, SETTLE)
    early = lambda name: average(times, columns[name], SETTLE - 2 * WINDOW, SETTLE - WINDOW)

    vout = late("v(vout)")
    if not 1.15 < vout < 1.25:
        return case, f"VOUT {vout:.3f} V, out of regulation"
    pass_now = sum(abs(late(probe(name))) for name in PASS)
    pass_before = sum(abs(early(probe(name))) for name in PASS)
    # a ratio taken while the loop still moves would be a transient's
    if abs(pass_now / pass_before - 1) > DRIFT:
        return case, f"pass current still moving ({pass_before * 1e3:.4g} to {pass_now * 1e3:.4g} mA)"

    vin = late("v(vin)")
    ratios = {}
    for label, (instance, width, drain) in REPLICAS.items():
        current = abs(late(probe(instance)))
        held = vin - late(f"v(xdut.xreg.{drain})") < HELD_VSD
        ratios[label] = (current / pass_now * PASS_WIDTH / width, held)
    offset = late("v(xdut.xreg.xcore.xslew.xdrv.g0)") - late("v(xdut.xreg.gate)")
    return case, (pass_now, ratios, offset)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

def table(results):
    labels = list(REPLICAS)
    lines = [f"{'load':>7}  {'corner':<10} {'I pass':>10}" + "".join(f"{label:>9}" for label in labels)]
    failed = 0
    for iload in LOADS:
        values = {label: [] for label in labels}
        for k, corner in enumerate(CORNERS):
            load = f"{iload * 1e3:g} mA" if k == 0 else ""
            result = results[(corner, iload)]
            if isinstance(result, str):
                lines.append(f"{load:>7}  {corner:<10} {result}")
                failed += 1
                continue
            pass_current, ratios, _ = result
            cells = ""
            for label in labels:
                ratio, held = ratios[label]
                if not held:
                    values[label].append(ratio)
                cells += f"{ratio:8.3f}{'*' if held else ' '}"
            lines.append(f"{load:>7}  {corner:<10} {pass_current * 1e3:7.4g} mA" + cells)
        spread = "".join(f"{max(v) - min(v):8.3f} " if len(v) > 1 else f"{'--':>8} " for v in values.values())
        lines.append(f"{'':>7}  {'spread':<10} {'':>10}" + spread)
        lines.append("")
    lines.append("Ratio: replica current over pass current, times 4000 um over the replica's width.")
    lines.append(f"* source-drain voltage under {HELD_VSD} V: the replica is held by its sink, not its gate,")
    lines.append("  and the ratio is left out of the spread over corners.")

    # XMGD is a diode on its own sink, so its current is the bias unit's and
    # the replica shows in G0 against GATE at no load instead
    offsets = [results[(corner, 0.0)] for corner in CORNERS]
    lines.append("")
    lines.append("G0 above GATE at no load: " + ", ".join(
        f"{corner} {result[2] * 1e3:+.1f} mV" if not isinstance(result, str) else f"{corner} --"
        for corner, result in zip(CORNERS, offsets)))
    return "\n".join(lines), failed


def main(argv):
    parser = argparse.ArgumentParser(description="Current ratios of the pass-device replicas.")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="runs at a time (at most 3)")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    cases = [(corner, iload) for corner in CORNERS for iload in LOADS]
    with ThreadPoolExecutor(max(1, min(args.jobs, 3))) as pool:
        results = dict(pool.map(run_one, cases))
    text, failed = table(results)
    (OUT / "ratios.txt").write_text(text + "\n")
    print(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
