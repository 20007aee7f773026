# ---------------------------------------------------------------------------
# regulator.py   small-signal model of the LDO at 20 mA
# ---------------------------------------------------------------------------
"""Small-signal model of the regulator around its operating point.

The pass device drives VOUT from VIN with its gate on GATE. VOUT carries
the MIM array, the wire loads, the divider and the load, which is an ideal
current sink and adds no conductance. The error amplifier is a folded
cascode: the PMOS pair M1/M2 (tail M0) folds into XA and XB over the sinks
M3/M4; the cascodes M5 and M6, each with its gate driven by a booster
(M11/R1 and M12/R2, fed by M13a/b, lead-lag CT1/CT2), carry the folded
currents to the mirror M7/M8 and to GATE. Cc runs from VOUT through NCC
and Rf into XB, so the output current of the Cc branch reaches GATE
through the boosted cascode M6 (current-buffer compensation), and MF
mirrors NCC into XA (the differentiator). The replicas MRT and MRS, gated
by GATE, add the adaptive tail and, through the NAD diode, the added sinks
MAA/MAB. The class-B path ldo_slew is off at rest, but for the floor
reference of its kick, and enters as its devices' small-signal parameters
and capacitances.

Every device is taken at its operating point from block simulations, as
the sum of its drawn fingers, and every wiring capacitance of the
extraction is kept. VBP, VBN and ENA follow VIN as the bias block's own
simulation gives, and REFF is held by the soft-start capacitor.
"""

from dataclasses import dataclass, field

import numpy as np

from model.network import GROUND, Mos, Network

# ---------------------------------------------------------------------------
# Devices of the core by role
# ---------------------------------------------------------------------------

# role: channel type, effective drain, gate, effective source, bulk; nets as
# in the schematic, which the flat extraction also uses once its instance
# prefixes are taken off
CORE_ROLES = {
    "m0":   ("pmos", "tail", "vbp",  "vin",  "vin"),
    "m1":   ("pmos", "xa",   "vfb",  "tail", "tail"),
    "m2":   ("pmos", "xb",   "reff", "tail", "tail"),
    "m3":   ("nmos", "xa",   "vbn",  "vss",  "vss"),
    "m4":   ("nmos", "xb",   "vbn",  "vss",  "vss"),
    "m5":   ("nmos", "d5",   "b1",   "xa",   "vss"),
    "m6":   ("nmos", "gate", "b2",   "xb",   "vss"),
    "m7":   ("pmos", "d5",   "d5",   "vin",  "vin"),
    "m8":   ("pmos", "gate", "d5",   "vin",  "vin"),
    "m11":  ("nmos", "b1",   "xa",   "vss",  "vss"),
    "m12":  ("nmos", "b2",   "xb",   "vss",  "vss"),
    "m13a": ("pmos", "t1",   "vbp",  "vin",  "vin"),
    "m13b": ("pmos", "t2",   "vbp",  "vin",  "vin"),
    "mrt":  ("pmos", "tail", "gate", "vin",  "vin"),
    "mrs":  ("pmos", "nad",  "gate", "vin",  "vin"),
    "mad":  ("nmos", "nad",  "nad",  "vss",  "vss"),
    "maa":  ("nmos", "xa",   "nad",  "vss",  "vss"),
    "mab":  ("nmos", "xb",   "nad",  "vss",  "vss"),
    "mf":   ("nmos", "xa",   "ncc",  "vss",  "vss"),
    "mt":   ("nmos", "xb",   "gt",   "vss",  "vss"),
}

PASS_ROLES = {
    "pass":         ("pmos", "vout",  "gate", "vin",   "vin"),
    "pullup":       ("pmos", "gate",  "ena",  "vin",   "vin"),
    "clamp_hold":   ("pmos", "clamp", "hold", "vin",   "vin"),
    "clamp_enable": ("pmos", "gate",  "ena",  "clamp", "vin"),
    "discharge":    ("nmos", "vout",  "enan", "vss",   "vss"),
    "enan_up":      ("pmos", "enan",  "ena",  "vin",   "vin"),
    "enan_down":    ("nmos", "enan",  "ena",  "vss",   "vss"),
}

