"""LNA benches: ngspice decks from templates, run through the Runner, figures keyed by spec row id.

Benches (all with the 0.7 nH bond wire in the common VSS return, the ideal E/F balun and a
detector-input load of C_LOAD per output side to ground):

* ``lna_ac``  (.op, .ac in band, .ac 0.1-20 GHz, .noise): lna.idd, lna.gain, lna.ripple, lna.nf and the
  stability figure ``peaking_db`` (max gain 0.1-20 GHz minus max in-band gain).  Run twice: GLO low
  (high gain) and GLO high (low gain) -> lna.lowgain_drop at f_nf.
* ``lna_sp``  (.sp, 100 ohm differential port): lna.s11.
* ``lna_tran`` (small differential step): ``settle`` = late-window peak deviation / step peak response.

Noise-figure convention: the 100 ohm source resistor is noiseless (noisy=0) in the bench, and its
noise at T0 = 290 K is added analytically: F = 1 + S_in / (4 k T0 Rs), where S_in is ngspice's
input-referred noise (inoise_spectrum squared) of the circuit alone, at the corner temperature.
So NF is the IEEE figure (source at T0) whatever the simulation temperature.
"""

from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import pdk
from ..blocks import lna as L
from ..spice.runner import DEFAULT_BUILD_DIR, Deck, Runner

K_B = 1.380649e-23
C_LOAD = 30e-15          # detector input model per side (documented in docs/lna.md)
RS = 100.0
STEP_MV = 1.0
ROW_IDS = ("lna.gain", "lna.ripple", "lna.s11", "lna.nf", "lna.lowgain_drop", "lna.idd")


@dataclass
class Curves:
    """Frequency responses of one corner (for plots)."""

    f_band: np.ndarray
    gain_band: np.ndarray
    f_wide: np.ndarray
    gain_wide: np.ndarray
    f_s11: np.ndarray
    s11: np.ndarray
    f_nf: np.ndarray
    nf: np.ndarray


@dataclass
class CornerResult:
    corner: pdk.Corner
    rows: dict[str, float]
    info: dict[str, float] = field(default_factory=dict)
    curves: Curves | None = None


def _context(design: L.LnaDesign, spec: L.LnaSpec, fault=None) -> dict:
    return dict(cap_lib=str(pdk.models_dir() / "cornerCAP.lib"), subckt=L.render(design, "spice", fault),
                c_load_ff=f"{C_LOAD * 1e15:g}", rs=f"{spec.z_diff:g}", n_band=39, band_lo=f"{spec.band_lo:g}",
                band_hi=f"{spec.band_hi:g}", n_noise=21, noise_lo="3e9", noise_hi="5e9", step_mv=STEP_MV,
                t_stop=12)


def decks(design: L.LnaDesign, spec: L.LnaSpec, fault=None, tag: str = "") -> dict[str, Deck]:
    ctx = _context(design, spec, fault)
    return {k: Deck.from_template(f"lna_{k}.cir.j2", name=f"lna_{k}{tag}", **ctx) for k in ("ac", "noise", "sp", "tran")}


def _diff(res, plot, a="outp", b="outn"):
    return res.trace(a, plot) - res.trace(b, plot)


def _measure_ac(res, spec: L.LnaSpec) -> tuple[dict, dict, dict]:
    f = res.trace("frequency", "ac1").real
    g = 20 * np.log10(np.abs(_diff(res, "ac1")) / np.abs(_diff(res, "ac1", "inp", "inn")))
    fw = res.trace("frequency", "ac2").real
    gw = 20 * np.log10(np.abs(_diff(res, "ac2")) / np.abs(_diff(res, "ac2", "inp", "inn")))
    g4 = float(np.interp(spec.f_nf, f, g))
    idd = float(-np.real(res.trace("vdd#branch", "op1"))[0])
    rows = {"lna.gain": float(g.min()), "lna.ripple": float(g.max() - g.min()), "lna.idd": idd}
    info = {"gain_4ghz": g4, "peaking_db": float(gw.max() - max(gw[0], g.max())), "f_peak": float(fw[np.argmax(gw)])}
    curves = dict(f_band=f, gain_band=g, f_wide=fw, gain_wide=gw)
    return rows, info, curves


