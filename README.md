# zest-sizer

Type a specification, get sized analog blocks on IHP SG13G2, proven by ngspice over corners, laid out from the
kit's SG13_dev PCells and signed off with the kit's DRC/LVS and KLayout-PEX. The proving ground is the
non-coherent 3-5 GHz IR-UWB receiver of Ha, Park and Eo (0.18 um, 1.8 V), ported to 1.2 V
(`../shared/references/`): an inductorless LNA and an envelope detector, laid out together as the front end.

**Not everything is met.** The extracted LNA misses four rows at the CI corners (gain, ripple, S11, NF; see
[What is not met](#what-is-not-met)). Every other row of the brief is met on the schematic and extracted views of
both blocks at the CI corners, and the front end meets its area.

## Two commands on a fresh machine

```sh
make          # main job on specs/uwb_rx.toml: gm/ID tables, link budget, reviewed spec table, spec review
make test     # every test: unit tests plus the ngspice-, layout- and sign-off-marked ones (what .ci/run calls)
```

Each creates `.venv` (Python >= 3.12; pyenv's 3.12.1 is preferred, KLayout-PEX needs it) and installs the package
with `pip install -e .[dev]`, then checks ngspice, KLayout and the kit (`scripts/ensure_tools.sh`, which installs
Debian packages where it can). `PDK_ROOT` defaults to `/opt/pdk`; `PDK=ihp-sg13g2` is set for every tool call.
The tests read the independent checks' cases from `../shared/cases/` (CI fails if that folder is missing; on a
machine without it they use the copies in `tests/fixtures/`).

Other targets: `make signoff` (each block over the 81-point grid on the schematic and the extracted view, and
the front end; hours), `make views`, `make datasheet` (runs both first), `make bench`, `make test-fast`
(unit tests only), `make clean`.

## Where a run writes

Every command writes under one build folder: `zest-sizer --build DIR ...` (default: `$ZEST_BUILD`, else
`<checkout>/build`), carried to the tool processes it starts. Sizing, sign-off, layout, extraction, run
folders, reports (`<build>/BLOCK/BLOCK.md`), views (`<build>/views/BLOCK/`) and datasheets
(`<build>/datasheet/`) all go there. The checkout is written only where a command is given `--out`: that is how
the Makefile regenerates the committed `docs/` and `views/`. CI runs a sign-off, report and datasheet with
`--build` elsewhere and fails if anything in the checkout is created or touched
(`tests/test_cli.py::test_block_commands_write_only_under_build`).

## The blocks

| block | sized by | schematic view | layout | extracted view |
|---|---|---|---|---|
| LNA (`blocks/lna.py`) | `zest-sizer size lna` | every row met at all 81 corners | 199.32 x 233.06 um, DRC 0, LVS match | **misses gain, ripple, S11, NF** at the CI corners |
| envelope detector (`blocks/envdet.py`) | `zest-sizer size envdet` | every row met | 316.45 x 189.79 um, DRC 0, LVS match | every row met at the CI corners |
| front end (`layout/frontend.py`) | the two above | - | 518.77 x 234.10 um = **0.1214 mm2** (limit 0.15), DRC 0, LVS match | extracted whole (device check) |

* `zest-sizer signoff lna|envdet --view schematic|extracted [--corners all|ci]` proves a block over the 81-point
  grid (or the CI corners). The extracted view first lays the block out (SG13_dev PCells, our routing), runs the
  kit's full DRC deck (main + maximal + antenna; density only on a finished tile), LVS in deep mode with our
  finger check and port check, KLayout-PEX and a Magic LEF, then the same benches on the extracted netlist.
  The kit's LVS pairs pins by name and never compares the order of the schematic's subcircuit line; a netlist
  is instantiated by position, so our port check (`signoff/lvs.py::port_order_problems`) fails LVS unless that
  line lists the block's pins in the order its symbol and model carry (LNA and front end
  `INP INN OUTP OUTN VDD VSS GLO`, detector `INP INN OUTP OUTN VDD VSS`), and names the ports that moved.
  `zest-sizer signoff frontend` lays the two sized blocks out together (LNA outputs to detector inputs on short
  mirrored Metal4 links, shared supplies), runs DRC, LVS and KLayout-PEX of the whole, and holds its GDS
  bounding box against `frontend.area`.
* `zest-sizer report lna|envdet [--out F]`, `zest-sizer views lna|envdet [--out DIR]` (xschem symbol and
  schematic, a Verilog-A model compiled by OpenVAF and held against the transistor benches),
  `zest-sizer datasheet lna|envdet [--out DIR]` (every number from the sign-off records). The committed copies
  are `docs/lna.md`, `docs/envdet.md`, `docs/datasheet/` and `views/`; each carries a section *At the CI
  corners* that CI measures again on every landing (see below).
* The detector's strip is folded into three bands so that it sits beside the LNA: as one 1052 x 71 um strip no
  cell holding both blocks could be under 0.21 mm2. The fold cost 1.4 mV of its worst extracted envelope
  (41.8 -> 40.4 mV at the slow-hot corner, limit 20 mV).

### Sizing: what `make lna` does, and what the sizer can do from scratch

`make lna` takes the committed sizing result (`tests/cases/lna_default_knobs.json`, the knobs an earlier
`zest-sizer size lna` found), checks it at the 8 sizing corners and writes it as it is (`--budget 0`: no search).
So the design, and every figure measured on it, is the same on every machine; a time-budgeted search would end
on a different point on a faster or slower machine. `make lna LNA_START=` sizes from the gm/ID hand start
instead (`LNA_BUDGET`, default 3600 s).

From the hand start the search takes an hour, which does not fit CI. On 2 cores (`taskset -c 0,1`, the CI
machine's size; 2026-12-17, at commit 204bdb2) `zest-sizer size lna --budget 3600` with no `--start` found a
design that meets every row at the 8 sizing corners: 304 ngspice evaluations, 3645 s in all, worst margins there
gain +1.88 dB, ripple +0.37 dB, S11 +0.90 dB, NF +0.18 dB, low-gain drop +1.97 dB, idd +0.25 mA, peaking
+2.35 dB. It used its whole budget because NF stayed short of the search's 0.5 dB target margin; a shorter
budget was not measured, and one that ends before every row is met says so (below). (Before ngspice was held to one thread per
process, the same search took 11000 s for 204 evaluations.) An hour on top of CI's own 28-38 minutes does not
fit its 60, which is why `make lna` and CI take the committed warm start; CI still runs the sizer for real on a
second spec from that warm start scaled to its current (`tests/test_lna.py`, 180 s budget) and checks that an
infeasible spec is refused on the hand bounds.

The sizer calls a spec infeasible (`InfeasibleSpec`, exit 2) only on a bound that proves it: the hand bounds
from the gm/ID tables (best-case NF floor, gain-bandwidth ceiling at the band edge, the current after the
bias). A search that ends short says so (`SizingNotFound`): where it stopped (its time budget, or a local
optimum), after how many evaluations, and every margin of its best point, e.g. *"no sizing meeting every row
was found within the budget: the pattern search stopped at its time budget (600 s) after 5 evaluations in
800 s; its best point misses lna.nf by 0.365 dB at the sizing corners (all margins: ...); this is where the
search ended, not a bound on the spec"*. The detector's sizer does the same at the end of its range.

## What is not met

`specs/unmet.json` lists every row that misses its limit at a CI corner on some view, with the figure CI
measures today and why; CI prints the list in its log and fails on any miss it does not name, on a listed
figure that moved, and on a listed row that is met again (`zest_sizer/unmet.py`). Today it holds the
**extracted LNA**:

| row | limit | typical | ss_wcs_1.08V_+85C | ff_bcs_1.32V_-40C |
|---|---|---|---|---|
| lna.gain | >= 20 dB | 20.51 | **15.98** | 23.76 |
| lna.ripple | <= 3 dB | **4.549** | **5.841** | **3.557** |
| lna.s11 | <= -10 dB | -11.11 | **-9.328** | -13.01 |
| lna.nf | <= 6 dB | 5.319 | **6.928** | 3.982 |
| lna.lowgain_drop | >= 12 dB | 15.41 | 14.53 | 15.51 |
| lna.idd | <= 9 mA | 6.834 | 5.879 | 7.646 |

Over the 81-point grid (`docs/lna.md`, `docs/datasheet/lna.md`) the extracted view's worst figures are gain
16.0 dB and NF 6.93 dB at ss_wcs_1.08V_+85C, ripple 5.98 dB and S11 -9.26 dB at ff_wcs_1.08V_+85C; the
low-gain drop (>= 14.3 dB) and the current (<= 8.79 mA) pass. The schematic of the same design meets every row
at all 81 corners (at the three CI corners: gain 26.47 / 22.94 / 28.86 dB, ripple 1.84 / 2.58 / 1.47 dB, S11
-13.23 / -11.34 / -14.50 dB, NF 4.46 / 5.72 / 3.34 dB).

Why: the layout adds poles inside the band. At the slow-hot corner the extracted gain is 21.83 dB at 3.1 GHz
but 15.98 dB at 5.0 GHz, where the schematic has 25.53 and 22.94 dB; the loss at the band edge (7.0 dB) is twice
the loss at its low end (3.7 dB). The loss attribution (`zest-sizer signoff lna --view extracted --attribute`,
typical corner; table in `docs/lna.md`) puts it on wiring capacitance, not routing resistance (shorting one net group's routing at a
time recovers 0.92 dB in all): the low-gain switch network 1.70 dB (the plates of its 1 pF caps hang on the stage-2 and
output nodes through 99 ohm), the stage-2 output 1.12 dB, VSS 0.85, the stage-1 output 0.84, the
stage-2 gates 0.73, the stage-3 gates 0.67, the output 0.63 dB. Three inductorless stages at 1.2 V are already
fT-limited at 5 GHz at mos_ss/85 C (the spec review's reason for revising lna.gain to 20 dB), so there is no
bandwidth left to spend on that capacitance. S11 and NF follow: the input resistance is Rf1 over stage 1's loop
gain, which the extra capacitance lowers at 5 GHz; and with stages 1-2 losing gain the later stages' noise is no
longer suppressed.

What was tried (recorded):
* Layout: the earlier layout iterations (via arrays and wide links on the RF, gate and supply paths, the
  low-gain caps moved to their switches, a narrower VSS bus, a Metal3 output bar; see `git log`) took the routing
  resistance's share of the loss from 3.1 dB to about 1 dB; what is left is capacitance.
* Peaking: the cross-coupled caps cx2/cx3 are no lever on the extracted view. Scaling them on the extracted
  netlist (x0.25 to x3) moved the slow-hot gain between 16.24 and 14.83 dB and the typical ripple between
  4.35 and 5.66 dB: their own plate capacitance cancels what their negative capacitance buys.
* Sizing against the layout (`zest-sizer size lna --closure 2 --parasitics <this layout's parasitics.json>`,
  maximin SLP, 137 evaluations in 3085 s on 2 cores): on the sizing model carrying this layout's extracted net
  capacitances, its best point still missed gain by 2.79 dB, ripple by 1.27, S11 by 1.16, NF by 0.52 and the
  low-gain drop by 1.68 dB at the sizing corners, and it already drew 1.67 mA more than the 9 mA row allows
  (bandwidth bought with current); its layout then did not fit the generator's floorplan (`rsw2 does not fit
  between csw2 and the o2 bar`), so the loop stopped there.

So within 9 mA this topology and floorplan do not reach the extracted rows at the slow-hot corner; a layout with
much less capacitance on the stage outputs (a smaller low-gain network, stage outputs without cap plates) or a
peaking element the layout does not load is the next step, and it is not taken here.

Two requirements of the detector that are not spec rows are not met either (`docs/envdet.md`): **detection of
the 10 mVpp burst against its own noise** at a 6-sigma threshold (envelope / output noise rms 0.063 at typical,
0.050 at the weakest corner: the square-law front end passes the noise at its gates linearly and the envelope
only as the input's square; it needs RF gain ahead of the squarer), and its **load on the LNA**: 41.8 fF per
input pin at typical on the extracted view, against the 35.7 fF the LNA's benches assume (36 fF).

### The planted fault "halve Rf, which must fail S11"

It does not fail S11 with this input stage, and cannot: stage 1's input resistance is
(Rf1 + ro1) / (1 + gm1 ro1), which cannot fall far below 1/gm1, and 1/gm1 sits inside the S11 window. With Rf1
at half (the checker case `c-lna-rf-half`, run by CI) S11 gets better: -20.30 / -17.38 / -17.94 dB at the CI
corners (typical / slow-hot / fast-cold; nominal -13.23 / -11.34 / -14.50); even at a quarter it is
-16.15 / -22.07 / -12.74 dB. What the fault fails is **NF**: 6.20 / 7.70 / 4.84 dB against the 6 dB row (Rf1's
own noise doubles), which CI asserts (`tests/test_lna.py::test_rf1_half_case_fails_nf_not_s11`); in the
layout LVS catches the halved resistor (`l` 1.58 against 3.435 um). S11 is sensitive to Rf1 the other way: Rf1
doubled fails S11 (-9.88 dB typical, -8.83 dB slow-hot), and that is the S11 row's planted fault in CI.

## What CI checks (`.ci/run` = `make test`)

* **The sign-off gate** (`tests/conftest.py::gate`): at the CI corners (typical, ss_wcs_1.08V_+85C,
  ff_bcs_1.32V_-40C) every row of every view - LNA schematic, LNA extracted (from this very layout's KLayout-PEX
  netlist), detector schematic, detector extracted (burst, current and 30-run MC on its extraction), front-end
  area - is held against the spec table and `specs/unmet.json`; the list is printed at the end of the log. A full
  CI run that judged fewer views fails. The gate also fails unless every row of the block's spec table has a
  finite figure at every CI corner of the view (the front end: its area from the drawn layout): a bench that
  stops producing a row, or a corner that was not run, fails and is named; a row may be left out of a view only
  by naming it with a reason (none is). CI runs the gate on the checker case `c-gate-input` (a row or a corner
  removed, a figure just past its limit) and on our own garblings (`tests/test_unmet.py`).
* **Committed numbers equal measured numbers:** the CI-corner figures, areas and DRC/LVS verdicts in
  `docs/datasheet/*.md`, `docs/lna.md` and `docs/envdet.md` are read back against what CI measured (to the 4
  digits shown); a stale document fails CI.
* **Known answers for the benches** (`tests/test_bench_known.py`, checker cases `c-bench-known` and
  `c-bench-known2` plus our own loaded-output case): the LNA benches, the detector's burst, input-load and
  mismatch Monte Carlo benches on small netlists of ideal elements (two kit NMOS for the Monte Carlo) whose
  figures are worked out by hand, at the three CI corners: 0.05 dB; 3 % for mV, ns and mA; 1 % for the
  detector's load (50.0 fF, 5.0 kohm per side); the expected file's +-25 % for the 30-run offset sigma (the
  known pair's 80 mV; our bench gives 86.1 / 85.3 / 87.0 mV). `c-bench-known2`'s LNA has an S11 that changes
  across the band (-14.84 dB at 3.1 GHz, -11.57 dB at 5.0 GHz), so S11 taken at the band's best point fails; so
  do the band maximum taken for the minimum gain, a factor 2 in noise, load, amplitude, current or offset, and
  a swapped edge or sense. (Tolerances are given as `abs=0`: `pytest.approx` would otherwise accept any two
  capacitances within 1 pF of each other.)
* **The spec table against the brief's own table** (checker case `c-spec-brief`): every row, its brief figure
  and sense, its limit (the brief's, but for the first milestone's one dated revision of lna.gain), the
  conditions and the corner set. Relaxing a limit together with its `brief` fails.
* **Layout sign-off and planted faults**, each from the same generator with one knob:

| block | fault | caught by |
|---|---|---|
| LNA | Metal3 spacing cut | DRC (M3.b = 1) |
| LNA | stage-1 NMOS at a quarter width | LVS (W), and the spec check (gain, NF) with the schematic matched |
| LNA | Rf1 halved | LVS (l); the spec check on NF (not S11, see above) |
| LNA | Rf1 doubled | the spec check on S11 |
| LNA | o2p opened / o2p-o2n shorted | LVS |
| LNA | cx3 x50 | the stability bench |
| detector | first tail opened | LVS |
| detector | squarers at 10x L | LVS, then the spec check with the schematic matched |
| detector | Metal1 spacing cut | DRC (M1.b) |
| detector | last-stage pair at 1/16 area | the MC offset row |
| front end | LNA-to-detector link opened | LVS (LNA_OUTP) |
| front end | Metal4 spacing cut | DRC (M4.b = 1) |
| LNA | its LVS netlist damaged (checker case `c-lvs-damage`): INP/OUTP, INP/INN or VDD/GLO exchanged in the subcircuit line only | our port check (the kit's LVS matches) |
| LNA | its LVS netlist damaged: Mmn1p w 121.52 -> 121.53 um, Rrf1p l 3.435 -> 3.44 um | LVS (W, l) |
| LNA, detector, front end | every exchange of two ports in the subcircuit line, a dropped or an extra port | our port check |
| test cell | spacing, open, short, quarter width, finger count, A/OUTA exchanged in the subcircuit line | DRC, LVS, our finger check, our port check |

## The reviewed specification

`specs/uwb_rx.toml` holds every row of the brief with the brief's limit, the reviewed limit, the paper's figure
and an exact measurement definition. The first milestone's review (`docs/spec-review.md`, generated) confirmed
every limit but one: **lna.gain was revised from >= 24 dB to >= 20 dB**, because three inductorless stages at
1.2 V are fT-limited at 5 GHz over the slow-hot corner within 9 mA (the reason is in the row). No other revision
is allowed: `tests/test_spec_guard.py` holds the table against the brief's own figures (above) and against the
frozen review baseline (`specs/uwb_rx.reviewed.json`).

## Measured here

`.ci/run` on a clean clone with `../shared` beside it, `CI=true`, on 2 cores (`taskset -c 6,7`; 2026-12-17,
commit a562ab2): venv, pip and tool checks included, 46 min 51 s wall; pytest 369 passed in 2752 s. The slowest
steps: the detector's extracted view at the CI corners (burst, current, 30-run MC) 537 s, the committed spec
review recomputed 405 s (one Python thread; 181 s in the run before, at 436a710: this step varies most between
runs), the front end's layout, DRC, LVS and PEX 297 s, the detector's layout sign-off 282 s, the second LNA spec
sized 261 s, the LNA's layout sign-off with the damaged-netlist LVS runs 197 s. The grading machine's CI runs of
the last two landings took 1668 s and 2159 s.

`scripts/bench_lna.py` (spec to a sized design verified at 81 corners, 2026-12-16, `taskset -c 2-7`, 6 cores):
sizing 657 s, 81 corners x 5 benches 871 s, total 1529 s; 95 % of the CPU time is inside ngspice.
`make bench` on an idle machine printed: gm/ID sweep 2.35 s through the tool against 2.24 s for bare
`ngspice -b` (ratio 1.05, goal <= 1.3); an 81-corner `.op + .ac` grid of a small amplifier 10.1 s serial,
1.4 s on 8 workers (7.3x).

## Layout of the package

```
zest_sizer/
  paths.py        the build folder of a run (--build / ZEST_BUILD)
  pdk.py          IHP SG13G2: paths, corners (81-point grid, CI corners), supplies, devices, run folders
  errors.py       errors that say what, where and what to do (InfeasibleSpec vs SizingNotFound)
  units.py        SI floats inside, engineering notation at the edges
  spec.py         the spec file: typed rows, validation, the reviewed table, held against the brief
  checker.py      generic spec checker and signoff.json
  unmet.py        the list of rows not yet met, and the CI ratchet on it
  spice/runner.py ngspice 45 runner (spicelib): one folder per run, corners in parallel
  gmid.py         gm/ID sweep, tables and interpolating lookup
  linkbudget.py   link budget from first principles
  review/         hand analysis behind the reviewed limits
  sizing/         LNA sizing: hand start and bounds, pattern search, maximin SLP, layout closure
  blocks/         LNA and detector: typed design data, netlists (jinja2 templates in templates/)
  benches/        LNA, detector and front-end benches, sign-off and reports
  layout/         PCell-based layout generators (LNA, detector, front end) and routing
  signoff/        DRC, LVS (+ finger check), KLayout-PEX (split R/CC runs), netlist reduction, LEF, pictures
  views/          xschem views, Verilog-A models, datasheets (with their CI section)
```

## Package notes

All packages named in the developers' guide are served by PyPI here (numpy, scipy, spicelib, jinja2,
klayout, pytest, matplotlib, plus klayout-pex); none needed replacing.
