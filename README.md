# zest-sizer

Type a specification, get sized analog blocks on IHP SG13G2, proven by ngspice over corners.
The proving ground is the non-coherent 3-5 GHz IR-UWB receiver of Ha, Park and Eo (0.18 um, 1.8 V),
ported to 1.2 V (`../shared/references/`).

## Two commands on a fresh machine

```sh
make          # main job on specs/uwb_rx.toml: gm/ID tables, link budget, reviewed spec table, spec review
make test     # every test: unit tests plus the ngspice-marked ones (this is what .ci/run calls)
```

Each creates `.venv` (Python >= 3.12; pyenv's 3.12.1 is preferred, KLayout-PEX needs it later) and
installs the package with `pip install -e .[dev]`, then checks ngspice, KLayout and the kit
(`scripts/ensure_tools.sh`, which installs Debian packages where it can). `PDK_ROOT` defaults to
`/opt/pdk`; `PDK=ihp-sg13g2` is set for every tool call.

Other targets: `make bench` (timing of the gm/ID sweep and of an 81-corner grid), `make test-fast`
(unit tests only), `make clean`.

## What `make` does today

| step | command | output |
|---|---|---|
| gm/ID tables | `zest-sizer gmid` | `build/gmid/*.npz`, `build/gmid/*.png` |
| link budget | `zest-sizer linkbudget` | table on stdout, `build/linkbudget.md` |
| reviewed spec | `zest-sizer spec` | the spec table with brief, reviewed and paper figures |
| spec review | `zest-sizer review` | `docs/spec-review.md`, numbers from the gm/ID tables |

`zest-sizer check --block B --measurements M.json` holds measured figures against the spec table,
prints worst value, corner and margin per row, writes `build/B/signoff.json` and exits non-zero on any
FAIL. Every subcommand has `--help`.

Also built and tested: the generic layout and sign-off steps (`zest_sizer/layout/`, `zest_sizer/signoff/`):
SG13_dev PCell instances, routing helpers, the kit's full-deck DRC (main + extra rules + antenna, density off
at block level) counted from the lyrdb, the kit's LVS in deep mode parsed from the lvsdb plus our own finger
check, KLayout-PEX 2.5D RC extraction, Magic LEF with a checker, and a PNG; `tests/test_layout_signoff.py`
proves each on a small test cell and catches each planted fault (spacing cut, open, short, quarter width,
finger count).

Envelope detector (issue 5, open): `zest-sizer size envdet` sizes it from the spec (gm/ID start, ngspice
refinement); `zest-sizer signoff envdet --view schematic|extracted` proves it over the 81-point grid and writes
`build/envdet/signoff.json` (the extracted view first lays it out under `klayout -zz`, runs the full DRC deck,
LVS with the finger check, KLayout-PEX and a Magic LEF); `zest-sizer report envdet` writes `docs/envdet.md`
with the measured figures. `make signoff-envdet` runs all of it (60-90 min on 8 cores). Every resistor is a kit
rppd, every capacitor a cmim. Not met: detection of the 10 mVpp burst against the detector's own noise (see
`docs/envdet.md`, Noise), and the extracted input load exceeds the 35.7 fF per side the LNA was sized for.

LNA (issues 3 and 4): `zest-sizer size lna [--spec F] [--start KNOBS] [--parasitics none|budget|JSON]`
sizes it (gm/ID hand start and bounds, then a pattern search with ngspice at 8 sizing corners; an infeasible
spec is refused naming its binding row); `zest-sizer signoff lna --view schematic` proves it over the
81-point grid; `--view extracted` lays it out (SG13_dev PCells under `klayout -zz`, our routing), runs the
full DRC deck, LVS with the finger check, KLayout-PEX (R and C runs merged, `zest_sizer/signoff/pex_split.py`),
the Magic LEF, writes `build/lna/parasitics.json` (extracted capacitance per net, for
`size --parasitics`) and runs the same benches on the extracted netlist. `zest-sizer report lna` writes
`docs/lna.md`. `make signoff-lna` runs it all. The schematic passes every row at all 81 corners; the
**extracted view does not** (issue 4 stays open): see `docs/lna.md` for the schematic-versus-extracted
table and the loss breakdown by net.

