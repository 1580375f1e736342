"""`zest-sizer`: the command line. Each subcommand is one step of the flow.

Errors that a user can act on are printed as one line and exit 2; they are never a traceback.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import ZestError

from .paths import REPO, build_root, set_build_root

DEFAULT_SPEC = REPO / "specs" / "uwb_rx.toml"


def _progress(text: str) -> None:
    print(f"\r{text}", end="", file=sys.stderr, flush=True)


def cmd_gmid(args) -> int:
    from . import gmid, pdk

    corners = gmid.TABLE_CORNERS
    if args.corner:
        corners = [_parse_table_corner(text) for text in args.corner]
    make = gmid.sweep if args.force else gmid.ensure_tables
    paths = make(corners=corners, build_dir=args.build)
    for path in paths:
        print(f"table  {path}")
    if not args.no_plots:
        for corner in corners:
            for path in gmid.plot_tables(gmid.GmIdTable.load(corner, build_dir=args.build, ensure=False)):
                print(f"plot   {path}")
    return 0


def _parse_table_corner(text: str):
    from . import pdk

    try:
        mos, temp = text.split(":")
        return pdk.Corner(mos=mos, temp=float(temp)).validate()
    except ValueError:
        raise ZestError(f"corner '{text}' is not MOS:TEMP", where="--corner",
                        fix="write it like mos_ss:85 (a cornerMOSlv section and a temperature in C)") from None


def cmd_linkbudget(args) -> int:
    from . import linkbudget

    budget = linkbudget.compute()
    text = linkbudget.format_table(budget)
    print(text)
    if args.out:
        out = Path(args.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text("# Link budget (computed)\n\n```\n" + text + "\n```\n")
    return 0


def cmd_spec(args) -> int:
    from . import spec

    print(spec.format_spec(spec.load_spec(Path(args.spec))))
    return 0


def cmd_check(args) -> int:
    from . import checker

    return checker.check_main(Path(args.measurements), Path(args.spec), args.block, args.view,
                              out_dir=Path(args.build))


def cmd_review(args) -> int:
    from .review.report import write_review

    out = write_review(Path(args.spec), Path(args.out) if args.out else args.build / "spec-review.md",
                       build_dir=Path(args.build))
    print(f"wrote {out}")
    return 0


def _block_command(block: str, what: str):
    """The `cli_<what>` function of zest_sizer.benches.<block> (each block provides its own)."""
    import importlib

    try:
        mod = importlib.import_module(f".benches.{block}", __package__)
    except ModuleNotFoundError:
        raise ZestError(f"no benches for block '{block}'", fix="use one of: envdet, lna, frontend") from None
    fn = getattr(mod, f"cli_{what}", None)
    if fn is None:
        raise ZestError(f"'{what}' is not available for block '{block}' yet", where=f"zest_sizer.benches.{block}")
    return fn


def cmd_size(args) -> int:
    return _block_command(args.block, "size")(args)


def cmd_signoff(args) -> int:
    return _block_command(args.block, "signoff")(args)


def cmd_report(args) -> int:
    return _block_command(args.block, "report")(args)


def cmd_views(args) -> int:
    from .views import cli as views_cli

    return views_cli.views(args)


def cmd_datasheet(args) -> int:
    from .views import cli as views_cli

    return views_cli.datasheet(args)


def build_parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="zest-sizer",
        description="Specification in, sized and signed-off analog blocks out, on IHP SG13G2. "
                    "Run the steps in order: gmid -> linkbudget -> spec -> review; "
                    "check holds measured figures against the spec table.",
        epilog="Environment: PDK_ROOT (folder holding ihp-sg13g2); PDK is forced to ihp-sg13g2.",
    )
    parser.add_argument("--build", default=None,
                        help="build folder: every file a command makes goes under it (default: $ZEST_BUILD, else "
                             f"{REPO / 'build'}); the checkout is written only where --out says so")
    sub = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    p = sub.add_parser("gmid", help="sweep the kit models into gm/ID tables (build/gmid) and plot them",
                       description="Sweep sg13_lv_nmos/pmos over L, VGS and VDS at typical and extreme "
                                   "corners with ngspice; store interpolable tables under build/gmid.")
    p.add_argument("--corner", action="append", metavar="MOS:TEMP",
                   help="corner to tabulate, e.g. mos_ss:85 (repeatable; default: tt/27, ss/85, ff/-40, "
                        "ss/-40, ff/85)")
    p.add_argument("--force", action="store_true", help="re-sweep even if fresh tables exist")
    p.add_argument("--no-plots", action="store_true", help="skip the PNG plots")
    p.set_defaults(func=cmd_gmid)

    p = sub.add_parser("linkbudget", help="print the IR-UWB link budget computed from first principles")
    p.add_argument("--out", help="also write the table as markdown to this file")
    p.set_defaults(func=cmd_linkbudget)

    p = sub.add_parser("spec", help="validate a spec file and print the reviewed table (brief beside each row)")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.set_defaults(func=cmd_spec)

    p = sub.add_parser("check", help="hold measured figures against the spec table; exit 1 on any FAIL",
                       description="Reads a measurements JSON ({corner: {row_id: SI value}}), prints the "
                                   "worst value, corner and margin per row and writes build/BLOCK/signoff.json.")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.add_argument("--block", required=True, help="block whose rows are checked (lna, envdet, frontend)")
    p.add_argument("--measurements", required=True, help="JSON of measured figures per corner")
    p.add_argument("--view", default="schematic", choices=("schematic", "extracted"))
    p.set_defaults(func=cmd_check)

    p = sub.add_parser("review", help="write docs/spec-review.md: hand analysis behind each reviewed limit",
                       description="Hand analysis from the gm/ID tables: what three shunt-feedback stages "
                                   "reach at 1.2 V and 9 mA, and the detector's gain and time constant.")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.add_argument("--out", default=None, help="output file (default: <build>/spec-review.md; the committed copy "
                                               "is docs/spec-review.md, which `make review` writes)")
    p.set_defaults(func=cmd_review)

    p = sub.add_parser("size", help="size a block from the spec (gm/ID start, ngspice refinement); writes "
                                    "build/BLOCK/{design.json, BLOCK.spice, BLOCK.cdl}")
    p.add_argument("block", help="block to size (lna, envdet)")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.add_argument("--budget", type=float, default=None, metavar="S",
                   help="time budget of the ngspice refinement, seconds (lna; default 600; 0: no search, the start "
                        "point is checked at the sizing corners and written as it is if it meets every row)")
    p.add_argument("--start", default=None, metavar="KNOBS_JSON",
                   help="warm start from a knobs.json of an earlier sizing (lna)")
    p.add_argument("--parasitics", default=None, metavar="none|budget|JSON",
                   help="net capacitances the sizing benches carry (lna): none (default, the schematic), "
                        "budget (the layout estimate) or build/lna/parasitics.json from the extraction "
                        "(with its extracted-minus-model offsets once a layout iteration measured them)")
    p.add_argument("--closure", type=int, default=0, metavar="N",
                   help="lna: size against its own layout: up to N rounds of size, lay out, check, extract and "
                        "back-annotate, until the extracted view meets every row at the sizing corners")
    p.add_argument("--method", choices=("pattern", "slp"), default=None,
                   help="lna search: pattern (coordinate search, default for a single sizing) or slp (maximin "
                        "linear programming on every row at every sizing corner, default for --closure)")
    p.set_defaults(func=cmd_size)

    p = sub.add_parser("signoff", help="prove a sized block over the PVT grid on the schematic or the extracted "
                                       "view; writes build/BLOCK/signoff.json",
                       description="schematic: benches over the grid plus mismatch MC on the sized netlist. "
                                   "extracted: layout (klayout -zz), full-deck DRC, LVS with finger check, "
                                   "KLayout-PEX, LEF, then the same benches on the extracted netlist.")
    p.add_argument("block", help="block to sign off (lna, envdet; frontend: the layout of the two together, its "
                                 "DRC, LVS, extraction and area)")
    p.add_argument("--view", default="schematic", choices=("schematic", "extracted"))
    p.add_argument("--corners", default="all", choices=("all", "ci"),
                   help="all: the 81-point grid (default); ci: typical and the two extremes")
    p.add_argument("--no-mc", action="store_true", help="skip the mismatch Monte Carlo")
    p.add_argument("--attribute", action="store_true",
                   help="extracted view (lna): also attribute the post-layout losses to net groups (routing R "
                        "and wiring C one group at a time, typical corner); goes into docs/BLOCK.md")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.set_defaults(func=cmd_signoff)

    p = sub.add_parser("report", help="write the block report (<build>/BLOCK/BLOCK.md, or --out) from the sign-off "
                                      "records, with plots under <build>/BLOCK")
    p.add_argument("block", help="block to report (lna, envdet)")
    p.add_argument("--out", default=None, metavar="FILE",
                   help="report file (default: <build>/BLOCK/BLOCK.md; the committed copy is docs/BLOCK.md, which "
                        "`make signoff` writes)")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.set_defaults(func=cmd_report)

    p = sub.add_parser("views", help="hand-over views: xschem .sym/.sch (netlisted and compared with the CDL) and, "
                                     "for the LNA, the fitted Verilog-A model checked against the transistor benches",
                       description="Writes views/BLOCK/ (BLOCK.sym, BLOCK.sch, design.json; lna: lna_model.va and "
                                   "lna_model.json) and build/views/BLOCK/ (netlists, OSDI, model_check.json, plot).")
    p.add_argument("block", help="block (lna, envdet)")
    p.add_argument("--no-model", action="store_true", help="xschem views only")
    p.add_argument("--out", default=None, metavar="DIR",
                   help="folder of the small views (default: <build>/views/BLOCK; the committed copies are in "
                        "views/BLOCK, which `make views` writes)")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.set_defaults(func=cmd_views)

    p = sub.add_parser("datasheet", help="write docs/datasheet/BLOCK.md and its PNGs from the sign-off records",
                       description="Reads build/BLOCK/signoff_schematic.json and signoff_extracted.json (and the "
                                   "model check of `zest-sizer views BLOCK` when present); nothing is typed in.")
    p.add_argument("block", help="block (lna, envdet)")
    p.add_argument("--out", default=None, metavar="DIR",
                   help="folder of BLOCK.md and its PNGs (default: <build>/datasheet; the committed copies are in "
                        "docs/datasheet, which `make datasheet` writes)")
    p.set_defaults(func=cmd_datasheet)
    return parser


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    args.build = set_build_root(args.build or build_root())
    try:
        return args.func(args)
    except ZestError as err:
        print(f"\nzest-sizer: error: {err.message()}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("\nzest-sizer: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
