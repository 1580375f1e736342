"""The product's own LNA and detector benches on known-answer inputs, at the three CI corners.

Every other bench test compares one of our views with another through the same benches, so an error the
benches share (the band maximum taken for the minimum, a swapped edge or sense, a factor of 2 in noise, load,
amplitude or offset) cannot show there.  Here the device under test is a small netlist of ideal elements (two
kit NMOS for the Monte Carlo) whose every figure was worked out by hand:

* ``c-bench-known`` (the independent check's case, read from ../shared/cases; copy in tests/fixtures):
  ``known_lna.spice`` with ``expected.json`` and ``known_envdet.spice`` with ``expected_envdet.json``;
* ``c-bench-known2`` (the same, second set): an LNA whose S11 changes across the band (the band maximum is not
  the minimum there), a detector with a known input load and a static offset, and a mismatch pair whose
  offset sigma follows the kit's mismatch sections (``expected_mc.json``);
* ``tests/cases/known_lna_load.spice`` (ours): outputs through 1 kohm, so the in-band gain depends on the
  detector-input model the LNA benches hang on the outputs; its answers are computed below from the
  circuit and the load the spec's definition names (36 fF || 100 kohm per side).

Tolerances: 0.05 dB for dB figures, 3 % for mV, ns and mA, 1 % for the detector's input load, and the
expected file's own band for the 30-run Monte Carlo sigma (+-25 %: a factor of 2 either way fails).
"""

from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import case_dir
from zest_sizer import pdk
from zest_sizer.checker import check
from zest_sizer.spec import load_spec

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parents[1]
DB_TOL = 0.05
REL_TOL = 0.03


def _value(doc: dict, prefix: str) -> float:
    """The entry of an expected-answer document whose key starts with `prefix` (the keys carry their
    definitions after the figure's name)."""
    keys = [k for k in doc if k.startswith(prefix)]
    assert len(keys) == 1, (prefix, list(doc))
    return float(doc[keys[0]])


def _corner_of(key: str) -> pdk.Corner:
    """The CI corner an expected.json section is for ('..._-40C_1.32V': by temperature and supply)."""
    m = re.search(r"_(-?\d+)C_([\d.]+)V$", key)
    assert m, key
    temp, vdd = float(m.group(1)), float(m.group(2))
    hit = [c for c in _ci() if c.temp == temp and abs(c.vdd - vdd) < 1e-9]
    assert len(hit) == 1, (key, [c.name for c in _ci()])
    return hit[0]


def _ci():
    from zest_sizer.benches import lna as B

    return B.ci_corners()


@pytest.fixture(scope="module")
def lna_spec():
    from zest_sizer.blocks import lna as L

    return L.LnaSpec.from_file()


# (case, DUT netlist, expected answers, the rows the spec check must fail on those answers)
LNA_CASES = [("c-bench-known", "known_lna.spice", "expected.json", ["lna.s11"]),
             ("c-bench-known2", "known_lna2.spice", "expected_lna2.json", [])]
ENVDET_CASES = [("c-bench-known", "known_envdet.spice", "expected_envdet.json"),
                ("c-bench-known2", "known_envdet2.spice", "expected_envdet2.json")]
MC_CASES = [("c-bench-known2", "known_envdet_mc.spice", "expected_mc.json")]


def _corners_of(expected: dict) -> dict:
    """The per-corner sections of an expected-answer file (keys starting with '_' are notes)."""
    return {k: v for k, v in expected.items() if not k.startswith("_")}


@pytest.fixture(scope="module", params=LNA_CASES, ids=[c[0] for c in LNA_CASES])
def known_lna(request, lna_spec, tmp_path_factory):
    from zest_sizer.benches import lna as B

    case, netlist, expected, fails = request.param
    dut = B.Dut.from_netlist(case_dir(case) / netlist)
    res = B.run(dut, lna_spec, _ci(), build_dir=tmp_path_factory.mktemp("known_lna"), tag="_known", workers=3)
    exp = _corners_of(json.loads((case_dir(case) / expected).read_text()))
    return {r.corner.name: r for r in res}, exp, fails


def test_lna_benches_give_the_known_answers(known_lna):
    """Gain is the band minimum (at 5.0 GHz), ripple max - min, the low-gain drop at 4 GHz, S11 the band
    maximum (and the S11 curve right at the band's other edge where the answer gives it), NF with the source
    at 290 K and the circuit at the corner temperature, idd as the supply resistor draws it."""
    results, expected, _ = known_lna
    assert len(expected) == 3
    for key, exp in expected.items():
        c = _corner_of(key)
        r = results[c.name]
        got = dict(r.rows)
        assert got["lna.gain"] == pytest.approx(_value(exp, "lna.gain_dB"), abs=DB_TOL), (c.name, got)
        assert got["lna.gain"] + got["lna.ripple"] == pytest.approx(_value(exp, "band max gain_dB"), abs=DB_TOL)
        assert got["lna.ripple"] == pytest.approx(_value(exp, "lna.ripple_dB"), abs=DB_TOL)
        assert r.info["gain_4ghz"] == pytest.approx(_value(exp, "gain at 4 GHz_dB"), abs=DB_TOL)
        assert got["lna.lowgain_drop"] == pytest.approx(_value(exp, "lna.lowgain_drop_dB"), abs=DB_TOL)
        assert got["lna.s11"] == pytest.approx(_value(exp, "lna.s11_dB"), abs=DB_TOL), (c.name, got["lna.s11"])
        if any(k.startswith("lna.s11 at 3.1 GHz") for k in exp):
            s11_lo = float(np.interp(3.1e9, r.curves.f_s11, r.curves.s11))
            assert s11_lo == pytest.approx(_value(exp, "lna.s11 at 3.1 GHz"), abs=DB_TOL), (c.name, s11_lo)
        assert got["lna.nf"] == pytest.approx(_value(exp, "lna.nf_dB"), abs=DB_TOL), (c.name, got["lna.nf"])
        assert got["lna.idd"] == pytest.approx(_value(exp, "lna.idd_mA") * 1e-3, rel=REL_TOL)