def _measure_noise(res, spec: L.LnaSpec) -> tuple[float, dict]:
    fn = res.trace("frequency", "noise1").real
    sin = np.abs(res.trace("inoise_spectrum", "noise1")) ** 2
    nf = 10 * np.log10(1 + sin / (4 * K_B * spec.t0 * spec.z_diff))
    return float(np.interp(spec.f_nf, fn, nf)), dict(f_nf=fn, nf=nf)


def _measure_sp(res) -> tuple[float, dict]:
    s11 = 20 * np.log10(np.abs(res.trace("s_1_1", "sp1")))
    return float(s11.max()), dict(f_s11=res.trace("frequency", "sp2").real,
                                  s11=20 * np.log10(np.abs(res.trace("s_1_1", "sp2"))))


def _measure_tran(res) -> float:
    t = res.trace("time", "tran1").real
    v = np.real(_diff(res, "tran1"))
    v = v - v[t < 0.9e-9].mean() if np.any(t < 0.9e-9) else v - v[0]
    peak = np.abs(v).max()
    tail = v[t > t[-1] - 2e-9]
    return float((tail.max() - tail.min()) / peak) if peak > 0 else math.nan


def run(design: L.LnaDesign, spec: L.LnaSpec, corners, *, fault=None, tran: bool = False, build_dir=None,
        tag: str = "", workers: int | None = None, progress=None, lowgain: bool = True) -> list[CornerResult]:
    """Run every bench at every corner (in parallel); figures keyed by spec row id, SI / dB."""
    corners = list(corners)
    runner = Runner(Path(build_dir) if build_dir else DEFAULT_BUILD_DIR)
    dk = decks(design, spec, fault, tag)
    hi = runner.run_many(dk["ac"], corners, workers, progress, params={"glo": 0})
    lo_deck = Deck(dk["ac"].name + "_lo", dk["ac"].text)
    lo = runner.run_many(lo_deck, corners, workers, progress, params={"glo": 1}) if lowgain else [None] * len(corners)
    nz = runner.run_many(dk["noise"], corners, workers, progress, params={"glo": 0})
    sp = runner.run_many(dk["sp"], corners, workers, progress, params={"glo": 0})
    tr = runner.run_many(dk["tran"], corners, workers, progress, params={"glo": 0}) if tran else [None] * len(corners)
    out = []
    for c, h, l_, n, s, t in zip(corners, hi, lo, nz, sp, tr):
        rows, info, curves = _measure_ac(h, spec)
        if l_ is not None:
            _, info_lo, _ = _measure_ac(l_, spec)
            rows["lna.lowgain_drop"] = info["gain_4ghz"] - info_lo["gain_4ghz"]
        rows["lna.s11"], sc = _measure_sp(s)
        rows["lna.nf"], nc = _measure_noise(n, spec)
        if t is not None:
            info["settle"] = _measure_tran(t)
        info["ngspice_s"] = h.elapsed + (l_.elapsed if l_ is not None else 0.0) + n.elapsed + s.elapsed + (t.elapsed if t is not None else 0.0)
        out.append(CornerResult(c, {k: rows[k] for k in ROW_IDS if k in rows}, info, Curves(**curves, **sc, **nc)))
    return out


def measurements(results: list[CornerResult]) -> dict[str, dict[str, float]]:
    return {r.corner.name: dict(r.rows) for r in results}


# --------------------------------------------------------------------------- sign-off and report

def ci_corners() -> list[pdk.Corner]:
    return [pdk.TYPICAL, pdk.SLOW_HOT, pdk.FAST_COLD]


