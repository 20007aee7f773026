#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py   margin of the gain-boost loops of ldo_core, in the regulator
# ---------------------------------------------------------------------------
"""Command bench `core` of the ldo_core configuration.

    python3 benches/core.py        (run by signoff, once a corner)

Each booster loop is broken at its cascode gate: the gate of M5 (or M6) is
moved off the booster output B1 (B2) onto a node of its own, and Tian's
probe joins the two, its voltage source with the positive terminal on the
booster output and its current source into it. The netlist is the one that
signoff gives in $SIGNOFF_NETLIST for every block of the regulator, each
extracted where it is drawn. The loop gain is taken at no load and
at 20 mA with the main loop closed, and meas.loop gives the margins.

Prints booster_pm_min_deg, and the margin and unity-gain frequency of each
loop at each load. Exits 1 if a cascode gate is not found, an operating
point is not regulating or needed ngspice's transient fallback, or a
simulation fails.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import figures, loop, rawfile  # noqa: E402
from meas.figures import MeasurementError  # noqa: E402

# booster output net as named in the schematic and in the flat extraction
LOOPS = {"b1": ("b1", "xota_b1"), "b2": ("b2", "xota_b2")}
LOADS = ("0", "20m")
# path of the probe's subcircuit in the deck
PATHS = {"ldo_core": "xcore.", "ldo_ota": "xcore.xota."}
# the blocks of ldo_reg by their instance names; signoff gives them all
INSTANCES = {"xcore": "ldo_core", "xbias": "ldo_bias", "xsoft": "ldo_softstart", "xpass": "ldo_pass",
             "xdiv": "ldo_divider", "xcout": "ldo_cout"}
# nets of the deck's top level, as ldo_reg names them
TOP_NETS = {"vin", "en", "vbp", "vbn", "ena", "enb", "reff", "vfb", "gate", "vout"}
GUESSES = ROOT / "benches" / "op_guess_reg.inc"
WIRED = ROOT / "benches" / "ldo_reg.inc"


def guesses(netlist):
    """The generated operating-point guesses of ldo_reg, moved to this deck.

    They name the regulator's nets under xdut, with the inner nets of every
    drawn block as in its flat extraction; here the blocks stand at the top
    level. A guess for a net that the netlist does not hold is left out.
    """
    nets, subckt = {}, None
    for words in (line.split() for line in netlist.splitlines()):
        if words and words[0].lower() == ".subckt":
            subckt = words[1].lower()
            nets[subckt] = set()
        elif words and subckt and words[0][0].lower() in "xmcr":
            nets[subckt].update(w.lower() for w in words[1:] if "=" not in w)
    lines = []
    for match in re.finditer(r"^\.nodeset v\(xdut\.([^)]+)\)=(.*)$", GUESSES.read_text(), re.M):
        path, value = match[1].lower(), match[2]
        instance, _, net = path.partition(".")
        if net and net not in nets.get(INSTANCES.get(instance), ()):
            continue
        if not net and path not in TOP_NETS:
            continue
        lines.append(f".nodeset v({path})={value}")
    return "\n".join(lines)


def wires():
    """The estimated wire loads of ldo_reg, on this deck's top-level nets."""
    inside, lines = False, []
    for line in WIRED.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ldo_reg"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0][0].lower() == "c":
            lines.append(" ".join("0" if word == "VSS" else word for word in words))
    if not lines:
        raise MeasurementError(f"no wire loads found in {WIRED}")
    return "\n".join(lines)


