"""The front end (the LNA and the envelope detector in one top cell): its sign-off from the command line.

`zest-sizer signoff frontend` lays out the front end of the designs in the build folder (<build>/lna and
<build>/envdet, written by `zest-sizer size`), runs the kit's full DRC deck, LVS with our finger check and
KLayout-PEX with its device check (zest_sizer.layout.frontend.signoff_frontend), and holds the GDS bounding-box
area against the spec's frontend rows; the record goes to <build>/frontend/signoff.json.  Each block's figures
are signed off on the block itself (`zest-sizer signoff lna|envdet`).
"""

from __future__ import annotations

from pathlib import Path


def signoff(spec_path, out_dir: Path | str | None = None, log=print):
    """(CheckReport, layout facts) of the front end of the build folder's designs; writes <out>/signoff.json."""
    from ..blocks import envdet as E
    from ..blocks import lna as L
    from ..checker import check, write_signoff
    from ..layout import frontend as F
    from ..paths import block_dir
    from ..spec import load_spec

    out = Path(out_dir) if out_dir else block_dir("frontend")
    facts = F.signoff_frontend(L.LnaDesign.load(), E.EnvDetDesign.load(), out, log=log)
    rows = load_spec(spec_path).rows_for("frontend")
    meas = {"layout": {"frontend.area": facts["area_mm2"] * 1e-6}}
    rep = check(meas, rows, corners=["layout"])
    drc, lvs = facts.get("drc") or {}, facts.get("lvs") or {}
    write_signoff(rep, "frontend", "extracted", 1, out / "signoff.json",
                  drc={k: drc.get(k) for k in ("violations", "deck", "by_rule")},
                  lvs={"match": lvs.get("match"), "fingers_match": lvs.get("fingers_match"),
                       "problems": lvs.get("problems", [])[:20]},
                  area_mm2=facts["area_mm2"],
                  extra={"measurements": meas, "bbox_um": facts["bbox_um"], "pex": facts.get("pex"),
                         "times": facts.get("times"), "gds": facts["gds"]})
    return rep, facts


def cli_signoff(args) -> int:
    """`zest-sizer signoff frontend`: the layout of the whole is what is signed off (any --view)."""
    rep, facts = signoff(args.spec, log=print)
    print(rep.table())
    print(f"frontend: {facts['width_um']:.2f} x {facts['height_um']:.2f} um = {facts['area_mm2']:.4f} mm2; "
          f"layout checks {'PASS' if facts['ok'] else 'FAIL'}; wrote {Path(facts['gds']).parent / 'signoff.json'}")
    return 0 if rep.ok and facts["ok"] else 1
