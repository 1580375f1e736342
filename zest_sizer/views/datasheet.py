"""Datasheets: docs/datasheet/<block>.md and small PNGs under docs/datasheet/<block>/, generated from the
measured sign-off records build/<block>/signoff_schematic.json and signoff_extracted.json (format:
zest_sizer.checker.write_signoff).  Every number in the markdown comes from a record (or, for the
behavioural-model section, from views/<block>/<block>_model.json and the model check); nothing is typed.

Per view and spec row: brief, reviewed limit, paper, measured typical, min, max, worst value with its
corner, margin and verdict.  min / max come from per-corner values when the record holds them
(``measurements`` {corner: {row: SI}}, or the detector's ``burst`` list); otherwise only the worst end is
known and the other is shown as "n/a".  A view whose rows fail is marked FAIL at the top and in its table.
"""

from __future__ import annotations

import datetime as _dt
import json
import math
import subprocess
from pathlib import Path

from ..errors import ZestError
from ..paths import block_dir
from . import ROOT, VIEWS_DIR, build_views

DOCS = ROOT / "docs" / "datasheet"
PIN_TEXT = {
    "lna": {"INP": ("in", "differential RF input +, 100 ohm differential with INN; self-biased: AC-couple the source"),
            "INN": ("in", "differential RF input -"),
            "OUTP": ("out", "differential output +, drives the envelope detector input"),
            "OUTN": ("out", "differential output -"),
            "VDD": ("supply", "supply, nominal 1.2 V"),
            "VSS": ("ground", "ground (the benches return it through a 0.7 nH bond wire)"),
            "GLO": ("in", "gain select: low = high gain, high (VDD) = low-gain mode")},
    "envdet": {"INP": ("in", "differential RF input + (AC-coupled inside), from the LNA output"),
               "INN": ("in", "differential RF input -"),
               "OUTP": ("out", "differential output +: v(OUTP)-v(OUTN) rises with the envelope"),
               "OUTN": ("out", "differential output -"),
               "VDD": ("supply", "supply, nominal 1.2 V"),
               "VSS": ("ground", "ground")},
}
TITLES = {"lna": "3-stage inductorless differential shunt-feedback LNA (IHP SG13G2, 1.2 V)",
          "envdet": "differential envelope detector (IHP SG13G2, 1.2 V)"}
TYPICAL = "tt_typ_1.20V_+27C"
BURST_KEYS = {"envdet.vout": "vout", "envdet.rise": "rise", "envdet.idd": "idd"}


def fmt(x) -> str:
    """The one number format of the datasheet (4 significant digits)."""
    if x is None or (isinstance(x, float) and not math.isfinite(x)):
        return "n/a"
    return f"{x:.4g}"


def _scale(row: dict) -> float:
    """Row unit per SI unit (the record stores both)."""
    if row.get("worst_si") not in (None, 0) and row.get("worst") is not None:
        return row["worst"] / row["worst_si"]
    if row.get("limit_si") not in (None, 0):
        return row["limit"] / row["limit_si"]
    return 1.0


def per_corner(rec: dict, row: dict) -> dict[str, float]:
    """{corner: value in the row's unit} when the record holds per-corner values, else {}."""
    sc = _scale(row)
    if isinstance(rec.get("measurements"), dict):
        return {c: v[row["id"]] * sc for c, v in rec["measurements"].items()
                if isinstance(v, dict) and v.get(row["id"]) is not None}
    key = BURST_KEYS.get(row["id"])
    vals = {}
    if key and isinstance(rec.get("burst"), list):
        vals = {b["corner"]: b[key] * sc for b in rec["burst"] if b.get(key) is not None and "corner" in b}
    elif row["id"].endswith(".offset_sigma") and row.get("unit") == "mV" and isinstance(rec.get("mc_sigma_mV"), dict):
        vals = {c: float(v) for c, v in rec["mc_sigma_mV"].items()}
    return vals if _consistent(vals, row) else {}


