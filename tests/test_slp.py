"""The maximin SLP search (zest_sizer.sizing.slp) on small analytic problems: fast, no simulator."""

from __future__ import annotations

import math

import pytest

from zest_sizer.sizing.slp import maximin_slp, score


def _spec(name: str) -> tuple[float, float]:
    return {"gain": (1.0, 1.0), "power": (0.0, 0.5), "noise": (0.5, 1.0)}[name.split("@")[0]]


def amplifier(x: dict) -> dict:
    """A toy trade-off: gain grows with current and width, power falls with current, noise with width."""
    i, w = x["i"], x["w"]
    return {"gain@a": 10 * math.log10(i * w) - 3.0, "gain@b": 10 * math.log10(i * w) - 5.0,
            "power@a": 4.0 - i, "noise@a": 2.0 - 1.0 / w - 0.1 * w}


def test_reaches_every_target_when_feasible():
    r = maximin_slp(amplifier, {"i": 1.0, "w": 1.0}, {"i": (0.1, 10.0), "w": (0.1, 10.0)}, _spec,
                    budget_s=30, workers=2)
    assert r.score >= 0, r.steps
    m = amplifier(r.x)
    assert m["gain@b"] >= 1.0 and m["power@a"] >= 0.0 and m["noise@a"] >= 0.5
    assert r.evaluations < 60


def test_stops_at_the_best_compromise_when_infeasible():
    # power needs i <= 0.5, noise keeps w within about 0.9..3.9, gain@b needs i*w >= 3.98: no point meets all
    def tight(x):
        m = amplifier(x)
        m["noise@a"] = 2.0 - 1.0 / x["w"] - 0.3 * x["w"]
        return m

    spec = lambda n: {"gain": (1.0, 1.0), "power": (3.5, 0.5), "noise": (0.5, 1.0)}[n.split("@")[0]]  # noqa: E731
    r = maximin_slp(tight, {"i": 1.0, "w": 1.0}, {"i": (0.1, 10.0), "w": (0.1, 10.0)}, spec, budget_s=30, workers=2)
    assert r.score < 0
    start = score(tight({"i": 1.0, "w": 1.0}), spec)
    assert r.score > start + 0.5          # it improved the worst margin a lot on the way


def test_bounds_are_respected():
    r = maximin_slp(amplifier, {"i": 1.0, "w": 1.0}, {"i": (0.5, 1.2), "w": (0.5, 1.5)}, _spec,
                    budget_s=30, workers=2)
    assert 0.5 <= r.x["i"] <= 1.2 + 1e-9 and 0.5 <= r.x["w"] <= 1.5 + 1e-9


def test_a_start_that_does_not_simulate_is_an_error():
    with pytest.raises(ValueError):
        maximin_slp(lambda x: None, {"i": 1.0}, {"i": (0.1, 10.0)}, _spec, budget_s=5)
