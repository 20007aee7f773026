#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py   model of the regulator against its transistors
# ---------------------------------------------------------------------------
"""Command bench `model` of the regulator configuration.

    python3 benches/model.py        (run by signoff, once a corner)

At 20 mA and a 2.2 V supply, the regulator is simulated whole for its
operating point, its supply rejection, output impedance and output noise.
The blocks are then simulated alone with their ports held at that
operating point, each as $SIGNOFF_NETLIST gives it (its extraction once it
is drawn): the core and the pass device for the parameters of every device, the divider and the MIM
array for their values, the bias block for the supply transfer and noise
of VBP, VBN and ENA, and the soft-start for the noise of REFF. The model
(package model) is built from those parameters alone and compared with
the whole regulator.

Prints psr_100k_error_db, the model's figures beside the transistors',
and the model's output-error budget. Exits 1 if a simulation fails or
does not regulate, an operating point needed ngspice's transient
fallback, or a device of the core fits no place in the model.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import figures, rawfile  # noqa: E402
from meas.netlist import number  # noqa: E402
from meas.figures import MeasurementError  # noqa: E402
from model import budget, regulator  # noqa: E402
from model.network import Mos  # noqa: E402
from model.regulator import Finger, Parameters  # noqa: E402

VDD = 2.2
ILOAD = "20m"
WIRED = ROOT / "benches" / "ldo_reg.inc"
MOS_PARAMS = ("gm", "gds", "gmb", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjd", "cjs",
              "gjd", "gjs",
              "sid", "sfl", "lp_ef", "ids")
# AC grid: 20 points a decade, 1 Hz to 100 MHz; noise from 10 Hz to 100 kHz
AC_GRID = "dec 20 1 100meg"
NOISE_GRID = "dec 20 10 100k"
PORTS = ("vin", "gate", "vout", "vfb", "reff", "vbp", "vbn", "ena", "enb")
# outputs of the bias and soft-start blocks whose noise enters the model,
# each with the source that its .noise run refers to
BIAS_NOISE = (("vbp", "Vsup"), ("vbn", "Vsup"), ("reff", "Vref"))

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------


def subckt(text, name):
    """Lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside and not line.startswith("*"):
            lines.append(line)
    raise MeasurementError(f"subcircuit {name} not found")


def size(words, key):
    """A length parameter of an instance line, in um."""
    for word in words:
        name, _, value = word.lower().partition("=")
        if name == key:
            return number(value) * 1e6
    raise MeasurementError(f"no {key}= on {' '.join(words[:6])}")


def devices(lines, path):
    """MOS devices, resistors, MIM capacitors and plain capacitors of a flat
    subcircuit, each with the name that ngspice gives it under `path`."""
    mos, resistors, mims, caps = [], [], [], []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        model = next((w for w in words[1:] if "=" not in w
                      and w.startswith(("sg13_", "rppd", "rhigh", "cap_cmim"))), None)
        if name.startswith("x") and model in ("sg13_hv_nmos", "sg13_hv_pmos"):
            d, g, s, b = words[1:5]
            mos.append((f"n.{path}.{name}.n{model}", model[-4:], d, g, s, b,
                        size(words, "w") * size(words, "l")))
        elif name.startswith("x") and model in ("rppd", "rhigh"):
            resistors.append((f"n.{path}.{name}.nr1", words[1], words[2],
                              size(words, "w") * size(words, "l")))
        elif name.startswith("x") and model == "cap_cmim":
            mims.append((f"c.{path}.{name}.c1", words[1], words[2]))
        elif name.startswith("c"):
            caps.append((words[1], words[2], number(words[3])))
        elif name.startswith("x"):
            raise MeasurementError(f"instance {words[0]} is not flat; the model needs the "
                                   "drawn core's flat extraction")
    return mos, resistors, mims, caps


