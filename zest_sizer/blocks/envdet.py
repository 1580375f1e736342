"""Envelope detector for the UWB receiver (IHP SG13G2, 1.2 V): topology, sizing and netlists.

Topology (the paper's Fig. 5 idea, ported to 1.2 V and drawn for this tool)
---------------------------------------------------------------------------
Pins, in order: ``INP INN OUTP OUTN VDD VSS``.  The output is **differential**: v(OUTP)-v(OUTN)
rises with the envelope; with no signal it is the static offset (ideally 0).

* **Squarer (differential input).**  INP and INN are AC-coupled (cmim ``cinp/cinn``: top plate on the pin,
  bottom plate with its larger substrate capacitance on the gate side) to the gates
  ``gp/gn`` of the squaring pair ``msq1/msq2`` (drains tied at ``s1``).  For v = a sin(wt) on the two
  gates in opposite phase the linear terms cancel and the common drain current rises by I''a^2/2: the
  envelope.  A replica ``msq34`` of twice the squarer's width (gate on the quiet bias ``vg``, drain ``s2``;
  drawn as two halves msq3/msq4 flanking the pair, common centroid) carries the same static current.
  The gates are biased from ``vg`` through rppd resistors ``rgp/rgn`` (10 kohm: with the 0.2 pF coupling
  cap a high-pass far below the carrier, and a rectified shift of the gate level decays within the burst
  window).  The input cap and the squarer's width set the load on the LNA (C_IN_MAX).  ``vg`` is a diode ``mdq`` at the
  squarer's current density, filtered by ``rvg/cvg``.  Cascodes ``mc1/mc2`` (gate ``vcas`` from the
  diode ``mdk`` over ``rcs``) fix the squarers' VDS and isolate the detection nodes.
* **Active load with parallel Rf.**  PMOS ``mpl1/mpl2`` load ``d1``/``d2``; their gates sit at the
  middle node ``ct`` of two rppd ``rf1/rf2`` between d1 and d2.  For the common mode the PMOS are diodes
  (the DC level is VDD - VSG whatever Rf is), for the difference ct is a virtual ground and the load is
  Rf || ro: the detection gain is set by Rf independently of the DC bias.
* **Gain after detection.**  ``n_gain`` identical AC-coupled NMOS differential stages (cmim ``cc*``,
  gate bias rppd ``rb*`` from ``vc1``, pair ``ma*``, rppd loads ``rl*``, tail ``mt*``), then one
  PMOS stage with a large pair (``mb*``, loads ``rlb*`` to VSS, tail ``mtb``, gate bias ``vc2``).
  AC coupling blocks every offset before the last stage; only the last stage's own offset (a large,
  well-matched PMOS pair at low gain) reaches the static output.  ``vc1``/``vc2`` come from replica
  stacks (a diode at the pair's density over an rppd that sets the tail's VDS).
* **Rout/Cout low-pass** (rppd ``rop/ron``, cmim ``cop/con`` to VSS) removes the carrier ripple.
* **Bias.**  A weak-inversion beta multiplier (``mba`` diode, ``mbb`` K times wider with rppd ``rs``,
  PMOS mirror ``mpa/mpb``): its gm = ln K / Rs tracks 1/R of the same rppd layer as every load, so each
  stage's gm*R holds over corners (constant-gm bias).  Start-up: a long, weak PMOS ``msu3`` (gate on VSS)
  pulls ``nsu`` up, ``msu2`` pulls ``vbp`` down until ``msu1`` (gate on ``vbn``) pulls ``nsu`` low again.

No ideal element is in the block: every R is a kit rppd, every C a kit cmim, every transistor a kit lv MOS
(sg13_lv_nmos / sg13_lv_pmos).  NMOS bulks and resistor substrate pins are VSS, PMOS bulks VDD.  Every
resistor is drawn as an odd number of straight series pieces (b = 0) of at most 12 um, folded into a
serpentine, so the value the model computes from (w, l) of each piece is the value the layout holds.
"""

from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, field, fields, replace
from pathlib import Path

from .. import pdk
from ..errors import SizingNotFound, ZestError
from ..paths import block_dir, build_root

ROOT = Path(__file__).resolve().parents[2]
SPEC_DEFAULT = ROOT / "specs" / "uwb_rx.toml"
PINS = ("INP", "INN", "OUTP", "OUTN", "VDD", "VSS")


def build_folder() -> Path:
    """<build>/envdet (zest_sizer.paths: the --build folder of this run)."""
    return block_dir("envdet")


def _f(desc: str, **kw):
    return field(metadata={"desc": desc}, **kw)


def snap(x: float) -> float:
    """Round to the kit's 5 nm grid."""
    return round(round(x / pdk.GRID) * pdk.GRID, 12)


# --------------------------------------------------------------------------- resistor calibration

# R(w, l) = RSQ * l / (w + DW) + REND / w for a straight resistor (b = 0); DW is the kit model's width
# offset.  RSQ and REND are fitted per resistor type to one ngspice op (res_typ, 27 C) by calibrate().
RES_DW = 6e-9
RES_TYPES = ("rppd",)
RES_SEG_MAX = 12e-6      # longer resistors are drawn as an odd number of series segments of at most this length
_CAL: dict | None = None


