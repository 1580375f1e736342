"""LNA benches: ngspice decks from templates, run through the Runner, figures keyed by spec row id.

Every bench has the 0.7 nH bond wire in the common VSS return, an ideal E/F balun and a
detector-input load of C_LOAD per output side to ground (the package and the next block: bench
only, never in the LNA).

* ``lna_ac``  (.op, .ac in band, .ac 0.1-20 GHz): lna.idd, lna.gain, lna.ripple and the stability figure
  ``peaking_db`` = highest gain above the band (5-20 GHz) minus the highest gain in band.  Run twice:
  GLO low (high gain) and GLO high (low gain) -> lna.lowgain_drop at f_nf.
* ``lna_noise`` (.noise against the source): lna.nf.
* ``lna_sp``  (.sp, 100 ohm differential port through the balun): lna.s11.
* ``lna_tran`` (a 1 mV differential step, then a 50 uA, 1 ns common-mode current kick into both outputs):
  ``settle`` = what is left of the differential output in the last 3 ns after removing its best
  quadratic (the slow recovery of the AC couplings), peak to peak, over the peak step response; ringing
  or a growing output fails it.

Noise-figure convention: the 100 ohm source resistor is noiseless (noisy=0) in the bench, and its
noise at T0 = 290 K is added analytically: F = 1 + S_in / (4 k T0 Rs), where S_in is ngspice's
input-referred noise (inoise_spectrum squared) of the circuit alone, at the corner temperature.
So NF is the IEEE figure (source at T0) whatever the simulation temperature.

The device under test is a :class:`Dut`: the schematic subckt rendered from the design, or the
extracted netlist (its extra substrate port tied to the bench's VSS node).
"""

from __future__ import annotations

import math
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import pdk
from ..blocks import lna as L
from ..errors import ZestError
from ..paths import build_root
from ..spice.runner import Deck, Runner

K_B = 1.380649e-23
# The envelope detector's input, per side: its netlist's input admittance at 3-5 GHz (35.7 fF in parallel
# with about 100 kohm, measured by tests/test_lna.py::test_detector_load_model_matches_the_detector).
C_LOAD = 36e-15
R_LOAD = 100e3
STEP_MV = 1.0
SETTLE_MAX = 0.02        # late-window ringing / peak step response: stability figure of the bench
PEAKING_MAX = 1.0        # dB: gain above the band over the in-band maximum
ROW_IDS = ("lna.gain", "lna.ripple", "lna.s11", "lna.nf", "lna.lowgain_drop", "lna.idd")
# bench node of each block pin (and of the extracted netlist's substrate port)
BENCH_NODE = {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VDD": "vdda", "VSS": "vssi",
              "GLO": "glo", "SUB!": "vssi"}


@dataclass(frozen=True)
class Dut:
    """The netlist a bench instantiates: subckt text, its name and its ports in order."""

    text: str
    name: str
    ports: tuple[str, ...]
    view: str = "schematic"

    @classmethod
    def schematic(cls, design: L.LnaDesign, fault=None) -> "Dut":
        return cls(L.render(design, "spice", fault), "lna", L.PINS)

    @classmethod
    def sizing(cls, design: L.LnaDesign, parasitics: dict[str, float], fault=None, plates: bool = False) -> "Dut":
        """The schematic plus estimated layout capacitance per net and, with `plates`, the cmim bottom-plate
        model (the sizing's model, not a sign-off view)."""
        return cls(L.render(design, "spice", fault, parasitics, plates), "lna", L.PINS, "sizing")

    @classmethod
    def extracted(cls, path) -> "Dut":
        """The extracted netlist (kpex, ports = block pins + the substrate)."""
        path = Path(path)
        if not path.is_file():
            raise ZestError(f"no extracted LNA netlist at {path}", fix="run `zest-sizer signoff lna --view extracted`"
                            " (it lays out, checks and extracts the LNA first)")
        return cls.from_netlist(path, "extracted")

    @classmethod
    def from_netlist(cls, path, view: str = "netlist") -> "Dut":
        """Any netlist file whose first .subckt has the block pins (in any order) and optionally the substrate:
        an extraction, or a known-answer test input for the benches themselves."""
        from . import netlist_subckt

        path = Path(path)
        if not path.is_file():
            raise ZestError(f"no netlist at {path}", fix="give the path of a file holding the LNA's .subckt")
        text, name, ports = netlist_subckt(path, "LNA", L.PINS)
        return cls(text, name, ports, view)

    def instance(self) -> str:
        return f"xdut {' '.join(BENCH_NODE[p.upper()] for p in self.ports)} {self.name}"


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