def chain(resistors, start, end):
    """The resistors in series from net start to net end, in a flat
    subcircuit whose units may be listed in any order (an extraction)."""
    found, net = [], start
    while net != end:
        step = [r for r in resistors if r not in found and net in (r[1].lower(), r[2].lower())]
        if len(step) != 1:
            raise MeasurementError(f"divider: no single resistor on from net {net}")
        found.append(step[0])
        net = step[0][2].lower() if step[0][1].lower() == net else step[0][1].lower()
    return found


def saves(mos, resistors, mims):
    items = [f"@{name}[{p}]" for name, *_ in mos for p in MOS_PARAMS]
    items += [f"@{name}[r_dc]" for name, *_ in resistors]
    items += [f"@{name}[c]" for name, *_ in mims]
    return items


def read_printed(log):
    """Values printed as 'name = number' by ngspice."""
    values = {}
    for match in re.finditer(r"^(\S+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.M):
        values[match[1].lower()] = float(match[2])
    return values


def fingers_of(mos, values):
    result = []
    for name, kind, d, g, s, b, area in mos:
        params = {p: abs(values[f"@{name}[{p}]"]) for p in MOS_PARAMS}
        # the model's cgs and cgd are intrinsic; the overlaps come apart
        params["cgs"] += params.pop("cgsol")
        params["cgd"] += params.pop("cgdol")
        params["ef"] = params.pop("lp_ef")
        result.append(Finger(name, kind, d, g, s, b, Mos(**params, area_um2=area, fingers=1)))
    return result


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

HEADER = """* model: {title}
.include {header}
{includes}
.param iload = {iload}
"""

CONTROL = """
.control
set num_threads=1
option numdgt=10
alterparam vdd = {vdd}
reset
{body}
.endc
.end
"""

REGULATOR = """
Vsup  VSUP 0 dc {{vdd}} ac 1
Rsup  VSUP VS1 0.5
Lsup  VS1  VIN 1n
Vref  VREFS 0 dc 0.6 ac 0
Rref  VREFS VREF 1k
Ren   VIN EN 1k
Xdut  VIN VOUT VREF EN 0 ldo_wired
Iset  0 NSET {{iload}}
Rset  NSET 0 1
Bload VOUT 0 I = v(NSET) * min(1, max(v(VOUT), 0) / 0.3)
Iz    0 VOUT dc 0 ac 0
.include {root}/benches/op_guess.inc
.nodeset v(VOUT)=1.2
"""

REGULATOR_RUN = """op
if abs(v(vout) - 1.2) > 0.06
  echo "model: regulator not in regulation at the operating point"
  quit 1
end
print {ports}
alter @vsup[acmag] = 0
alter @vref[acmag] = 1
noise v(vout) Vref {noise}
setplot noise1
write model_noise.raw onoise_spectrum
setplot noise2
print onoise_total
alter @vref[acmag] = 0
alter @vsup[acmag] = 1
ac {grid}
let rejection = -db(v(vout) / v(vin))
write model_psr.raw rejection
alter @vsup[acmag] = 0
alter @iz[acmag] = 1
ac {grid}
let zout = v(vout)
write model_zout.raw zout
"""


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "not in regulation" in log:
        raise MeasurementError(f"ngspice exited {done.returncode} on {name}; "
                               f"see {folder / (name + '.log')}")
    if "Transient op" in log:
        raise MeasurementError(f"the operating point of {name} needed ngspice's transient "
                               f"fallback; see {folder / (name + '.log')}")
    if re.search(r"^\s*(error|.*\bfatal\b)", log, re.I | re.M):
        raise MeasurementError(f"ngspice reported an error on {name}; see {folder / (name + '.log')}")
    return read_printed(log)


def held(ports, op):
    """Voltage sources that hold the named ports at the operating point."""
    return "\n".join(f"V{port} {port.upper()} 0 {op[port]:.10e}" for port in ports)


def print_lines(items, per_line=8):
    return "\n".join("print " + " ".join(items[k:k + per_line])
                     for k in range(0, len(items), per_line))


def ac_vector(plot, name):
    """Scale and one vector of a plot; ngspice keeps a voltage's v() on a copy."""
    if name not in plot.names and f"v({name})" in plot.names:
        name = f"v({name})"
    if name not in plot.names:
        raise MeasurementError(f"plot '{plot.plotname}' has no vector {name}")
    index = plot.names.index(name)
    return np.asarray(plot.scale.real), np.asarray(plot.arrays[index])


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------


def main():
    folder, header, netlist = figures.command_inputs()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))
    includes = f".include {netlist}\n.include {WIRED}"
    blocks = Path(netlist).read_text()

    def deck(title, circuit, body):
        return (HEADER.format(title=title, header=header, includes=includes, iload=ILOAD)
                + circuit + CONTROL.format(vdd=VDD, body=body))

    # whole regulator: operating point, rejection, output impedance, noise
    port_names = ["v(vin)", "v(xdut.xreg.gate)", "v(vout)"] + \
        [f"v(xdut.xreg.{p})" for p in PORTS[3:]]
    values = run_deck(folder, "model_reg", deck(
        "whole regulator", REGULATOR.format(root=ROOT),
        REGULATOR_RUN.format(ports=" ".join(port_names), grid=AC_GRID, noise=NOISE_GRID)))
    op = {port: values[name] for port, name in zip(PORTS, port_names)}

    # drawn core alone, ports held
    core_lines = subckt(Path(netlist).read_text(), "ldo_core")
    core_mos, core_res, core_mims, core_caps = devices(core_lines, "xc")
    core_ports = ("vin", "reff", "vfb", "gate", "vout", "vbp", "vbn", "ena")
    circuit = held(core_ports, op) + "\nXc VIN REFF VFB GATE VOUT VBP VBN ENA 0 ldo_core\n"
    core_values = run_deck(folder, "model_core", deck(
        "drawn core at the operating point", circuit,
        "op\n" + print_lines(saves(core_mos, core_res, core_mims))))

    # pass device alone
    pass_mos, _, pass_mims, pass_caps = devices(subckt(blocks, "ldo_pass"), "xp")
    circuit = held(("vin", "gate", "vout", "ena"), op) + "\nXp VIN GATE VOUT ENA 0 ldo_pass\n"
    pass_values = run_deck(folder, "model_pass", deck(
        "pass device at the operating point", circuit,
        "op\n" + print_lines(saves(pass_mos, [], pass_mims))))

    # divider and MIM array
    _, div_res, _, div_caps = devices(subckt(blocks, "ldo_divider"), "xd")
    div_res = [resistor for resistor in div_res if resistor[1] != resistor[2]]   # shorted dummies
    _, _, cout_mims, cout_caps = devices(subckt(blocks, "ldo_cout"), "xo")
    circuit = held(("vout",), op) + "\nXd VOUT VFB 0 ldo_divider\nXo VOUT 0 ldo_cout\n"
    div_values = run_deck(folder, "model_passive", deck(
        "divider and output capacitor", circuit,
        "op\n" + print_lines(saves([], div_res, cout_mims))))

    # loads of the bias lines: gate and wiring capacitance of the core and
    # pass device on each, as the bias block sees them
    core_fingers = fingers_of(core_mos, core_values)
    pass_fingers = fingers_of(pass_mos, pass_values)
    loads = {}
    for finger in core_fingers + pass_fingers:
        gate = regulator.net_name(finger.gate)
        loads[gate] = loads.get(gate, 0.0) + finger.params.cgs + finger.params.cgd + finger.params.cgb
    for a, b, farad in core_caps + pass_caps + top_wires():
        for net in (regulator.net_name(a), regulator.net_name(b)):
            loads[net] = loads.get(net, 0.0) + farad
    bias_circuit = f"""
Vsup  VIN 0 dc {{vdd}} ac 1
Ren   VIN EN 1k
Xb    VIN EN VBP VBN ENA ENB 0 ldo_bias
Cvbp  VBP 0 {loads.get('vbp', 0):.6e}
Cvbn  VBN 0 {loads.get('vbn', 0):.6e}
Cena  ENA 0 {loads.get('ena', 0):.6e}
Vref  VREFS 0 dc 0.6 ac 0
Rref  VREFS VREF 1k
Xs    VREF REFF ENB 0 ldo_softstart
Creff REFF 0 {loads.get('reff', 0) + 20e-15:.6e}
{bias_guesses()}
"""
    bias_body = "op\nprint v(vbp) v(vbn) v(ena)\n" + "".join(
        noise_run(k, net, source) for k, (net, source) in enumerate(BIAS_NOISE)) + f"""\
alter @vref[acmag] = 0
alter @vsup[acmag] = 1
ac {AC_GRID}
let h_vbp = v(vbp) / v(vin)
let h_vbn = v(vbn) / v(vin)
let h_ena = v(ena) / v(vin)
let h_reff = v(reff) / v(vin)
write model_bias.raw h_vbp h_vbn h_ena h_reff
"""
    bias_values = run_deck(folder, "model_bias", deck("bias and soft-start blocks",
                                                      bias_circuit, bias_body))
    for net in ("vbp", "vbn", "ena"):
        if abs(bias_values[f"v({net})"] - op[net]) > 0.02:
            raise MeasurementError(f"{net} of the bias block alone is {bias_values[f'v({net})']:.4f} V, "
                                   f"not the regulator's {op[net]:.4f} V")

    # parameters of the model
    core, slew, dummies = regulator.assign(core_fingers, regulator.CORE_ROLES)
    passes, extra, _ = regulator.assign(pass_fingers, regulator.PASS_ROLES)
    if extra:
        raise MeasurementError("ldo_pass has devices that the model does not place")
    resistors = [(label, a, b, core_values[f"@{name}[r_dc]"])
                 for (name, a, b, _), label in zip(core_res, resistor_labels(core_res))]
    resistors += [(f"div{k}", f"div_{a}" if a.lower() not in ("vout", "vfb", "vss") else a,
                   f"div_{b}" if b.lower() not in ("vout", "vfb", "vss") else b,
                   div_values[f"@{name}[r_dc]"]) for k, (name, a, b, _) in enumerate(div_res)]
    capacitors = list(core_caps)
    capacitors += [(a, b, core_values[f"@{name}[c]"]) for name, a, b in core_mims]
    capacitors += [("vout", "vss", sum(div_values[f"@{name}[c]"] for name, *_ in cout_mims))]
    capacitors += top_wires()
    # wiring of the pass device, divider and output capacitor as extracted;
    # the divider's inner nets carry its resistors' prefix, and the pass
    # device's hold string, which follows VIN, is left out
    pass_nets = {net for _, *nets in regulator.PASS_ROLES.values() for net in nets}
    capacitors += [(a, b, farad) for a, b, farad in pass_caps if {a.lower(), b.lower()} <= pass_nets]
    capacitors += [(a, b, pass_values[f"@{name}[c]"]) for name, a, b in pass_mims
                   if {a.lower(), b.lower()} <= pass_nets]
    inner = lambda net: net if net.lower() in ("vout", "vfb", "vss") else f"div_{net}"
    capacitors += cout_caps + [(inner(a), inner(b), farad) for a, b, farad in div_caps]

    bias = rawfile.read(folder / "model_bias.raw")[0]
    followers = {}
    for net in regulator.FOLLOWERS:
        freq, gain = ac_vector(bias, f"h_{net}")
        followers[net] = (freq, gain)
    bias_noise = {}
    for net, _ in BIAS_NOISE:
        plot = rawfile.read(folder / f"model_noise_{net}.raw")[0]
        freq, density = ac_vector(plot, f"n_{net}")
        bias_noise[net] = (freq, np.abs(density) ** 2)

    params = Parameters(temp_c=temp_c, core=core, slew=slew, passes=passes,
                        resistors=resistors, capacitors=capacitors,
                        followers=followers, bias_noise=bias_noise)
    return compare(folder, params, values, op, div_res, div_values)