def calibrate(build_dir: Path | None = None, force: bool = False) -> dict:
    """Fit RSQ (ohm/sq) and REND (ohm*m) of rppd from one ngspice op of two lengths."""
    global _CAL
    path = build_folder() / "res_cal.json"
    if _CAL is not None and not force:
        return _CAL
    if path.is_file() and not force:
        cal = json.loads(path.read_text())
        if set(RES_TYPES) <= set(cal) and "rhigh" not in cal:
            _CAL = cal
            return _CAL
    from ..spice.runner import Deck, Runner

    w, l1, l2 = 1e-6, 2e-6, 20e-6
    lines = ["* resistor calibration (zest-sizer envdet)"]
    for i, kind in enumerate(RES_TYPES):
        lines += [f"v{kind}1 a{i} 0 1", f"x{kind}1 a{i} 0 0 {kind} w={w} l={l1} b=0 m=1",
                  f"v{kind}2 b{i} 0 1", f"x{kind}2 b{i} 0 0 {kind} w={w} l={l2} b=0 m=1"]
    lines += [".op", ".end", ""]
    res = Runner(build_dir or build_root()).run(Deck("envdet_rescal", "\n".join(lines)))
    cal = {"w": w, "l1": l1, "l2": l2}
    for kind in RES_TYPES:
        r1 = 1.0 / abs(float(res.trace(f"i(v{kind}1)")[0]))
        r2 = 1.0 / abs(float(res.trace(f"i(v{kind}2)")[0]))
        rsq = (r2 - r1) / ((l2 - l1) / (w + RES_DW))
        cal[kind] = {"rsq": rsq, "rend": (r1 - rsq * l1 / (w + RES_DW)) * w, "r1": r1, "r2": r2}
    _CAL = cal
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(cal, indent=2))
    return cal


def res_value(kind: str, w: float, l: float) -> float:
    """Resistance of one straight rppd piece (typical, 27 C)."""
    c = calibrate()[kind]
    return c["rsq"] * l / (w + RES_DW) + c["rend"] / w


def res_length(r: float, w: float) -> float:
    """Length of one straight rppd piece of resistance r and width w."""
    c = calibrate()["rppd"]
    return (r - c["rend"] / w) * (w + RES_DW) / c["rsq"]


# --------------------------------------------------------------------------- devices

W_FINGER_MAX = 2.5e-6      # finger width of RF devices
W_FINGER_BIG = 4e-6        # finger width of bias and tail devices


@dataclass(frozen=True)
class Mos:
    """A kit lv MOSFET; w is the total width over ng fingers (w/ng on the grid, >= 0.15 um)."""

    kind: str = _f("'nmos' or 'pmos'")
    w: float = _f("total width over all fingers, m")
    l: float = _f("gate length, m")
    ng: int = _f("number of gate fingers")

    @property
    def model(self) -> str:
        return pdk.NMOS if self.kind == "nmos" else pdk.PMOS

    @classmethod
    def of(cls, kind: str, w: float, l: float, wf_max: float = W_FINGER_MAX, even: bool = True) -> "Mos":
        ng = max(1, math.ceil(w / wf_max - 1e-9))
        if even and ng % 2:
            ng += 1
        wf = max(snap(w / ng), pdk.W_FINGER_MIN)
        return cls(kind, round(wf * ng, 12), max(snap(l), pdk.L_MIN), ng)

    def describe(self) -> str:
        return f"{self.kind} W={self.w * 1e6:.3f}u L={self.l * 1e6:.3f}u ng={self.ng}"

    def diffusion(self) -> dict[str, float]:
        """Source/drain areas and perimeters (m2, m) of the kit PCell drawn with ng fingers (ng even, sources at
        both ends): inner S/D stripes 0.38 um between gates, end stripes 0.34 um, as KLayout-PEX reads them
        back.  The kit model defaults them to 0, which would drop every junction capacitance."""
        wf, ng = self.w / self.ng, self.ng
        inner, edge = 0.38e-6, 0.34e-6
        ad = ng * 0.5 * inner * wf
        pd = ng * (inner + wf)
        as_ = (ng - 2) * 0.5 * inner * wf + 2 * edge * wf
        ps = (ng - 2) * (inner + wf) + 2 * 2 * (edge + wf)
        return {"as": as_, "ad": ad, "ps": ps, "pd": pd}


@dataclass(frozen=True)
class Res:
    """A kit rppd drawn as `segments` equal straight series pieces (b=0), each w x l_segment <= 12 um; the
    layout folds them into a serpentine, the netlists name the pieces <name>_s1.. (nodes <name>_m1..)."""

    w: float = _f("width, m")
    l_segment: float = _f("length of one piece, m")
    segments: int = _f("series pieces (odd: the two ends sit at opposite ends of the serpentine)", default=1)
    kind: str = _f("kit device (always 'rppd')", default="rppd")

    @property
    def l(self) -> float:
        return self.l_segment * self.segments

    @property
    def r(self) -> float:
        return self.segments * res_value(self.kind, self.w, self.l_segment)

    @classmethod
    def of(cls, r: float, w: float = 1e-6) -> "Res":
        w = snap(w)
        n = max(1, math.ceil(res_length(r, w) / RES_SEG_MAX - 1e-9))
        if n % 2 == 0:
            n += 1
        lseg = res_length(r / n, w)
        return cls(w, max(snap(lseg), 0.5e-6), n)

    def describe(self) -> str:
        seg = f" = {self.segments} x {self.l_segment * 1e6:.2f}u" if self.segments > 1 else ""
        return f"rppd w={self.w * 1e6:.2f}u l={self.l * 1e6:.2f}u{seg} ({self.r / 1e3:.2f} kohm)"


