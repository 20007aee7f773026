#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# opguess.py   operating-point starting guesses from power-up transients
# ---------------------------------------------------------------------------
"""Write the .nodeset files that the AC and DC benches include.

    python3 scripts/opguess.py            power-up runs, then every file anew
    python3 scripts/opguess.py --prune    rename the committed guesses for
                                          the drawn blocks, and drop the rest
    python3 scripts/opguess.py --fill     add guesses, from power-ups of the
                                          drawn blocks' extractions, for the
                                          nodes that have none
    python3 scripts/opguess.py --refit    give the nodes of REFIT the mean of
                                          power-ups of the drawn blocks at
                                          slow_cold and fast_hot

The regulator is powered up four times in ngspice at slow_cold (VIN 2.2 V
and 3.6 V, 0 and 20 mA) from all nodes at zero with `uic`, so no operating
point is solved. The node voltages at the end of each run are fitted per
node as bilinear in vdd and sqrt(iload / 20 mA), and written as .nodeset
lines with those two parameters. Nodes that swing from rail to rail between
the two loads get no guess. One file is written per hierarchy: the loop bench
instantiates ldo_reg, most benches ldo_wired, and the ota and slew benches build
the regulator from its blocks at the top level. signoff simulates every drawn
block flat, as Magic extracts it, so the inner nodes of a drawn block take the
flat names (xcore.xota_tail for xcore.xota.tail) of build/extracted/CELL.spice
(signoff extract), and a node that the extraction does not hold gets no
guess. ngspice stops on a guess for a node that does not exist.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "opguess"
EXTRACTED = ROOT / "build" / "extracted"
# drawn blocks by their instance names in ldo_reg; signoff simulates each flat
DRAWN = {"xcore": "ldo_core", "xpass": "ldo_pass", "xbias": "ldo_bias", "xdiv": "ldo_divider",
         "xsoft": "ldo_softstart", "xcout": "ldo_cout"}
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

SUPPLIES = (2.2, 3.6)
LOADS = (0.0, 20e-3)
# Nets of the drawn core that --fill gives a guess: without G0 and CS the
# core bench's no-load point at fast_hot needs the transient fallback, and
# with UX or the kick's nets as well the loop bench's points at tt do not
# converge (failure notes, section 32); without those of the level
# comparator the core and loop benches need it at tt (section 33).
CORE_FILL = ("xslew_xdrv_g0", "xslew_xdrv_cs",
             "xslew_xdrv_lc", "xslew_xdrv_ln1", "xslew_xdrv_ln2", "xslew_xdrv_lo", "xslew_xdrv_fo")
# Nodes of the drawn core whose level at rest lies at a balance and moves by
# half a volt with the corner and with mismatch: UX, the pull-up's stop
# node, is 1.53 V at slow_cold and 2.00 V at fast_hot (2.2 V, no load), and
# a mismatch sample at tt with UX at 2.06 V found no operating point from
# the slow_cold guess of 1.53 V, but found it from 1.7 to 2.0 V (failure
# notes, section 33). --refit gives them the mean of both corners.
REFIT = ("xslew_xdrv_ux",)
# corner of a power-up: MOS, resistor and capacitor libraries, temperature
CORNERS = {
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", -40),
    "fast_hot":  ("mos_ff", "res_bcs", "cap_bcs", 125),
}
FILES = {                           # bench file, prefix of the regulator
    "benches/op_guess.inc":     "xdut.xreg.",
    "benches/op_guess_reg.inc": "xdut.",
    "benches/op_guess_top.inc": "",
}
HEADER = """\
* ---------------------------------------------------------------------------
* {name}   operating-point guesses, generated
* ---------------------------------------------------------------------------
* Written by scripts/opguess.py from power-up transients at slow_cold, with
* the inner nodes of the drawn ldo_core named as in its flat extraction; do not
* edit. Each guess is bilinear in vdd and sqrt(iload / 20 mA), so a bench
* sets the parameter iload and changes it with alterparam and reset. The
* nodes of REFIT in scripts/opguess.py take the mean of slow_cold and
* fast_hot (--refit).
"""

# ---------------------------------------------------------------------------
# Power-up runs
# ---------------------------------------------------------------------------


def deck(vdd, iload, drawn=False, corner="slow_cold"):
    """The power-up deck; with drawn, every drawn block as its extraction."""
    mos, res, cap, temp = CORNERS[corner]
    extracted = sorted(DRAWN.values()) if drawn else []
    cells = [EXTRACTED / f"{cell}.spice" for cell in extracted]
    cells += [path for path in sorted((ROOT / "cells").glob("*.spice")) if path.stem not in extracted]
    includes = "\n".join(f".include {path}" for path in cells + [ROOT / "benches" / "ldo_reg.inc"])
    load = f"{1.2 / iload:.6g}" if iload > 0 else "1e12"
    return f"""* power-up at {corner}, {vdd} V, {iload * 1e3:g} mA
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.option reltol=1e-4 method=gear
.temp {temp}
{includes}
Vsup  VSUP 0 pwl(0 0 2u {vdd})
Rsup  VSUP VIN 0.5
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k
Xdut  VIN VOUT VREF EN 0 ldo_wired
Rload VOUT 0 {load}
.control
set num_threads=1
tran 20n 80u 0 50n uic
wrnodev nodes.txt
.endc
.end
"""


def run_one(case, drawn=False, corner="slow_cold"):
    vdd, iload = case
    kind = "drawn" if drawn else "schematic"
    if corner != "slow_cold":
        kind += "_" + corner
    folder = OUT / kind / f"vdd{vdd}_load{iload * 1e3:g}m"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(MODELS / ".spiceinit", folder / ".spiceinit")
    (folder / "powerup.sp").write_text(deck(vdd, iload, drawn, corner))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    (folder / "powerup.log").write_text(result.stdout + result.stderr)
    nodes = folder / "nodes.txt"
    if result.returncode != 0 or not nodes.exists():
        raise RuntimeError(f"ngspice failed in {folder}")
    return case, parse(nodes)


def parse(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    if "vout" not in values or not 1.15 < values["vout"] < 1.25:
        raise RuntimeError(f"{path}: the regulator did not reach 1.2 V")
    return values

# ---------------------------------------------------------------------------
# Fit and files
# ---------------------------------------------------------------------------


def kept(name):
    # device-internal nodes and the bench's own sources are left out
    return (name.startswith("xdut.") and "#" not in name
            and not name.endswith(".dt") and not name.endswith(".1"))


def expression(v00, v10, v01, v11):
    """v(vdd, s) with v00 at (2.2 V, s = 0), v10 at 3.6 V, v01 at s = 1."""
    span = SUPPLIES[1] - SUPPLIES[0]
    slope0 = (v10 - v00) / span
    slope1 = (v11 - v01) / span - slope0
    step = v01 - v00
    text = f"{v00:.4f}"
    if abs(slope0) > 1e-4:
        text += f"{slope0:+.4f}*(vdd-{SUPPLIES[0]})"
    if abs(step) > 1e-4 or abs(slope1) > 1e-4:
        text += f"+sqrt(iload/20m)*({step:.4f}{slope1:+.4f}*(vdd-{SUPPLIES[0]}))"
    return "{" + text + "}"


def switching(values):
    """A node that goes from one rail to the other between 0 and 20 mA."""
    v00, v10, v01, v11 = values
    return abs(v01 - v00) > SUPPLIES[0] / 2 or abs(v11 - v10) > SUPPLIES[1] / 2


def extracted_nets():
    """Net names of each drawn block's flat extraction, lower case, by the
    block's instance name in ldo_reg."""
    nets = {}
    for instance, cell in DRAWN.items():
        path = EXTRACTED / f"{cell}.spice"
        if not path.exists():
            raise SystemExit(f"{path} is missing: run signoff extract signoff/ldo.toml {cell}")
        nets[instance] = set()
        for line in path.read_text().lower().splitlines():
            words = line.split()
            if words and words[0][0] in "xcr":
                nets[instance].update(word for word in words[1:] if "=" not in word)
    return nets