def _context(dut: Dut, spec: L.LnaSpec) -> dict:
    return dict(cap_lib=str(pdk.models_dir() / "cornerCAP.lib"), subckt=dut.text, dut=dut.instance(),
                c_load_ff=f"{C_LOAD * 1e15:g}", r_load=f"{R_LOAD:g}", rs=f"{spec.z_diff:g}", n_band=39, band_lo=f"{spec.band_lo:g}",
                band_hi=f"{spec.band_hi:g}", n_noise=21, noise_lo="3e9", noise_hi="5e9", step_mv=STEP_MV,
                t_stop=12)


def measure_bias_i0(kc: float, kv: float = 0.0, corner: pdk.Corner = pdk.TYPICAL, build_dir=None) -> float:
    """The bias reference's current into its vbn0 diode (A), from one ngspice .op."""
    devs = L.bias_devices(kc, kv)
    mo = next(d for n, _, _, d in devs if n == "mo")
    deck = Deck.from_template("lna_bias.cir.j2", name=f"lna_bias_kc{kc:.4g}_kv{kv:.4g}".replace(".", "p"),
                              lines=L._lines(devs, cdl=False), nmos=pdk.NMOS, wo=L._um(mo.w), lo=L._um(mo.l),
                              ngo=mo.ng)
    res = Runner(Path(build_dir) if build_dir else build_root()).run(deck, corner)
    return -float(np.real(res.trace("vcopy#branch", "op1"))[0])  # ngspice: branch current into +


def decks(dut: Dut, spec: L.LnaSpec, tag: str = "") -> dict[str, Deck]:
    ctx = _context(dut, spec)
    v = {"schematic": "", "sizing": "_sz", "netlist": "_net"}.get(dut.view, "_pex")
    return {k: Deck.from_template(f"lna_{k}.cir.j2", name=f"lna_{k}{v}{tag}", **ctx)
            for k in ("ac", "noise", "sp", "tran", "op")}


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
    above = fw > spec.band_hi
    info = {"gain_4ghz": g4, "peaking_db": float(gw[above].max() - g.max()),
            "f_peak": float(fw[above][np.argmax(gw[above])])}
    return rows, info, dict(f_band=f, gain_band=g, f_wide=fw, gain_wide=gw)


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
    """Ringing left in the last 3 ns, relative to the peak step response: the late window minus its
    best quadratic (the slow recovery of the AC couplings is not ringing), peak to peak."""
    t = res.trace("time", "tran1").real
    v = np.real(_diff(res, "tran1"))
    v = v - v[t < 0.9e-9].mean() if np.any(t < 0.9e-9) else v - v[0]
    peak = np.abs(v).max()
    late = t > t[-1] - 3e-9
    tt, vv = t[late] - t[late][0], v[late]
    resid = vv - np.polyval(np.polyfit(tt, vv, 2), tt)
    return float((resid.max() - resid.min()) / peak) if peak > 0 else math.nan


def run(dut: Dut | L.LnaDesign, spec: L.LnaSpec, corners, *, fault=None, tran: bool = False, build_dir=None,
        tag: str = "", workers: int | None = None, progress=None, lowgain: bool = True) -> list[CornerResult]:
    """Run every bench at every corner (in parallel); figures keyed by spec row id, SI / dB."""
    if isinstance(dut, L.LnaDesign):
        dut = Dut.schematic(dut, fault)
    corners = list(corners)
    runner = Runner(Path(build_dir) if build_dir else build_root())
    dk = decks(dut, spec, tag)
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
            info["peaking_lo_db"] = info_lo["peaking_db"]
        rows["lna.s11"], sc = _measure_sp(s)
        rows["lna.nf"], nc = _measure_noise(n, spec)
        if t is not None:
            info["settle"] = _measure_tran(t)
        info["ngspice_s"] = sum(x.elapsed for x in (h, l_, n, s, t) if x is not None)
        out.append(CornerResult(c, {k: rows[k] for k in ROW_IDS if k in rows}, info, Curves(**curves, **sc, **nc)))
    return out


def measurements(results: list[CornerResult]) -> dict[str, dict[str, float]]:
    return {r.corner.name: dict(r.rows) for r in results}


def stability(results: list[CornerResult]) -> dict:
    """Worst stability figures over the corners and whether they pass."""
    pk = max(max(r.info["peaking_db"], r.info.get("peaking_lo_db", -math.inf)) for r in results)
    settle = [r.info["settle"] for r in results if "settle" in r.info]
    st = max(settle) if settle else math.nan
    return {"peaking_db_max": pk, "peaking_limit_db": PEAKING_MAX, "settle_ratio_max": st,
            "settle_limit": SETTLE_MAX, "ok": bool(pk <= PEAKING_MAX and (not settle or st <= SETTLE_MAX))}