@dataclass(frozen=True)
class Cap:
    """A kit cmim capacitor (square)."""

    w: float = _f("width, m")
    l: float = _f("length, m")

    @property
    def c(self) -> float:
        return pdk.cmim_density() * self.w * self.l

    @classmethod
    def of(cls, c: float) -> "Cap":
        side = max(snap(math.sqrt(c / pdk.cmim_density())), 5e-6)
        return cls(side, side)

    def describe(self) -> str:
        return f"cmim {self.w * 1e6:.2f}u x {self.l * 1e6:.2f}u ({self.c * 1e15:.0f} fF)"


# --------------------------------------------------------------------------- spec

@dataclass(frozen=True)
class EnvDetSpec:
    """The envdet rows of a spec file (SI), plus the bench's input amplitude read from the vout row."""

    vout_min: float = _f("envdet.vout: minimum burst envelope at the output, V")
    rise_max: float = _f("envdet.rise: maximum 10-90 % rise of the envelope, s")
    idd_max: float = _f("envdet.idd: maximum VDD current, A")
    offset_max: float = _f("envdet.offset_sigma: maximum MC sigma of the static differential output, V")
    vin_pp: float = _f("differential peak-to-peak input of the burst as the vout row states it ('N mVpp'), V")
    a_side: float = _f("sine peak per input side used by the bench, V: Vpp/4 (opposite phases)")
    f_carrier: float = _f("burst carrier, Hz", default=4e9)
    t_burst: float = _f("burst length, s", default=2e-9)
    source: str = _f("spec file the rows came from", default="")

    @classmethod
    def from_file(cls, path: Path | str = SPEC_DEFAULT) -> "EnvDetSpec":
        from ..spec import load_spec

        spec = load_spec(path)
        rows = {r.id: r for r in spec.rows_for("envdet")}
        need = ["envdet.vout", "envdet.rise", "envdet.idd", "envdet.offset_sigma"]
        missing = [k for k in need if k not in rows]
        if missing:
            raise ZestError(f"spec lacks rows {missing}", where=str(path))
        vout = rows["envdet.vout"]
        m = re.search(r"([0-9.]+)\s*mVpp", vout.title + " " + vout.definition)
        if not m:
            raise ZestError("envdet.vout row states no input amplitude ('N mVpp')", where=str(path))
        vpp = float(m.group(1)) * 1e-3
        # "N mVpp differential": N/2 peak differential, split +-N/4 peak on each side in opposite phase.
        fm = re.search(r"([0-9.]+)\s*GHz", vout.title)
        tm = re.search(r"([0-9.]+)\s*ns", vout.title)
        return cls(vout_min=vout.limit, rise_max=rows["envdet.rise"].limit, idd_max=rows["envdet.idd"].limit,
                   offset_max=rows["envdet.offset_sigma"].limit, vin_pp=vpp, a_side=vpp / 4,
                   f_carrier=float(fm.group(1)) * 1e9 if fm else 4e9,
                   t_burst=float(tm.group(1)) * 1e-9 if tm else 2e-9, source=str(path))


# --------------------------------------------------------------------------- knobs

@dataclass(frozen=True)
class Knobs:
    """Design variables the sizer chooses; device sizes follow from them and the gm/ID tables."""

    # bias
    i_ref: float = _f("beta-multiplier branch current at typical, A", default=10e-6)
    k_bm: int = _f("beta-multiplier width ratio K", default=8)
    gmid_bn: float = _f("beta-multiplier NMOS diode gm/ID (weak inversion), 1/V", default=18.0)
    gmid_bp: float = _f("PMOS mirror gm/ID, 1/V", default=10.0)
    l_bias: float = _f("length of every bias mirror and tail, m", default=1e-6)
    v_t: float = _f("tail VDS set by the replica stacks, V", default=0.18)
    # squarer
    i_sq: float = _f("current per squaring device (and per replica device), A", default=100e-6)
    gmid_sq: float = _f("squaring devices' gm/ID at typical, 1/V (its width is most of the load on the LNA)",
                        default=14.0)
    l_sq: float = _f("squaring devices' length, m", default=0.2e-6)
    n_q: int = _f("squarer-to-vg-diode ratio", default=10)
    gmid_c: float = _f("cascode gm/ID, 1/V", default=10.0)
    l_c: float = _f("cascode length, m", default=0.13e-6)
    v_dsq: float = _f("squarer VDS set by the cascode bias, V", default=0.3)
    gmid_pl: float = _f("PMOS load gm/ID, 1/V", default=8.0)
    l_pl: float = _f("PMOS load length, m", default=0.5e-6)
    r_f: float = _f("detection load Rf per side, ohm", default=20e3)
    c_in: float = _f("input coupling cap, F (in series with the squarer's gate: sets the load on the LNA)",
                     default=0.2e-12)
    r_g: float = _f("squarer gate bias resistor (rppd), ohm: with c_in a high-pass far below the carrier; low, so a "
                    "rectified shift of the gate level decays within the burst window", default=10e3)
    r_vg: float = _f("vg filter resistor (rppd), ohm", default=25e3)
    c_vg: float = _f("vg filter cap, F (its plate over the replica's gate area is an antenna ratio, <= 200)",
                     default=1e-12)
    # gain stages
    n_gain: int = _f("identical NMOS gain stages before the last (PMOS) stage (the sizer adds stages)", default=5)
    i_a: float = _f("NMOS stage current per side, A", default=35e-6)
    gmid_a: float = _f("NMOS stage pair gm/ID, 1/V", default=15.0)
    l_a: float = _f("NMOS stage pair length, m", default=0.3e-6)
    r_la: float = _f("NMOS stage load (rppd), ohm: the sizer's gain knob", default=9e3)
    i_b: float = _f("last (PMOS) stage current per side, A", default=45e-6)
    wl_b: float = _f("last-stage PMOS pair gate area per device, m2 (sets the static offset)", default=16e-12)
    l_b: float = _f("last-stage PMOS pair length, m", default=0.5e-6)
    r_lb: float = _f("last-stage load (rppd to VSS), ohm", default=4.5e3)
    c_c: float = _f("stage coupling cap, F (its plate area over the pair's gate area is an antenna ratio, <= 200)",
                    default=0.6e-12)
    r_b: float = _f("stage gate bias resistor (rppd), ohm", default=80e3)
    r_out: float = _f("output low-pass resistor, ohm", default=1e3)
    c_out: float = _f("output low-pass cap, F", default=0.1e-12)
    r_s: float | None = _f("beta-multiplier resistor, ohm (None: weak-inversion estimate, then ngspice)",
                           default=None)


