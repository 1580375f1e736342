"""The 3-stage, inductorless, fully differential shunt-feedback LNA: spec, design, netlists.

Topology (drawn for this tool; one half shown, the other half is its mirror image):

* stage k (k = 1, 2, 3): NMOS ``mn{k}`` from the stage output to VSS; PMOS ``mp{k}`` from VDD to the
  stage output whose gate is AC-coupled to the *same* stage input through a cmim ``ccp{k}`` (current
  reuse: the load device adds its gm); RL ``rl{k}`` is a centre-tapped rppd pair across the two outputs
  of the stage (it carries no DC).
* stage 1: the shunt-feedback rppd ``rf`` from its output to its input (INP/INN) sets the 100 ohm
  differential match and self-biases the NMOS (gate = drain at DC); the PMOS gate is biased from VBP
  (a PMOS diode at the stage-1 current density) through an rppd: the PMOS sets the stage-1 current.
* stages 2, 3: NMOS gates cmim-coupled from the previous output and biased from VBN (NMOS diode at
  the stage-2/3 density); PMOS gate DC from the centre tap of the stage's own RL pair (local
  common-mode feedback sets the drain voltage); a differential shunt feedback rppd pair ``rf{k}``.
* low-gain mode: across the differential outputs of stages 2 and 3 an NMOS switch ``msw{k}`` (gate on
  GLO) in series with two rppd halves; no DC flows (both ends sit at the same voltage).
* bias: a beta multiplier (L = 1 um) whose source resistor is rppd in series with rsil: the rsil's
  positive TC cancels most of the rise of the core current with temperature (mobility falling hot);
  a start-up branch leaves the zero-current state. The core current is mirrored to VBN (PMOS mirror,
  NMOS diode at Lmin) and, through a long-L NMOS sink mirrored straight from the core diode, to VBP
  (so the VBP diode current does not follow the VBP voltage, which moves with VDD and MOS corner).

Every resistor is a kit rppd, every capacitor a kit cmim; no ideal element is in the block.
"""

from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

from .. import pdk
from ..errors import InfeasibleSpec, ZestError

BUILD = Path(__file__).resolve().parents[2] / "build" / "lna"


def _f(desc: str, **kw):
    return field(metadata={"desc": desc}, **kw)


# --------------------------------------------------------------------------- kit snapping

# rppd: R = A_RPPD * l / (w + 6 nm) + B_RPPD / w, fitted to ngspice (res_typ, 27 C) with
# w = 1 um, l = 2 um -> 583.8 ohm and l = 10 um -> 2639.2 ohm (calibrate_rppd() re-derives them).
A_RPPD = 258.47          # ohm per square (effective)
B_RPPD = 69.98e-6        # ohm * m, both heads together
CMIM_AREA = 1.5e-3       # F/m2 (cap_typ cap_carea 1.5 fF/um2)
CMIM_PERIM = 40e-12      # F/m  (CJSW 40 aF/um)
W_FINGER_TARGET = 2.5e-6


def snap(x: float) -> float:
    return round(round(x / pdk.GRID) * pdk.GRID, 12)


def rppd_r(w: float, l: float) -> float:
    return A_RPPD * l / (w + 6e-9) + B_RPPD / w


def rppd_l(r: float, w: float) -> float:
    """Length (snapped) of an rppd of width w that gives r ohm; at least 0.5 um."""
    l = (r - B_RPPD / w) * (w + 6e-9) / A_RPPD
    return max(snap(l), 0.5e-6)


# rsil (silicided poly, 7 ohm/sq typical): R = A_RSIL * l / (w + 10 nm) + B_RSIL / w (kit model head term)
A_RSIL = 7.0
B_RSIL = 9e-6


def rsil_r(w: float, l: float) -> float:
    return A_RSIL * l / (w + 10e-9) + B_RSIL / w


def rsil_l(r: float, w: float) -> float:
    return max(snap((r - B_RSIL / w) * (w + 10e-9) / A_RSIL), 0.5e-6)


@dataclass(frozen=True)
class Mos:
    """One MOS device (kit x-instance): W is the total width over all fingers."""

    kind: str = _f("'nmos' or 'pmos'")
    w: float = _f("total width, m (= ng * width per finger)")
    l: float = _f("length, m")
    ng: int = _f("number of fingers")
    m: int = _f("multiplier", default=1)

    @property
    def model(self) -> str:
        return pdk.NMOS if self.kind == "nmos" else pdk.PMOS

    @classmethod
    def make(cls, kind: str, w: float, l: float = pdk.L_MIN, wf: float = W_FINGER_TARGET) -> "Mos":
        ng = max(1, math.ceil(w / wf - 1e-9))
        wfin = max(snap(w / ng), pdk.W_FINGER_MIN)
        return cls(kind, round(wfin * ng, 12), max(snap(l), pdk.L_MIN), ng)