def noise_run(index, net, source):
    """Control lines of one .noise run of the bias deck, driven from `source`.
    Each run makes two plots, so its spectrum is plot noise(2 index + 1)."""
    others = [name for _, name in BIAS_NOISE if name != source]
    return "".join(f"alter @{name.lower()}[acmag] = 0\n" for name in dict.fromkeys(others)) + f"""\
alter @{source.lower()}[acmag] = 1
noise v({net}) {source} {NOISE_GRID}
setplot noise{2 * index + 1}
let n_{net} = onoise_spectrum
write model_noise_{net}.raw n_{net}
"""


def bias_guesses():
    """The regulator's generated guesses for the bias block and its outputs,
    moved to the bias deck."""
    moves = {"xdut.xreg.xbias.": "xb.", "xdut.xreg.xsoft.": "xs."}
    outputs = ("vbp", "vbn", "ena", "enb")
    lines = []
    for line in (ROOT / "benches" / "op_guess.inc").read_text().splitlines():
        match = re.match(r"\.nodeset v\(([^)]+)\)=(.*)$", line)
        if not match:
            continue
        path = match[1]
        for old, new in moves.items():
            if path.startswith(old):
                lines.append(f".nodeset v({new}{path[len(old):]})={match[2]}")
        if path in (f"xdut.xreg.{net}" for net in outputs):
            lines.append(f".nodeset v({path.split('.')[-1]})={match[2]}")
    return "\n".join(lines)