# --------------------------------------------------------------------------- sign-off and report

def ci_corners() -> list[pdk.Corner]:
    return list(pdk.CI_CORNERS)


def signoff(view: str = "schematic", spec_path=None, corners=None, design_path=None, build_dir=None,
            out_path=None, info: bool = True, report: bool = True, extracted=None, layout_checks=None,
            log=print):
    """Run every LNA bench over the sign-off grid (default: the spec's 81 corners; 'ci' = typical +
    slow-hot + fast-cold) on the schematic or the extracted view, hold the results against
    spec.rows_for('lna') and write build/lna/signoff.json (and, for view 'extracted', the DRC/LVS
    verdicts and area from `layout_checks`). mos_fs/sf corners run as information (not checked).
    Returns (CheckReport, results)."""
    from ..checker import check, write_signoff
    from ..spec import load_spec

    t0 = time.perf_counter()
    spec = load_spec(spec_path or L.default_spec_path())
    lspec = L.LnaSpec.from_file(spec.path)
    dpath = Path(design_path) if design_path else L.build_folder() / "design.json"
    design = L.LnaDesign.load(dpath)
    if view == "schematic":
        dut = Dut.schematic(design)
    elif view == "extracted":
        dut = Dut.extracted(extracted or L.build_folder() / "lna_pex_reduced.spice")
    else:
        raise ZestError(f"unknown view '{view}'", fix="use --view schematic or --view extracted")
    if corners == "ci":
        corners = ci_corners()
    corners = list(corners) if corners is not None else spec.corners.grid()
    log(f"lna signoff ({view}): {len(corners)} corners x 5 benches")
    results = run(dut, lspec, corners, tran=True, build_dir=build_dir, progress="auto")
    info_res = run(dut, lspec, spec.corners.info_grid(), build_dir=build_dir, tag="_info",
                   progress="auto") if info and len(corners) > 3 else []
    rep = check(measurements(results), spec.rows_for("lna"), corners=[c.name for c in corners])
    wall = time.perf_counter() - t0
    ng = sum(r.info["ngspice_s"] for r in results + info_res)
    stab = stability(results)
    extra = {"stability": stab, "runtime_s": round(wall, 2), "ngspice_cpu_s": round(ng, 2), "design": str(dpath),
             "info_corners": {r.corner.name: r.rows for r in info_res},
             "conventions": {"nf": "source referred to T0 = 290 K (noiseless bench resistor + analytic 4kT0R)",
                             "detector_load_f": C_LOAD, "bond_wire_h": 0.7e-9,
                             "peaking": "max gain 5-20 GHz minus max gain in band, both gain modes",
                             "settle": "p-p of the last 3 ns of the differential output less its best quadratic / peak step "
                                       "response"}}
    drc = lvs = area = None
    if layout_checks:
        drc, lvs, area = layout_checks.get("drc"), layout_checks.get("lvs"), layout_checks.get("area_mm2")
    extra["typical"] = typical_rows(results)
    extra["measurements"] = measurements(results)   # every row at every corner (datasheet min/max)
    path = Path(out_path) if out_path else L.build_folder() / "signoff.json"
    write_signoff(rep, "lna", view, len(corners), path, drc=drc, lvs=lvs, area_mm2=area, extra=extra)
    if out_path is None:  # keep each view's record for the report's schematic-versus-extracted table
        write_signoff(rep, "lna", view, len(corners), L.build_folder() / f"signoff_{view}.json", drc=drc, lvs=lvs,
                      area_mm2=area, extra=extra)
    if log:
        log(f"lna signoff ({view}): {len(corners)} corners in {wall:.1f} s wall, {ng:.1f} s ngspice CPU; "
            f"stability {'ok' if stab['ok'] else 'FAIL'}: peaking <= {stab['peaking_db_max']:.2f} dB, settle ratio "
            f"<= {stab['settle_ratio_max']:.3f}; wrote {path}")
    if report:
        plot_results(results, rep, view)
    return rep, results


