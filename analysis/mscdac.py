import math
from dataclasses import dataclass

import numpy as np

# sky130_fd_pr__cap_mim_m3_1 at nominal
MIM_FF_PER_UM2 = 2.0
MIM_EDGE_UM = 0.15
MIM_MISMATCH = 0.0047
MIM_MIN_UM = 1.0
GRID_UM = 0.005

# parasitic estimate per section node, in units of the unit capacitor
TOP_PER_UNIT = 0.01
BOTTOM_PER_UNIT = 0.03
WIRING_FF = 2.0


def mim_ff(w, l):
    return MIM_FF_PER_UM2 * (w + MIM_EDGE_UM) * (l + MIM_EDGE_UM)


def mim_sigma(w, l):
    return MIM_MISMATCH / math.sqrt((w + MIM_EDGE_UM) * (l + MIM_EDGE_UM))


def bit_layout(sections):
    """(section, bit, units) of every bit, first section first, MSB first."""
    sections = tuple(int(count) for count in sections)
    if not sections or min(sections) < 1:
        raise ValueError(f"bad arrangement {sections}")
    layout = []
    bit = sum(sections) - 1
    for index, count in enumerate(sections):
        for position in range(count - 1, -1, -1):
            layout.append((index, bit, 2 ** position))
            bit -= 1
    return layout


def nominal_bridges(sections):
    return [2 ** count / (2 ** count - 1) for count in sections[1:]]


def sized_bridges(sections, parasitics, termination=1.0, draw=None):
    """Bridges in units that cancel the top-plate parasitic of each later node.

    parasitics holds one value a section node, in units; node 0 only sets the
    gain and is not used. draw maps an ideal value to the value as drawn, so
    that each earlier bridge is sized against the later ones as drawn.
    """
    if len(parasitics) != len(sections):
        raise ValueError("one parasitic a section node is needed")
    bridges = [0.0] * (len(sections) - 1)
    load = float(termination)
    for index in range(len(sections) - 1, 0, -1):
        span = 2 ** sections[index]
        rest = (span - 1) + parasitics[index] + load
        ideal = rest / (span - 1)
        bridge = draw(ideal) if draw else ideal
        bridges[index - 1] = bridge
        load = bridge * rest / (bridge + rest)
    return bridges


def default_parasitics(sections, bridges, unit_ff, termination=1.0):
    """Estimated parasitic to ground of each section node, in units.

    Bits, the termination and the bridge from the earlier section put their top
    electrode on a node, and the bridge to the later section its met3 plate.
    """
    count = len(sections)
    units = [0.0] * count
    for section, _, weight in bit_layout(sections):
        units[section] += weight
    parasitics = []
    for index in range(count):
        top = units[index]
        if index > 0:
            top += bridges[index - 1]
        if index == count - 1:
            top += termination
        bottom = bridges[index] if index < count - 1 else 0.0
        parasitics.append(TOP_PER_UNIT * top + BOTTOM_PER_UNIT * bottom + WIRING_FF / unit_ff)
    return parasitics


def bridge_length_um(units, unit_l):
    length = units * (unit_l + MIM_EDGE_UM) - MIM_EDGE_UM
    length = round(length / GRID_UM) * GRID_UM
    if length < MIM_MIN_UM:
        raise ValueError(f"bridge of {units:.4f} units is below the minimum length")
    return round(length, 3)


def drawn_units(length, unit_l):
    return (length + MIM_EDGE_UM) / (unit_l + MIM_EDGE_UM)


@dataclass(frozen=True)
class ArrayDesign:
    sections: tuple
    unit_w: float
    unit_l: float
    bridges: tuple
    bridge_lengths: tuple
    parasitics: tuple
    termination: float = 1.0

    @property
    def bits(self):
        return sum(self.sections)

    @property
    def unit_ff(self):
        return mim_ff(self.unit_w, self.unit_l)

    @property
    def unit_sigma(self):
        return mim_sigma(self.unit_w, self.unit_l)

    def bit_units(self):
        units = np.zeros(self.bits)
        for _, bit, weight in bit_layout(self.sections):
            units[bit] = weight
        return units

    @property
    def total_units(self):
        return float(self.bit_units().sum() + sum(self.bridges) + self.termination)

    @property
    def msb_units(self):
        return float(2 ** (self.sections[0] - 1))

    @property
    def top_plate_units(self):
        """Capacitance the top plate sees through the array, without its own parasitic."""
        load = self.termination
        for index in range(len(self.sections) - 1, 0, -1):
            rest = (2 ** self.sections[index] - 1) + self.parasitics[index] + load
            bridge = self.bridges[index - 1]
            load = bridge * rest / (bridge + rest)
        return float(2 ** self.sections[0] - 1 + load)

    def bridge_sigmas(self):
        return [mim_sigma(self.unit_w, length) for length in self.bridge_lengths]

    def weights(self, vref=1.0):
        return bit_weights(self.sections, self.bit_units(), self.bridges,
                           self.termination, self.parasitics, vref)