Hand-over views (issue 7, in progress): `zest-sizer views lna|envdet` generates the xschem symbol and
schematic under `views/<block>/` from the design (kit sg13g2_pr symbols; netlisted headless and compared with
our CDL device by device), fits a Verilog-A model to the transistor benches (LNA: rational gain fit in both gain
modes, input R||C from S11, input-referred noise, supply current; detector: square law, poles fitted to the
burst, offset, current), compiles it with OpenVAF and holds it against the transistor benches. `zest-sizer
datasheet lna|envdet` writes `docs/datasheet/<block>.md` from the sign-off records; a FAIL row is printed as
such. `make views`, `make datasheet` (the latter runs `make signoff` first: hours).

Extraction for simulation: the kpex netlist (about 18k resistors on the LNA) is reduced before the benches
(`zest_sizer/signoff/reduce.py`: resistors below 0.1 ohm shorted, series/parallel merged exactly; on the LNA
it moved gain by 0.03 dB and NF by 0.01 dB at typical and halved the ngspice time). `zest-sizer signoff lna
--view extracted --attribute` also attributes the post-layout losses to net groups (routing R and wiring C,
one group at a time) in `docs/lna.md`.

## The reviewed specification

`specs/uwb_rx.toml` holds every row of the brief with the brief's limit, the reviewed limit, the paper's
figure and an exact measurement definition. The first milestone's review (`docs/spec-review.md`, generated)
confirmed every limit but one: **lna.gain was revised from >= 24 dB to >= 20 dB**, because three
inductorless stages at 1.2 V are fT-limited at 5 GHz over the slow-hot corner within 9 mA (the reason is in
the row). The table is now frozen: `tests/test_spec_guard.py` fails on any later change to a limit that does
not carry a second, dated reason (`specs/uwb_rx.reviewed.json` is the frozen baseline).

## Measured here

On this machine (8 cores), from a clean clone: `make` took 148 s (most of it the review's design-space
search, cached afterwards under `build/review/`). CI as it runs (`CI=true taskset -c 0,1 bash .ci/run` on a
fresh clone, venv and pip install included), 2026-12-16: **48 min 39 s on 2 cores**, 296 tests passed, 2 skipped
(the detector's extracted-view test needs an extraction of the same GDS in `build/`; the LNA datasheet test
needs an LNA sign-off record). The slowest: the two second-spec sizings (envdet 557 s, LNA 446 s), the LNA
layout DRC/LVS fixture (192 s) and its extraction (163 s).
`scripts/bench_lna.py` (spec to a sized design verified at 81 corners, `taskset -c 2-7`, 6 cores): sizing
657 s, 81 corners x 5 benches 871 s, total 1529 s; 95 % of the CPU time is inside ngspice.
`make bench` on an idle machine printed: gm/ID sweep 2.35 s through the tool against 2.24 s for bare
`ngspice -b` (ratio 1.05, goal <= 1.3); an 81-corner `.op + .ac` grid of a small amplifier 10.1 s serial,
1.4 s on 8 workers (7.3x).

## Layout of the package

```
zest_sizer/
  pdk.py          IHP SG13G2: paths, corners, supplies, devices, run-folder staging
  errors.py       errors that say what, where and what to do
  units.py        SI floats inside, engineering notation at the edges
  spec.py         the spec file: typed rows, validation, the reviewed table
  checker.py      generic spec checker and signoff.json
  spice/runner.py ngspice 45 runner (spicelib): one folder per run, corners in parallel
  gmid.py         gm/ID sweep, tables and interpolating lookup
  linkbudget.py   link budget from first principles
  review.py       hand analysis behind the reviewed limits
  templates/      jinja2 ngspice decks
```

## Package notes

All packages named in the developers' guide are served by PyPI here (numpy, scipy, spicelib, jinja2,
klayout, pytest, matplotlib); none needed replacing.