def _consistent(vals: dict[str, float], row: dict) -> bool:
    """Per-corner values are used only if their worst end is the record's worst value at its worst corner."""
    if not vals or row.get("worst") is None:
        return False
    c = (min if row["sense"] == ">=" else max)(vals, key=vals.get)
    return c == row.get("worst_corner") and math.isclose(vals[c], row["worst"], rel_tol=1e-6, abs_tol=1e-12)


def row_stats(rec: dict, row: dict) -> dict:
    """typ / min / max (row unit) and their corners; worst, worst corner, margin, verdict from the record."""
    sc = _scale(row)
    vals = per_corner(rec, row)
    typ = (rec.get("typical") or {}).get(row["id"])
    typ = typ * sc if typ is not None else vals.get(TYPICAL)
    out = {"typ": typ, "min": None, "min_corner": None, "max": None, "max_corner": None}
    if vals:
        cmin = min(vals, key=vals.get)
        cmax = max(vals, key=vals.get)
        out.update(min=vals[cmin], min_corner=cmin, max=vals[cmax], max_corner=cmax)
    elif row.get("worst") is not None:   # only the worst end is recorded
        end = "min" if row["sense"] == ">=" else "max"
        out[end], out[end + "_corner"] = row["worst"], row.get("worst_corner")
    out.update(worst=row.get("worst"), worst_corner=row.get("worst_corner"), margin=row.get("margin"),
               verdict="PASS" if row.get("pass") else "FAIL")
    return out


CI_HEADING = "## At the CI corners"