def design_array(sections, unit_w=5.0, unit_l=None, parasitics=None, iterations=20):
    """Array with bridges drawn at the unit's width and sized for the parasitics.

    Without parasitics the default estimate is used, which depends on the
    bridges themselves, so the two are iterated to a fixed point.
    """
    sections = tuple(int(count) for count in sections)
    bit_layout(sections)
    unit_l = unit_w if unit_l is None else unit_l
    if min(unit_w, unit_l) < MIM_MIN_UM:
        raise ValueError("unit below the minimum MIM size")
    unit_ff = mim_ff(unit_w, unit_l)

    def draw(value):
        return drawn_units(bridge_length_um(value, unit_l), unit_l)

    if parasitics is not None:
        parasitics = [float(value) for value in parasitics]
        bridges = sized_bridges(sections, parasitics, draw=draw)
    else:
        bridges = nominal_bridges(sections)
        for _ in range(iterations):
            parasitics = default_parasitics(sections, bridges, unit_ff)
            bridges = sized_bridges(sections, parasitics, draw=draw)
    lengths = tuple(bridge_length_um(value, unit_l) for value in bridges)
    return ArrayDesign(sections, float(unit_w), float(unit_l), tuple(bridges), lengths,
                       tuple(parasitics))


def bit_weights(sections, bit_caps, bridges, termination, parasitics, vref=1.0):
    """Top-plate step of each bit, indexed by bit number (index 0 is the LSB).

    bit_caps, bridges, termination and parasitics share one unit and may carry
    leading sample axes. The top plate floats, so each step is the charge of the
    bit's bottom plate moving by vref, spread over the node capacitance matrix.
    """
    layout = bit_layout(sections)
    count = len(sections)
    bit_caps = np.asarray(bit_caps, dtype=float)
    if bit_caps.shape[-1] != len(layout):
        raise ValueError("one capacitor a bit is needed")
    batch = bit_caps.shape[:-1]
    bridges = np.broadcast_to(np.asarray(bridges, dtype=float), batch + (count - 1,))
    termination = np.broadcast_to(np.asarray(termination, dtype=float), batch)
    parasitics = np.broadcast_to(np.asarray(parasitics, dtype=float), batch + (count,))

    matrix = np.zeros(batch + (count, count))
    node_of_bit = np.empty(len(layout), dtype=int)
    for section, bit, _ in layout:
        node_of_bit[bit] = section
        matrix[..., section, section] += bit_caps[..., bit]
    for index in range(count - 1):
        bridge = bridges[..., index]
        matrix[..., index, index] += bridge
        matrix[..., index + 1, index + 1] += bridge
        matrix[..., index, index + 1] -= bridge
        matrix[..., index + 1, index] -= bridge
    matrix[..., count - 1, count - 1] += termination
    diagonal = np.arange(count)
    matrix[..., diagonal, diagonal] += parasitics

    rhs = np.zeros(batch + (count, 1))
    rhs[..., 0, 0] = 1.0
    response = np.linalg.solve(matrix, rhs)[..., 0]
    return vref * bit_caps * response[..., node_of_bit]


def monte_carlo_weights(design, samples, seed, sides=2, mismatch=MIM_MISMATCH, vref=1.0):
    """Bit weights of mismatched arrays, summed over the sides of the differential pair.

    Every unit, bridge and termination gets its own draw. The draws sit in fixed
    slots (bits, then bridges, then termination) so that arrangements compared
    with one seed share the draws of their bit capacitors.
    """
    bits = design.bits
    count = len(design.sections)
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal((samples, sides, 2 * bits))
    scale = mismatch / MIM_MISMATCH

    units = design.bit_units()
    unit_sigma = design.unit_sigma * scale
    bit_caps = units * (1.0 + unit_sigma / np.sqrt(units) * draws[..., :bits])
    bridge_sigma = np.array(design.bridge_sigmas()) * scale
    bridges = np.array(design.bridges) * (1.0 + bridge_sigma * draws[..., bits:bits + count - 1])
    termination_sigma = unit_sigma / math.sqrt(design.termination)
    termination = design.termination * (1.0 + termination_sigma * draws[..., 2 * bits - 1])

    weights = bit_weights(design.sections, bit_caps, bridges, termination,
                          design.parasitics, vref)
    return weights.sum(axis=1)