# --------------------------------------------------------------------------- design

# Roles of the devices (one size per role); the netlist instantiates them (see elements()).
ROLES = {
    "mpb": "PMOS mirror unit at i_ref (mpa, mpb, and scaled copies)",
    "mba": "beta-multiplier diode (VBN); NMOS mirror unit at i_ref",
    "mbb": "beta-multiplier K-times device",
    "rs": "beta-multiplier resistor",
    "msu3": "start-up pull-up (long PMOS, gate on VSS)",
    "msu1": "start-up sense NMOS",
    "msu2": "start-up kick NMOS",
    "mpq": "PMOS mirror feeding the vg diode (i_sq/n_q)",
    "mdq": "vg diode (squarer density)",
    "rvg": "vg filter resistor",
    "cvg": "vg filter cap",
    "mpk": "PMOS mirror feeding the cascode-bias diode",
    "mdk": "cascode-bias diode",
    "rcs": "cascode-bias source resistor (sets the squarers' VDS)",
    "cin": "input coupling caps cinp/cinn",
    "rg": "squarer gate bias resistors rgp/rgn",
    "msq": "squaring devices msq1/msq2",
    "msq34": "replica (twice msq; drawn as two halves msq3/msq4 flanking the pair)",
    "mc": "squarer cascodes mc1/mc2",
    "mpl": "PMOS loads mpl1/mpl2",
    "rf": "detection loads rf1/rf2 (d1/d2 to ct)",
    "mpc": "PMOS mirror feeding the NMOS-stage replica stack (i_ref)",
    "mrda": "NMOS-stage replica diode (pair density)",
    "rrta": "NMOS-stage replica tail resistor (sets the tail VDS)",
    "mncb": "NMOS mirror feeding the PMOS-stage replica stack (i_ref)",
    "mrdb": "PMOS-stage replica diode (pair density)",
    "rrtb": "PMOS-stage replica tail resistor",
    "cc": "stage coupling caps",
    "rb": "stage gate bias resistors",
    "ma": "NMOS stage pair devices",
    "rla": "NMOS stage loads",
    "mta": "NMOS stage tails",
    "mb": "last-stage PMOS pair devices (large: offset)",
    "rlb": "last-stage loads (to VSS)",
    "mtb": "last-stage PMOS tail",
    "rout": "output low-pass resistors rop/ron",
    "cout": "output low-pass caps cop/con",
}


def _dev_from(d: dict):
    t = d.get("type")
    body = {k: v for k, v in d.items() if k != "type"}
    return {"mos": Mos, "res": Res, "cap": Cap}[t](**body)


def _dev_to(v) -> dict:
    t = "mos" if isinstance(v, Mos) else "res" if isinstance(v, Res) else "cap"
    return {"type": t, **asdict(v)}