def drawn_name(local, nets):
    """A node under a drawn block as its flat extraction names it
    (xbias.xsk.m1 becomes xbias.xsk_m1), or None where the extraction does
    not hold it; other nodes as they are."""
    instance, _, inner = local.partition(".")
    if instance not in nets or not inner:
        return local
    inner = inner.replace(".", "_")
    return f"{instance}.{inner}" if inner in nets[instance] else None


def write(results):
    for path, prefix in FILES.items():
        lines = [HEADER.format(name=Path(path).name)] + guesses(results, prefix)
        (ROOT / path).write_text("\n".join(lines) + "\n")


def fill(results):
    """Add guesses from the drawn runs for the nodes that a committed file
    names no guess for, and keep every guess that it holds."""
    for path, prefix in FILES.items():
        lines = (ROOT / path).read_text().splitlines()
        known = {re.match(r"\.nodeset v\(([^)]+)\)", line)[1] for line in lines if line.startswith(".nodeset")}
        # The core's nodes keep their guesses, but for those of CORE_FILL,
        # in the files whose benches simulate the core's extraction (the
        # ota and slew benches, no prefix, simulate its blocks as
        # schematics).
        core = "|".join(rf"xcore\.{re.escape(net)}" for net in CORE_FILL) if prefix else None
        new = [line for line in guesses(results, prefix)
               if re.match(r"\.nodeset v\(([^)]+)\)", line)[1] not in known
               and (re.match(rf"\.nodeset v\({re.escape(prefix)}x(bias|pass|soft|div|cout)\.", line)
                    or core and re.match(rf"\.nodeset v\({re.escape(prefix)}({core})\)", line))]
        (ROOT / path).write_text("\n".join(lines + new) + "\n")
        print(f"{path}: {len(new)} guesses added")