# nets that the bias and reference blocks drive
FOLLOWERS = ("vbp", "vbn", "ena", "reff")

PREFIXES = ("xota_", "xcomp_")


def net_name(name):
    """Schematic name of a net of the core's extraction or of a block."""
    name = name.lower()
    for prefix in PREFIXES:
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


@dataclass
class Finger:
    """One MOS device of a netlist, its nets in netlist order, and its
    small-signal parameters."""

    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: Mos


@dataclass
class Parameters:
    """Everything the model needs at one corner and load."""

    temp_c:      float
    core:        dict                       # role -> Mos
    slew:        list                       # Finger, off at rest
    passes:      dict                       # role -> Mos
    resistors:   list                       # (name, a, b, ohm)
    capacitors:  list                       # (a, b, farad)
    followers:   dict                       # net -> (freq array, complex gain to VIN)
    bias_noise:  dict = field(default_factory=dict)   # net -> (freq array, V^2/Hz)


def assign(fingers, roles):
    """Sum the fingers of each role. A finger with its channel shorted is a
    dummy; a finger with a net of ldo_slew is returned apart. Any other
    finger that fits no role is an error, because the model would miss it."""
    summed = {role: Mos() for role in roles}
    slew, dummies, unknown = [], [], []
    for finger in fingers:
        nets = {net_name(n) for n in (finger.drain, finger.gate, finger.source)}
        if len(nets) == 1:
            dummies.append(finger.name)
            continue
        channel = {net_name(finger.drain), net_name(finger.source)}
        match = [role for role, (kind, d, g, s, _) in roles.items()
                 if kind == finger.kind and net_name(finger.gate) == g and channel == {d, s}]
        if len(match) == 1:
            summed[match[0]] = summed[match[0]] + finger.params
        elif any(n.startswith("xslew_") for n in
                 (finger.drain.lower(), finger.gate.lower(), finger.source.lower())):
            slew.append(finger)
        else:
            unknown.append(f"{finger.name} ({finger.drain} {finger.gate} {finger.source})")
    if unknown:
        raise ValueError("devices that the model does not place: " + ", ".join(unknown))
    empty = [role for role, device in summed.items() if device.fingers == 0]
    if empty:
        raise ValueError("roles with no device: " + ", ".join(empty))
    return summed, slew, dummies


# ---------------------------------------------------------------------------
# Network
# ---------------------------------------------------------------------------


def build(p, supply=1.0, pass_test=False):
    """The small-signal network. VIN is a source of value `supply`. With
    pass_test the pass device's gate-source voltage is replaced by a unit
    test source (node ptest), for its return ratio."""
    net = Network()
    net.drive("vin", gain=supply)
    net.drive("vss", gain=0.0)
    for node in FOLLOWERS:
        freq, gain = p.followers[node]
        net.drive(node, "vin", _interpolator(freq, gain))

    # pass device and its disable pull-up
    kind, d, g, s, b = PASS_ROLES["pass"]
    device = p.passes["pass"]
    if pass_test:
        net.drive("ptest", gain=1.0)
        net.transconductance(d, s, "ptest", GROUND, device.gm)
        net.mos(d, g, s, b, Mos(**{**device.__dict__, "gm": 0.0}))
    else:
        net.mos(d, g, s, b, device, "pass")
    # disable devices, all off at rest. HOLD sits at VIN through its
    # resistor, and CLAMP, between two off devices in the VIN well, is taken
    # as following VIN; ENAN is at VSS while ENA is high.
    net.drive("hold", "vin")
    net.drive("clamp", "vin")
    net.drive("enan", gain=0.0)
    for role in PASS_ROLES:
        if role != "pass":
            kind, d, g, s, b = PASS_ROLES[role]
            net.mos(d, g, s, b, p.passes[role], role)

    # error amplifier, compensation and adaptive bias
    for role, (kind, d, g, s, b) in CORE_ROLES.items():
        net.mos(d, g, s, b, p.core[role], role)

    # class-B path, off at rest
    for finger in p.slew:
        net.mos(*(net_name(n) for n in (finger.drain, finger.gate, finger.source, finger.bulk)),
                finger.params, finger.name)

    # resistors (core, divider) and capacitors (MIM, wiring, output)
    for name, a, b, ohm in p.resistors:
        net.resistor(net_name(a), net_name(b), ohm, p.temp_c, name)
    for a, b, farad in p.capacitors:
        net.capacitor(net_name(a), net_name(b), farad)
    return net


