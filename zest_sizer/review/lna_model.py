"""First-order small-signal model of the 3-stage shunt-feedback LNA half circuit.

This is the hand analysis behind the reviewed limits, written as code so that its numbers come from
the gm/ID tables and not from a calculator. It is deliberately simple: each stage is an NMOS
transconductor with an active PMOS load (current source) in parallel with RL; stage 1 has a shunt
feedback resistor Rf from drain to gate. Capacitances come from the device tables (Cgg from fT,
drain capacitance and Cgd per unit width). The simulation benches of the LNA issue supersede it.
"""

from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
from scipy import constants

K = constants.k
T0 = 290.0


@dataclass(frozen=True)
class StageSmallSignal:
    """One half-circuit stage, SI units."""

    gm: float = field(metadata={"desc": "NMOS transconductance, S"})
    go: float = field(metadata={"desc": "output conductance of NMOS plus PMOS load, S"})
    gm_load: float = field(metadata={"desc": "PMOS load transconductance (noise only), S"})
    c_gate: float = field(metadata={"desc": "gate capacitance seen at the stage input, F"})
    c_gd: float = field(metadata={"desc": "gate-drain capacitance (Miller), F"})
    c_drain: float = field(metadata={"desc": "total drain capacitance of NMOS plus PMOS load, F"})
    r_load: float = field(metadata={"desc": "parallel load resistor RL, ohm"})


@dataclass(frozen=True)
class LnaModel:
    stages: tuple[StageSmallSignal, StageSmallSignal, StageSmallSignal]
    r_f: float = field(metadata={"desc": "stage-1 shunt feedback resistor, ohm"})
    r_s: float = field(default=50.0, metadata={"desc": "half-circuit source resistance, ohm"})
    c_in_extra: float = field(default=0.0, metadata={"desc": "pad/ESD/wiring capacitance at the input, F"})
    c_load: float = field(default=0.0, metadata={"desc": "detector input capacitance at the output, F"})
    gamma: float = field(default=1.0, metadata={"desc": "channel thermal-noise factor"})
    temp: float = field(default=T0, metadata={"desc": "circuit temperature, K"})

    def _matrix(self, f: float) -> np.ndarray:
        """Nodal admittance matrix; nodes 0 = input gate, 1..3 = stage drains."""
        w = 2 * np.pi * f
        y = np.zeros((4, 4), dtype=complex)
        st = self.stages
        # input node: source conductance, stage-1 gate cap, pad cap
        y[0, 0] += 1 / self.r_s + 1j * w * (st[0].c_gate + self.c_in_extra)
        # feedback resistor between node 0 and node 1
        gf = 1 / self.r_f
        y[0, 0] += gf
        y[1, 1] += gf
        y[0, 1] -= gf
        y[1, 0] -= gf
        for k, s in enumerate(st):
            gate, drain = k, k + 1
            c_next = st[k + 1].c_gate if k < 2 else self.c_load
            y[drain, drain] += s.go + 1 / s.r_load + 1j * w * (s.c_drain + c_next)
            # Miller capacitance between gate and drain
            ycgd = 1j * w * s.c_gd
            y[gate, gate] += ycgd
            y[drain, drain] += ycgd
            y[gate, drain] -= ycgd
            y[drain, gate] -= ycgd
            # transconductance: current gm*v(gate) leaves the drain node
            y[drain, gate] += s.gm
        return y

    def _solve(self, f: float, inject: dict[int, complex]) -> np.ndarray:
        rhs = np.zeros(4, dtype=complex)
        for node, cur in inject.items():
            rhs[node] += cur
        return np.linalg.solve(self._matrix(f), rhs)

    def gain(self, f: float) -> complex:
        """v(out)/v(in pin): differential gain equals the half-circuit gain."""
        v = self._solve(f, {0: 1 / self.r_s})  # Norton source of 1 V behind Rs
        return v[3] / v[0]

    def zin(self, f: float) -> complex:
        """Input impedance looking into the gate node (Rs removed)."""
        y = self._matrix(f)
        y[0, 0] -= 1 / self.r_s
        rhs = np.zeros(4, dtype=complex)
        rhs[0] = 1.0
        return np.linalg.solve(y, rhs)[0]

    def s11_db(self, f: float) -> float:
        z = self.zin(f)
        return 20 * np.log10(abs((z - self.r_s) / (z + self.r_s)))

    def noise_figure_db(self, f: float) -> float:
        """NF with the source referred to T0 = 290 K and the circuit at self.temp."""
        kt = 4 * K * self.temp
        contributions = []  # (node a, node b, current-noise PSD)
        contributions.append((0, None, 4 * K * T0 / self.r_s))
        contributions.append((0, 1, kt / self.r_f))
        for k, s in enumerate(self.stages):
            d = k + 1
            contributions.append((d, None, kt * self.gamma * (s.gm + s.gm_load)))
            contributions.append((d, None, kt / s.r_load))
        out = []
        for a, b, psd in contributions:
            inject = {a: 1.0}
            if b is not None:
                inject[b] = -1.0
            out.append(abs(self._solve(f, inject)[3]) ** 2 * psd)
        return float(10 * np.log10(sum(out) / out[0]))