def plot_results(results: list[CornerResult], rep, view: str, plot_dir=None) -> dict[str, Path]:
    """Gain, S11 and NF versus frequency at typical and at each row's worst corner (PNG in build/lna)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot_dir = Path(plot_dir) if plot_dir else L.build_folder()
    plot_dir.mkdir(parents=True, exist_ok=True)
    by_name = {r.corner.name: r for r in results}
    typ = by_name.get(pdk.TYPICAL.name, results[0])
    worst_of = {res.id: res.worst_corner for res in rep.results if res.worst_corner in by_name}
    shown = [typ.corner.name] + [c for c in dict.fromkeys(worst_of.values()) if c != typ.corner.name]
    pngs = {}
    for key, (xa, ya, ylabel) in {"gain": ("f_wide", "gain_wide", "differential voltage gain (dB)"),
                                  "s11": ("f_s11", "s11", "S11 (dB)"),
                                  "nf": ("f_nf", "nf", "NF, source at 290 K (dB)")}.items():
        fig, ax = plt.subplots(figsize=(6.4, 3.8))
        for cname in shown:
            cr = by_name[cname]
            rows = [k[4:] for k, v in worst_of.items() if v == cname]
            lab = cname + (" (typical)" if cname == typ.corner.name else f" (worst {', '.join(rows)})")
            ax.plot(getattr(cr.curves, xa) / 1e9, getattr(cr.curves, ya), label=lab,
                    lw=2.2 if cname == typ.corner.name else 1.1)
        ax.axvspan(3.1, 5.0, color="0.92", zorder=0)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel(ylabel)
        ax.set_title(f"LNA {key}, {view} view")
        if key == "gain":
            ax.set_xscale("log")
        ax.grid(True, alpha=0.4)
        ax.legend(fontsize=6)
        fig.tight_layout()
        pngs[key] = plot_dir / f"lna_{key}_{view}.png"
        fig.savefig(pngs[key], dpi=110)
        plt.close(fig)
    return pngs


def typical_rows(results: list[CornerResult]) -> dict[str, float]:
    for r in results:
        if r.corner == pdk.TYPICAL:
            return dict(r.rows)
    return {}


# --------------------------------------------------------------------------- command line hooks

@dataclass
class BackAnnotation:
    """What the sizing knows of its layout (``--parasitics``): extracted capacitance per net (lumped to VSS in
    the sizing model) and, from a layout iteration, the offset of every row between the extracted view and
    that model at each sizing corner (output space mapping: the sizing then aims at model + offset, which
    carries what lumped capacitance does not model: routing resistance, coupling, device wiring)."""

    caps: dict[str, float] = field(default_factory=dict)
    offsets: dict[str, dict[str, float]] = field(default_factory=dict)   # corner name -> row/peaking -> dB (or A)
    source: str = "none"
    plates: bool = False     # caps are wiring only: the model adds each cmim's bottom plate for its own size

    def dut(self, design: L.LnaDesign) -> "Dut":
        return Dut.sizing(design, self.caps, plates=self.plates)

    @classmethod
    def from_extraction(cls, net_caps: dict[str, float], laid_out: L.LnaDesign, offsets=None, source: str = ""):
        """Extracted net capacitances less the bottom plates of the caps that were drawn (the model puts back
        the plates of whatever cap sizes it is given)."""
        plate = L.plate_parasitics(laid_out)
        wiring = {n: max(c - plate.get(n, 0.0), 0.0) for n, c in net_caps.items()}
        return cls(wiring, dict(offsets or {}), source, True)

    def apply(self, results: list[CornerResult]) -> list[CornerResult]:
        """The model's results shifted by the offsets (in place; corners without offsets unchanged)."""
        for r in results:
            off = self.offsets.get(r.corner.name, {})
            for k in r.rows:
                r.rows[k] += off.get(k, 0.0)
            for k in ("peaking_db", "peaking_lo_db"):
                if k in r.info:
                    r.info[k] += off.get("peaking_db", 0.0)
        return results


OFFSET_KEYS = ROW_IDS + ("peaking_db",)


def measure_offsets(design: L.LnaDesign, extracted: Path | str, model: "BackAnnotation", spec: L.LnaSpec, corners,
                    build_dir=None, workers: int | None = None) -> dict[str, dict[str, float]]:
    """Extracted view minus the sizing model (`model` without offsets) of the same design, per corner and row."""
    model = run(model.dut(design), spec, corners, build_dir=build_dir, tag="_bam", workers=workers)
    ext = run(Dut.extracted(extracted), spec, corners, build_dir=build_dir, tag="_bax", workers=workers)
    out = {}
    for m, e in zip(model, ext):
        off = {k: e.rows[k] - m.rows[k] for k in ROW_IDS if k in m.rows and k in e.rows}
        off["peaking_db"] = max(e.info["peaking_db"], e.info.get("peaking_lo_db", -math.inf)) - \
            max(m.info["peaking_db"], m.info.get("peaking_lo_db", -math.inf))
        out[m.corner.name] = off
    return out


