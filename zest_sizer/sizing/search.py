"""A small, generic refinement search: coordinate pattern search in log space, candidates in parallel.

Used after a hand (gm/ID) start point: every block supplies `evaluate(x) -> (cost, info)` (one call
runs its ngspice benches) and the bounds of each variable. The search tries each variable up and
down by a factor (both candidates in parallel), keeps any improvement at once, and shrinks the
factor when a full pass over the variables finds nothing better. It is deterministic for a given
seed (the variable order of each pass is shuffled from it), and it stops on a time budget, on the
factor falling below `min_step`, or when `good_enough(info)` is true.
"""

from __future__ import annotations

import math
import random
import time
from collections.abc import Callable, Mapping
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field


@dataclass
class SearchResult:
    x: dict[str, float]
    cost: float
    info: dict
    evaluations: int
    seconds: float
    history: list[tuple[float, float]] = field(default_factory=list)   # (time, cost) at each improvement


def pattern_search(evaluate: Callable[[dict[str, float]], tuple[float, dict]], x0: Mapping[str, float],
                   bounds: Mapping[str, tuple[float, float]], *, step: float = 1.25, min_step: float = 1.03,
                   budget_s: float = 300.0, seed: int = 1, workers: int = 2, log: Callable[[str], None] | None = None,
                   good_enough: Callable[[dict], bool] | None = None) -> SearchResult:
    """Minimise evaluate() over the variables in `bounds` (log space, factor `step`), from x0."""
    rng = random.Random(seed)
    t0 = time.perf_counter()
    best = dict(x0)
    for k, (lo, hi) in bounds.items():
        if not lo > 0 or not hi >= lo:
            raise ValueError(f"bounds of {k} must be positive and ordered: {lo}, {hi}")
        best[k] = min(max(best[k], lo), hi)
    best_cost, best_info = evaluate(best)
    n_eval = 1
    history = [(0.0, best_cost)]
    keys = sorted(bounds)

    def clipped(k, f):
        lo, hi = bounds[k]
        return min(max(best[k] * f, lo), hi)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        while step > min_step and time.perf_counter() - t0 < budget_s:
            if good_enough and good_enough(best_info):
                break
            improved = False
            rng.shuffle(keys)
            for k in keys:
                if time.perf_counter() - t0 >= budget_s:
                    break
                cands = []
                for f in (step, 1.0 / step):
                    v = clipped(k, f)
                    if not math.isclose(v, best[k], rel_tol=1e-9):
                        cands.append(dict(best, **{k: v}))
                if not cands:
                    continue
                results = list(pool.map(evaluate, cands))
                n_eval += len(cands)
                j = min(range(len(cands)), key=lambda i: results[i][0])
                if results[j][0] < best_cost:
                    best, (best_cost, best_info) = cands[j], results[j]
                    improved = True
                    history.append((time.perf_counter() - t0, best_cost))
                    if log:
                        log(f"  {time.perf_counter() - t0:6.0f} s  {k} -> {best[k]:.4g}  cost {best_cost:.3f}")
                    if good_enough and good_enough(best_info):
                        break
            if not improved:
                step = math.sqrt(step)
    return SearchResult(best, best_cost, best_info, n_eval, time.perf_counter() - t0, history)