@dataclass(frozen=True)
class Res:
    """One kit resistor (x-instance, third pin = substrate): rppd, or rsil where a positive TC is wanted."""

    w: float = _f("width, m")
    l: float = _f("length, m")
    kind: str = _f("kit resistor: 'rppd' (TC1 ~ +170 ppm/K) or 'rsil' (TC1 ~ +3100 ppm/K)", default="rppd")

    @property
    def r(self) -> float:
        """Typical resistance (27 C) from the calibrated fit, ohm."""
        return rsil_r(self.w, self.l) if self.kind == "rsil" else rppd_r(self.w, self.l)

    @classmethod
    def make(cls, r: float, w: float = 1e-6, kind: str = "rppd") -> "Res":
        if kind == "rsil":
            return cls(snap(w), rsil_l(r, snap(w)), "rsil")
        return cls(snap(w), rppd_l(r, snap(w)))


@dataclass(frozen=True)
class Cap:
    """One cmim capacitor (kit cap_cmim subckt)."""

    w: float = _f("width, m")
    l: float = _f("length, m")

    @property
    def c(self) -> float:
        return CMIM_AREA * self.w * self.l + CMIM_PERIM * 2 * (self.w + self.l)

    @classmethod
    def make(cls, c: float) -> "Cap":
        side = max(snap(math.sqrt(c / CMIM_AREA)), 5e-6)
        return cls(side, side)


# --------------------------------------------------------------------------- spec and design

@dataclass(frozen=True)
class LnaSpec:
    """The LNA rows of a spec file, SI (dB as is)."""

    gain_min: float = _f("lna.gain: minimum in-band differential voltage gain, dB")
    ripple_max: float = _f("lna.ripple: maximum in-band gain ripple, dB")
    s11_max: float = _f("lna.s11: maximum in-band S11 vs the differential port, dB")
    nf_max: float = _f("lna.nf: maximum NF at f_nf (source referred to T0), dB")
    lowgain_drop_min: float = _f("lna.lowgain_drop: minimum gain reduction in low-gain mode, dB")
    idd_max: float = _f("lna.idd: maximum VDD current, A")
    band_lo: float = _f("lower band edge, Hz", default=3.1e9)
    band_hi: float = _f("upper band edge, Hz", default=5.0e9)
    f_nf: float = _f("NF spot frequency, Hz", default=4e9)
    z_diff: float = _f("differential source/port impedance, ohm", default=100.0)
    t0: float = _f("NF reference temperature, K", default=290.0)
    path: str = _f("spec file", default="")

    @classmethod
    def from_file(cls, spec_path=None) -> "LnaSpec":
        from ..spec import load_spec
        spec = load_spec(spec_path or default_spec_path())
        lim = {r.id: r.limit for r in spec.rows_for("lna")}
        c = spec.conditions
        return cls(gain_min=lim["lna.gain"], ripple_max=lim["lna.ripple"], s11_max=lim["lna.s11"],
                   nf_max=lim["lna.nf"], lowgain_drop_min=lim["lna.lowgain_drop"], idd_max=lim["lna.idd"],
                   band_lo=c.band_lo or 3.1e9, band_hi=c.band_hi or 5e9, f_nf=c.f_nf or 4e9,
                   z_diff=c.z_diff or 100.0, t0=c.nf_t0 or 290.0, path=str(spec.path))


def default_spec_path() -> Path:
    return Path(__file__).resolve().parents[2] / "specs" / "uwb_rx.toml"


@dataclass(frozen=True)
class Knobs:
    """The free design variables the sizing searches over (SI)."""

    wn1: float = _f("stage-1 NMOS total width, m", default=40e-6)
    wp1: float = _f("stage-1 PMOS total width, m", default=40e-6)
    wn2: float = _f("stage-2 NMOS total width, m", default=10e-6)
    wn3: float = _f("stage-3 NMOS total width, m", default=10e-6)
    pr: float = _f("stages 2/3: PMOS width / NMOS width", default=1.0)
    rl1: float = _f("stage-1 RL per side (differential rppd pair, centre-tapped), ohm", default=800.0)
    rl2: float = _f("stage-2 RL per side, ohm", default=1000.0)
    rl3: float = _f("stage-3 RL per side, ohm", default=1000.0)
    rf: float = _f("stage-1 shunt feedback rppd, ohm", default=500.0)
    rf2: float = _f("stage-2 shunt feedback rppd, ohm (0 = none)", default=0.0)
    rf3: float = _f("stage-3 shunt feedback rppd, ohm (0 = none)", default=0.0)
    cfb2: float = _f("stage-2 feedback peaking cmim between the p/n mid-points of Rf2, F (0 = none)", default=0.0)
    cfb3: float = _f("stage-3 feedback peaking cmim between the p/n mid-points of Rf3, F (0 = none)", default=0.0)
    jp1: float = _f("stage-1 PMOS current density, A/m (= stage-1 current / wp1)", default=50.0)
    jn: float = _f("stages 2/3 NMOS current density, A/m", default=50.0)
    iref: float = _f("beta-multiplier reference current (typical), A; fixed (rbias = 1.5 kohm)", default=72e-6)
    rs2: float = _f("stage-2 NMOS source degeneration rppd per side, ohm (0 = none)", default=0.0)
    rs3: float = _f("stage-3 NMOS source degeneration rppd per side, ohm (0 = none)", default=0.0)
    cs2: float = _f("stage-2 cmim between the p/n NMOS sources, F (bypasses rs2 at RF: peaking zero)", default=0.0)
    cs3: float = _f("stage-3 cmim between the p/n NMOS sources, F", default=0.0)
    rhp1: float = _f("stage-1 PMOS gate bias rppd, ohm: with Ccp1 a high-pass near the band that makes the "
                     "current-reuse PMOS add more gm toward the upper band edge (flattens stage 1)", default=20e3)
    kcp1: float = _f("stage-1 PMOS gate coupling cmim, as a multiple of the default (8x gate capacitance)",
                     default=1.0)
    rhp2: float = _f("stage-2 gate bias rppd (NMOS and PMOS gates), ohm: with the coupling cmims it forms a "
                     "high-pass whose slope in band offsets the roll-off of the chain", default=20e3)
    rhp3: float = _f("stage-3 gate bias rppd, ohm", default=20e3)
    fsil: float = _f("fraction of the beta-multiplier resistor made of rsil (positive TC: cancels the "
                     "mobility fall of the core's current when hot); the rest is rppd", default=0.0)
    rvdd: float = _f("rppd from VDD into the beta multiplier's source resistor, ohm (0 = none): lowers the "
                     "reference as VDD rises, cancelling the stages' channel-length modulation", default=0.0)
    sink_long: bool = _f("VBP sink mirrored from the long-L core diode (True) or from VBN at Lmin", default=True)
    rsw: float = _f("low-gain shunt rppd (total, differential) of stages 2/3, ohm", default=300.0)
    wsw: float = _f("low-gain switch NMOS width, m", default=20e-6)