def load_parasitics(arg: str | None) -> BackAnnotation:
    """--parasitics: none (the schematic), 'budget' (L.PARASITIC_BUDGET) or a parasitics.json that the
    extraction wrote (net -> F; with 'offsets' once a layout iteration measured them)."""
    import json
    if not arg or arg == "none":
        return BackAnnotation()
    if arg == "budget":
        return BackAnnotation(dict(L.PARASITIC_BUDGET), {}, "budget")
    try:
        doc = json.loads(Path(arg).read_text())
        caps = {str(k): float(v) for k, v in doc["net_capacitance_f"].items()}
        offsets = {str(c): {str(k): float(v) for k, v in o.items()} for c, o in doc.get("offsets", {}).items()}
        if "laid_out" in doc:      # an extraction: wiring part + the plate model (see BackAnnotation)
            return BackAnnotation.from_extraction(caps, L.LnaDesign.load(doc["laid_out"]), offsets, str(arg))
        return BackAnnotation(caps, offsets, str(arg))
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as exc:
        raise ZestError(f"cannot read net parasitics from {arg} ({exc})",
                        fix="give none, budget, or the parasitics.json written by `zest-sizer signoff lna "
                            "--view extracted`") from None


def cli_size(args) -> int:
    """`zest-sizer size lna [--spec FILE] [--budget S]`."""
    from ..sizing import lna as S

    import json
    t0 = time.perf_counter()
    spec = L.LnaSpec.from_file(args.spec)
    start = None
    if getattr(args, "start", None):
        try:
            start = S.start_from(json.loads(Path(args.start).read_text()), spec)
        except (OSError, ValueError, KeyError, TypeError) as exc:
            raise ZestError(f"cannot read a start point from {args.start} ({exc})",
                            fix="give a knobs.json written by `zest-sizer size lna`") from None
    budget = 600.0 if getattr(args, "budget", None) is None else float(args.budget)
    ann = load_parasitics(getattr(args, "parasitics", None))
    method = getattr(args, "method", None)
    if getattr(args, "closure", 0):
        d = S.close_on_layout(spec, start=start, iterations=int(args.closure), budget_s=budget, annotation=ann,
                              method=method or "slp")
    else:
        d = S.size(spec, budget_s=budget, start=start, annotation=ann, method=method or "pattern")
    print(f"lna: sized in {time.perf_counter() - t0:.0f} s -> {L.build_folder() / 'design.json'}, {L.build_folder() / 'lna.spice'}, "
          f"{L.build_folder() / 'lna.cdl'}")
    return 0


def cli_signoff(args) -> int:
    """`zest-sizer signoff lna --view schematic|extracted [--corners all|ci]`: prints the spec table."""
    corners = "ci" if getattr(args, "corners", "all") == "ci" else None
    checks = None
    if args.view == "extracted":
        from ..layout import lna_flow
        checks = lna_flow.layout_extract(L.LnaDesign.load(), log=print)
        if not checks["ok"]:
            print(f"lna: layout sign-off FAILED: {checks['summary']}")
            return 1
    rep, results = signoff(args.view, spec_path=args.spec, corners=corners, layout_checks=checks,
                           extracted=checks.get("netlist") if checks else None)
    if args.view == "extracted" and getattr(args, "attribute", False):
        attribute_losses(spec_path=args.spec)
    print(rep.table())
    print(f"wrote {report_main(args.spec)}")
    stab = stability(results)
    return 0 if rep.ok and stab["ok"] else 1


# Net groups of the loss attribution (schematic names; the p and n halves together).
ATTRIBUTION_GROUPS = {
    "input (INP/INN)": {"INP", "INN"}, "stage-1 output o1": {"o1p", "o1n"}, "stage-2 output o2": {"o2p", "o2n"},
    "output OUT": {"OUTP", "OUTN"}, "stage-1 PMOS gate": {"gp1p", "gp1n"},
    "stage-2 gates": {"gn2p", "gn2n", "gp2p", "gp2n"}, "stage-3 gates": {"gn3p", "gn3n", "gp3p", "gp3n"},
    "low-gain switch network": {f"{a}{k}" for a in ("swa", "swb", "swc", "swd", "ct") for k in (2, 3)},
    "VDD": {"VDD"}, "VSS": {"VSS"},
}


