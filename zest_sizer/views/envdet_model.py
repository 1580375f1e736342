"""The envelope detector's Verilog-A behavioural model: fitted to the detector's own benches
(zest_sizer.benches.envdet), compiled by OpenVAF, and run on the same benches.

Fit (at the fit corner, from the transistor schematic):

* conversion gain and time constants: the burst bench (spec carrier, length and amplitude at the pins):
  its differential input at the pins vd(t) and output change y(t) are read back; y = kconv H(s)[vd^2] with
  H(s) = (s tau_hp / (1 + s tau_hp))^k / (1 + s tau)^n; kconv, tau, tau_hp by least squares on the whole
  waveform for each form (n, k) in FORMS; see fit_envelope() for the choice.
* input: the zin bench's per-side shunt resistance and capacitance at the carrier.
* offset: the op bench's static differential output; output common mode from the same op.
* supply current and slope: the op bench at the fit supply and +-10 %.
"""

from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from .. import pdk
from . import build_views

ROUT = 1.0
DEBUG = False
FORMS = [(n, k) for n in (3, 4, 5, 6) for k in (1, 2, 3)]   # (low-pass poles, high-pass sections)
FIT_VOUT_TOL, FIT_RISE_TOL = 0.05, 0.10   # half the model check's tolerances
TAU_HP_MAX = 1e-6        # s: a longer high-pass is not seen by an 11 ns burst bench


def _bench():
    from ..benches import envdet as BE
    return BE


def burst_wave(view, spec, corner, build_dir, tag: str) -> dict:
    """The burst bench as benches.envdet.burst() runs it, keeping the input at the pins too."""
    BE = _bench()
    g = BE.input_gain(view, spec, [corner], build_dir, tag)[0]
    deck = BE.burst_deck(view, spec, tag)
    res = BE.runner(build_dir).run(deck, corner, params={"asrc": spec.a_side / g})
    t = np.real(res.trace("time"))
    vd = np.real(res.trace("outpn") - res.trace("outn"))
    return {"t": t, "u": np.real(res.trace("inp") - res.trace("inn")), "vd": vd, **BE.measure_burst(t, vd)}


def measure_transistor(design, spec, corner: pdk.Corner = pdk.TYPICAL, build_dir=None) -> dict:
    BE = _bench()
    bdir = Path(build_dir) if build_dir else build_views() / "envdet" / "fit"
    view = BE.schematic_view(design)
    out = {"corner": corner.name, "burst": burst_wave(view, spec, corner, bdir, "_vafit")}
    out["zin"] = BE.input_admittance(view, spec, [corner], bdir, "_vafit")[0]
    vdds = (corner.vdd, round(corner.vdd * 0.9, 4), round(corner.vdd * 1.1, 4))
    # one corner per call: at most one ngspice process at a time (the benches would run them side by side)
    ops = [BE.op(view, [replace(corner, vdd=v)], bdir, tag="_vafit")[0] for v in vdds]
    out["idd"] = {v: o["idd"] for v, o in zip(vdds, ops)}
    out["vdd0"] = corner.vdd
    out["voff"] = ops[0]["vdiff"]
    out["op"] = ops[0]
    n = ops[0]["nodes"]
    out["vocm"] = 0.5 * (n["outp"] + n["outn"])
    return out


def _response(t, x, kconv, tau, tau_hp, n, k=1):
    """kconv H(s)[x] on the uniform time grid t, H = (s tau_hp / (1 + s tau_hp))^k / (1 + s tau)^n: a cascade of
    first-order sections, each discretised bilinearly (one polynomial of repeated poles near z = 1 would be
    ill-conditioned)."""
    from scipy import signal
    dt = float(t[1] - t[0])
    y = kconv * np.asarray(x, float)
    c = 2 * tau / dt
    for _ in range(n):
        y = signal.lfilter([1 / (1 + c), 1 / (1 + c)], [1.0, (1 - c) / (1 + c)], y)
    ch = 2 * tau_hp / dt
    for _ in range(k):
        y = signal.lfilter([ch / (1 + ch), -ch / (1 + ch)], [1.0, (1 - ch) / (1 + ch)], y)
    return y


