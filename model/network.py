# ---------------------------------------------------------------------------
# network.py   nodal small-signal solve
# ---------------------------------------------------------------------------
"""Nodal analysis of a linear network at one frequency.

Nodes are named. A node is either unknown, or driven: held at a voltage
that is a fixed multiple of another node's (the supply, a bias line that
follows the supply, ground). Each element adds its admittance to the
matrix Y, and the unknown node voltages v solve

    Y_uu v_u = -Y_ud v_d + i_u

where u are the unknown and d the driven nodes, and i_u the currents
injected into the unknown nodes.
"""

from dataclasses import dataclass

import numpy as np

GROUND = "0"
BOLTZMANN = 1.380649e-23


@dataclass
class Mos:
    """Small-signal parameters of one MOS device or of fingers in parallel.

    Conductances and capacitances are those of the device's effective drain
    (d) and source (s), as the model reports them, whatever the order of the
    terminals in the netlist. sid is the drain thermal noise and sfl the
    flicker noise at 1 Hz, both in A^2/Hz; the flicker noise falls as
    1/f^ef.
    """

    gm:  float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    cgs: float = 0.0
    cgd: float = 0.0
    cgb: float = 0.0
    cjd: float = 0.0
    cjs: float = 0.0
    gjd: float = 0.0
    gjs: float = 0.0
    sid: float = 0.0
    sfl: float = 0.0
    ef:  float = 1.0
    ids: float = 0.0
    area_um2: float = 0.0
    fingers: int = 0

    def __add__(self, other):
        values = {name: getattr(self, name) + getattr(other, name)
                  for name in self.__dataclass_fields__}
        # fingers of one device share their flicker slope
        values["ef"] = other.ef if self.fingers == 0 else self.ef
        return Mos(**values)


class Network:
    """A linear network of named nodes, admittances and sources."""

    def __init__(self):
        self.driven = {GROUND: (None, 0.0)}
        self.elements = []        # (a, b, admittance function of s)
        self.controlled = []      # (out+, out-, in+, in-, transadmittance)
        self.noise = []           # (name, a, b, density function of f)

    # -- driven nodes ------------------------------------------------------

    def drive(self, node, follows=None, gain=1.0):
        """Hold node at gain times the voltage of `follows` (None: a fixed
        source of value `gain`). gain may be a function of frequency."""
        self.driven[node] = (follows, gain)

    # -- elements ----------------------------------------------------------

    def conductance(self, a, b, g):
        self.elements.append((a, b, lambda s, g=g: g))

    def resistor(self, a, b, r, temp_c=27.0, name=None):
        self.conductance(a, b, 1.0 / r)
        if name:
            density = 4.0 * BOLTZMANN * (temp_c + 273.15) / r
            self.noise.append((name, a, b, lambda f, d=density: d))

    def capacitor(self, a, b, c):
        self.elements.append((a, b, lambda s, c=c: s * c))

    def transconductance(self, out_p, out_n, in_p, in_n, gm):
        """Current gm * (v(in_p) - v(in_n)) from out_p through the source to out_n."""
        self.controlled.append((out_p, out_n, in_p, in_n, gm))

    def mos(self, d, g, s, b, device, name=None):
        """A MOS device: the drain current (d to s) is
        gm v_gs + gds v_ds + gmb v_bs, with gate, drain and source caps and
        the junctions' conductance to the bulk."""
        self.transconductance(d, s, g, s, device.gm)
        self.transconductance(d, s, b, s, device.gmb)
        self.conductance(d, s, device.gds)
        self.capacitor(g, s, device.cgs)
        self.capacitor(g, d, device.cgd)
        self.capacitor(g, b, device.cgb)
        self.capacitor(d, b, device.cjd)
        self.capacitor(s, b, device.cjs)
        self.conductance(d, b, device.gjd)
        self.conductance(s, b, device.gjs)
        if name:
            self.noise.append((name, d, s,
                               lambda f, m=device: m.sid + m.sfl / f ** m.ef))

    # -- solution ----------------------------------------------------------

    def nodes(self):
        """The unknown nodes."""
        names = set()
        for a, b, _ in self.elements:
            names.update((a, b))
        for out_p, out_n, in_p, in_n, _ in self.controlled:
            names.update((out_p, out_n, in_p, in_n))
        return sorted(names - set(self.driven))

    def driven_values(self, freq):
        """Voltages of the fixed sources; a node that follows another is
        solved with the unknowns (see _matrix)."""
        values = {}
        for node, (follows, gain) in self.driven.items():
            factor = gain(freq) if callable(gain) else gain
            if follows is None:
                values[node] = complex(factor)
        return values

    def _matrix(self, freq, injections=None):
        s = 2j * np.pi * freq
        unknown = self.nodes()
        # driven nodes that follow another node are solved as unknowns with
        # one equation each: v(node) - gain v(follows) = 0
        followers = [node for node, (follows, _) in self.driven.items() if follows is not None]
        order = unknown + followers
        index = {node: position for position, node in enumerate(order)}
        fixed = self.driven_values(freq)
        size = len(order)
        matrix = np.zeros((size, size), complex)
        rhs = np.zeros(size, complex)

        def add(row, column, value):
            if row in index and row not in followers:
                if column in index:
                    matrix[index[row], index[column]] += value
                else:
                    rhs[index[row]] -= value * fixed[column]

        for a, b, admittance in self.elements:
            y = admittance(s)
            add(a, a, y)
            add(b, b, y)
            add(a, b, -y)
            add(b, a, -y)
        for out_p, out_n, in_p, in_n, gm in self.controlled:
            add(out_p, in_p, gm)
            add(out_p, in_n, -gm)
            add(out_n, in_p, -gm)
            add(out_n, in_n, gm)
        for node in followers:
            follows, gain = self.driven[node]
            factor = gain(freq) if callable(gain) else gain
            row = index[node]
            matrix[row, row] = 1.0
            if follows in index:
                matrix[row, index[follows]] -= factor
            else:
                rhs[row] += factor * fixed[follows]
        for node, current in (injections or {}).items():
            if node in index and node not in followers:
                rhs[index[node]] += current
        return matrix, rhs, index

    def solve(self, freq, injections=None):
        """Node voltages at freq, as a dict, with the fixed nodes included."""
        matrix, rhs, index = self._matrix(freq, injections)
        solution = np.linalg.solve(matrix, rhs)
        voltages = dict(self.driven_values(freq))
        voltages.update({node: solution[position] for node, position in index.items()})
        return voltages

    def transimpedances(self, freq, output):
        """v(output) per unit current injected into each node (adjoint solve),
        with every fixed source set to zero."""
        matrix, _, index = self._matrix(freq)
        unit = np.zeros(len(index), complex)
        unit[index[output]] = 1.0
        adjoint = np.linalg.solve(matrix.T, unit)
        result = {node: adjoint[position] for node, position in index.items()}
        for node in self.driven_values(freq):
            result[node] = 0.0
        return result