@dataclass
class EnvDetDesign:
    """A sized envelope detector: one size per device role, plus the knobs and the note of the sizer."""

    knobs: Knobs = _f("design variables")
    dev: dict = _f("role -> Mos/Res/Cap (see ROLES)")
    note: str = _f("how it was sized", default="")

    # ---- persistence
    def to_dict(self) -> dict:
        return {"knobs": asdict(self.knobs), "dev": {k: _dev_to(v) for k, v in self.dev.items()},
                "note": self.note, "roles": ROLES}

    @classmethod
    def from_dict(cls, d: dict) -> "EnvDetDesign":
        return cls(Knobs(**d["knobs"]), {k: _dev_from(v) for k, v in d["dev"].items()}, d.get("note", ""))

    def save(self, path: Path) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(self.to_dict(), indent=2) + "\n")
        return path

    @classmethod
    def load(cls, path: Path | str | None = None) -> "EnvDetDesign":
        p = Path(path) if path else build_folder() / "design.json"
        if not p.is_file():
            raise ZestError(f"no sized design at {p}", fix="run `zest-sizer size envdet` first")
        return cls.from_dict(json.loads(p.read_text()))

    def __eq__(self, other) -> bool:
        return isinstance(other, EnvDetDesign) and self.to_dict() == other.to_dict()

    # ---- netlist
    @property
    def n_stages(self) -> int:
        return self.knobs.n_gain + 1

    def elements(self) -> list[tuple[str, str, list[str], object]]:
        """(instance, kind 'mos'|'res'|'cap', nodes, device) of the whole block, in netlist order."""
        D = self.dev
        k = self.knobs
        e: list = []

        def mos(name, d, g, s, dev):
            e.append((name, "mos", [d, g, s, "VDD" if dev.kind == "pmos" else "VSS"], dev))

        def res(name, a, b, dev):
            e.append((name, "res", [a, b], dev))

        def cap(name, a, b, dev):
            e.append((name, "cap", [a, b], dev))

        # bias: beta multiplier + start-up
        mos("mpa", "vbn", "vbp", "VDD", D["mpb"])
        mos("mpb", "vbp", "vbp", "VDD", D["mpb"])
        mos("mba", "vbn", "vbn", "VSS", D["mba"])
        mos("mbb", "vbp", "vbn", "nrs", D["mbb"])
        res("rs", "nrs", "VSS", D["rs"])
        mos("msu3", "nsu", "VSS", "VDD", D["msu3"])
        mos("msu1", "nsu", "vbn", "VSS", D["msu1"])
        mos("msu2", "vbp", "nsu", "VSS", D["msu2"])
        # squarer gate bias (filtered) and cascode bias
        mos("mpq", "vg0", "vbp", "VDD", D["mpq"])
        mos("mdq", "vg0", "vg0", "VSS", D["mdq"])
        res("rvg", "vg0", "vg", D["rvg"])
        cap("cvg", "vg", "VSS", D["cvg"])
        mos("mpk", "vcas", "vbp", "VDD", D["mpk"])
        mos("mdk", "vcas", "vcas", "ncs", D["mdk"])
        res("rcs", "ncs", "VSS", D["rcs"])
        # squarer + replica, cascodes, active load with parallel Rf
        # top plate on the pin (the LNA output), bottom plate (Metal5, the larger substrate capacitance) on the gate
        cap("cinp", "INP", "gp", D["cin"])
        cap("cinn", "INN", "gn", D["cin"])
        res("rgp", "gp", "vg", D["rg"])
        res("rgn", "gn", "vg", D["rg"])
        mos("msq1", "s1", "gp", "VSS", D["msq"])
        mos("msq2", "s1", "gn", "VSS", D["msq"])
        # the replica is one device of twice the size; the layout draws it as two halves flanking the pair
        mos("msq34", "s2", "vg", "VSS", D["msq34"])
        mos("mc1", "d1", "vcas", "s1", D["mc"])
        mos("mc2", "d2", "vcas", "s2", D["mc"])
        mos("mpl1", "d1", "ct", "VDD", D["mpl"])
        mos("mpl2", "d2", "ct", "VDD", D["mpl"])
        res("rf1", "d1", "ct", D["rf"])
        res("rf2", "d2", "ct", D["rf"])
        # replica stacks for the stage gate biases
        mos("mpc", "vc1", "vbp", "VDD", D["mpc"])
        mos("mrda", "vc1", "vc1", "nra", D["mrda"])
        res("rrta", "nra", "VSS", D["rrta"])
        mos("mncb", "vc2", "vbn", "VSS", D["mncb"])
        mos("mrdb", "vc2", "vc2", "nrb", D["mrdb"])
        res("rrtb", "VDD", "nrb", D["rrtb"])
        # gain stages: 'p' side from d1 (falls with the envelope), 'n' side from d2
        prev = ("d1", "d2")
        for i in range(1, self.n_stages + 1):
            last = i == self.n_stages
            for s, src in zip("pn", prev):
                cap(f"cc{i}{s}", f"a{i}{s}", src, D["cc"])   # gate side on the top plate
                res(f"rb{i}{s}", f"a{i}{s}", "vc2" if last else "vc1", D["rb"])
                if last:
                    mos(f"mb{s}", f"o{i}{s}", f"a{i}{s}", f"t{i}", D["mb"])
                    res(f"rl{i}{s}", f"o{i}{s}", "VSS", D["rlb"])
                else:
                    mos(f"ma{i}{s}", f"o{i}{s}", f"a{i}{s}", f"t{i}", D["ma"])
                    res(f"rl{i}{s}", "VDD", f"o{i}{s}", D["rla"])
            if last:
                mos(f"mt{i}", f"t{i}", "vbp", "VDD", D["mtb"])
            else:
                mos(f"mt{i}", f"t{i}", "vbn", "VSS", D["mta"])
            prev = (f"o{i}p", f"o{i}n")
        # every stage inverts: after an odd count the 'p' side rises with the envelope
        sig, ref = prev if self.n_stages % 2 == 1 else prev[::-1]
        res("rop", sig, "OUTP", D["rout"])
        res("ron", ref, "OUTN", D["rout"])
        cap("cop", "OUTP", "VSS", D["cout"])
        cap("con", "OUTN", "VSS", D["cout"])
        return e

    def drawn_elements(self) -> list[tuple[str, str, list[str], object]]:
        """elements() with every segmented rppd as its series pieces <name>_s1.. (nodes <name>_m1..), as drawn."""
        out = []
        for name, kind, nodes, dev in self.elements():
            if kind == "res" and dev.segments > 1:
                chain = [nodes[0]] + [f"{name}_m{i}" for i in range(1, dev.segments)] + [nodes[1]]
                out += [(f"{name}_s{i + 1}", "res", [chain[i], chain[i + 1]], dev) for i in range(dev.segments)]
            else:
                out.append((name, kind, nodes, dev))
        return out

    def spice_lines(self, cdl: bool = False) -> list[str]:
        """Instance lines: simulation view (x-instances of the kit subckts) or CDL (LVS).  The layout ties
        the substrate to VSS with plain taps, so NMOS bulks and resistor substrate pins are VSS in both."""
        out = []
        for name, kind, nodes, dev in self.drawn_elements():
            if kind == "mos":
                p = f"{dev.model} w={_u(dev.w)} l={_u(dev.l)} ng={dev.ng} m=1"
                if not cdl:
                    j = dev.diffusion()
                    p += (f" as={j['as'] * 1e12:.5g}p ad={j['ad'] * 1e12:.5g}p ps={j['ps'] * 1e6:.5g}u"
                          f" pd={j['pd'] * 1e6:.5g}u")
                out.append(f"{'M' if cdl else 'x'}{name} {' '.join(nodes)} {p}")
            elif kind == "res":
                sub = "VSS"
                out.append(f"{'R' if cdl else 'x'}{name} {' '.join(nodes)} {sub} {dev.kind} w={_u(dev.w)} "
                           f"l={_u(dev.l_segment)}{'' if cdl else ' b=0'} m=1")
            else:
                out.append(f"{'C' if cdl else 'x'}{name} {' '.join(nodes)} cap_cmim w={_u(dev.w)} l={_u(dev.l)} m=1")
        return out

    def subckt(self, name: str = "envdet", cdl: bool = False, taps: tuple[int, int] = (1, 1)) -> str:
        """The block as a subckt. `taps` = (ptap1 count, ntap1 count) of the layout (CDL view only)."""
        from ..spice.runner import Deck

        deck = Deck.from_template("envdet_subckt.j2", name="envdet_subckt", subname=name, pins=" ".join(PINS),
                                  lines=self.spice_lines(cdl), cdl=cdl, note=self.note, taps=taps)
        return deck.text

    def devices_table(self) -> list[tuple[str, str, str]]:
        return [(role, self.dev[role].describe(), ROLES[role]) for role in ROLES if role in self.dev]

    def instances(self) -> dict[str, tuple[str, list[str], object]]:
        return {n: (k, nodes, d) for n, k, nodes, d in self.elements()}