def attribute_losses(spec_path=None, netlist=None, run_dir=None, out=None, workers: int | None = None,
                     log=print) -> Path:
    """Post-layout loss attribution at the typical corner (zest_sizer.signoff.attribution): for each net
    group, the rows with its routing resistance shorted and with its wiring capacitance removed, against
    the full extracted netlist. Writes build/lna/pex_attribution.json."""
    import json
    import os
    from ..fileio import atomic_write_text
    from ..signoff.attribution import attribute
    from ..signoff.pex_split import layout_to_schematic_nets

    spec = L.LnaSpec.from_file(spec_path)
    netlist = Path(netlist) if netlist else L.build_folder() / "lna_pex_reduced.spice"
    names = layout_to_schematic_nets(Path(run_dir) if run_dir else L.build_folder() / "pex_run")
    bdir = L.build_folder() / "attribution"

    def evaluate(path: Path, tag: str) -> dict[str, float]:
        r = run(Dut.extracted(path), spec, [pdk.TYPICAL], build_dir=bdir, tag=tag, workers=1)[0]
        return dict(r.rows)

    groups = dict(ATTRIBUTION_GROUPS)
    named = set().union(*groups.values())
    groups["bias and other nets"] = {n for n in set(names.values())
                                     if n.upper() not in {m.upper() for m in named} | {"SUB!"}}
    res = attribute(netlist, names, groups, evaluate, bdir / "netlists",
                    workers=workers or max(1, min(6, pdk.cores() - 1)), log=log)
    res["corner"] = pdk.TYPICAL.name
    res["netlist"] = str(netlist)
    path = Path(out) if out else L.build_folder() / "pex_attribution.json"
    atomic_write_text(path, json.dumps(res, indent=1) + "\n")
    if log:
        log(f"lna: wrote {path}")
    return path


def cli_report(args) -> int:
    print(f"wrote {report_main(args.spec, getattr(args, 'out', None))}")
    return 0


def report_main(spec_path=None, doc_path=None) -> Path:
    """The report (default <build>/lna/lna.md; docs/lna.md is the committed copy) from design.json and the
    sign-off records (schematic and, when present, extracted)."""
    import json

    design = L.LnaDesign.load()
    recs = {}
    for view in ("schematic", "extracted"):
        p = L.build_folder() / f"signoff_{view}.json"
        if p.is_file():
            recs[view] = json.loads(p.read_text())
    doc = Path(doc_path) if doc_path else L.build_folder() / "lna.md"
    from ..fileio import atomic_write_text
    atomic_write_text(doc, render_report(design, recs))
    return doc


def _fmt_row(row: dict, key: str = "worst") -> str:
    v = row.get(key)
    return "-" if v is None else f"{v:.3g}"


def attribution_lines(path: Path) -> list[str]:
    """The post-layout loss attribution table (from attribute_losses), if it was run."""
    import json
    if not path.is_file():
        return []
    a = json.loads(path.read_text())
    full = a["full"]
    rows = ("lna.gain", "lna.nf", "lna.s11", "lna.lowgain_drop")
    out = ["", f"## Where the extracted view loses (at {a['corner']}; `zest-sizer signoff lna --view extracted "
               "--attribute`)", "",
           "Each net group's routing resistance shorted (R) or wiring capacitance removed (C), one group at a time; "
           "the figure is what the extracted netlist recovers (gain, low-gain drop: dB up; NF, S11: dB down). "
           f"Full extracted netlist: gain {full['lna.gain']:.2f} dB, NF {full['lna.nf']:.2f} dB, "
           f"S11 {full['lna.s11']:.2f} dB, low-gain drop {full['lna.lowgain_drop']:.2f} dB.", "",
           "| net group | gain R | gain C | NF R | NF C | S11 R | S11 C | drop R | drop C |",
           "|---|---|---|---|---|---|---|---|---|"]
    for g, v in a["groups"].items():
        cells = []
        for row in rows:
            sign = -1 if row in ("lna.nf", "lna.s11") else 1
            cells += [f"{sign * (v[k][row] - full[row]):+.2f}" for k in ("R", "C")]
        out.append(f"| {g} | " + " | ".join(cells) + " |")
    return out


def closure_lines(path: Path) -> list[str]:
    """The layout-closure iterations (`zest-sizer size lna --closure N`), if they were run."""
    import json
    if not path.is_file():
        return []
    hist = json.loads(path.read_text())
    rows = ("lna.gain", "lna.ripple", "lna.s11", "lna.nf", "lna.lowgain_drop", "lna.idd", "peaking")
    out = ["", "## Sizing against its own layout (`zest-sizer size lna --closure N`)", "",
           "Each iteration sizes with the last extraction back-annotated (net capacitances, the cmim bottom-plate "
           "model, and the extracted-minus-model offset of every row at each sizing corner), lays the design out, "
           "checks and extracts it. Worst margin of each row over the 8 sizing corners, extracted view (dB; "
           "idd in mA; positive = passing):", "",
           "| iteration | area (mm2) | " + " | ".join(r.split(".")[-1] for r in rows) + " |",
           "|---|---|" + "---|" * len(rows)]
    for h in hist:
        m = h["extracted_margins"]
        cells = [f"{m[r] * (1e3 if r == 'lna.idd' else 1):+.2f}" if r in m else "-" for r in rows]
        out.append(f"| {h['iteration']} | {h['area_mm2']:.4f} | " + " | ".join(cells) + " |")
    return out