def signoff(view: str = "schematic", spec_path=None, corners=None, design_path=None, build_dir=None,
            out_path=None, info: bool = True, report: bool = True, log=print):
    """Run every LNA bench over the sign-off grid (default: the spec's 81 corners; 'ci' = typical +
    slow-hot + fast-cold), hold the results against spec.rows_for('lna') and write
    build/lna/signoff.json. mos_fs/sf corners are simulated as information (not checked).
    Returns the checker.CheckReport (report.table() prints the spec table)."""
    from ..checker import check, write_signoff
    from ..errors import ZestError
    from ..spec import load_spec

    if view != "schematic":
        raise ZestError(f"view '{view}' is not available for the LNA yet", fix="use --view schematic")
    t0 = time.perf_counter()
    spec = load_spec(spec_path or L.default_spec_path())
    lspec = L.LnaSpec.from_file(spec.path)
    dpath = Path(design_path) if design_path else L.BUILD / "design.json"
    if not dpath.is_file():
        raise ZestError(f"no sized LNA at {dpath}", fix="run `zest-sizer size lna` first")
    design = L.LnaDesign.load(dpath)
    if corners == "ci":
        corners = ci_corners()
    corners = list(corners) if corners is not None else spec.corners.grid()
    results = run(design, lspec, corners, tran=True, build_dir=build_dir, progress="auto")
    info_res = run(design, lspec, spec.corners.info_grid(), tran=False, build_dir=build_dir, tag="_info",
                   progress="auto") if info and corners and len(corners) > 3 else []
    rep = check(measurements(results), spec.rows_for("lna"), corners=[c.name for c in corners])
    wall = time.perf_counter() - t0
    ng = sum(r.info["ngspice_s"] for r in results + info_res)
    stab = {"peaking_db_max": max(r.info["peaking_db"] for r in results),
            "settle_ratio_max": max(r.info.get("settle", 0.0) for r in results)}
    extra = {"stability": stab, "runtime_s": round(wall, 2), "ngspice_cpu_s": round(ng, 2),
             "design": str(dpath),
             "info_corners": {r.corner.name: r.rows for r in info_res},
             "conventions": {"nf": "source referred to T0 = 290 K (noiseless bench resistor + analytic 4kT0R)",
                             "detector_load_f": C_LOAD, "bond_wire_h": 0.7e-9}}
    path = Path(out_path) if out_path else L.BUILD / "signoff.json"
    write_signoff(rep, "lna", view, len(corners), path, extra=extra)
    if log:
        log(f"lna signoff: {len(corners)} corners in {wall:.1f} s wall, {ng:.1f} s ngspice CPU; "
            f"stability: peaking <= {stab['peaking_db_max']:.2f} dB, step settle ratio <= "
            f"{stab['settle_ratio_max']:.3f}; wrote {path}")
    if report:
        write_report(design, rep, results, info_res, spec)
    return rep