@dataclass(frozen=True)
class LnaDesign:
    """Every device of the LNA (one half listed where the block is differential)."""

    mn: tuple = _f("stage NMOS transconductors 1..3 (per side)")
    mp: tuple = _f("stage PMOS current-reuse loads 1..3 (per side)")
    rl: tuple = _f("RL of each stage: rppd per side, drain to the stage's centre tap (differential load)")
    rf: Res = _f("stage-1 shunt feedback rppd (per side)")
    rfb: tuple = _f("stage-2/3 shunt feedback: rppd per half (two in series per side; None = not fitted)")
    cfb: tuple = _f("stage-2/3 cmim across the p/n mid-points of the feedback (None = not fitted): it shunts "
                    "the feedback at high frequency, so the gain rises there and flattens the band")
    ccp: tuple = _f("cmim: stage input to PMOS gate, stages 1..3 (per side)")
    ccn: tuple = _f("cmim: previous drain to NMOS gate, stages 2, 3 (per side)")
    rb: Res = _f("high-value rppd giving each AC-coupled gate its DC bias")
    msw: tuple = _f("low-gain switches across the outputs of stages 2, 3 (one per stage)")
    rsw: tuple = _f("rppd halves in series with each low-gain switch (two per stage)")
    mb_core: tuple = _f("beta multiplier: NMOS diode, NMOS K x, PMOS pair (long L)")
    rbias: Res = _f("beta multiplier source rppd (sets Iref)")
    mb_out: tuple = _f("bias outputs: PMOS mirror, NMOS diode (VBN, L=Lmin), NMOS sink, PMOS diode (VBP, L=Lmin)")
    mst: tuple = _f("start-up: sense NMOS (gate on the core NMOS diode) and kick NMOS")
    rst: Res = _f("start-up pull-up rppd")
    knobs: Knobs = _f("the search variables this design was built from")
    note: str = _f("how the design was obtained", default="")
    rbp1: Res | None = _f("stage-1 PMOS gate bias rppd (None = rb)", default=None)
    rbhp: tuple = _f("stage-2/3 gate bias rppd (high-pass with the coupling cmims; None = rb)", default=(None, None))
    rsd: tuple = _f("stage-2/3 NMOS source degeneration rppd per side (None = not fitted)", default=(None, None))
    csd: tuple = _f("stage-2/3 cmim between the p/n NMOS sources (None = not fitted): RC-degeneration zero "
                    "that lifts the gain toward the upper band edge", default=(None, None))
    rvdd: Res | None = _f("supply-compensation rppd, VDD to the beta multiplier's source node (None = none)",
                          default=None)
    rbias2: Res | None = _f("rsil part of the beta-multiplier resistor, in series with rbias (None = all rppd)",
                            default=None)

    def to_dict(self) -> dict:
        return asdict(self)

    @classmethod
    def from_dict(cls, d: dict) -> "LnaDesign":
        def conv(key, x):
            if x is None:
                return None
            if isinstance(x, list):
                return tuple(conv(key, y) for y in x)
            if "ng" in x:
                return Mos(**x)
            return Cap(**x) if key.startswith("c") else Res(**x)

        kw = {f.name: conv(f.name, d[f.name]) for f in fields(cls) if f.name not in ("knobs", "note") and f.name in d}
        return cls(**kw, knobs=Knobs(**d["knobs"]), note=d.get("note", ""))

    def save(self, path=None) -> Path:
        path = Path(path or BUILD / "design.json")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=2) + "\n")
        return path

    @classmethod
    def load(cls, path=None) -> "LnaDesign":
        return cls.from_dict(json.loads(Path(path or BUILD / "design.json").read_text()))

    def stage_currents(self) -> tuple[float, float, float]:
        """Design (typical) drain current per side of each stage, A."""
        k = self.knobs
        return (k.jp1 * self.mp[0].w, k.jn * self.mn[1].w, k.jn * self.mn[2].w)


