"""`zest-sizer views BLOCK` and `zest-sizer datasheet BLOCK`."""

from __future__ import annotations

import json

from . import build_views

# the model check's limits (issue 7)
GAIN_TOL_DB, S11_TOL_DB, NF_TOL_DB = 1.0, 2.0, 1.0
VOUT_TOL, RISE_TOL = 0.10, 0.20


def model_check_ok(c: dict) -> bool:
    return c["gain_err_db"] <= GAIN_TOL_DB and c["s11_err_db"] <= S11_TOL_DB and c["nf_err_db"] <= NF_TOL_DB


def views(args) -> int:
    from ..fileio import atomic_write_text
    from . import xschem as X

    out = getattr(args, "out", None)
    paths = X.write_views(args.block, out_dir=out)
    diffs, ref, got = X.check_block(args.block, sch=paths["sch"], design_path=paths["design"])
    print(f"{args.block}: wrote {paths['sym']}, {paths['sch']}; xschem netlist vs CDL: {len(got.devices)} devices, "
          + ("equal" if not diffs else f"{len(diffs)} differences:\n  " + "\n  ".join(diffs[:20])))
    rc = 1 if diffs else 0
    if args.block == "lna" and not getattr(args, "no_model", False):
        from ..blocks import lna as L
        from . import vamodel as V

        design = L.LnaDesign.load()
        spec = L.LnaSpec.from_file(args.spec)
        built = V.build(design, spec, out_dir=out)
        c = V.compare(design, spec, built["osdi"])
        png = V.plot_compare(c, build_views() / "lna" / "model_vs_transistor.png")
        rec = {k: v for k, v in c.items() if k != "curves"}
        rec["ok"] = model_check_ok(c)
        t, m = c["rows_transistor"], c["rows_model"]
        rec["table"] = [["min gain in band (dB)", t["lna.gain"], m["lna.gain"], "-"],
                        ["max S11 in band (dB)", t["lna.s11"], m["lna.s11"], "-"],
                        ["NF at 4 GHz (dB)", t["lna.nf"], m["lna.nf"], f"{NF_TOL_DB:g} dB"],
                        ["low-gain drop at 4 GHz (dB)", t["lna.lowgain_drop"], m["lna.lowgain_drop"], "-"],
                        ["supply current (mA)", t["lna.idd"] * 1e3, m["lna.idd"] * 1e3, "-"],
                        ["largest gain difference over 3.1-5.0 GHz (dB)", None, c["gain_err_db"], f"{GAIN_TOL_DB:g} dB"],
                        ["largest S11 difference over 3.1-5.0 GHz (dB)", None, c["s11_err_db"], f"{S11_TOL_DB:g} dB"]]
        atomic_write_text(build_views() / "lna" / "model_check.json", json.dumps(rec, indent=2) + "\n")
        p = built["params"]
        print(f"lna model: {built['va']} (gain {p['hi']['np']} poles / {p['hi']['nz']} zeros, low gain "
              f"{p['lo']['np']} / {p['lo']['nz']}), OSDI {built['osdi']}")
        print(f"lna model vs transistor at {c['corner']}: gain {c['gain_err_db']:.3f} dB (<= {GAIN_TOL_DB}), S11 "
              f"{c['s11_err_db']:.3f} dB (<= {S11_TOL_DB}), NF at 4 GHz {c['nf_err_db']:.3f} dB (<= {NF_TOL_DB}): "
              f"{'PASS' if rec['ok'] else 'FAIL'}; plot {png}")
        rc = rc or (0 if rec["ok"] else 1)
    if args.block == "envdet" and not getattr(args, "no_model", False):
        from ..blocks import envdet as E
        from . import envdet_model as M

        design = E.EnvDetDesign.load()
        spec = E.EnvDetSpec.from_file(args.spec)
        built = M.build(design, spec, out_dir=out)
        c = M.compare(design, spec, built["osdi"], transistor=built["transistor"])
        png = M.plot_compare(c, build_views() / "envdet" / "model_vs_transistor.png")
        rec = {k: v for k, v in c.items() if k not in ("waves", "transistor")}
        rec["ok"] = envdet_check_ok(c)
        rec["table"] = [["burst envelope (mV)", c["vout_transistor"] * 1e3, c["vout_model"] * 1e3,
                         f"{100 * VOUT_TOL:g} %"],
                        ["burst rise 10-90 % (ns)", c["rise_transistor"] * 1e9, c["rise_model"] * 1e9,
                         f"{100 * RISE_TOL:g} %"],
                        ["supply current (mA)", c["idd_transistor"] * 1e3, c["idd_model"] * 1e3, "-"],
                        ["static offset (mV)", c["offset_transistor"] * 1e3, c["offset_model"] * 1e3, "-"]]
        atomic_write_text(build_views() / "envdet" / "model_check.json", json.dumps(rec, indent=2) + "\n")
        p = built["params"]
        print(f"envdet model: {built['va']} ({p['n_poles']} poles of {p['tau'] * 1e12:.0f} ps, {p['n_hp']} high-pass "
              f"sections of {p['tau_hp'] * 1e9:.3g} ns, kconv {p['kconv']:.4g} /V), OSDI {built['osdi']}")
        print(f"envdet model vs transistor at {c['corner']}: envelope {100 * c['vout_err_rel']:+.2f} % (<= "
              f"{100 * VOUT_TOL:g} %), rise {100 * c['rise_err_rel']:+.2f} % (<= {100 * RISE_TOL:g} %): "
              f"{'PASS' if rec['ok'] else 'FAIL'}; plot {png}")
        rc = rc or (0 if rec["ok"] else 1)
    return rc


def envdet_check_ok(c: dict) -> bool:
    return abs(c["vout_err_rel"]) <= VOUT_TOL and abs(c["rise_err_rel"]) <= RISE_TOL


def datasheet(args) -> int:
    from . import datasheet as D

    md = D.write(args.block, out_dir=getattr(args, "out", None))
    print(f"wrote {md}")
    return 0