def _u(x: float) -> str:
    """Micrometres, exact to the nanometre (the layout draws and LVS reads these values)."""
    return f"{round(x * 1e9) / 1000:.7g}u"


def write_netlists(d: EnvDetDesign, out_dir: Path | str | None = None, taps: tuple[int, int] = (1, 1)
                   ) -> tuple[Path, Path, Path]:
    """Write design.json, envdet.spice (simulation, x-instances) and envdet.cdl (LVS, with taps)."""
    out = Path(out_dir or build_folder())
    out.mkdir(parents=True, exist_ok=True)
    js = d.save(out / "design.json")
    sp = out / "envdet.spice"
    sp.write_text(d.subckt(cdl=False))
    cdl = out / "envdet.cdl"
    cdl.write_text(d.subckt(cdl=True, taps=taps))
    return js, sp, cdl


# --------------------------------------------------------------------------- gm/ID sizing

def _tables():
    from ..gmid import GmIdTable

    return GmIdTable.load(pdk.TYPICAL)


def from_knobs(k: Knobs, table=None) -> EnvDetDesign:
    """Device sizes from the knobs at typical (gm/ID tables; NMOS at VDS 0.4 V, PMOS at 0.4 V)."""
    t = table or _tables()
    vds = 0.4
    bn = t.lookup("nmos", k.l_bias, k.gmid_bn, vds)
    bp = t.lookup("pmos", k.l_bias, k.gmid_bp, vds)
    w_ba = bn.width_for(k.i_ref)                 # NMOS mirror unit (i_ref)
    w_pb = bp.width_for(k.i_ref)                 # PMOS mirror unit (i_ref)
    sq = t.lookup("nmos", k.l_sq, k.gmid_sq, vds)
    w_sq = sq.width_for(k.i_sq)
    c = t.lookup("nmos", k.l_c, k.gmid_c, vds)
    pl = t.lookup("pmos", k.l_pl, k.gmid_pl, vds)
    a = t.lookup("nmos", k.l_a, k.gmid_a, vds)
    w_a = a.width_for(k.i_a)
    w_b = k.wl_b / k.l_b
    i_q = k.i_sq / k.n_q
    # beta multiplier resistor (weak inversion): I = n Vt ln K / Rs  ->  Rs = ln K / gm (gm of the diode)
    r_s = k.r_s if k.r_s is not None else math.log(k.k_bm) / (bn.gm_id * k.i_ref)
    calibrate()
    dev = {
        "mpb": Mos.of("pmos", w_pb, k.l_bias),
        "mba": Mos.of("nmos", w_ba, k.l_bias),
        "mbb": Mos.of("nmos", w_ba * k.k_bm, k.l_bias, W_FINGER_BIG),
        "rs": Res.of(r_s, 1e-6),
        "msu3": Mos.of("pmos", 1e-6, 4e-6),
        "msu1": Mos.of("nmos", 12e-6, 0.5e-6),
        "msu2": Mos.of("nmos", 1e-6, 0.5e-6),
        "mpq": Mos.of("pmos", w_pb * i_q / k.i_ref, k.l_bias),
        "mdq": Mos.of("nmos", w_sq / k.n_q, k.l_sq),
        "rvg": Res.of(k.r_vg, 0.5e-6),
        "cvg": Cap.of(k.c_vg),
        "mpk": Mos.of("pmos", w_pb * i_q / k.i_ref, k.l_bias),
        "mdk": Mos.of("nmos", c.width_for(2 * k.i_sq) / k.n_q, k.l_c),
        "rcs": Res.of(k.v_dsq / i_q, 0.5e-6),
        "cin": Cap.of(k.c_in),
        "rg": Res.of(k.r_g, 0.5e-6),
        "msq": Mos.of("nmos", w_sq, k.l_sq, even=True),
        "msq34": Mos.of("nmos", 2 * w_sq, k.l_sq, even=True),
        "mc": Mos.of("nmos", c.width_for(2 * k.i_sq), k.l_c),
        "mpl": Mos.of("pmos", pl.width_for(2 * k.i_sq), k.l_pl, W_FINGER_BIG),
        "rf": Res.of(k.r_f, 0.5e-6),
        "mpc": Mos.of("pmos", w_pb, k.l_bias),
        "mrda": Mos.of("nmos", w_a * k.i_ref / k.i_a, k.l_a),
        "rrta": Res.of(k.v_t / k.i_ref, 0.5e-6),
        "mncb": Mos.of("nmos", w_ba, k.l_bias),
        "mrdb": Mos.of("pmos", w_b * k.i_ref / k.i_b, k.l_b),
        "rrtb": Res.of(k.v_t / k.i_ref, 0.5e-6),
        "cc": Cap.of(k.c_c),
        "rb": Res.of(k.r_b, 0.5e-6),
        "ma": Mos.of("nmos", w_a, k.l_a, even=True),
        "rla": Res.of(k.r_la, 1e-6),
        "mta": Mos.of("nmos", w_ba * 2 * k.i_a / k.i_ref, k.l_bias, W_FINGER_BIG),
        "mb": Mos.of("pmos", w_b, k.l_b, even=True),
        "rlb": Res.of(k.r_lb, 2e-6),
        "mtb": Mos.of("pmos", w_pb * 2 * k.i_b / k.i_ref, k.l_bias, W_FINGER_BIG),
        "rout": Res.of(k.r_out, 1e-6),
        "cout": Cap.of(k.c_out),
    }
    return EnvDetDesign(knobs=replace(k, r_s=r_s), dev=dev)