W_BIAS_P = 24e-6     # beta multiplier PMOS width (wide: low VSG, headroom at 1.08 V)
BIAS_K = 4            # beta multiplier width ratio
L_BIAS = 1e-6         # beta multiplier core length
W_BIAS = 10e-6        # beta multiplier NMOS diode width




def _rbias_for(iref: float) -> float:
    # long-channel constant-gm core: Iref = 2 (1 - 1/sqrt(K))^2 / (beta R^2); beta fitted: R = c / sqrt(Iref)
    return RBIAS_C / math.sqrt(iref)


RBIAS_C = 1500.0 * math.sqrt(72e-6)   # ngspice, typical: 1500 ohm gave Iref = 72 uA


CFB_MIN = 40e-15      # a cfb knob below this means "not fitted" (the search runs in log space, never at 0)


def build(k: Knobs, note: str = "") -> LnaDesign:
    """Snap the knobs to kit devices."""
    mn = (Mos.make("nmos", k.wn1), Mos.make("nmos", k.wn2), Mos.make("nmos", k.wn3))
    mp = (Mos.make("pmos", k.wp1), Mos.make("pmos", k.wn2 * k.pr), Mos.make("pmos", k.wn3 * k.pr))
    rl = tuple(Res.make(r, w=2e-6 if r < 1500 else 1e-6) for r in (k.rl1, k.rl2, k.rl3))
    rf = Res.make(k.rf, w=2e-6)
    rfb = tuple(Res.make(r / 2, w=1e-6) if r > 0 else None for r in (k.rf2, k.rf3))
    cfb = tuple(Cap.make(c) if c >= CFB_MIN and r > 0 else None for c, r in ((k.cfb2, k.rf2), (k.cfb3, k.rf3)))
    # coupling caps >= 8x the gate capacitance they drive (about 1.6 fF/um incl. overlaps)
    ccp = tuple(Cap.make(max(8 * 1.6e-9 * m.w * (k.kcp1 if i == 0 else 1.0), 0.05e-12)) for i, m in enumerate(mp))
    ccn = tuple(Cap.make(max(8 * 1.6e-9 * m.w, 0.15e-12)) for m in mn[1:])
    rb = Res.make(20e3, w=0.5e-6)
    rsw = Res.make(k.rsw / 2, w=2e-6)
    msw = (Mos.make("nmos", k.wsw), Mos.make("nmos", k.wsw))
    core = (Mos.make("nmos", W_BIAS, l=L_BIAS, wf=2e-6), Mos.make("nmos", W_BIAS * BIAS_K, l=L_BIAS, wf=2e-6),
            Mos.make("pmos", W_BIAS_P, l=L_BIAS, wf=4e-6))
    out = (Mos.make("pmos", W_BIAS_P, l=L_BIAS, wf=4e-6),                 # mirrors Iref out of the core
           Mos.make("nmos", k.iref / k.jn, wf=2e-6),                   # VBN diode (stage 2/3 density)
           # VBP sink: mirrored from the core's long-L NMOS diode (high output resistance: its current does
           # not follow the VBP voltage, which moves with VDD and the MOS corner)
           Mos.make("nmos", W_BIAS, l=L_BIAS, wf=2e-6) if k.sink_long else Mos.make("nmos", k.iref / k.jn, wf=2e-6),
           Mos.make("pmos", k.iref / k.jp1, wf=2e-6))                  # VBP diode (stage-1 PMOS density)
    return LnaDesign(mn=mn, mp=mp, rl=rl, rf=rf, rfb=rfb, cfb=cfb, ccp=ccp, ccn=ccn, rb=rb, msw=msw, rsw=(rsw, rsw),
                     mb_core=core, rbias=Res.make(_rbias_for(k.iref) * (1 - k.fsil), w=1e-6), mb_out=out,
                     rbp1=Res.make(k.rhp1, w=1e-6) if abs(k.rhp1 - 20e3) > 1 else None,
                     rbhp=tuple(Res.make(r, w=1e-6) if abs(r - 20e3) > 1 else None for r in (k.rhp2, k.rhp3)),
                     rsd=tuple(Res.make(r, w=4e-6) if r > 0 else None for r in (k.rs2, k.rs3)),
                     csd=tuple(Cap.make(c) if c > 0 and r > 0 else None for c, r in ((k.cs2, k.rs2), (k.cs3, k.rs3))),
                     rvdd=Res.make(k.rvdd, w=0.5e-6) if k.rvdd > 0 else None,
                     rbias2=Res.make(_rbias_for(k.iref) * k.fsil, w=0.5e-6, kind="rsil") if k.fsil > 0 else None,
                     mst=(Mos.make("nmos", 4e-6), Mos.make("nmos", 0.5e-6, l=1e-6)), rst=Res.make(200e3, w=0.5e-6),
                     knobs=k, note=note)


# --------------------------------------------------------------------------- netlists

def _um(x: float) -> str:
    return f"{x * 1e6:.4g}u"


