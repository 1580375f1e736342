"""What three shunt-feedback stages reach at 1.2 V in SG13G2: a design-space search on the hand model.

Two load styles are compared, both with the PMOS load device the brief asks for and a parallel RL:
- "source": the PMOS is a current source (gate at a bias), as drawn in the paper's Fig. 3;
- "reuse": the PMOS gate is AC-coupled to the stage input, so the load device adds gm (current reuse).

Constraints that a hand analysis must not forget: the DC drop on RL (it carries the current the PMOS does
not), the total current budget, the match and the band. The search is deterministic (fixed seed).
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, differential_evolution

from ..gmid import GmIdTable
from .lna_model import LnaModel, StageSmallSignal

L_RF = 0.13e-6             # minimum length for every RF device
VDS_STAGE = 0.55           # drain sits near mid-supply (VDD 1.08 V worst case)
RL_DROP_MAX = 0.45         # V available across RL at 1.08 V
C_IN_WIRING = 20e-15       # input routing estimate at each gate
C_DETECTOR = 30e-15        # detector input load per side (its pair is small, gm/ID ~ 15-20)
BIAS_BRANCH = 0.3e-3       # bias network current (replica + reference)
BAND = np.linspace(3.1e9, 5.0e9, 9)
F_NF = 4e9


@dataclass(frozen=True)
class StageChoice:
    current: float     # per side, A
    gm_id_n: float     # NMOS gm/ID, 1/V
    gm_id_p: float     # PMOS gm/ID, 1/V
    p_share: float     # fraction of the stage current carried by the PMOS (rest by RL)
    r_load: float      # ohm


@dataclass(frozen=True)
class LnaPoint:
    style: str
    stages: tuple[StageChoice, StageChoice, StageChoice]
    r_f: float
    total_current: float
    gain_min_db: float
    ripple_db: float
    s11_max_db: float
    nf_db: float
    widths_n: tuple[float, float, float]
    widths_p: tuple[float, float, float]
    gamma_n: float


def _stage(table: GmIdTable, choice: StageChoice, style: str, widths=None):
    """Small-signal stage from the tables. With `widths` given, devices keep those widths (corner runs)."""
    if widths is None:
        n = table.lookup("nmos", L_RF, choice.gm_id_n, VDS_STAGE)
        p = table.lookup("pmos", L_RF, choice.gm_id_p, VDS_STAGE)
        wn, wp = n.width_for(choice.current), p.width_for(choice.current * choice.p_share)
    else:
        wn, wp = widths
        n = table.at_density("nmos", L_RF, choice.current / wn, VDS_STAGE)
        p = table.at_density("pmos", L_RF, choice.current * choice.p_share / wp, VDS_STAGE)
    gm_n, gm_p = n.gm_w * wn, p.gm_w * wp
    c_gate_n = gm_n / (2 * np.pi * n.ft)            # fT (fug) includes the overlaps
    c_drain = (n.cjd_w + n.cdd_w) * wn + (p.cjd_w + p.cdd_w) * wp
    go = n.gds_w * wn + p.gds_w * wp
    if style == "reuse":
        stage = StageSmallSignal(gm=gm_n + gm_p, go=go, gm_load=0.0,
                                 c_gate=c_gate_n + gm_p / (2 * np.pi * p.ft),
                                 c_gd=n.cgdol_w * wn + p.cgdol_w * wp, c_drain=c_drain, r_load=choice.r_load)
    else:
        stage = StageSmallSignal(gm=gm_n, go=go, gm_load=gm_p * p.gamma / n.gamma, c_gate=c_gate_n,
                                 c_gd=n.cgdol_w * wn, c_drain=c_drain + p.cgdol_w * wp, r_load=choice.r_load)
    return stage, (wn, wp), n.gamma


def model(table: GmIdTable, style: str, stages, r_f: float, widths=None, temp_k: float = 300.15):
    built = [_stage(table, c, style, None if widths is None else widths[k]) for k, c in enumerate(stages)]
    m = LnaModel(stages=tuple(b[0] for b in built), r_f=r_f, c_in_extra=C_IN_WIRING, c_load=C_DETECTOR,
                 gamma=built[0][2], temp=temp_k)
    return m, [b[1] for b in built], built[0][2]


def figures(m: LnaModel) -> tuple[float, float, float, float]:
    g = [20 * np.log10(abs(m.gain(f))) for f in BAND]
    return min(g), max(g) - min(g), max(m.s11_db(f) for f in BAND), m.noise_figure_db(F_NF)


def _decode(x) -> tuple[tuple[StageChoice, ...], float]:
    i1, i2, i3, g1, g2, g3, rf, r1, r2, r3, gp, share = x
    stages = tuple(StageChoice(i * 1e-3, g, gp, share, r) for i, g, r in ((i1, g1, r1), (i2, g2, r2), (i3, g3, r3)))
    return stages, rf


def search(table: GmIdTable, style: str, budget: float, targets: dict[str, float], seed: int = 1,
           maxiter: int = 120, corners=()) -> LnaPoint:
    """Maximise the in-band minimum gain subject to match, ripple, NF, RL headroom and the current budget."""
    per_side = (budget - BIAS_BRANCH) / 2 * 1e3  # mA

    def cost(x):
        stages, rf = _decode(x)
        penalty = 50 * max(0.0, sum(x[:3]) - per_side)
        penalty += 50 * max(0.0, max((1 - s.p_share) * s.current * s.r_load for s in stages) - RL_DROP_MAX)
        try:
            m, widths, _ = model(table, style, stages, rf)
            gmin, rip, s11, nf = figures(m)
            for ctable, r_scale, temp_k in corners:
                cand = _point(style, stages, rf, m, widths)
                cg, cr, cs, cn, ci = at_corner_constant_gm(cand, ctable, r_scale, temp_k)
                gmin, rip, s11, nf = min(gmin, cg), max(rip, cr), max(s11, cs), max(nf, cn)
                penalty += 50 * max(0.0, ci - budget)
        except Exception:  # noqa: BLE001 - an unreachable bias is just a bad candidate
            return 1e3
        return (-gmin + 5 * max(0.0, s11 - targets["s11"]) + 5 * max(0.0, rip - targets["ripple"])
                + 3 * max(0.0, nf - targets["nf"]) + penalty)

    bounds = [(0.5, 3.5), (0.2, 2.0), (0.2, 2.0), (5, 16), (5, 16), (5, 16), (50, 2000),
              (30, 2000), (30, 2000), (30, 2000), (3, 14), (0.05, 0.95)]
    res = differential_evolution(cost, bounds, seed=seed, maxiter=maxiter, popsize=15, tol=1e-7, polish=True)
    stages, rf = _decode(res.x)
    m, widths, _ = model(table, style, stages, rf)
    return _point(style, stages, rf, m, widths)


def _point(style, stages, rf, m: LnaModel, widths) -> LnaPoint:
    gmin, rip, s11, nf = figures(m)
    gamma = m.gamma
    return LnaPoint(style=style, stages=stages, r_f=rf, total_current=2 * sum(s.current for s in stages) + BIAS_BRANCH,
                    gain_min_db=gmin, ripple_db=rip, s11_max_db=s11, nf_db=nf,
                    widths_n=tuple(w[0] for w in widths), widths_p=tuple(w[1] for w in widths), gamma_n=gamma)


def at_corner(point: LnaPoint, table: GmIdTable, r_scale: float = 1.0, temp_k: float = 300.15):
    """The same drawn design at another corner: widths kept, currents kept (constant-current bias),
    resistors scaled by r_scale (rppd corner). Returns gain_min, ripple, s11_max, nf."""
    stages = tuple(StageChoice(s.current, s.gm_id_n, s.gm_id_p, s.p_share, s.r_load * r_scale) for s in point.stages)
    widths = list(zip(point.widths_n, point.widths_p))
    m, _, _ = model(table, point.style, stages, point.r_f * r_scale, widths=widths, temp_k=temp_k)
    return figures(m)


def at_corner_constant_gm(point: LnaPoint, table: GmIdTable, r_scale: float = 1.0, temp_k: float = 300.15):
    """The drawn design at another corner under a constant-gm bias referenced to an rppd resistor:
    each stage's current is set so that gm * R equals its typical value (gm tracks 1/R).
    Returns (gain_min, ripple, s11_max, nf, total_current)."""
    stages = []
    for k, s in enumerate(point.stages):
        wn, wp = point.widths_n[k], point.widths_p[k]
        gm_target = s.gm_id_n * s.current / r_scale
        gm_of = lambda vgs: table.at_vgs("nmos", L_RF, vgs, VDS_STAGE).gm_w * wn - gm_target
        vgs = brentq(gm_of, 0.25, 1.0, xtol=1e-6)
        current = table.at_vgs("nmos", L_RF, vgs, VDS_STAGE).id_w * wn
        stages.append(StageChoice(current, s.gm_id_n, s.gm_id_p, s.p_share, s.r_load * r_scale))
    widths = list(zip(point.widths_n, point.widths_p))
    m, _, _ = model(table, point.style, tuple(stages), point.r_f * r_scale, widths=widths, temp_k=temp_k)
    total = 2 * sum(s.current for s in stages) + BIAS_BRANCH
    return (*figures(m), total)