def _interpolator(freq, gain):
    log_freq = np.log10(freq)

    def at(f):
        x = np.log10(f)
        return complex(np.interp(x, log_freq, gain.real), np.interp(x, log_freq, gain.imag))

    return at


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------


def supply_rejection_db(p, freqs):
    """Rejection of VIN at VOUT, positive in dB."""
    net = build(p, supply=1.0)
    return np.array([-20 * np.log10(abs(net.solve(f)["vout"])) for f in freqs])


def return_ratio(p, freqs):
    """Loop gain as the return ratio of the pass device's transconductance
    (both loops through the pass drain, as the loop bench breaks them)."""
    net = build(p, supply=0.0, pass_test=True)
    ratio = []
    for f in freqs:
        v = net.solve(f)
        ratio.append(-(v["gate"] - v["vin"]))
    return np.array(ratio)


def output_impedance(p, freqs):
    """Closed-loop output impedance in Ohm: VOUT per unit current into it."""
    net = build(p, supply=0.0)
    return np.array([net.solve(f, {"vout": 1.0})["vout"] for f in freqs])


def output_noise(p, freqs):
    """Output noise density (V^2/Hz) at each frequency, and each source's
    share at each frequency. Device and resistor sources are uncorrelated;
    the bias lines and REFF carry the noise of their own blocks."""
    net = build(p, supply=0.0)
    total = np.zeros(len(freqs))
    shares = {}
    for position, f in enumerate(freqs):
        z = net.transimpedances(f, "vout")
        for name, a, b, density in net.noise:
            power = abs(z.get(b, 0.0) - z.get(a, 0.0)) ** 2 * density(f)
            shares.setdefault(name, np.zeros(len(freqs)))[position] += power
        for node, (freq, noise) in p.bias_noise.items():
            power = abs(z[node]) ** 2 * np.interp(np.log10(f), np.log10(freq), noise)
            shares.setdefault(node, np.zeros(len(freqs)))[position] += power
    for power in shares.values():
        total += power
    return total, shares


def margins(freqs, gain):
    """Unity-gain frequency and phase margin of a loop gain on a grid."""
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(below) == 0:
        raise ValueError("the loop gain does not cross 0 dB on the grid")
    k = below[0]
    x0, x1 = np.log10(freqs[k]), np.log10(freqs[k + 1])
    y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    crossing = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.unwrap(np.angle(gain))
    phase_at = np.interp(crossing, np.log10(freqs), phase)
    return 10 ** crossing, 180 + np.degrees(phase_at)


def key_figures(p):
    """Hand figures of the core: input pair, booster and pass device."""
    core = p.core
    r2 = next(ohm for name, _, _, ohm in p.resistors if name == "r2")
    booster_load = 1 / (core["m12"].gds + 1 / (r2 + 1 / core["m13b"].gds))
    return {
        "gm_in_us":        1e6 * core["m1"].gm,
        "gm_pass_ms":      1e3 * p.passes["pass"].gm,
        "cascode_gm_us":   1e6 * core["m6"].gm,
        "booster_gain_db": 20 * np.log10(core["m12"].gm * booster_load),
        "c_pass_gate_pf":  1e12 * (p.passes["pass"].cgs + p.passes["pass"].cgd
                                   + p.passes["pass"].cgb),
    }