# ends of the kick's floor string in ldo_slew, whose inner nets the
# extraction leaves unnamed
STRING = ("xslew_xdrv_vd", "xslew_xdrv_vf")


def resistor_labels(resistors):
    """r1, r2, rf, rt by the nets of each resistor of the core, and rw1,
    rw2, ... along the floor string from VD to VF. The string must be one
    chain of resistors from one of its ends to the other through nets that
    no other resistor touches."""
    names = {frozenset(("b1", "t1")): "r1", frozenset(("b2", "t2")): "r2",
             frozenset(("xb", "ncc")): "rf", frozenset(("xb", "gt")): "rt"}
    labels, rest = [], []
    for k, (_, a, b, _) in enumerate(resistors):
        key = frozenset((regulator.net_name(a), regulator.net_name(b)))
        labels.append(names.get(key))
        if key not in names:
            rest.append(k)

    # the floor string, from VD to VF
    net = STRING[0]
    for step in range(1, len(rest) + 1):
        here = [k for k in rest if labels[k] is None
                and net in (regulator.net_name(resistors[k][1]), regulator.net_name(resistors[k][2]))]
        if len(here) != 1 or net in STRING[1:]:
            break
        k = here[0]
        labels[k] = f"rw{step}"
        a, b = (regulator.net_name(n) for n in resistors[k][1:3])
        net = b if a == net else a
    if net != STRING[1] and any(label and label.startswith("rw") for label in labels):
        raise MeasurementError(f"the floor string from {STRING[0]} does not end at {STRING[1]}")
    for (_, a, b, _), label in zip(resistors, labels):
        if label is None:
            raise MeasurementError(f"resistor between {a} and {b} fits no place in the model")
    return labels