def devices(d: LnaDesign, fault: dict | None = None) -> list[dict]:
    """Flat device list: {name, kind (mos/res/cap), nodes, dev}. `fault` plants a defect for tests:
    {'rf_scale': 0.5} scales Rf, {'mn1_scale': 0.25} scales the stage-1 NMOS width."""
    fault = fault or {}
    out = []

    def mos(name, nodes, m: Mos):
        out.append({"name": name, "kind": "mos", "nodes": nodes, "dev": m})

    def res(name, a, b, r: Res):
        out.append({"name": name, "kind": "res", "nodes": [a, b], "dev": r})

    def cap(name, a, b, c: Cap):
        out.append({"name": name, "kind": "cap", "nodes": [a, b], "dev": c})

    rf = d.rf if "rf_scale" not in fault else Res.make(d.rf.r * fault["rf_scale"], w=d.rf.w)
    mn = list(d.mn)
    if "mn1_scale" in fault:
        mn[0] = Mos.make("nmos", mn[0].w * fault["mn1_scale"])
    for s, pin_in, pin_out in (("p", "INP", "OUTP"), ("n", "INN", "OUTN")):
        ins = [pin_in, f"d1{s}", f"d2{s}"]
        outs = [f"d1{s}", f"d2{s}", pin_out]
        for k in range(3):
            gp = f"gp{k + 1}{s}"
            if k == 0:
                gn = pin_in
            else:
                gn = f"gn{k + 1}{s}"
                cap(f"ccn{k + 1}{s}", ins[k], gn, d.ccn[k - 1])
                res(f"rbn{k + 1}{s}", gn, "vbn", d.rbhp[k - 1] or d.rb)
            src = "VSS"
            if k > 0 and d.rsd[k - 1] is not None:
                src = f"sn{k + 1}{s}"
                res(f"rs{k + 1}{s}", src, "VSS", d.rsd[k - 1])
                if s == "n" and d.csd[k - 1] is not None:
                    cap(f"cs{k + 1}", f"sn{k + 1}p", f"sn{k + 1}n", d.csd[k - 1])
            mos(f"mn{k + 1}{s}", [outs[k], gn, src, "VSS"], mn[k])
            mos(f"mp{k + 1}{s}", [outs[k], gp, "VDD", "VDD"], d.mp[k])
            cap(f"ccp{k + 1}{s}", ins[k], gp, d.ccp[k])
            # stage 1: PMOS gate biased from VBP (sets the stage-1 current); stages 2/3: from the
            # centre tap of their own RL pair (local common-mode feedback: sets the drain voltage)
            res(f"rbp{k + 1}{s}", gp, "vbp" if k == 0 else f"ct{k + 1}", (d.rbp1 or d.rb) if k == 0 else (d.rbhp[k - 1] or d.rb))
            res(f"rl{k + 1}{s}", outs[k], f"ct{k + 1}", d.rl[k])
            if k > 0 and d.rfb[k - 1] is not None:
                res(f"rf{k + 1}a{s}", outs[k], f"fm{k + 1}{s}", d.rfb[k - 1])
                res(f"rf{k + 1}b{s}", f"fm{k + 1}{s}", ins[k], d.rfb[k - 1])
                if s == "n" and d.cfb[k - 1] is not None:
                    cap(f"cfb{k + 1}", f"fm{k + 1}p", f"fm{k + 1}n", d.cfb[k - 1])
        res(f"rf{s}", f"d1{s}", pin_in, rf)
    for k, (a, b) in enumerate((("d2p", "d2n"), ("OUTP", "OUTN"))):
        res(f"rsw{k + 2}p", a, f"sw{k + 2}a", d.rsw[k])
        mos(f"msw{k + 2}", [f"sw{k + 2}a", "GLO", f"sw{k + 2}b", "VSS"], d.msw[k])
        res(f"rsw{k + 2}n", f"sw{k + 2}b", b, d.rsw[k])
    # bias: constant-gm beta multiplier (long L), Iref out through a PMOS mirror
    n1, n2, pc = d.mb_core
    mos("mbn1", ["vbc", "vbc", "VSS", "VSS"], n1)
    mos("mbn2", ["vpc", "vbc", "vbs", "VSS"], n2)
    if d.rvdd is not None:
        res("rvdd", "VDD", "vbs", d.rvdd)
    if d.rbias2 is not None:
        res("rbias", "vbs", "vbs2", d.rbias)
        res("rbias2", "vbs2", "VSS", d.rbias2)
    else:
        res("rbias", "vbs", "VSS", d.rbias)
    mos("mbp1", ["vpc", "vpc", "VDD", "VDD"], pc)
    mos("mbp2", ["vbc", "vpc", "VDD", "VDD"], pc)
    po, ndio, nsink, pdio = d.mb_out
    mos("mbp3", ["vbn", "vpc", "VDD", "VDD"], po)
    mos("mbn3", ["vbn", "vbn", "VSS", "VSS"], ndio)
    mos("mbn4", ["vbp", "vbc" if nsink.l > pdk.L_MIN + 1e-9 else "vbn", "VSS", "VSS"], nsink)
    mos("mbp4", ["vbp", "vbp", "VDD", "VDD"], pdio)
    # start-up: vst high while vbc is low -> mst2 pulls vpc down
    res("rst", "VDD", "vst", d.rst)
    mos("mst1", ["vst", "vbc", "VSS", "VSS"], d.mst[0])
    mos("mst2", ["vpc", "vst", "vbc", "VSS"], d.mst[1])
    return out