def fit_envelope(b: dict) -> dict:
    """kconv, tau, tau_hp, n, k from a burst waveform: for each (n, k) the least-squares fit of the whole
    waveform (kconv solved linearly, tau and tau_hp by Nelder-Mead from the best of a coarse grid); the
    chosen one has the smallest rms error among those whose envelope and rise are within half the check's
    tolerances (else the smallest rms overall)."""
    from scipy import optimize
    BE = _bench()
    t = np.arange(0.0, b["t"][-1], 4e-12)
    x = np.interp(t, b["t"], b["u"]) ** 2
    y = np.interp(t, b["t"], b["vd"]) - b["v0"]
    peak = float(np.abs(y).max())
    lo, hi = [math.log(10e-12), math.log(0.1e-9)], [math.log(20e-9), math.log(TAU_HP_MAX)]
    cands = []
    for n, k in FORMS:
        def unit(p, n=n, k=k):
            return _response(t, x, 1.0, math.exp(p[0]), math.exp(p[1]), n, k)

        def kbest(r0):   # kconv enters linearly: its least-squares value for the shape r0
            return float(np.dot(r0, y) / max(np.dot(r0, r0), 1e-300))

        def resid(p):
            r0 = unit(np.clip(p, lo, hi))
            return (kbest(r0) * r0 - y) / peak
        grid = [(math.log(a), math.log(c)) for a in np.geomspace(0.05e-9, 3e-9, 10) for c in (1e-9, 3e-9, 10e-9, 30e-9)]
        p0 = min(grid, key=lambda p: float(np.sum(resid(p) ** 2)))
        r = optimize.minimize(lambda p: float(np.sum(resid(p) ** 2)), p0, method="Nelder-Mead",
                              options={"xatol": 1e-4, "fatol": 1e-12, "maxiter": 400})
        px = np.clip(r.x, lo, hi)
        tau, tau_hp = (math.exp(v) for v in px)
        kconv = kbest(unit(px))
        m = BE.measure_burst(t, _response(t, x, kconv, tau, tau_hp, n, k) + b["v0"])
        cand = {"n_poles": n, "n_hp": k, "kconv": kconv, "tau": tau, "tau_hp": tau_hp,
                "rms_rel": float(np.sqrt(np.mean(resid(px) ** 2))), "fit_vout_err": m["vout"] / b["vout"] - 1,
                "fit_rise_err": m["rise"] / b["rise"] - 1}
        if DEBUG:
            print(cand)
        cands.append(cand)
    ok = [c for c in cands if abs(c["fit_vout_err"]) <= FIT_VOUT_TOL and abs(c["fit_rise_err"]) <= FIT_RISE_TOL]
    return min(ok or cands, key=lambda c: c["rms_rel"])


def fit(data: dict) -> dict:
    env = fit_envelope(data["burst"])
    idd = data["idd"]
    vs = sorted(idd)
    return {"corner": data["corner"], **env, "rin": data["zin"]["r_in"], "cin": data["zin"]["c_in"],
            "voff": data["voff"], "vocm": data["vocm"], "idd0": idd[data["vdd0"]],
            "kidd": float(np.polyfit(vs, [idd[v] for v in vs], 1)[0]), "vdd0": data["vdd0"], "rout": ROUT,
            "burst_vout": data["burst"]["vout"], "burst_rise": data["burst"]["rise"]}


def render_va(p: dict, sigma_note: str = "not recorded") -> str:
    g = lambda x: f"{x:.12g}"
    params = [("kconv", g(p["kconv"]), "1/V, conversion gain of the squarer (output V per V^2 of vd)"),
              ("tau", g(p["tau"]), f"s, time constant of each of the {p['n_poles']} low-pass poles"),
              ("tau_hp", g(p["tau_hp"]), f"s, time constant of each of the {p['n_hp']} high-pass sections"),
              ("rin", g(p["rin"]), "ohm, input shunt resistance per side at the carrier"),
              ("cin", g(p["cin"]), "F, input shunt capacitance per side"),
              ("voff", g(p["voff"]), "V, static differential output offset"),
              ("vocm", g(p["vocm"]), "V, output common mode"),
              ("rout", g(p["rout"]), "ohm per side"),
              ("idd0", g(p["idd0"]), "A, supply current at vdd0"),
              ("kidd", g(p["kidd"]), "A/V, supply current slope"),
              ("vdd0", g(p["vdd0"]), "V, supply of the fit")]
    from ..spice.runner import render_template
    return render_template("views_envdet_model.va.j2",
        title="Envelope detector behavioural model", corner=p["corner"], n_poles=p["n_poles"], n_hp=p["n_hp"], params=params,
        sigma_note=sigma_note)


