"""Worst-case sizing by sequential linear programming (maximin of the scaled margins), generic.

Each step estimates the sensitivity of every margin (every row at every corner) to every variable by
finite differences in log space (one simulation per variable, in parallel), then solves the linear
program

    maximise t  subject to  (m_j + J_j . du - target_j) / scale_j >= t   for every margin j,
                            |du_i| <= delta,  log(lo_i) <= u_i + du_i <= log(hi_i)

and simulates the step. A step whose worst scaled margin improves is kept and the trust region delta
grows; otherwise delta shrinks and the step is retried from the same sensitivities. Because all margins
move together, one step trades rows against each other the way a designer does, where a coordinate
search moves one variable at a time. It stops when every margin meets its target, on the time budget,
or when delta falls below `delta_min`.

`evaluate(x) -> {margin name: value}` (an empty dict or None = the point did not simulate); `spec_of(name)`
returns (target, scale) for a margin name. The sensitivities may come from a cheaper `evaluate_fd` (for
example one or two corners instead of all): `fd_name(name)` names the margin of evaluate_fd that stands
for margin `name`; every step is still checked with the full `evaluate`.
"""

from __future__ import annotations

import math
import time
from collections.abc import Callable, Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np


@dataclass
class SlpResult:
    x: dict[str, float]
    score: float                      # worst scaled margin over target (>= 0: every target met)
    margins: dict[str, float]
    evaluations: int
    seconds: float
    steps: list[dict] = field(default_factory=list)


def score(margins: Mapping[str, float], spec_of: Callable[[str], tuple[float, float]]) -> float:
    if not margins:
        return -math.inf
    return min((v - spec_of(k)[0]) / spec_of(k)[1] for k, v in margins.items())


def maximin_slp(evaluate: Callable[[dict[str, float]], Mapping[str, float] | None], x0: Mapping[str, float],
                bounds: Mapping[str, tuple[float, float]], spec_of: Callable[[str], tuple[float, float]], *,
                budget_s: float = 600.0, workers: int = 2, delta: float = 0.15, delta_min: float = 0.01,
                fd_step: float = 0.04, log: Callable[[str], None] | None = None,
                evaluate_fd: Callable[[dict[str, float]], Mapping[str, float] | None] | None = None,
                fd_name: Callable[[str], str] | None = None) -> SlpResult:
    from scipy.optimize import linprog

    t0 = time.perf_counter()
    keys = sorted(bounds)
    lo = np.array([math.log(bounds[k][0]) for k in keys])
    hi = np.array([math.log(bounds[k][1]) for k in keys])
    x = dict(x0)
    u = np.clip(np.array([math.log(x[k]) for k in keys]), lo, hi)
    n_eval = 0

    def point(uu) -> dict[str, float]:
        return dict(x, **{k: float(math.exp(v)) for k, v in zip(keys, uu)})

    def run(uu):
        m = evaluate(point(uu))
        return dict(m) if m else {}

    pool = ThreadPoolExecutor(max(1, workers))
    m0 = run(u)
    n_eval += 1
    if not m0:
        raise ValueError("the start point did not simulate")
    s0 = score(m0, spec_of)
    steps = [{"t": 0.0, "score": s0, "delta": delta}]
    if log:
        log(f"  slp start: worst scaled margin {s0:+.3f}")
    names = sorted(m0)
    while s0 < 0 and delta >= delta_min and time.perf_counter() - t0 < budget_s:
        # sensitivities: forward differences, stepping inward at an upper bound (on the cheaper
        # evaluate_fd when given: its margins stand for the margins fd_name maps onto them)
        fd = evaluate_fd or evaluate
        us = []
        for i in range(len(keys)):
            du = fd_step if u[i] + fd_step <= hi[i] else -fd_step
            v = u.copy()
            v[i] += du
            us.append((v, du))
        base_fd = m0 if evaluate_fd is None else dict(fd(point(u)) or {})
        res = list(pool.map(lambda a: dict(fd(point(a[0])) or {}), us))
        n_eval += len(us) + (evaluate_fd is not None)
        J = np.zeros((len(names), len(keys)))
        for i, ((_, du), m) in enumerate(zip(us, res)):
            if not m:
                continue
            for j, nm in enumerate(names):
                key = nm if evaluate_fd is None else fd_name(nm)
                if key in m and key in base_fd:
                    J[j, i] = (m[key] - base_fd[key]) / du
        tgt = np.array([spec_of(nm)[0] for nm in names])
        scl = np.array([spec_of(nm)[1] for nm in names])
        base = np.array([m0[nm] for nm in names])
        accepted = False
        while not accepted and delta >= delta_min and time.perf_counter() - t0 < budget_s:
            # variables: du (n), t; minimise -t; rows: -(J du)/scl + t <= (base - tgt)/scl
            n = len(keys)
            A = np.hstack([-J / scl[:, None], np.ones((len(names), 1))])
            b = (base - tgt) / scl
            bnds = [(max(-delta, lo[i] - u[i]), min(delta, hi[i] - u[i])) for i in range(n)] + [(None, None)]
            c = np.zeros(n + 1)
            c[-1] = -1.0
            lp = linprog(c, A_ub=A, b_ub=b, bounds=bnds, method="highs")
            if not lp.success:
                delta /= 2
                continue
            du = lp.x[:n]
            predicted = lp.x[-1]
            cand = u + du
            m1 = run(cand)
            n_eval += 1
            s1 = score(m1, spec_of) if m1 else -math.inf
            if s1 > s0:
                ratio = (s1 - s0) / max(predicted - s0, 1e-9)
                u, m0, s0 = cand, m1, s1
                delta = min(delta * (2.0 if ratio > 0.75 else 1.0), 0.5) if ratio > 0.25 else delta / 2
                accepted = True
            else:
                delta /= 2
            steps.append({"t": time.perf_counter() - t0, "score": s0, "delta": delta, "predicted": predicted,
                          "got": s1})
            if log:
                worst = min(names, key=lambda k: (m0[k] - spec_of(k)[0]) / spec_of(k)[1])
                log(f"  slp {time.perf_counter() - t0:6.0f} s: {'kept' if accepted else 'refused'} step "
                    f"(predicted {predicted:+.3f}, got {s1:+.3f}); worst {worst} {s0:+.3f}; trust {delta:.3f}")
    pool.shutdown()
    return SlpResult(point(u), s0, m0, n_eval, time.perf_counter() - t0, steps)
