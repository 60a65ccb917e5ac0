"""Linear nodal model of the biquad, with peak and -3 dB search."""

import dataclasses
import math

import numpy


class ModelError(Exception):
    """A response with no peak or no -3 dB point."""


@dataclasses.dataclass
class Biquad:
    """Small-signal biquad: unit OTAs, capacitors, vcm node and loads.

    gm, tau, gout, cout and the gate capacitances are those of one OTA unit.
    """

    gm: float
    c1: float
    c2: float
    tau: float = 0.0
    gout: float = 0.0
    cout: float = 0.0
    gate_couple: float = 0.0
    gate_ground: float = 0.0
    lead1: float = 0.0
    lead2: float = 0.0
    wiring_bp: float = 0.0
    wiring_lp: float = 0.0
    cdecap: float = math.inf
    rvcm: float = math.inf
    load_bp: float = 0.0
    load_bp_vcm: float = 0.0
    load_vcm: float = 0.0
    units: tuple = (("G1", 1), ("G3", 1), ("G2", 3), ("G4", 3))

    def response(self, frequency):
        """bp - vcm over the differential input at each frequency."""
        bp, lp, vcm = 0, 1, 2
        wiring = {"G3": (vcm, bp, bp), "G2": (vcm, lp, bp),
                  "G4": (bp, vcm, lp)}
        count = dict(self.units)
        s = 2j * math.pi * numpy.atleast_1d(
            numpy.asarray(frequency, dtype=float))
        gain = self.gm / (1 + s * self.tau)

        # conductances, capacitances and OTA gains apart, so that the
        # matrix at every frequency is one sum
        conductance = numpy.zeros((3, 3))
        capacitance = numpy.zeros((3, 3))
        transfer = numpy.zeros((3, 3))

        def admit(table, a, b, y):
            table[a, a] += y
            if b is not None:
                table[b, b] += y
                table[a, b] -= y
                table[b, a] -= y

        # vcm decoupling and divider
        if math.isinf(self.cdecap):
            admit(conductance, vcm, None, 1e6)
        else:
            admit(capacitance, vcm, None, self.cdecap)
            admit(conductance, vcm, None, 1 / self.rvcm)

        # wiring allowance and loads
        admit(capacitance, bp, None, self.wiring_bp + self.load_bp)
        admit(capacitance, lp, None, self.wiring_lp)
        admit(capacitance, bp, vcm, self.load_bp_vcm)
        admit(capacitance, vcm, None, self.load_vcm)

        # G1 output on bp
        admit(conductance, bp, None, count["G1"] * self.gout)
        admit(capacitance, bp, None, count["G1"] * self.cout)

        # G3, G2 and G4 with their inputs
        for name, (plus, minus, out) in wiring.items():
            n = count[name]
            admit(conductance, out, None, n * self.gout)
            admit(capacitance, out, None, n * self.cout)
            admit(capacitance, plus, minus, n * self.gate_couple)
            admit(capacitance, plus, None, n * self.gate_ground)
            admit(capacitance, minus, None, n * self.gate_ground)
            transfer[out, plus] -= n
            transfer[out, minus] += n

        matrix = (conductance + s[:, None, None] * capacitance
                  + gain[:, None, None] * transfer)

        # integrating capacitors behind their lead resistors
        matrix[:, bp, bp] += s * self.c1 / (1 + s * self.lead1 * self.c1)
        matrix[:, lp, lp] += s * self.c2 / (1 + s * self.lead2 * self.c2)

        # G1 drives bp alone, so bp and vcm are its cofactors over the
        # determinant
        m = matrix
        bp_cofactor = m[:, 1, 1] * m[:, 2, 2] - m[:, 1, 2] * m[:, 2, 1]
        lp_cofactor = m[:, 1, 2] * m[:, 2, 0] - m[:, 1, 0] * m[:, 2, 2]
        vcm_cofactor = m[:, 1, 0] * m[:, 2, 1] - m[:, 1, 1] * m[:, 2, 0]
        determinant = (m[:, 0, 0] * bp_cofactor + m[:, 0, 1] * lp_cofactor
                       + m[:, 0, 2] * vcm_cofactor)
        return (count["G1"] * gain * (bp_cofactor - vcm_cofactor)
                / determinant)

    def estimate(self):
        """f0 of the ideal loop, the centre of the search."""
        g2 = dict(self.units)["G2"] * self.gm
        g4 = dict(self.units)["G4"] * self.gm
        return math.sqrt(g2 * g4 / (self.c1 * self.c2)) / (2 * math.pi)

    def f0_q(self):
        return peak_and_q(self.response, self.estimate())


def peak_and_q(response, centre, span=4.0, points=801, rounds=4):
    """Peak frequency and f0 over the -3 dB bandwidth of a response."""
    grid = numpy.geomspace(centre / span, centre * span, points)
    magnitude = numpy.abs(response(grid))
    if not numpy.all(numpy.isfinite(magnitude)):
        raise ModelError("response is not finite")
    top = int(numpy.argmax(magnitude))
    if top in (0, points - 1):
        raise ModelError(f"no peak between {grid[0]:.4g} and {grid[-1]:.4g} "
                         f"Hz")
    level = magnitude[top] / math.sqrt(2)
    if magnitude[0] >= level or magnitude[-1] >= level:
        side = "below" if magnitude[0] >= level else "above"
        raise ModelError(f"no -3 dB point {side} the peak within a factor "
                         f"{span} of {centre:.4g} Hz")

    # refine the peak on finer grids
    low, high = grid[top - 1], grid[top + 1]
    for _ in range(rounds):
        fine = numpy.geomspace(low, high, 41)
        values = numpy.abs(response(fine))
        index = int(numpy.argmax(values))
        low, high = fine[max(index - 1, 0)], fine[min(index + 1, 40)]
    f0 = float(fine[index])
    level = float(values[index]) / math.sqrt(2)

    # -3 dB points on each side
    def first_edge(flags):
        edges = numpy.nonzero(flags[:-1] != flags[1:])[0]
        if not len(edges):
            raise ModelError("the response does not cross its -3 dB level "
                             "where the coarse grid found it")
        return int(edges[0])

    def crossing(part, values_part):
        edge = first_edge(values_part >= level)
        low, high = part[edge], part[edge + 1]
        for _ in range(rounds):
            fine = numpy.geomspace(low, high, 41)
            edge = first_edge(numpy.abs(response(fine)) >= level)
            low, high = fine[edge], fine[edge + 1]
        a, b = (abs(response(low)[0]) - level,
                abs(response(high)[0]) - level)
        return float(math.exp(math.log(low) + (math.log(high) - math.log(low))
                              * a / (a - b)))

    below = crossing(grid[:top + 1], magnitude[:top + 1])
    above = crossing(grid[top:], magnitude[top:])
    return f0, f0 / (above - below)