PINS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS", "GLO")


def _lines(d: LnaDesign, cdl: bool, fault=None) -> list[str]:
    lines = []
    for item in devices(d, fault):
        dev, n = item["dev"], item["nodes"]
        if item["kind"] == "mos":
            pre = "M" if cdl else "x"
            lines.append(f"{pre}{item['name']} {' '.join(n)} {dev.model} w={_um(dev.w)} l={_um(dev.l)} "
                         f"ng={dev.ng} m={dev.m}")
        elif item["kind"] == "res":
            pre, sub = ("R", "VSS") if cdl else ("x", "VSS")
            lines.append(f"{pre}{item['name']} {n[0]} {n[1]} {sub} {dev.kind} w={_um(dev.w)} l={_um(dev.l)} b=0 m=1")
        else:
            pre = "C" if cdl else "x"
            lines.append(f"{pre}{item['name']} {n[0]} {n[1]} cap_cmim w={_um(dev.w)} l={_um(dev.l)} m=1")
    return lines


def render(d: LnaDesign, view: str = "spice", fault=None) -> str:
    import jinja2
    from ..spice.runner import TEMPLATE_DIR
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    tpl = env.get_template("lna_subckt.spice.j2" if view == "spice" else "lna_subckt.cdl.j2")
    return tpl.render(pins=" ".join(PINS), lines=_lines(d, view == "cdl", fault), d=d)


def write_netlists(d: LnaDesign, out_dir=None) -> tuple[Path, Path]:
    out = Path(out_dir or BUILD)
    out.mkdir(parents=True, exist_ok=True)
    sp, cdl = out / "lna.spice", out / "lna.cdl"
    sp.write_text(render(d, "spice"))
    cdl.write_text(render(d, "cdl"))
    return sp, cdl


# --------------------------------------------------------------------------- sizing

# Search space: knob -> (low, high); searched in log space.
SEARCH = {"wn1": (15e-6, 120e-6), "wp1": (15e-6, 160e-6), "wn2": (4e-6, 60e-6), "wn3": (4e-6, 60e-6),
          "pr": (0.8, 5.0), "rl1": (150.0, 3000.0), "rl2": (100.0, 3000.0), "rl3": (100.0, 3000.0),
          "rf": (150.0, 2000.0), "rf2": (300.0, 20000.0), "rf3": (300.0, 20000.0), "jn": (5.0, 60.0),
          "jp1": (5.0, 60.0), "cfb2": (10e-15, 1e-12), "cfb3": (10e-15, 1e-12), "fsil": (0.05, 1.0),
          "rhp1": (100.0, 20e3), "kcp1": (0.2, 1.0)}
# Margins are normalised by these scales before they are combined (1 unit = "as bad as").
SCALE = {"lna.gain": 1.0, "lna.ripple": 1.0, "lna.s11": 1.0, "lna.nf": 0.5, "lna.lowgain_drop": 1.0,
         "lna.idd": 0.5e-3, "stability": 0.5}
PEAKING_MAX = 1.0     # dB: out-of-band gain peaking allowed above the in-band maximum (stability margin)
# The worst corners of the 81-corner grid (found by sign-off runs): low current and low gain at
# ss/wcs/1.08 V/-40 C, hot noise at ss/bcs/1.08 V/85 C, highest current at ff/bcs/1.32 V/85 C.
WORST_CORNERS = (pdk.Corner("mos_ss", "res_wcs", 1.08, -40.0), pdk.Corner("mos_ss", "res_bcs", 1.08, 85.0),
                 pdk.Corner("mos_ff", "res_bcs", 1.32, 85.0))
SIZING_CORNERS = (pdk.TYPICAL, pdk.SLOW_HOT, pdk.FAST_COLD) + WORST_CORNERS


def margins(spec: LnaSpec, rows: dict) -> dict:
    lim = {"lna.gain": (spec.gain_min, 1), "lna.ripple": (spec.ripple_max, -1), "lna.s11": (spec.s11_max, -1),
           "lna.nf": (spec.nf_max, -1), "lna.lowgain_drop": (spec.lowgain_drop_min, 1),
           "lna.idd": (spec.idd_max, -1)}
    return {k: sign * (rows[k] - l) for k, (l, sign) in lim.items() if k in rows}


def _cost(spec, results, target=0.5) -> tuple[float, float, dict]:
    """(cost, worst normalised margin, worst margin per row) over the corners."""
    worst = {}
    for r in results:
        for k, m in margins(spec, r.rows).items():
            worst[k] = min(worst.get(k, math.inf), m)
        if "peaking_db" in r.info:
            worst["stability"] = min(worst.get("stability", math.inf), PEAKING_MAX - r.info["peaking_db"])
    norm = {k: worst[k] / SCALE[k] for k in worst}
    short = sum(max(0.0, target - v) ** 2 for v in norm.values())
    return short - 0.05 * min(norm.values()), min(norm.values()), worst