def offset_estimate(d: EnvDetDesign) -> float:
    """Hand estimate of the static output offset sigma: last-stage PMOS pair Pelgrom offset times its gain."""
    k = d.knobs
    mm = pdk.mos_mismatch(pdk.PMOS)
    mb = d.dev["mb"]
    wl = mb.w * mb.l
    t = _tables()
    op = t.at_density("pmos", mb.l, k.i_b / mb.w, 0.4)
    sig_vos = math.sqrt(2) * math.hypot(mm["avt"] / math.sqrt(wl), mm["abeta"] / math.sqrt(wl) / op.gm_id)
    gain = op.gm_w * mb.w * d.dev["rlb"].r
    return gain * sig_vos


def sizing_corners() -> list[pdk.Corner]:
    """Corners the sizer holds the envelope at: typical, the CI extremes and the grid's weakest point
    (slow, low-R, hot, low supply: PTAT bias at its highest drop, squarer at its lowest fT)."""
    return [pdk.TYPICAL, pdk.SLOW_HOT, pdk.FAST_COLD, pdk.Corner("mos_ss", "res_bcs", 1.08, 85.0)]


C_IN_MAX = 35.7e-15      # F: most shunt capacitance per input pin the LNA may see at the carrier (the load it
                         # was designed into); input_admittance() in the benches measures it
HEADROOM_LOAD = 0.36     # V: most the NMOS-stage load may drop at typical; the PTAT bias raises it to about
                         # 0.52 V at the hot, low-R corner, where the pairs must stay saturated at 1.08 V
MAX_GAIN_STAGES = 7
WL_B_MAX = 40e-12        # m2: largest last-stage pair (its gate capacitance loads the stage before)
VOUT_MARGIN = 3.5        # sized envelope / limit at the weakest sizing corner: the extracted view of this
                         # layout style measured about 0.45 x the schematic envelope (per-finger overlap
                         # capacitance, wiring capacitance on the 20 k / 9 k nodes, supply drop)