def model_view(osdi: Path):
    BE = _bench()
    from ..blocks import envdet as E
    from .vamodel import osdi_subckt
    return BE.View("vamodel", osdi_subckt(osdi, "envdet", E.PINS), "xdut inp inn outp outn vdd vss envdet")


def _sigma_note() -> str:
    from ..paths import block_dir
    p = block_dir("envdet") / "signoff_schematic.json"
    try:
        rec = json.loads(p.read_text())
        return ", ".join(f"{c} {v:.3g} mV" for c, v in rec["mc_sigma_mV"].items()) + " (schematic sign-off record)"
    except (OSError, ValueError, KeyError, AttributeError):
        return "not recorded"


def build(design=None, spec=None, out_dir=None, build_dir=None, corner: pdk.Corner = pdk.TYPICAL) -> dict:
    from ..blocks import envdet as E
    from .vamodel import write_model

    design = design or E.EnvDetDesign.load()
    spec = spec or E.EnvDetSpec.from_file()
    bdir = Path(build_dir) if build_dir else build_views() / "envdet"
    data = measure_transistor(design, spec, corner, bdir / "fit")
    p = fit(data)
    res = write_model("envdet", p, render_va(p, _sigma_note()), Path(out_dir) if out_dir else bdir, bdir)
    return {**res, "transistor": {"wave": data["burst"], "op": data["op"]}}


def compare(design, spec, osdi: Path, corner: pdk.Corner = pdk.TYPICAL, build_dir=None, transistor=None) -> dict:
    """The burst and op benches on the transistor schematic and on the model at `corner`. `transistor`: the
    transistor's results of an earlier compare() at the same corner (its "transistor" entry), to reuse."""
    BE = _bench()
    bdir = Path(build_dir) if build_dir else build_views() / "envdet" / "check"
    if transistor is None:
        transistor = {"wave": burst_wave(BE.schematic_view(design), spec, corner, bdir, "_vachk_tr"),
                      "op": BE.op(BE.schematic_view(design), [corner], bdir, tag="_vachk_tr")[0]}
    tr, op_t = transistor["wave"], transistor["op"]
    md = burst_wave(model_view(osdi), spec, corner, bdir, "_vachk_va")
    op_m = BE.op(model_view(osdi), [corner], bdir, tag="_vachk_va")[0]
    return {"corner": corner.name, "vout_transistor": tr["vout"], "vout_model": md["vout"],
            "vout_err_rel": md["vout"] / tr["vout"] - 1, "rise_transistor": tr["rise"], "rise_model": md["rise"],
            "rise_err_rel": md["rise"] / tr["rise"] - 1, "idd_transistor": op_t["idd"], "idd_model": op_m["idd"],
            "offset_transistor": op_t["vdiff"], "offset_model": op_m["vdiff"], "waves": (tr, md),
            "transistor": transistor}


def plot_compare(c: dict, path: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tr, md = c["waves"]
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(tr["t"] * 1e9, (tr["vd"] - tr["v0"]) * 1e3, lw=2.2, label="transistor (schematic)")
    ax.plot(md["t"] * 1e9, (md["vd"] - md["v0"]) * 1e3, "--", lw=1.4, label="Verilog-A model (OSDI)")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("v(OUTP)-v(OUTN) change (mV)")
    ax.set_title(f"detector burst, {c['corner']}: envelope {100 * c['vout_err_rel']:+.1f} %, rise "
                 f"{100 * c['rise_err_rel']:+.1f} %", fontsize=9)
    ax.grid(True, alpha=0.4)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path
