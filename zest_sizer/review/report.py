"""docs/spec-review.md: the first milestone's hand analysis, with every number computed here.

The prose lives in templates/spec_review.md.j2; the numbers come from the gm/ID tables, the kit's corner
and mismatch files, the link budget and the spec file. The LNA design-space search is cached under
build/review/ keyed on the tables it used, because it takes a minute.
"""

from __future__ import annotations

import dataclasses
import hashlib
import json
import sys
from pathlib import Path

import jinja2

from .. import linkbudget, pdk
from ..gmid import GmIdTable
from ..spec import load_spec
from ..paths import build_root
from ..spice.runner import TEMPLATE_DIR
from ..fileio import atomic_write_text
from ..units import format_eng
from . import detector, lna_design

LNA_BUDGET = 8e-3          # design current: the 9 mA limit less 1 mA for corners and the bias network's spread
SEARCH_TARGETS = {"s11": -11.0, "ripple": 2.5, "nf": 5.0}   # typical-corner targets with margin to the limits
DEVICE_GMID = (5.0, 8.0, 10.0, 12.0, 15.0, 20.0)
TABLE_CORNER_TAGS = ("tt_+27C", "ss_+85C", "ff_-40C")
SLOW = ("ss_+85C", "res_wcs", 358.15)
FAST = ("ff_-40C", "res_bcs", 233.15)


def _say(text: str) -> None:
    print(text, file=sys.stderr, flush=True)


def _device_rows(tables: dict[str, GmIdTable]) -> list[dict]:
    rows = []
    for tag in TABLE_CORNER_TAGS:
        for dev in (pdk.NMOS, pdk.PMOS):
            for gi in DEVICE_GMID:
                op = tables[tag].lookup(dev, pdk.L_MIN, gi, 0.6)
                rows.append({"corner": tag, "device": dev, "gm_id": gi, "vgs": op.vgs, "id_w": op.id_w,
                             "ft": op.ft / 1e9, "gm_gds": op.gm_gds, "vdsat": op.vdsat, "gamma": op.gamma,
                             "cgg_ff_um": op.gm_w / (2 * 3.141592653589793 * op.ft) * 1e9,
                             "cgdol_ff_um": op.cgdol_w * 1e9})
    return rows


def _fingerprint(tables: dict[str, GmIdTable]) -> str:
    h = hashlib.sha256()
    for tag in sorted(tables):
        h.update(Path(tables[tag].path).read_bytes()[:4096])
        h.update(json.dumps(tables[tag].meta, sort_keys=True).encode())
    h.update(Path(lna_design.__file__).read_bytes())
    h.update(Path(__file__).read_bytes())
    return h.hexdigest()[:16]


def _lna_points(table: GmIdTable, cache: Path, fingerprint: str) -> dict[str, lna_design.LnaPoint]:
    if cache.is_file():
        data = json.loads(cache.read_text())
        if data.get("fingerprint") == fingerprint:
            return {style: _point_from_dict(p) for style, p in data["points"].items()}
    points = {}
    for style in ("source", "reuse"):
        _say(f"review: LNA design-space search, load style '{style}' (about a minute)...")
        points[style] = lna_design.search(table, style, LNA_BUDGET, SEARCH_TARGETS)
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"fingerprint": fingerprint,
                                 "points": {s: _to_jsonable(dataclasses.asdict(p)) for s, p in points.items()}},
                                indent=1))
    return points


def _to_jsonable(obj):
    if isinstance(obj, dict):
        return {k: _to_jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple)):
        return [_to_jsonable(v) for v in obj]
    return float(obj) if hasattr(obj, "__float__") and not isinstance(obj, (str, bool, int)) else obj


def _point_from_dict(d: dict) -> lna_design.LnaPoint:
    d = dict(d)
    d["stages"] = tuple(lna_design.StageChoice(**s) for s in d["stages"])
    d["widths_n"], d["widths_p"] = tuple(d["widths_n"]), tuple(d["widths_p"])
    return lna_design.LnaPoint(**d)


def _lna_corners(point: lna_design.LnaPoint, tables: dict[str, GmIdTable]) -> list[dict]:
    r_typ = pdk.rppd_sheet_resistance("res_typ")
    out = []
    for label, (tag, res, temp_k) in (("slow-hot, rppd high", SLOW), ("fast-cold, rppd low", FAST),
                                      ("slow-hot, rppd low", (SLOW[0], "res_bcs", SLOW[2])),
                                      ("fast-cold, rppd high", (FAST[0], "res_wcs", FAST[2]))):
        scale = pdk.rppd_sheet_resistance(res) / r_typ
        row = {"label": label, "corner": f"{tag}/{res}", "r_scale": scale}
        g, rip, s11, nf = lna_design.at_corner(point, tables[tag], scale, temp_k)
        row["cc"] = {"gain": g, "ripple": rip, "s11": s11, "nf": nf, "current": point.total_current}
        try:
            g, rip, s11, nf, cur = lna_design.at_corner_constant_gm(point, tables[tag], scale, temp_k)
            row["cgm"] = {"gain": g, "ripple": rip, "s11": s11, "nf": nf, "current": cur}
        except ValueError:
            row["cgm"] = None  # the required gm is out of reach of the drawn widths
        out.append(row)
    return out