def initial_knobs(spec: LnaSpec) -> Knobs:
    """Start point from the gm/ID tables and the hand equations (docs in docs/lna.md):
    stage 1 carries ~2/3 of the budget in a current-reuse pair (NMOS gm/ID ~ 8, PMOS ~ 6), Rf from
    the match Rin ~ (Rf + RL') / (1 + gm RL') = 50 ohm, stages 2/3 at gm/ID ~ 7 with RL chosen for
    ~ (gain - A1) / 2 each."""
    from ..gmid import GmIdTable
    budget = min(spec.idd_max * 0.8, 8e-3)
    i1 = budget * 0.62 / 2
    i23 = budget * 0.16 / 2
    try:
        t = GmIdTable.load()
        n1 = t.lookup("nmos", pdk.L_MIN, 8.0, 0.6)
        p1 = t.lookup("pmos", pdk.L_MIN, 6.0, 0.5)
        n2 = t.lookup("nmos", pdk.L_MIN, 7.0, 0.5)
        wn1, wp1, wn2 = n1.width_for(i1), p1.width_for(i1), n2.width_for(i23)
        gm1 = 8.0 * i1 + 6.0 * i1
    except Exception:  # noqa: BLE001 - tables missing: fall back to typical densities
        wn1, wp1, wn2, gm1 = i1 / 40.0, i1 / 30.0, i23 / 25.0, 14 * i1
    # match: Rin = (Rf + Rl) / (1 + gm Rl) = Rs/2 (per side); pick Rl = 3/gm, solve Rf
    rl1 = 3.0 / gm1
    rf = max(50.0 * (1 + gm1 * rl1) - rl1, 150.0)
    clip = lambda k, v: min(max(v, SEARCH[k][0]), SEARCH[k][1])
    return Knobs(wn1=clip("wn1", wn1), wp1=clip("wp1", wp1), wn2=clip("wn2", wn2), wn3=clip("wn3", wn2),
                 pr=2.5, rl1=clip("rl1", rl1), rl2=500.0, rl3=600.0, rf=clip("rf", rf), rf2=3000.0, rf3=3000.0,
                 cfb2=80e-15, cfb3=80e-15,
                 jn=clip("jn", i23 / wn2), jp1=clip("jp1", i1 / wp1))


def _evaluate(spec, knobs_list, corners, build_dir, fast=True):
    from concurrent.futures import ThreadPoolExecutor
    from ..benches import lna as B

    def one(i):
        try:
            res = B.run(build(knobs_list[i]), spec, corners, build_dir=build_dir, tag=f"_s{i}", workers=2,
                        lowgain=not fast)
            return _cost(spec, res) + (res,)
        except ZestError:
            return (math.inf, -math.inf, {}, None)

    with ThreadPoolExecutor(max_workers=max(1, min(len(knobs_list), 4))) as pool:
        return list(pool.map(one, range(len(knobs_list))))


def size(spec: LnaSpec | None = None, *, budget_s: float = 270.0, build_dir=None, seed: int = 1,
         out_dir=None, log=print, start: Knobs | None = None, strict: bool = True) -> LnaDesign:
    """Spec -> sized design: hand start point, then a parallel coordinate/random search with ngspice at
    typical, slow-hot and fast-cold (worst-case margins). Writes design.json and the netlists.
    Raises InfeasibleSpec naming the binding row when the best design still misses a row (strict=True);
    the best-effort design is written to design_best_effort.json in any case (design.json only when
    it meets every row at the sizing corners, or strict=False). `start` may be Knobs or 'resume'
    (continue from the last design_best_effort.json / design.json)."""
    import random
    import time
    spec = spec or LnaSpec.from_file()
    rng = random.Random(seed)
    bdir = Path(build_dir) if build_dir else BUILD.parent
    t0 = time.perf_counter()
    out = Path(out_dir) if out_dir else BUILD
    if start == "resume":
        prev = out / "design_best_effort.json"
        start = Knobs(**json.loads((prev if prev.is_file() else out / "design.json").read_text())["knobs"])
    best = start or initial_knobs(spec)
    if best.cfb2 <= 0 or best.cfb3 <= 0 or best.fsil <= 0:  # log-space search needs a non-zero start
        best = replace(best, cfb2=best.cfb2 or 20e-15, cfb3=best.cfb3 or 20e-15, fsil=best.fsil or 0.5)
    (bc, bm, bw, _), = _evaluate(spec, [best], SIZING_CORNERS, bdir)
    log(f"lna size: start  cost={bc:.3f}  worst margin={bm:+.2f}  {_fmt_worst(bw)}")
    step = 0.35
    it = 0
    while time.perf_counter() - t0 < budget_s and step > 0.03:
        it += 1
        cands = []
        for _ in range(8):
            kv = asdict(best)
            for name in rng.sample(sorted(SEARCH), rng.choice((1, 2, 3))):
                lo, hi = SEARCH[name]
                kv[name] = min(max(kv[name] * math.exp(rng.gauss(0, step)), lo), hi)
            cands.append(Knobs(**kv))
        res = _evaluate(spec, cands, SIZING_CORNERS, bdir)
        i = min(range(len(res)), key=lambda j: res[j][0])
        if res[i][0] < bc:
            best, bc, bm, bw = cands[i], res[i][0], res[i][1], res[i][2]
            log(f"lna size: it {it:2d}  cost={bc:.3f}  worst margin={bm:+.2f}  {_fmt_worst(bw)}")
        else:
            step *= 0.85
    # low-gain switch: widen/lower the shunt until the drop holds at the sizing corners
    design = _fit_lowgain(spec, best, bdir, log)
    (bc, bm, bw, _), = _evaluate(spec, [design.knobs], SIZING_CORNERS, bdir, fast=False)
    note = (f"sized by zest-sizer in {time.perf_counter() - t0:.0f} s, {it} search iterations; "
            f"worst margins at typ/slow-hot/fast-cold: {_fmt_worst(bw)}")
    design = replace(design, note=note)
    log(f"lna size: done   {note}")
    failing = {k: v for k, v in bw.items() if v < 0}
    design.save(out / "design_best_effort.json")
    if failing and strict:
        k = min(failing, key=lambda x: failing[x] / SCALE[x])
        raise InfeasibleSpec(f"no LNA of this topology found that meets {k} (short by {-failing[k]:.3g} at the "
                             f"sizing corners; all shortfalls: {_fmt_worst(failing)})",
                             where=spec.path, fix=f"relax {k} or the rows it trades against (gain, idd)")
    design.save(out / "design.json")
    write_netlists(design, out)
    return design