def ci_lines(recs: dict[str, dict]) -> list[str]:
    """The figures CI measures again on every landing, per view (`recs`: view -> sign-off record): every row at
    the CI corners, and the layout facts (area, DRC, LVS) of a view that has them.  The same lines go into the
    datasheet and the block report; `ci_mismatches` reads them back against fresh measurements."""
    from .. import pdk

    names = [c.name for c in pdk.CI_CORNERS]
    L = [f"{CI_HEADING} (measured again by `.ci/run` on every landing)", "",
         "CI re-runs these benches on the same design and layout and fails when a figure below differs from what "
         "it measures (to the 4 digits shown).", "",
         "| view | row | unit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for view, rec in recs.items():
        for row in rec["rows"]:
            vals = per_corner(rec, row)
            L.append(f"| {view} | {row['id']} | {row['unit']} | " + " | ".join(fmt(vals.get(c)) for c in names) + " |")
    lay = {v: r for v, r in recs.items() if r.get("area_mm2") is not None}
    if lay:
        L += ["", "| view | area (mm2) | DRC violations | LVS |", "|---|---|---|---|"]
        for view, rec in lay.items():
            drc, lvs = rec.get("drc") or {}, rec.get("lvs") or {}
            L.append(f"| {view} | {fmt(rec['area_mm2'])} | {drc.get('violations')} | "
                     f"{'match' if lvs.get('match') else 'MISMATCH'} |")
    return L


def _num(cell: str) -> float | None:
    try:
        return None if cell.strip() in ("n/a", "-", "") else float(cell.strip().strip("*"))
    except ValueError:
        return None


def same_shown(cell: str, value: float | None) -> bool:
    """`cell` (4 significant digits, as fmt writes) shows `value`: within half a unit of its last digit."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return cell.strip() == "n/a"
    got = _num(cell)
    if got is None:
        return False
    digits = cell.strip().lower().split("e")[0].lstrip("+-")
    decimals = len(digits.split(".")[1]) if "." in digits else 0
    exp = int(cell.strip().lower().split("e")[1]) if "e" in cell.lower() else 0
    return abs(got - value) <= 0.5 * 10.0 ** (exp - decimals) * 1.001 + 1e-15


def ci_mismatches(md: str, fresh: dict[str, dict]) -> list[str]:
    """The CI section of a committed datasheet or report (`md`) against fresh records (view -> record, as
    checker.signoff_dict makes them, with per-corner 'measurements'): every figure CI measured must be shown,
    equal to the digits shown; so must area, DRC count and LVS verdict.  Empty list = they agree."""
    from .. import pdk

    if CI_HEADING not in md:
        return [f"no '{CI_HEADING}' section: regenerate the document"]
    names = [c.name for c in pdk.CI_CORNERS]
    tables = parse_tables(md[md.index(CI_HEADING):])
    fig = next((t for t in tables if t and list(t[0])[:3] == ["view", "row", "unit"]), None)
    if fig is None:
        return ["the CI section has no figure table"]
    shown = {(c["view"], c["row"]): c for c in fig}
    bad = []
    for view, rec in fresh.items():
        for row in rec["rows"]:
            cells = shown.get((view, row["id"]))
            if cells is None:
                bad.append(f"{view} {row['id']}: not in the document")
                continue
            vals = per_corner(rec, row)
            for c in names:
                if c in vals and not same_shown(cells.get(c, ""), vals[c]):
                    bad.append(f"{view} {row['id']} at {c}: document {cells.get(c)}, measured {fmt(vals[c])}")
        if rec.get("area_mm2") is not None:
            lay = next((t for t in tables if t and "area (mm2)" in t[0] and "view" in t[0]), None)
            cells = {c["view"]: c for c in lay or []}.get(view)
            if cells is None:
                bad.append(f"{view}: no layout facts in the document")
                continue
            drc, lvs = rec.get("drc") or {}, rec.get("lvs") or {}
            if not same_shown(cells["area (mm2)"], rec["area_mm2"]):
                bad.append(f"{view} area: document {cells['area (mm2)']} mm2, measured {fmt(rec['area_mm2'])}")
            if cells["DRC violations"] != str(drc.get("violations")):
                bad.append(f"{view} DRC: document {cells['DRC violations']}, measured {drc.get('violations')}")
            if cells["LVS"] != ("match" if lvs.get("match") else "MISMATCH"):
                bad.append(f"{view} LVS: document {cells['LVS']}, measured {'match' if lvs.get('match') else 'MISMATCH'}")
    return bad


def _git() -> str:
    try:
        sha = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                             timeout=20).stdout.strip()
        # (the generated documents and views themselves do not make the code 'changed')
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!docs",
                                ":!views"], cwd=ROOT, capture_output=True, text=True, timeout=20).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "unknown (no git)"
    return (sha or "unknown") + (" with uncommitted changes" if dirty else "")


def _mtime(path: Path) -> str:
    return _dt.datetime.fromtimestamp(path.stat().st_mtime, _dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def _small_png(src: Path, dst: Path, width_in: float = 6.0, dpi: int = 90) -> Path | None:
    """A downscaled copy of a build PNG (kept small for the repository)."""
    if not src.is_file():
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    img = plt.imread(str(src))
    h, w = img.shape[:2]
    fig = plt.figure(figsize=(width_in, width_in * h / w), dpi=dpi)
    ax = fig.add_axes([0, 0, 1, 1])
    ax.imshow(img, interpolation="antialiased")
    ax.axis("off")
    dst.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(dst, dpi=dpi)
    plt.close(fig)
    return dst


def load_records(block: str, build_dir=None) -> dict[str, tuple[Path, dict]]:
    bdir = Path(build_dir) if build_dir else block_dir(block)
    recs = {}
    for view in ("schematic", "extracted"):
        p = bdir / f"signoff_{view}.json"
        if p.is_file():
            recs[view] = (p, json.loads(p.read_text()))
    if not recs:
        raise ZestError(f"no sign-off record for {block} in {bdir}",
                        fix=f"run `zest-sizer signoff {block} --view schematic` (and --view extracted) first")
    return recs


def render(block: str, recs: dict[str, tuple[Path, dict]], images: dict[str, str] | None = None,
           model: dict | None = None, commit: str | None = None, generated: str | None = None) -> str:
    """The datasheet markdown. `images`: caption -> relative path; `model`: the behavioural-model check."""
    images = images or {}
    L = [f"# {block} datasheet: {TITLES.get(block, block)}", "",
         f"Generated by `zest-sizer datasheet {block}` on {generated or 'unknown date'} at commit {commit or _git()}; "
         "do not edit. Every number below is read from the sign-off records named in each section.", ""]
    # status first: a failing view must not be missed
    L += ["## Status", "", "| view | record | written | corners | verdict | failing rows |", "|---|---|---|---|---|---|"]
    for view, (path, rec) in recs.items():
        failing = [r["id"] for r in rec["rows"] if not r.get("pass")]
        verdict = "PASS" if rec.get("ok") and not failing else "**FAIL**"
        rel = path.relative_to(ROOT) if path.is_absolute() and ROOT in path.parents else path.name
        L.append(f"| {view} | `{rel}` | {_mtime(path) if path.exists() else 'n/a'} | {rec['corners']} | {verdict} | "
                 f"{', '.join(failing) if failing else '-'} |")
    if any(not rec.get("ok") for _, rec in recs.values()):
        bad = [v for v, (_, rec) in recs.items() if not rec.get("ok")]
        L += ["", f"**FAIL: the {' and '.join(bad)} view{'s' if len(bad) > 1 else ''} do{'' if len(bad) > 1 else 'es'} "
                  "not meet the specification at every corner; see the rows marked FAIL.**"]
    L += [""] + ci_lines({v: rec for v, (_, rec) in recs.items()})
    L += ["", "## Pinout", "", "| # | pin | type | function |", "|---|---|---|---|"]
    for i, (pin, (kind, text)) in enumerate(PIN_TEXT.get(block, {}).items(), start=1):
        L.append(f"| {i} | {pin} | {kind} | {text} |")
    if "symbol" in images:
        L += ["", f"xschem symbol and schematic: `views/{block}/{block}.sym`, `views/{block}/{block}.sch`."]
    for view, (path, rec) in recs.items():
        L += ["", f"## Specification, {view} view ({rec['corners']} corners)", "",
              "| row | unit | brief | reviewed limit | paper | typ | min | min corner | max | max corner | worst corner | "
              "margin | verdict |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in rec["rows"]:
            s = row_stats(rec, row)
            v = s["verdict"] if s["verdict"] == "PASS" else "**FAIL**"
            L.append(f"| {row['id']} | {row['unit']} | {row['sense']} {fmt(row.get('brief'))} | {row['sense']} "
                     f"{fmt(row['limit'])} | {row.get('paper') or '-'} | {fmt(s['typ'])} | {fmt(s['min'])} | "
                     f"{s['min_corner'] or '-'} | {fmt(s['max'])} | {s['max_corner'] or '-'} | "
                     f"{s['worst_corner'] or '-'} | {fmt(s['margin'])} | {v} |")
        if not any(per_corner(rec, r) for r in rec["rows"]):
            L += ["", "min / max: the record keeps only each row's worst corner, so the other end reads n/a."]
        st = rec.get("stability")
        if st:
            L += ["", "| stability figure | worst | limit | verdict |", "|---|---|---|---|",
                  f"| gain peaking above the band (dB) | {fmt(st['peaking_db_max'])} | {fmt(st['peaking_limit_db'])} | "
                  f"{'PASS' if st['peaking_db_max'] <= st['peaking_limit_db'] else '**FAIL**'} |",
                  f"| step / kick ringing ratio | {fmt(st['settle_ratio_max'])} | {fmt(st['settle_limit'])} | "
                  f"{'PASS' if st['settle_ratio_max'] <= st['settle_limit'] else '**FAIL**'} |"]
        if rec.get("mc_sigma_mV"):
            L += ["", "| Monte Carlo corner | offset sigma (mV) |", "|---|---|"]
            L += [f"| {c} | {fmt(v)} |" for c, v in rec["mc_sigma_mV"].items()]
        idd = next((r for r in rec["rows"] if r["id"].endswith(".idd")), None)
        if idd:
            s = row_stats(rec, idd)
            L += ["", f"Supply current ({idd['unit']}): typical {fmt(s['typ'])}, worst {fmt(idd.get('worst'))} at "
                      f"{idd.get('worst_corner') or '-'}."]
    L += ["", "## Layout", ""]
    ext = recs.get("extracted")
    if ext:
        rec = ext[1]
        drc, lvs = rec.get("drc") or {}, rec.get("lvs") or {}
        L += ["| item | value |", "|---|---|",
              f"| area (mm2) | {fmt(rec.get('area_mm2'))} |",
              f"| DRC violations | {drc.get('violations') if drc.get('violations') is not None else 'n/a'} "
              f"({drc.get('deck') or 'no deck recorded'}) |",
              f"| DRC verdict | {'PASS' if drc.get('violations') == 0 else '**FAIL**'} |",
              f"| LVS | {'match' if lvs.get('match') else '**MISMATCH**' if lvs.get('match') is False else 'n/a'} |"]
        if "fingers_match" in lvs:
            L.append(f"| finger check | {'match' if lvs['fingers_match'] else '**MISMATCH**'} |")
    else:
        L += ["No extracted-view record: the layout, DRC and LVS status are not measured yet (**not signed off**)."]
    if "layout" in images:
        L += ["", f"![layout]({images['layout']})"]
    plots = [k for k in images if k not in ("layout", "symbol", "model")]
    if plots:
        L += ["", "## Plots", ""]
        for k in plots:
            L += [f"![{k}]({images[k]})", ""]
    if model:
        L += ["## Behavioural model (Verilog-A, OpenVAF)", "",
              f"`views/{block}/{block}_model.va`, fitted at {model['corner']} by `zest-sizer views {block}`; held "
              "against the transistor schematic on the same benches "
              f"({'PASS' if model.get('ok') else '**FAIL**'}):", "",
              "| figure | transistor | model | allowed |", "|---|---|---|---|"]
        for label, t, m, allowed in model["table"]:
            L.append(f"| {label} | {fmt(t) if t is not None else '-'} | {fmt(m)} | {allowed} |")
        if "model" in images:
            L += ["", f"![model versus transistor]({images['model']})"]
    first = next(iter(recs.values()))[1]
    conv = first.get("conventions") or first.get("bench") or {}
    if conv:
        L += ["", "## Bench conventions (from the record)", ""]
        L += [f"- {k}: {v}" for k, v in conv.items()]
    L.append("")
    return "\n".join(L)


def write(block: str, build_dir=None, out_dir=None, model: dict | None = None) -> Path:
    """docs/datasheet/<block>.md with its PNGs under docs/datasheet/<block>/."""
    from ..fileio import atomic_write_text

    recs = load_records(block, build_dir)
    from ..paths import build_root
    out = Path(out_dir) if out_dir else build_root() / "datasheet"
    img_dir = out / block
    bdir = Path(build_dir) if build_dir else block_dir(block)
    images = {}
    if (VIEWS_DIR / block / f"{block}.sym").is_file():
        images["symbol"] = ""
    lay = _small_png(bdir / f"{block}.png", img_dir / "layout.png", 3.5, dpi=72)
    if lay:
        images["layout"] = f"{block}/layout.png"
    for view in recs:
        for kind in ("gain", "s11", "nf"):
            p = _small_png(bdir / f"{block}_{kind}_{view}.png", img_dir / f"{kind}_{view}.png")
            if p:
                images[f"{kind} ({view})"] = f"{block}/{p.name}"
    for name, cap in (("burst.png", "detector burst transient"), ("mc_hist.png", "Monte Carlo offset histogram")):
        p = _small_png(bdir / name, img_dir / name)
        if p:
            images[cap] = f"{block}/{name}"
    chk = build_views() / block / "model_check.json"
    if model is None and chk.is_file():
        model = json.loads(chk.read_text())
    if model:
        p = _small_png(build_views() / block / "model_vs_transistor.png", img_dir / "model_vs_transistor.png", 8.0)
        if p:
            images["model"] = f"{block}/{p.name}"
    now = _dt.datetime.now(_dt.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    md = out / f"{block}.md"
    atomic_write_text(md, render(block, recs, images, model, _git(), now))
    return md


# --------------------------------------------------------------------------- reading it back (tests)

def parse_tables(md: str) -> list[list[dict[str, str]]]:
    """Every markdown table as a list of {header: cell} rows."""
    tables, cur, head = [], None, None
    for line in md.splitlines():
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if head is None:
                head, cur = cells, []
            elif set("".join(cells)) <= set("-: "):
                continue
            else:
                cur.append(dict(zip(head, cells)))
        elif head is not None:
            tables.append(cur)
            head, cur = None, None
    if head is not None:
        tables.append(cur)
    return tables