def analysis(spec_path: Path, build_dir: Path | None = None) -> dict:
    """Every number the review quotes."""
    build_dir = Path(build_dir) if build_dir else build_root()
    spec = load_spec(spec_path)
    tables = {tag: GmIdTable.load(tag, build_dir=build_dir) for tag in TABLE_CORNER_TAGS}
    typ = tables["tt_+27C"]
    fingerprint = _fingerprint(tables)
    points = _lna_points(typ, build_dir / "review" / "lna_search.json", fingerprint)
    det_choice = detector.DetectorChoice(i_sq=150e-6, r1=8e3, r2=6e3)
    det_typ = detector.analyse(typ, det_choice)
    det = {tag: detector.analyse(tables[tag], det_choice, widths=(det_typ.w_sq, det_typ.w_amp))
           for tag in TABLE_CORNER_TAGS}
    mm_n = pdk.mos_mismatch(pdk.NMOS)
    last_gain = det["tt_+27C"].gain2 ** (1 / det_choice.n_amp)
    # Last-stage pair area for a 3 mV output sigma (offset ~ gain * sqrt(2) * avt / sqrt(WL)).
    offset_limit = spec.row("envdet.offset_sigma").limit
    wl_needed = (last_gain * 2 ** 0.5 * mm_n["avt"] / offset_limit) ** 2
    return {
        "spec": spec,
        "budget": linkbudget.compute(),
        "devices": _device_rows(tables),
        "lna": points,
        "lna_budget": LNA_BUDGET,
        "targets": SEARCH_TARGETS,
        "lna_corners": _lna_corners(points["reuse"], tables),
        "rppd": {c: pdk.rppd_sheet_resistance(c) for c in pdk.RES_CORNERS},
        "det_choice": det_choice,
        "det": det,
        "mismatch": {"nmos": mm_n, "pmos": pdk.mos_mismatch(pdk.PMOS)},
        "offset_wl_needed_um2": wl_needed * 1e12,
        "last_gain": last_gain,
        "area": _area_estimate(points["reuse"], det["tt_+27C"], det_choice),
        "consts": {"c_in": lna_design.C_IN_WIRING, "c_det": lna_design.C_DETECTOR,
                   "rl_drop": lna_design.RL_DROP_MAX, "vds": lna_design.VDS_STAGE,
                   "bias": lna_design.BIAS_BRANCH},
    }


def _area_estimate(lna: lna_design.LnaPoint, det: detector.DetectorFigures, c: detector.DetectorChoice) -> dict:
    """Coarse area: active gate area times a layout factor, rppd bodies, cmim coupling caps."""
    cmim_density = pdk.cmim_density()
    r_sheet = pdk.rppd_sheet_resistance("res_typ")
    w_r = 1e-6
    gate = 2 * sum((wn + wp) * lna_design.L_RF for wn, wp in zip(lna.widths_n, lna.widths_p))
    gate += 4 * det.w_sq * c.l_sq + 2 * c.n_amp * det.w_amp * c.l_amp
    # Devices: every finger of 2 um needs about 2 um x 1.5 um of diffusion, contacts and spacing per um of L.
    fingers = 2 * sum(lna.widths_n) + 2 * sum(lna.widths_p) + 4 * det.w_sq + 2 * c.n_amp * det.w_amp
    device_area = fingers / 2e-6 * (2e-6 * 1.5e-6) * 4          # x4 for wells, taps, guard rings, routing
    r_total = 2 * (lna.r_f + sum(s.r_load for s in lna.stages)) + 2 * c.r1 + 2 * c.n_amp * c.r2
    res_area = r_total / r_sheet * w_r * w_r * 6                   # body plus spacing
    coupling = 2 * 2 * 1e-12 + 2 * c.n_amp * 1e-12                 # LNA PMOS-gate coupling and detector AC coupling
    cap_area = coupling / cmim_density * 1.3
    total = device_area + res_area + cap_area
    return {"gate_um2": gate * 1e12, "device_mm2": device_area * 1e6, "res_mm2": res_area * 1e6,
            "cap_mm2": cap_area * 1e6, "total_mm2": total * 1e6, "cmim_density": cmim_density}


def write_review(spec_path: Path, out: Path, build_dir: Path | None = None) -> Path:
    data = analysis(spec_path, build_dir)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE_DIR), undefined=jinja2.StrictUndefined,
                             trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    env.filters["eng"] = format_eng
    text = env.get_template("spec_review.md.j2").render(**data)
    return atomic_write_text(out, text)