def top_wires():
    """Estimated wire loads of ldo_reg, between the blocks."""
    caps = []
    for line in subckt(WIRED.read_text(), "ldo_reg"):
        words = line.split()
        if words[0].lower().startswith("c"):
            caps.append((words[1], words[2], number(words[3])))
    return caps


def compare(folder, params, values, op, div_res, div_values):
    psr_plot = rawfile.read(folder / "model_psr.raw")[0]
    freq, rejection = ac_vector(psr_plot, "rejection")
    freq_z, zout = ac_vector(rawfile.read(folder / "model_zout.raw")[0], "zout")
    noise_plot = rawfile.read(folder / "model_noise.raw")[0]
    freq_n, noise = ac_vector(noise_plot, "onoise_spectrum")
    noise = np.abs(noise)

    points = {"dc": 1.0, "10k": 1e4, "100k": 1e5, "1m": 1e6}
    grid = np.array(list(points.values()))
    model_psr = regulator.supply_rejection_db(params, grid)
    lines = []
    for (label, f), model_value in zip(points.items(), model_psr):
        transistor = float(np.interp(np.log10(f), np.log10(freq), rejection.real))
        lines.append((f"psr_{label}_model_db", model_value))
        lines.append((f"psr_{label}_transistor_db", transistor))
        if label == "100k":
            error = abs(model_value - transistor)
    lines.insert(0, ("psr_100k_error_db", error))

    # both curves on the transistor grid, for the datasheet's plot
    curve = regulator.supply_rejection_db(params, freq)
    np.savetxt(folder / "model_psr.csv", np.column_stack([freq, curve, rejection.real]),
               delimiter=",", header="frequency_hz,model_db,transistor_db", comments="", fmt="%.6g")

    # regulation: output impedance at 1 Hz, line regulation from the rejection
    z_model = regulator.output_impedance(params, [1.0])[0]
    lines.append(("load_reg_model_mv_per_ma", abs(z_model)))
    lines.append(("load_reg_transistor_mv_per_ma", abs(zout[0])))
    lines.append(("line_reg_model_mv_per_v", 1e3 * 10 ** (-model_psr[0] / 20)))
    lines.append(("line_reg_transistor_mv_per_v", 1e3 * 10 ** (-rejection[0].real / 20)))

    # loop gain at 20 mA
    loop_freq = np.logspace(3, 9, 241)
    ugf, phase_margin = regulator.margins(loop_freq, regulator.return_ratio(params, loop_freq))
    lines.append(("pm_20m_model_deg", phase_margin))
    lines.append(("ugf_20m_model_hz", ugf))

    # output noise
    model_noise, shares = regulator.output_noise(params, freq_n)
    for label, f in (("1k", 1e3), ("100k", 1e5)):
        k = int(np.argmin(abs(freq_n - f)))
        if abs(freq_n[k] / f - 1) > 1e-6:
            raise MeasurementError(f"the noise grid has no point at {f:g} Hz")
        lines.append((f"noise_{label}_model_nv_rthz", 1e9 * math.sqrt(model_noise[k])))
        lines.append((f"noise_{label}_transistor_nv_rthz", 1e9 * noise[k]))
    rms_model = math.sqrt(np.trapezoid(model_noise, freq_n))
    lines.append(("noise_rms_model_uv", 1e6 * rms_model))
    lines.append(("noise_rms_transistor_uv", 1e6 * values["onoise_total"]))
    largest = sorted(shares.items(), key=lambda item: -np.trapezoid(item[1], freq_n))[:5]
    (folder / "model_noise_shares.txt").write_text("".join(
        f"{name} {1e6 * math.sqrt(np.trapezoid(power, freq_n)):.4f} uV\n" for name, power in largest))

    # output error budget
    kit = budget.kit_mismatch(Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                              / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    kinds = {role: spec[0] for role, spec in regulator.CORE_ROLES.items()}
    unit_area = div_res[0][3]
    terms = budget.output_error(params.core, kinds, unit_area, kit)
    linear, rss = budget.totals(terms)
    for name, value in terms.items():
        lines.append((f"error_{name}_3sigma_mv", value))
    lines.append(("error_3sigma_linear_mv", linear))
    lines.append(("error_3sigma_rss_mv", rss))
    upper = chain(div_res, "vout", "vfb")
    lower = chain([r for r in div_res if r not in upper], "vfb", "vss")
    upper, lower = (sum(div_values[f"@{name}[r_dc]"] for name, *_ in string) for string in (upper, lower))
    lines.append(("vout_nominal_model_v", 0.6 * (upper + lower) / lower))
    lines.append(("vout_transistor_v", op["vout"]))
    for name, value in regulator.key_figures(params).items():
        lines.append((name, value))
    return lines


if __name__ == "__main__":
    figures.run(main, "model")
