"""Nodal analysis over named nodes, and the loop figures read from a loop gain.

The predictor builds the OTA's small-signal network here, and the comparison
reads ngspice's loop gain with the same crossing, so both find a crossing and
a phase margin in exactly one way.
"""

import math
from dataclasses import dataclass

import numpy as np

# nodes held at AC ground
RAILS = ("VDD", "VSS", "VCM")
LOW_PHASE_LIMIT = 20.0


class PredictError(ValueError):
    pass


class Network:
    """Admittance matrices G + sC over the named nodes; rails are AC ground."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        size = len(nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _at(self, node):
        return None if node in RAILS else self.index[node]

    def _stamp(self, matrix, row, column, value):
        r, c = self._at(row), self._at(column)
        if r is not None and c is not None:
            matrix[r, c] += value

    def conductance(self, a, b, value, matrix=None):
        matrix = self.g if matrix is None else matrix
        self._stamp(matrix, a, a, value)
        self._stamp(matrix, b, b, value)
        self._stamp(matrix, a, b, -value)
        self._stamp(matrix, b, a, -value)

    def capacitance(self, a, b, value):
        self.conductance(a, b, value, self.c)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, value, matrix=None):
        """Current value * (v(in_plus) - v(in_minus)) flowing from out_plus through the element to out_minus."""
        matrix = self.g if matrix is None else matrix
        self._stamp(matrix, out_plus, in_plus, value)
        self._stamp(matrix, out_plus, in_minus, -value)
        self._stamp(matrix, out_minus, in_plus, -value)
        self._stamp(matrix, out_minus, in_minus, value)

    def device(self, point, drain, gate, source):
        self.transconductance(drain, source, gate, source, point.gm)
        self.conductance(drain, source, point.gds)

        # intrinsic charges of a device with its bulk on the source: dQg/dVd = -cgd, dQd/dVg = -cdg
        self.transconductance(gate, source, gate, source, point.cgg, self.c)
        self.transconductance(gate, source, drain, source, -point.cgd, self.c)
        self.transconductance(drain, source, gate, source, -point.cdg, self.c)
        self.transconductance(drain, source, drain, source, point.cdd, self.c)

        self.capacitance(gate, source, point.cgsol)
        self.capacitance(gate, drain, point.cgdol)
        self.capacitance(drain, source, point.cjd)

    def pattern(self, a, b):
        """Stamp of a unit conductance between a and b, as a matrix of its own."""
        matrix = np.zeros_like(self.g)
        self.conductance(a, b, 1.0, matrix)
        return matrix

    def solve(self, frequencies, currents, extra=None, added=None):
        """Node voltages for injected currents at each frequency; extra adds voltage-source rows.

        added is a pair of (batch, size, size) arrays added to G and C, one system per batch
        entry, so many passive values share one solve; the result then gains a leading axis.
        """
        size = len(self.index)
        g, c = self.g, self.c
        rhs = np.zeros(size, dtype=complex)
        for node, value in currents.items():
            rhs[self.index[node]] += value
        if added is not None:
            g = g[None, :, :] + added[0]
            c = c[None, :, :] + added[1]
        if extra:
            rows = []
            for plus, minus, volts in extra:
                column = np.zeros(size)
                if plus is not None:
                    column[self.index[plus]] += 1
                if minus is not None:
                    column[self.index[minus]] -= 1
                rows.append((column, volts))
            count = len(rows)
            padding = [(0, 0)] * (g.ndim - 2) + [(0, count), (0, count)]
            g = np.pad(g, padding)
            c = np.pad(c, padding)
            rhs = np.concatenate([rhs, np.array([volts for _, volts in rows], dtype=complex)])
            for number, (column, _) in enumerate(rows):
                g[..., :size, size + number] = column
                g[..., size + number, :size] = column
        s = 2j * math.pi * np.asarray(frequencies, dtype=float)
        if g.ndim == 3:
            s = s if s.ndim == 2 else np.broadcast_to(s, (len(g), len(s)))
            matrices = g[:, None, :, :] + s[:, :, None, None] * c[:, None, :, :]
        else:
            matrices = g[None, :, :] + s[:, None, None] * c[None, :, :]
        try:
            return np.linalg.solve(matrices, np.broadcast_to(rhs, matrices.shape[:-1])[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise PredictError("the small-signal network is singular") from None


def crossing(frequencies, magnitude, phase):
    """First fall of the gain through 1, as (frequency, phase there), or None where it does not fall.

    Both are interpolated linearly in log f between the two points around the
    crossing, the frequency on log gain.
    """
    below = np.flatnonzero(np.asarray(magnitude) < 1.0)
    if not len(below) or below[0] == 0:
        return None
    index = int(below[0])
    x0, x1 = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    fraction = y0 / (y0 - y1)
    return 10 ** (x0 + fraction * (x1 - x0)), phase[index - 1] + fraction * (phase[index] - phase[index - 1])


@dataclass
class Loop:
    dc_gain: float
    ugf: float
    phase_margin: float
    low_phase: float


def loop_figures(frequencies, gain, what="loop"):
    """DC gain (dB), first 0 dB crossing (MHz) and 180 plus the unwrapped phase there (deg)."""
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    low_phase = float(phase[0])
    if abs(low_phase) > LOW_PHASE_LIMIT:
        raise PredictError(
            f"{what} phase at {frequencies[0]:g} Hz is {low_phase:.1f} degrees, not near 0"
            " (inverted input polarity or an open compensation path)"
        )
    found = crossing(frequencies, magnitude, phase)
    if found is None:
        raise PredictError(f"{what} gain does not cross 0 dB between {frequencies[0]:g} and {frequencies[-1]:g} Hz")
    frequency, phase_at = found
    return Loop(20 * math.log10(magnitude[0]), frequency / 1e6, 180.0 + float(phase_at), low_phase)