def test_checker_on_the_known_lna_fails_exactly_what_the_answers_fail(known_lna):
    """The spec check on those figures: on c-bench-known S11 -9.54 dB must fail the -10 dB row and every other
    row pass; on c-bench-known2 every row passes (a swapped sense in the checker or a sign slip in S11 shows
    here).  The expected verdict is also worked out from the expected figures and the limits, apart from the
    checker."""
    results, expected, fails = known_lna
    rows = load_spec(ROOT / "specs" / "uwb_rx.toml").rows_for("lna")
    by_hand = set()
    for exp in expected.values():
        for row in rows:
            v = _value(exp, row.id + "_" + ("mA" if row.id == "lna.idd" else "dB"))
            v = v * 1e-3 if row.id == "lna.idd" else v
            if not (v >= row.limit if row.sense == ">=" else v <= row.limit):
                by_hand.add(row.id)
    assert sorted(by_hand) == sorted(fails)
    rep = check({n: r.rows for n, r in results.items()}, rows, corners=list(results))
    assert sorted(r.id for r in rep.failed) == sorted(fails), rep.table()
    if "lna.s11" in fails:
        assert rep.result("lna.s11").margin == pytest.approx(-(10 - 9.5424), abs=DB_TOL)


def test_lna_bench_load_is_the_detector_input_model(lna_spec, tmp_path):
    """The outputs driven through 1 kohm into the bench's detector-input model (36 fF || 100 kohm per side, the
    definition of lna.gain): the gain curve in band is 20 |Z / (1 kohm + Z)|, Z = 100 kohm || 1/(j w 36 fF)."""
    from zest_sizer.benches import lna as B

    dut = B.Dut.from_netlist(ROOT / "tests" / "cases" / "known_lna_load.spice")
    res = B.run(dut, lna_spec, [pdk.TYPICAL], build_dir=tmp_path, tag="_known_load", workers=1)[0]

    def gain_db(f):
        w = 2 * math.pi * np.asarray(f)
        z = 1 / (1 / 100e3 + 1j * w * 36e-15)
        return 20 * np.log10(20 * np.abs(z / (1e3 + z)))

    g_lo, g_hi, g4 = gain_db([lna_spec.band_lo, lna_spec.band_hi, lna_spec.f_nf])
    assert res.rows["lna.gain"] == pytest.approx(g_hi, abs=DB_TOL)          # 22.4 dB at 5 GHz
    assert res.rows["lna.ripple"] == pytest.approx(g_lo - g_hi, abs=DB_TOL)  # 1.8 dB
    assert res.info["gain_4ghz"] == pytest.approx(g4, abs=DB_TOL)
    assert res.rows["lna.lowgain_drop"] == pytest.approx(20.0, abs=DB_TOL)
    assert res.rows["lna.idd"] == pytest.approx(1.2 / 2.4e3, rel=REL_TOL)


def _envdet_view(case: str, netlist: str):
    from zest_sizer.benches import envdet as B

    return B.extracted_view(case_dir(case) / netlist, name="netlist")


@pytest.mark.parametrize("case,netlist,expected", ENVDET_CASES, ids=[c[0] for c in ENVDET_CASES])
def test_detector_benches_give_the_known_answers(case, netlist, expected, tmp_path):
    """Envelope (peak of v(OUTP)-v(OUTN) above its pre-burst value), its 10-90 % rise, the static output and
    idd from the detector's burst bench, with 10 mVpp differential at the pins, at every CI corner."""
    from zest_sizer.benches import envdet as B
    from zest_sizer.blocks import envdet as E

    exp = json.loads((case_dir(case) / expected).read_text())
    spec = E.EnvDetSpec.from_file()
    res = B.burst(_envdet_view(case, netlist), spec, B.ci_corners(), build_dir=tmp_path, tag="_known")
    vdd_nom = float(re.search(r"at ([\d.]+) V", next(k for k in exp if k.startswith("envdet.idd"))).group(1))
    for c, r in zip(B.ci_corners(), res):
        assert r["vin_pp_meas"] == pytest.approx(spec.vin_pp, rel=REL_TOL), r
        assert r["vout"] == pytest.approx(_value(exp, "envdet.vout_mV") * 1e-3, rel=REL_TOL), (c.name, r)
        assert r["rise"] == pytest.approx(_value(exp, "envdet.rise_ns") * 1e-9, rel=REL_TOL), (c.name, r)
        assert r["t_peak"] == pytest.approx(_value(exp, "t_peak_ns") * 1e-9, rel=REL_TOL), (c.name, r)
        assert r["vdiff_static"] == pytest.approx(_value(exp, "static v(OUTP)-v(OUTN)_mV") * 1e-3, abs=0.1e-3)
        assert r["idd"] == pytest.approx(_value(exp, "envdet.idd_mA") * 1e-3 * c.vdd / vdd_nom, rel=REL_TOL)
    rows = [r for r in load_spec(ROOT / "specs" / "uwb_rx.toml").rows_for("envdet") if r.id != "envdet.offset_sigma"]
    rep = check(B.measurements(res), rows, corners=[c.name for c in B.ci_corners()])
    assert rep.ok, rep.table()


