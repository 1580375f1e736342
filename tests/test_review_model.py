"""The hand-analysis models against closed-form results they must reproduce."""

import math

import numpy as np
import pytest

from zest_sizer.review.detector import pulse_response
from zest_sizer.review.lna_model import K, T0, LnaModel, StageSmallSignal


def _resistive_stage(gm, r_load, go=0.0):
    return StageSmallSignal(gm=gm, go=go, gm_load=0.0, c_gate=0.0, c_gd=0.0, c_drain=0.0, r_load=r_load)


def test_input_impedance_of_shunt_feedback_stage():
    gm, rl, rf = 40e-3, 200.0, 400.0
    m = LnaModel(stages=(_resistive_stage(gm, rl), _resistive_stage(1e-3, 1e3), _resistive_stage(1e-3, 1e3)),
                 r_f=rf)
    # Textbook: Zin = (Rf + RL) / (1 + gm RL) at low frequency, independent of later stages.
    assert m.zin(1e6).real == pytest.approx((rf + rl) / (1 + gm * rl), rel=1e-6)


def test_gain_is_product_of_stage_gains():
    gm, rl, rf = 40e-3, 200.0, 400.0
    m = LnaModel(stages=(_resistive_stage(gm, rl), _resistive_stage(20e-3, 300.0), _resistive_stage(10e-3, 500.0)),
                 r_f=rf)
    a1 = (1 - gm * rf) * rl / (rf + rl)          # shunt-feedback stage driven by an ideal voltage at its gate
    expected = a1 * (-20e-3 * 300.0) * (-10e-3 * 500.0)
    assert m.gain(1e6).real == pytest.approx(expected, rel=1e-6)


def test_noise_figure_matches_closed_form_without_feedback():
    # Rf -> open: the gate sees the source voltage, each stage's noise adds at its drain.
    gms, rls, gamma, temp = (30e-3, 20e-3, 10e-3), (200.0, 300.0, 500.0), 0.8, 300.0
    m = LnaModel(stages=tuple(_resistive_stage(g, r) for g, r in zip(gms, rls)), r_f=1e15, gamma=gamma, temp=temp)
    rs = m.r_s
    gains = [g * r for g, r in zip(gms, rls)]
    out_source = 4 * K * T0 * rs * np.prod(gains) ** 2
    out_stages = sum(4 * K * temp * (gamma * gms[k] + 1 / rls[k]) * rls[k] ** 2 * np.prod(gains[k + 1:]) ** 2
                     for k in range(3))
    expected_db = 10 * np.log10(1 + out_stages / out_source)
    assert m.noise_figure_db(1e6) == pytest.approx(expected_db, abs=1e-6)


def test_source_noise_is_referred_to_t0_whatever_the_circuit_temperature():
    stages = (_resistive_stage(60e-3, 200.0), _resistive_stage(20e-3, 300.0), _resistive_stage(20e-3, 300.0))
    hot = LnaModel(stages=stages, r_f=500.0, temp=358.15).noise_figure_db(1e6)
    cold = LnaModel(stages=stages, r_f=500.0, temp=233.15).noise_figure_db(1e6)
    ref = LnaModel(stages=stages, r_f=500.0, temp=T0).noise_figure_db(1e6)
    assert cold < ref < hot
    f_ref = 10 ** (ref / 10)
    f_hot = 10 ** (hot / 10)
    assert (f_hot - 1) == pytest.approx((f_ref - 1) * 358.15 / T0, rel=1e-9)


def test_pulse_response_single_pole():
    t = np.linspace(0, 10e-9, 10001)
    tau, width = 1e-9, 2e-9
    y = pulse_response(t, [tau], width)
    assert y.max() == pytest.approx(1 - math.exp(-width / tau), rel=2e-3)