def _fit_lowgain(spec, k: Knobs, bdir, log) -> LnaDesign:
    from ..benches import lna as B
    kv = asdict(k)
    for rsw, wsw in ((300.0, 20e-6), (200.0, 30e-6), (120.0, 40e-6), (60.0, 60e-6), (30.0, 80e-6)):
        kv.update(rsw=rsw, wsw=wsw)
        d = build(Knobs(**kv))
        res = B.run(d, spec, SIZING_CORNERS, build_dir=bdir, tag="_lg", lowgain=True)
        drop = min(r.rows["lna.lowgain_drop"] for r in res)
        if drop >= spec.lowgain_drop_min + 1.0:
            log(f"lna size: low-gain switch rsw={rsw:g} ohm, wsw={wsw * 1e6:g} um -> drop >= {drop:.1f} dB")
            return d
    return d


def _fmt_worst(w: dict) -> str:
    return " ".join(f"{k.split('.')[-1]}={v * 1e3 if k == 'lna.idd' else v:+.2f}" for k, v in w.items())


def size_main(spec_path=None, budget_s: float = 270.0, resume: bool = False) -> int:
    """For `zest-sizer size lna [--spec FILE]`: size, write design.json + netlists, print the timing.
    Returns 0 on success, 1 when the spec is infeasible (message names the binding row)."""
    import sys
    import time
    t0 = time.perf_counter()
    try:
        d = size(LnaSpec.from_file(spec_path), budget_s=budget_s, start="resume" if resume else None)
    except InfeasibleSpec as exc:
        print(f"error: {exc.message()}", file=sys.stderr)
        return 1
    print(f"lna: sized in {time.perf_counter() - t0:.0f} s -> {BUILD / 'design.json'}, {BUILD / 'lna.spice'}, "
          f"{BUILD / 'lna.cdl'}")
    print(d.note)
    return 0


# --------------------------------------------------------------------------- committed knobs

def write_knobs(design: LnaDesign, spec: LnaSpec, path) -> Path:
    """Write the sizing result as a small JSON of design variables (the Knobs, not a simulation output),
    with the spec limits it was sized for, so tests can rebuild the design without re-running the search."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lim = {"lna.gain": spec.gain_min, "lna.ripple": spec.ripple_max, "lna.s11": spec.s11_max,
           "lna.nf": spec.nf_max, "lna.lowgain_drop": spec.lowgain_drop_min, "lna.idd": spec.idd_max}
    doc = {"spec": Path(spec.path).name, "limits": lim, "note": design.note, "knobs": asdict(design.knobs)}
    path.write_text(json.dumps(doc, indent=2) + "\n")
    return path


def read_knobs(path) -> tuple[Knobs, dict]:
    """(Knobs, the spec limits they were sized for) from a write_knobs() file."""
    doc = json.loads(Path(path).read_text())
    return Knobs(**doc["knobs"]), doc["limits"]


def main(argv=None) -> int:
    """python -m zest_sizer.blocks.lna [--spec FILE] [--budget S] [--resume | --start KNOBS.json]
    [--write-knobs OUT.json]: size, write build/lna/design.json + netlists, and optionally the knobs JSON."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m zest_sizer.blocks.lna")
    ap.add_argument("--spec", default=None)
    ap.add_argument("--budget", type=float, default=270.0)
    ap.add_argument("--start", default=None, help="knobs JSON (write_knobs format) to start from")
    ap.add_argument("--out-dir", default=None)
    ap.add_argument("--write-knobs", default=None)
    a = ap.parse_args(argv)
    spec = LnaSpec.from_file(a.spec)
    start = read_knobs(a.start)[0] if a.start else None
    try:
        d = size(spec, budget_s=a.budget, start=start, out_dir=a.out_dir)
    except InfeasibleSpec as exc:
        print(f"error: {exc.message()}", file=sys.stderr)
        return 1
    if a.write_knobs:
        print(f"lna: knobs -> {write_knobs(d, spec, a.write_knobs)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