LOAD_CASES = [c for c in ENVDET_CASES
              if any(k.startswith("input load per side") for k in json.loads((case_dir(c[0]) / c[2]).read_text()))
              ]


def test_some_known_case_holds_the_detector_load():
    """The load bench is held to a known answer by at least one case (c-bench-known2)."""
    assert LOAD_CASES, "no known-answer case gives the detector's input load"


@pytest.mark.parametrize("case,netlist,expected", LOAD_CASES, ids=[c[0] for c in LOAD_CASES])
def test_detector_load_bench_gives_the_known_answer(case, netlist, expected, tmp_path):
    """The per-side load the detector puts on the LNA (INP driven, INN at AC ground) at the carrier: shunt C
    and parallel R, at every CI corner, to 1 %."""
    from zest_sizer.benches import envdet as B
    from zest_sizer.blocks import envdet as E

    exp = json.loads((case_dir(case) / expected).read_text())
    key = next(k for k in exp if k.startswith("input load per side"))
    f_ghz = float(re.search(r"at ([\d.]+) GHz", key).group(1))
    spec = E.EnvDetSpec.from_file()
    assert spec.f_carrier == pytest.approx(f_ghz * 1e9)
    zin = B.input_admittance(_envdet_view(case, netlist), spec, B.ci_corners(), build_dir=tmp_path, tag="_known")
    assert [z["corner"] for z in zin] == [c.name for c in B.ci_corners()]
    for z in zin:
        assert z["c_in"] == pytest.approx(float(exp[key]) * 1e-15, rel=0.01, abs=0), z   # (approx: abs 1e-12 default)
        assert z["r_in"] == pytest.approx(_value(exp, "r_in_kohm") * 1e3, rel=0.01), z


@pytest.mark.parametrize("case,netlist,expected", MC_CASES, ids=[c[0] for c in MC_CASES])
def test_detector_monte_carlo_gives_the_known_sigma(case, netlist, expected, tmp_path):
    """The offset Monte Carlo as the sign-off runs it (30 runs, fixed seed, mismatch sections re-parsed per run,
    v(OUTP)-v(OUTN)) on a pair of kit NMOS whose VGS difference, times 10, is the output: its sigma at each CI
    corner within the expected file's band, its mean near zero."""
    from zest_sizer.benches import envdet as B

    exp = json.loads((case_dir(case) / expected).read_text())
    want = _value(exp, "envdet.offset_sigma_mV") * 1e-3
    band = float(re.search(r"([\d.]+) ?%", exp["tolerance"]).group(1)) / 100
    assert 0 < band < 0.5          # a factor of 2 either way must fall outside it
    mc = B.mc_all(_envdet_view(case, netlist), build_dir=tmp_path, tag="_known")
    assert sorted(mc) == sorted(c.name for c in B.ci_corners())
    for corner, vals in mc.items():
        assert len(vals) == B.MC_RUNS, (corner, len(vals))
        sigma = float(np.std(vals, ddof=1))
        print(f"{case} {corner}: offset sigma {sigma * 1e3:.2f} mV (expected {want * 1e3:.1f} mV +-{band:.0%})")
        assert sigma == pytest.approx(want, rel=band), (corner, sigma)
        assert abs(float(np.mean(vals)) - exp["mean_mV"] * 1e-3) <= exp["mean_tolerance_mV"] * 1e-3, corner


def test_a_netlist_without_the_block_pins_is_refused():
    """A netlist given by path must hold the block's subckt with the block's pins: the detector's netlist is not
    an LNA (no GLO), and the LNA's is not a detector (a GLO port the bench has no node for)."""
    from zest_sizer.benches import envdet as BE
    from zest_sizer.benches import lna as B
    from zest_sizer.errors import ZestError

    case = case_dir("c-bench-known")
    with pytest.raises(ZestError, match="missing GLO"):
        B.Dut.from_netlist(case / "known_envdet.spice")
    with pytest.raises(ZestError, match="no .subckt envdet"):
        BE.extracted_view(case / "known_lna.spice")
    with pytest.raises(ZestError, match="unknown ports GLO"):
        BE.extracted_view(case / "known_lna.spice", cell="lna")