def write_report(design: L.LnaDesign, rep, results: list[CornerResult], info_res=(), spec=None,
                 doc_path=None, plot_dir=None) -> Path:
    """docs/lna.md (sizes, spec table with worst corner and margin, reasoning) and PNG plots in build/lna/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot_dir = Path(plot_dir) if plot_dir else L.BUILD
    plot_dir.mkdir(parents=True, exist_ok=True)
    by_name = {r.corner.name: r for r in results}
    typ = by_name.get(pdk.TYPICAL.name, results[0])
    worst_of = {res.id: res.worst_corner for res in rep.results if res.worst_corner in by_name}
    pngs = {}
    for key, (xa, ya, ylabel, row) in {
            "gain": ("f_wide", "gain_wide", "diff. voltage gain (dB)", "lna.gain"),
            "s11": ("f_s11", "s11", "S11 (dB)", "lna.s11"),
            "nf": ("f_nf", "nf", "NF, source at 290 K (dB)", "lna.nf")}.items():
        fig, ax = plt.subplots(figsize=(6, 3.6))
        shown = [typ.corner.name] + [c for c in dict.fromkeys(worst_of.values()) if c != typ.corner.name]
        for cname in shown:
            cr = by_name[cname]
            lab = cname + (" (typical)" if cname == typ.corner.name else
                           " (worst " + ", ".join(k[4:] for k, v in worst_of.items() if v == cname) + ")")
            ax.plot(getattr(cr.curves, xa) / 1e9, getattr(cr.curves, ya), label=lab,
                    lw=2 if cname == typ.corner.name else 1)
        ax.axvspan(3.1, 5.0, color="0.9")
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(ylabel)
        if key == "gain":
            ax.set_xscale("log")
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=6)
        fig.tight_layout()
        pngs[key] = plot_dir / f"lna_{key}.png"
        fig.savefig(pngs[key], dpi=110)
        plt.close(fig)

    def um(x):
        return f"{x * 1e6:.3g}"

    lines = ["# LNA (generated by zest-sizer - do not edit)", "",
             f"Design: `{L.BUILD / 'design.json'}`. {design.note}", "",
             "## Topology", "", (L.__doc__ or "").split("Topology (drawn for this tool;")[-1].split("Every resistor")[0]
             .replace("one half shown, the other half is its mirror image):", "").strip(), "",
             "Every resistor is a kit rppd, every capacitor a kit cmim; no ideal element in the block. "
             "The benches add (and only they): ideal supply, the 0.7 nH bond wire in the common VSS return, "
             "an ideal E/F balun, the 100 ohm source/port and the detector-input model "
             f"({C_LOAD * 1e15:g} fF per output side to ground).", "",
             "## Sizes (per side)", "", "| device | W (um) | L (um) | ng | note |", "|---|---|---|---|---|"]
    cur = design.stage_currents()
    for k in range(3):
        lines.append(f"| mn{k + 1} | {um(design.mn[k].w)} | {um(design.mn[k].l)} | {design.mn[k].ng} | "
                     f"stage {k + 1} NMOS, design current {cur[k] * 1e3:.2f} mA |")
        lines.append(f"| mp{k + 1} | {um(design.mp[k].w)} | {um(design.mp[k].l)} | {design.mp[k].ng} | "
                     f"stage {k + 1} current-reuse PMOS |")
    for i, m in enumerate(design.msw):
        lines.append(f"| msw{i + 2} | {um(m.w)} | {um(m.l)} | {m.ng} | low-gain switch (one per stage) |")
    lines += ["", "| resistor / capacitor | w (um) | l (um) | value (typ) |", "|---|---|---|---|"]
    for k in range(3):
        lines.append(f"| RL{k + 1} (per side) | {um(design.rl[k].w)} | {um(design.rl[k].l)} | {design.rl[k].r:.0f} ohm |")
    lines.append(f"| Rf | {um(design.rf.w)} | {um(design.rf.l)} | {design.rf.r:.0f} ohm |")
    for i, r in enumerate(design.rfb):
        if r is not None:
            lines.append(f"| Rf{i + 2} (two halves) | {um(r.w)} | {um(r.l)} | 2 x {r.r:.0f} ohm |")
    for i, c in enumerate(design.cfb):
        if c is not None:
            lines.append(f"| Cfb{i + 2} (cmim, p/n mid-points) | {um(c.w)} | {um(c.l)} | {c.c * 1e15:.0f} fF |")
    lines.append(f"| Rsw half | {um(design.rsw[0].w)} | {um(design.rsw[0].l)} | {design.rsw[0].r:.0f} ohm |")
    lines.append(f"| Rb (gate bias) | {um(design.rb.w)} | {um(design.rb.l)} | {design.rb.r / 1e3:.1f} kohm |")
    lines.append(f"| Rbias | {um(design.rbias.w)} | {um(design.rbias.l)} | {design.rbias.r:.0f} ohm |")
    for k, c in enumerate(design.ccp):
        lines.append(f"| Ccp{k + 1} (cmim) | {um(c.w)} | {um(c.l)} | {c.c * 1e15:.0f} fF |")
    for k, c in enumerate(design.ccn):
        lines.append(f"| Ccn{k + 2} (cmim) | {um(c.w)} | {um(c.l)} | {c.c * 1e15:.0f} fF |")
    lines += ["", f"## Spec table ({len(results)} corners, schematic view)", "", "```", rep.table(), "```", "",
              "Typical corner: " + ", ".join(f"{k[4:]} = {v * 1e3 if k == 'lna.idd' else v:.2f}"
                                           f"{' mA' if k == 'lna.idd' else ' dB'}" for k, v in typ.rows.items()), ""]
    if info_res:
        lines += ["Information corners (mos_fs / mos_sf, not signed off): worst "
                  + ", ".join(f"{rid[4:]} {'min' if s > 0 else 'max'} "
                              f"{(min if s > 0 else max)(r.rows[rid] for r in info_res) * (1e3 if rid == 'lna.idd' else 1):.2f}"
                              for rid, s in (("lna.gain", 1), ("lna.s11", -1), ("lna.nf", -1), ("lna.idd", -1))), ""]
    lines += ["## Conventions", "",
              "- Gain: 20 log10 |v(OUTP)-v(OUTN)| / |v(INP)-v(INN)|, minimum over 3.1-5.0 GHz (39 points).",
              "- NF at 4 GHz: the 100 ohm bench source is noiseless (noisy=0) and its noise at T0 = 290 K is added "
              "analytically, F = 1 + S_in / (4 k T0 Rs), S_in = ngspice's input-referred noise of the circuit at the "
              "corner temperature (IEEE NF, whatever the simulation temperature).",
              "- S11: .sp with a 100 ohm port through an ideal E/F balun (ngspice needs a second, dummy port).",
              "- Stability: peaking = max gain 0.1-20 GHz above max(in-band, 0.1 GHz) gain; a 1 mV differential step "
              "must settle (late 2 ns window variation / peak response).",
              "", "## Design reasoning", "",
              "- Current reuse: the PMOS load device's gate is AC-coupled (cmim) to the stage input, so the load adds "
              "its gm instead of only noise and capacitance (hand model: ~+5 dB gain, ~-2.5 dB NF at 8 mA).",
              "- DC: stage 1 self-biases through Rf (gate = drain); its current is the PMOS mirror of the bias "
              "(VBP). RL is a centre-tapped differential pair: it carries no DC, so the supply no longer sets the "
              "stage currents through RL; the centre tap of stages 2/3 drives their PMOS gate bias (local CMFB), "
              "their NMOS gates are AC-coupled (cmim) and biased from VBN. Coupling by cmim between stages was chosen "
              "over DC coupling because a DC-coupled chain needs an exact replica of stage 1's load, and the "
              "VDD-dependent RL current of the DC-coupled version moved the current by +-25 % over 1.08-1.32 V.",
              "- Bias: beta multiplier (L = 1 um) with an rppd + rsil source resistor: rsil's +3100 ppm/K TC "
              "cancels most of the core current's rise with temperature; VBP's sink is mirrored from the long-L core "
              "diode so it does not follow VBP. The remaining spread of the supply current over corners comes from "
              "channel-length modulation of the Lmin stage devices and mirrors (VDD and MOS corner).",
              "- Sizing: start point from gm/ID tables and hand equations, then a parallel random coordinate search "
              "with ngspice at typical, slow-hot (ss, wcs, 1.08 V, 85 C), fast-cold (ff, bcs, 1.32 V, -40 C) and "
              "the three worst corners of the 81-corner grid (ss/wcs/1.08 V/-40 C, ss/bcs/1.08 V/85 C, "
              "ff/bcs/1.32 V/85 C) on the worst-case margins of every row and an out-of-band peaking limit.",
              "", "## Plots", ""] + [f"- `{p}`" for p in pngs.values()] + [""]
    doc = Path(doc_path) if doc_path else Path(__file__).resolve().parents[2] / "docs" / "lna.md"
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text("\n".join(lines))
    return doc