def size(spec: EnvDetSpec | None = None, out_dir: Path | str | None = None, build_dir: Path | None = None,
         log=print, start: Knobs | None = None, write: bool = True) -> EnvDetDesign:
    """Spec -> sized design: gm/ID start, then ngspice refinement.

    1. Rs of the beta multiplier is set in ngspice until i_ref flows at typical.
    2. The last-stage PMOS pair area is raised until the Pelgrom estimate of the output offset (which
       overstates the gain of the loaded stage) is 80 % of the limit, up to WL_B_MAX; the MC verifies it.
    3. The burst bench runs at the sizing corners; the NMOS-stage load (the gain knob) grows until the
       weakest envelope is VOUT_MARGIN x the limit, bounded by the load headroom; at the bound a gain
       stage is added (up to MAX_GAIN_STAGES).  idd (81-corner op) and rise are checked each time.
       If the envelope cannot be reached within that range, SizingNotFound names the row, the figure reached
       and the range searched (not a bound on the spec); nothing is written.
    """
    from ..benches import envdet as B

    spec = spec or EnvDetSpec.from_file()
    k = start or Knobs()
    table = _tables()
    calibrate(build_dir)
    d = from_knobs(replace(k, r_s=None), table)
    for _ in range(6):
        est = offset_estimate(d)
        if est <= 0.8 * spec.offset_max or d.knobs.wl_b >= WL_B_MAX:
            break
        k = replace(d.knobs, wl_b=min(WL_B_MAX, d.knobs.wl_b * (est / (0.8 * spec.offset_max)) ** 2), r_s=None)
        d = from_knobs(k, table)
    log(f"envdet: last-stage pair {d.dev['mb'].describe()}, offset estimate {offset_estimate(d) * 1e3:.2f} mV")
    d = B.refine_rs(d, build_dir=build_dir, log=log)
    corners = sizing_corners()
    target = VOUT_MARGIN * spec.vout_min
    worst = rise = idd = math.nan
    for it in range(12):
        res = B.burst(d, spec, corners, build_dir=build_dir, tag="_size")
        wr = min(res, key=lambda r: r["vout"])
        worst, rise = wr["vout"], max(r["rise"] for r in res)
        idd = max(r["idd"] for r in res)
        kk = d.knobs
        log(f"envdet: iter {it}: {kk.n_gain}+1 stages, r_la={kk.r_la / 1e3:.2f}k: weakest vout "
            f"{worst * 1e3:.2f} mV at {wr['corner']}, rise {rise * 1e9:.2f} ns, idd {idd * 1e3:.3f} mA")
        if idd > spec.idd_max:
            raise SizingNotFound(f"envdet.idd: the sized design draws {idd * 1e3:.3f} mA > {spec.idd_max * 1e3:.3f} mA "
                                 "at the sizing corners (this sizer keeps the currents of its start point)",
                                 where="envdet sizing", fix="start from knobs with lower squarer or stage currents")
        if rise > spec.rise_max:
            raise SizingNotFound(f"envdet.rise: the sized design rises in {rise * 1e9:.2f} ns > "
                                 f"{spec.rise_max * 1e9:.2f} ns at the sizing corners", where="envdet sizing",
                                 fix="start from knobs with a shorter output time constant (r_out, c_out)")
        if worst >= target:
            break
        r_max = HEADROOM_LOAD / kk.i_a
        if kk.r_la < 0.999 * r_max:
            # gain ~ r_la per stage (n_gain stages): grow by the missing ratio's n-th root, bounded
            grow = min(1.4, max(1.03, (target / max(worst, 1e-6)) ** (1 / kk.n_gain)))
            kk = replace(kk, r_la=min(kk.r_la * grow, r_max))
        elif kk.n_gain < MAX_GAIN_STAGES - 1:
            kk = replace(kk, n_gain=kk.n_gain + 1, r_la=start.r_la if start else Knobs().r_la)
        else:
            raise SizingNotFound(
                f"envdet.vout: {worst * 1e3:.2f} mV < {target * 1e3:.1f} mV ({VOUT_MARGIN:g} x the "
                f"{spec.vout_min * 1e3:g} mV limit) at {wr['corner']} with {kk.n_gain}+1 stages at the largest "
                f"load the headroom allows, the end of this sizer's range ({MAX_GAIN_STAGES} stages); input "
                f"{spec.vin_pp * 1e3:g} mVpp ({spec.a_side * 1e3:.2f} mV peak per side)",
                where="envdet sizing", fix="a larger input, a lower envelope limit, or more squarer gain")
        d = from_knobs(kk, table)
        d = B.refine_rs(d, build_dir=build_dir, log=log)
    else:
        raise SizingNotFound(f"envdet.vout: the sizing loop ended after 12 steps short of its target (weakest "
                             f"{worst * 1e3:.2f} mV against {target * 1e3:.1f} mV)", where="envdet sizing")
    idd = max(B.idd_grid(d, build_dir=build_dir))
    log(f"envdet: idd over the 81-corner grid: max {idd * 1e3:.3f} mA")
    if idd > spec.idd_max:
        raise SizingNotFound(f"envdet.idd: the sized design draws {idd * 1e3:.3f} mA > {spec.idd_max * 1e3:.3f} mA "
                             "on the 81-corner grid", where="envdet sizing",
                             fix="start from knobs with lower squarer or stage currents")
    d.note = (f"sized by zest-sizer for {Path(spec.source).name} ({spec.vin_pp * 1e3:g} mVpp): weakest sizing-"
              f"corner envelope {worst * 1e3:.2f} mV, rise {rise * 1e9:.2f} ns, grid idd max {idd * 1e3:.3f} mA")
    if write:
        write_netlists(d, out_dir)
    return d


FAULT_FACTOR = 10.0     # a decimal slip: the squarer drawn at ten times its gate length


def scaled(m: Mos, factor: float) -> Mos:
    """The same device with its width scaled, same finger count (finger width on the grid)."""
    return Mos(m.kind, round(snap(m.w * factor / m.ng) * m.ng, 12), m.l, m.ng)


def lengthened(m: Mos, factor: float) -> Mos:
    """The same device (width, fingers) with its gate length scaled (on the grid)."""
    return Mos(m.kind, m.w, snap(m.l * factor), m.ng)


def mis_sized(d: EnvDetDesign, factor: float = FAULT_FACTOR) -> EnvDetDesign:
    """Planted fault: the squarer (msq1/msq2 and the replica) at `factor` times its gate length (a key device
    mis-sized; the fingers keep their width, so the layout stays drawable and LVS compares L)."""
    dev = dict(d.dev, msq=lengthened(d.dev["msq"], factor), msq34=lengthened(d.dev["msq34"], factor))
    return EnvDetDesign(d.knobs, dev, note=f"PLANTED FAULT: squarer L x{factor:g}")