def refit(results, hot):
    """Replace the guesses of the nodes of REFIT in every file that names
    them with the mean of the slow_cold and fast_hot power-ups."""
    mean = {case: {name: (value + hot[case][name]) / 2 for name, value in values.items() if name in hot[case]}
            for case, values in results.items()}
    for path, prefix in FILES.items():
        if not prefix:
            continue
        lines = (ROOT / path).read_text().splitlines()
        body = lines[next(k for k, line in enumerate(lines) if not line.startswith("*")):]
        lines = HEADER.format(name=Path(path).name).splitlines() + body
        fitted = {re.match(r"\.nodeset v\(([^)]+)\)", line)[1]: line for line in guesses(mean, prefix)}
        names = {f"{prefix}xcore.{net}" for net in REFIT}
        done = 0
        for k, line in enumerate(lines):
            match = re.match(r"\.nodeset v\(([^)]+)\)", line)
            if match and match[1] in names and match[1] in fitted:
                lines[k] = fitted[match[1]]
                done += 1
        (ROOT / path).write_text("\n".join(lines) + "\n")
        print(f"{path}: {done} guesses refitted")


def guesses(results, prefix):
    """The .nodeset lines for one file's prefix."""
    low, high = SUPPLIES
    nets = extracted_nets()
    names = [n for n in results[(low, 0.0)] if kept(n)]
    lines = []
    for name in names:
        values = [results[(v, i)][name] for v, i in
                  ((low, 0.0), (high, 0.0), (low, LOADS[1]), (high, LOADS[1]))]
        # The load window of ldo_slew switches somewhere between the two
        # loads, at a load that depends on the corner, so a guess between
        # the rails would be wrong at every load; Newton settles these
        # nodes from GATE.
        if switching(values):
            continue
        if not name.startswith("xdut.xreg."):
            continue
        local = name[len("xdut.xreg."):]
        if not prefix:
            # the ota and slew benches place the core's own blocks as
            # schematics at the top level
            local = local.replace("xcore.", "").replace("xslew.", "")
        local = drawn_name(local, nets)
        if local is not None:
            lines.append(f".nodeset v({prefix}{local})={expression(*values)}")
    return lines


def prune():
    """Rename the committed guesses for the drawn blocks' extractions, and
    drop those of nodes that an extraction does not hold, without new
    power-up runs."""
    nets = extracted_nets()
    for path, prefix in FILES.items():
        kept_lines, dropped = [], 0
        for line in (ROOT / path).read_text().splitlines():
            match = re.fullmatch(r"\.nodeset v\(([^)]+)\)=(.*)", line)
            if not match:
                kept_lines.append(line)
                continue
            local = drawn_name(match[1][len(prefix):], nets)
            if local is None:
                dropped += 1
            else:
                kept_lines.append(f".nodeset v({prefix}{local})={match[2]}")
        (ROOT / path).write_text("\n".join(kept_lines) + "\n")
        print(f"{path}: {dropped} guesses dropped")


def main(argv):
    if argv == ["--prune"]:
        prune()
        return
    if argv not in ([], ["--fill"], ["--refit"]):
        raise SystemExit(__doc__)
    drawn = argv in (["--fill"], ["--refit"])
    cases = [(v, i) for v in SUPPLIES for i in LOADS]
    with ThreadPoolExecutor(len(cases)) as pool:
        results = dict(pool.map(lambda case: run_one(case, drawn), cases))
    if argv == ["--refit"]:
        with ThreadPoolExecutor(len(cases)) as pool:
            hot = dict(pool.map(lambda case: run_one(case, True, "fast_hot"), cases))
        refit(results, hot)
    elif drawn:
        fill(results)
    else:
        write(results)
        print("guesses written to " + ", ".join(FILES))


if __name__ == "__main__":
    main(sys.argv[1:])