def render_report(design: L.LnaDesign, recs: dict[str, dict]) -> str:
    """The report text (numbers only from the design and the sign-off records)."""
    k = design.knobs
    um = lambda x: f"{x * 1e6:.3g}"
    lines = ["# LNA: 3-stage inductorless differential shunt-feedback LNA (generated by `zest-sizer report lna`)",
             "", "Do not edit: regenerate with `zest-sizer signoff lna` / `zest-sizer report lna`.", "",
             f"Design: `build/lna/design.json` ({design.note}).", "", "## Topology", ""]
    doc = (L.__doc__ or "").split("-----------------------------------------------------------------------------")[-1]
    lines += [doc.strip(), "", "The benches add (and only they): ideal supply, the 0.7 nH bond wire in the common VSS "
              f"return, an ideal E/F balun, the 100 ohm source/port and the detector-input model ({C_LOAD * 1e15:g} fF "
              "per output side to ground).", "", "## Sizes (per side)", "",
              "| device | W (um) | L (um) | fingers | role |", "|---|---|---|---|---|"]
    roles = ("input transconductor (match, noise)", "Cherry-Hooper transconductor", "transimpedance output stage")
    cur = (k.i1, k.i2, k.i3)
    for i in range(3):
        lines.append(f"| mn{i + 1} | {um(design.mn[i].w)} | {um(design.mn[i].l)} | {design.mn[i].ng} | "
                     f"stage {i + 1} NMOS, {roles[i]}; {cur[i] * 1e3:.2f} mA (typical design current) |")
        lines.append(f"| mp{i + 1} | {um(design.mp[i].w)} | {um(design.mp[i].l)} | {design.mp[i].ng} | "
                     f"stage {i + 1} current-reuse PMOS (current source from vbp{i + 1}) |")
    lines.append(f"| msw2, msw3 | {um(design.msw.w)} | {um(design.msw.l)} | {design.msw.ng} | low-gain switches |")
    lines += ["", "| resistor / capacitor | w (um) | l (um) | value (typical) |", "|---|---|---|---|"]
    for i, r in enumerate(design.rf):
        lines.append(f"| Rf{i + 1} | {um(r.w)} | {um(r.l)} ({r.segments} seg.) | {r.r:.0f} ohm |")
    for i, r in enumerate(design.rl):
        if r is not None:
            lines.append(f"| RL{i + 2} (each half) | {um(r.w)} | {um(r.l)} ({r.segments} seg.) | {r.r:.0f} ohm |")
    for name, caps in (("Ccp", design.ccp), ("Ccn", (None,) + tuple(design.ccn)), ("Cx", (None, *design.cx))):
        for i, c in enumerate(caps):
            if c is not None:
                lines.append(f"| {name}{i + 1} (cmim) | {um(c.w)} | {um(c.l)} | {c.c * 1e15:.0f} fF |")
    lines.append(f"| Rsw (each half) / Csw | {um(design.rsw.w)} / {um(design.csw.w)} | {um(design.rsw.l)} / "
                 f"{um(design.csw.l)} | {design.rsw.r:.0f} ohm / {design.csw.c * 1e15:.0f} fF |")
    lines.append(f"| bias reference into vbn0 | | | {design.bias_i0 * 1e6:.1f} uA (measured, typical) |")
    for view, rec in recs.items():
        lines += ["", f"## Spec table, {view} view ({rec['corners']} corners)", "",
                  "| row | brief | reviewed limit | paper | typical | worst | worst corner | margin | verdict |",
                  "|---|---|---|---|---|---|---|---|---|"]
        typ = rec.get("typical", {})
        for row in rec["rows"]:
            t = typ.get(row["id"])
            scale = 1e3 if row["unit"] == "mA" else 1.0
            lines.append(f"| {row['id']} | {row['sense']} {row['brief']:g} | {row['sense']} {row['limit']:g} | "
                         f"{row.get('paper') or '-'} | {'-' if t is None else f'{t * scale:.3g}'} | {_fmt_row(row)} "
                         f"{row['unit']} | {row.get('worst_corner') or '-'} | {_fmt_row(row, 'margin')} | "
                         f"{'PASS' if row['pass'] else 'FAIL'} |")
        st = rec.get("stability", {})
        if st:
            lines += ["", f"Stability: gain peaking above the band <= {st['peaking_db_max']:.2f} dB (limit "
                      f"{st['peaking_limit_db']:g} dB, both gain modes); step/kick ringing ratio <= "
                      f"{st['settle_ratio_max']:.4f} (limit {st['settle_limit']:g}): "
                      f"{'PASS' if st['ok'] else 'FAIL'}."]
        if rec.get("info_corners"):
            worst_gain = min(v["lna.gain"] for v in rec["info_corners"].values())
            worst_nf = max(v["lna.nf"] for v in rec["info_corners"].values())
            lines += ["", f"Information corners (mos_fs / mos_sf, not signed off): gain >= {worst_gain:.2f} dB, "
                          f"NF <= {worst_nf:.2f} dB."]
        if view == "extracted":
            lines += ["", f"Layout: DRC {rec['drc'].get('violations')} violations ({rec['drc'].get('deck')}); "
                          f"LVS {'match' if rec['lvs'].get('match') else 'MISMATCH'}; area {rec.get('area_mm2')} mm2."]
        lines += ["", f"Plots: `build/lna/lna_gain_{view}.png`, `build/lna/lna_s11_{view}.png`, "
                      f"`build/lna/lna_nf_{view}.png`."]
    if recs:
        from ..views.datasheet import ci_lines
        lines += [""] + ci_lines(recs)
    if len(recs) == 2:
        lines += ["", "## Schematic versus extracted", "", "| row | schematic worst | extracted worst | change |",
                  "|---|---|---|---|"]
        ext = {r["id"]: r for r in recs["extracted"]["rows"]}
        for row in recs["schematic"]["rows"]:
            e = ext.get(row["id"])
            if e and row["worst"] is not None and e["worst"] is not None:
                lines.append(f"| {row['id']} | {row['worst']:.3g} {row['unit']} | {e['worst']:.3g} {row['unit']} | "
                             f"{e['worst'] - row['worst']:+.3g} |")
    lines += attribution_lines(L.build_folder() / "pex_attribution.json")
    lines += closure_lines(L.build_folder() / "closure.json")
    lines += ["", "## Conventions", "",
              "- Gain: 20 log10 |v(OUTP)-v(OUTN)| / |v(INP)-v(INN)| from the pins, minimum over 3.1-5.0 GHz (39 "
              "points); ripple = max - min of the same curve.",
              "- NF at 4 GHz: the 100 ohm bench source is noiseless and its noise at T0 = 290 K is added analytically, "
              "F = 1 + S_in / (4 k T0 Rs), with S_in the circuit's input-referred noise at the corner temperature.",
              "- S11: .sp with a 100 ohm port through an ideal E/F balun (ngspice needs a second, dummy port).",
              "- Stability: gain peaking above the band (5-20 GHz) over the in-band maximum, in both gain modes; "
              "a 1 mV differential step and a common-mode kick must not ring (late-window residual / peak).",
              "", "## Design reasoning", "",
              "- Current reuse in every stage: the PMOS current source is driven by the signal through a cmim, so it "
              "adds its gm to the NMOS's for the same current (noise and gain per mA).",
              "- DC: each NMOS self-biases through its own feedback resistor (gate = drain at DC), so every output "
              "sits at one VGS whatever the supply; each PMOS is a 1/kb mirror of a diode fed from the bias. Stages "
              "are coupled through cmim so no stage's DC depends on another's.",
              "- Bandwidth without inductors: stage 3 is a transimpedance stage (low Rf3); its input impedance rises "
              "with frequency as its loop gain falls, so stage 2's gain rises toward the band edge (Cherry-Hooper). "
              "A small cross-coupled cmim around stage 3 (positive feedback at high frequency) adds a controlled "
              "peak just above the band. Together they flatten the roll-off of stage 1 (its output pole sits near "
              "the band edge) to the ripple row.",
              "- Low gain: a cmim-coupled switch NMOS whose channel sits at VSS (VGS = VDD when on, at every corner) "
              "puts a small resistor across the outputs of stages 2 and 3.",
              "- Bias: PTAT (beta multiplier) plus CTAT (VGS/R) currents cancel in temperature and MOS corner; a small "
              "VDD-proportional part is subtracted to cancel the stages' channel-length modulation. The remaining "
              "spread (the rppd corner, +-10 %) moves gm the way the rppd loads move, so the gain holds.",
              "- Sizing: gm/ID start point (zest_sizer/sizing/lna.py), then a pattern search with ngspice on the "
              "worst-case margins of every row at the sizing corners, then the 81-corner grid.", ""]
    return "\n".join(lines)