def break_loops(netlist):
    """Netlist with each cascode gate moved to <net>_cg and a probe added,
    and the probe's path in the deck for each loop."""
    lines = netlist.splitlines()
    subckt, found, probes = None, {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            subckt = words[1].lower()
        elif head == ".ends":
            for name in probes.pop(subckt, []):
                lines[index] = "\n".join([*name, lines[index]])
            subckt = None
        elif head[0] in "xm" and any(w.startswith("sg13_hv_nmos") for w in words):
            gate = words[2].lower()
            for label, names in LOOPS.items():
                if gate in names:
                    if subckt not in PATHS:
                        raise MeasurementError(f"cascode gate {words[2]} found in {subckt}")
                    words[2] = f"{words[2]}_cg"
                    lines[index] = " ".join(words)
                    found.setdefault(label, []).append(words[0])
                    net = gate
                    probes.setdefault(subckt, []).append([
                        f"Vtb_{label} {net} {net}_cg DC 0 AC {{tbv_{label}}}",
                        f"Itb_{label} 0 {net} DC 0 AC {{tbi_{label}}}"])
                    # the path, node and source names that the raw file holds
                    found[label + "_path"] = (PATHS[subckt], net)
    for label in LOOPS:
        if len(found.get(label, [])) != 1:
            raise MeasurementError(
                f"expected one cascode device with its gate on {LOOPS[label][0]}, "
                f"found {found.get(label, [])}")
    return "\n".join(lines) + "\n", {label: found[label + "_path"] for label in LOOPS}


DECK = """* core: gain-boost loops of ldo_core broken at their cascode gates
.include {header}
.include {netlist}

Vsup  VSUP 0 {{vdd}}
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Ren   VIN EN 1k
Vref  VREFS 0 0.6
Rref  VREFS VREF 1k

* the regulator of ldo_reg, with its estimated loads between blocks
Xbias VIN EN VBP VBN ENA ENB 0                 ldo_bias
Xsoft VREF REFF ENB 0                          ldo_softstart
Xcore VIN REFF VFB GATE VOUT VBP VBN ENA 0     ldo_core
Xpass VIN GATE VOUT ENA 0                      ldo_pass
Xdiv  VOUT VFB 0                               ldo_divider
Xcout VOUT 0                                   ldo_cout
{wires}

* load sink: exact at the regulated output, collapsing below 0.3 V
.param iload = 0
.param tbv_b1 = 0 tbi_b1 = 0 tbv_b2 = 0 tbi_b2 = 0
Iset  0 NSET {{iload}}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)
.nodeset v(VOUT)=1.2 v(VFB)=0.6 v(REFF)=0.6
{guesses}
.save v(vout) {saves}

.control
set num_threads=1
{runs}
.endc
.end
"""

RUN = """alterparam iload = {load}
alterparam tbv_{label} = 1
alterparam tbi_{label} = 0
reset
destroy all
op
if abs(v(vout) - 1.2) > 0.06
  echo "core: load {load}: not in regulation at the operating point"
  quit 1
end
ac dec 20 1k 10g
set voltage_run = $curplot
alterparam tbv_{label} = 0
alterparam tbi_{label} = 1
reset
ac dec 20 1k 10g
set current_run = $curplot
write core_{label}_{load}.raw {{$voltage_run}}.all {{$current_run}}.all
alterparam tbi_{label} = 0
"""


def main():
    folder, header, netlist = figures.command_inputs()
    text = Path(netlist).read_text()
    # a block that the configuration does not list comes from its schematic
    for cell in INSTANCES.values():
        if not re.search(rf"(?im)^\.subckt {cell}\s", text):
            text += (ROOT / "cells" / f"{cell}.spice").read_text()
    broken, paths = break_loops(text)
    (folder / "core_netlist.spice").write_text(broken)
    runs = "".join(RUN.format(load=load, label=label) for load in LOADS for label in LOOPS)
    saves = " ".join(f"v({path}{net}) v({path}{net}_cg) i(v.{path}vtb_{label})"
                     for label, (path, net) in paths.items())
    (folder / "core.sp").write_text(DECK.format(header=header, netlist=folder / "core_netlist.spice",
                                                runs=runs,
                                                guesses=guesses(broken), saves=saves, wires=wires()))

    done = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "not in regulation" in log:
        raise MeasurementError(f"ngspice exited {done.returncode}; see {folder / 'run.log'}")
    if "Transient op" in log:
        raise MeasurementError("an operating point needed ngspice's transient fallback; "
                               f"see {folder / 'run.log'}")

    results = []
    for load in LOADS:
        for label, (path, net) in paths.items():
            plots = rawfile.read(folder / f"core_{label}_{load}.raw")
            if len(plots) != 2:
                raise MeasurementError(f"core_{label}_{load}.raw holds {len(plots)} plots, not 2")
            freq, gain = loop.loop_gain(plots[0], plots[1], source=f"v.{path}vtb_{label}",
                                        node=f"{path}{net}", other=f"{path}{net}_cg")
            result = loop.margins(freq, gain)
            results.append((label, load, result))
    worst = min(result.phase_margin for _, _, result in results)
    lines = [("booster_pm_min_deg", worst)]
    for label, load, result in results:
        lines.append((f"pm_{label}_{load}_deg", result.phase_margin))
        lines.append((f"ugf_{label}_{load}_hz", result.unity_gain_frequency))
    return lines


if __name__ == "__main__":
    figures.run(main, "core")
