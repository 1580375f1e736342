"""spec.py: loading, validation errors (one case file each), the printed table."""

import datetime as dt
import math
from pathlib import Path

import pytest

from zest_sizer import pdk
from zest_sizer.errors import PdkError, SpecError, ZestError
from zest_sizer.spec import Spec, SpecRow, format_spec, load_spec, print_spec, spec_table

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

MOS_SECTIONS = ("mos_tt", "mos_ff", "mos_ss", "mos_fs", "mos_sf")
RES_SECTIONS = ("res_typ", "res_bcs", "res_wcs")


def make_fake_kit(root: Path) -> Path:
    """A minimal kit tree with the corner library files (sections only)."""
    models = root / pdk.PDK_NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for lib, names in ((pdk.MOS_LIB, MOS_SECTIONS), (pdk.RES_LIB, RES_SECTIONS)):
        text = "".join(f".LIB {n}\n.ENDL {n}\n.LIB {n}_mismatch\n.ENDL {n}_mismatch\n" for n in names)
        (models / lib).write_text(text)
    return root


@pytest.fixture(autouse=True)
def fake_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(make_fake_kit(tmp_path / "pdk")))
    pdk.kit_sections.cache_clear()
    yield
    pdk.kit_sections.cache_clear()


# ------------------------------------------------------------------ good files

def test_load_good_small():
    spec = load_spec(CASES / "good_small.toml")
    assert isinstance(spec, Spec)
    assert spec.meta.name == "small" and spec.meta.reviewed == dt.date(2026, 12, 16)
    assert spec.conditions.supply == 1.2 and spec.conditions.band_hi == 5e9 and spec.conditions.nf_t0 == 290
    assert [r.id for r in spec.rows_for("amp")] == ["amp.gain", "amp.nf", "amp.s11", "amp.idd", "amp.area"]
    assert [r.id for r in spec.rows_for("det")] == ["det.vout", "det.rise", "det.idd"]
    assert len(spec.rows_for(None)) == len(spec.rows_for("all")) == 8
    idd = spec.row("amp.idd")
    assert idd.sense == "<=" and idd.unit == "mA"
    assert idd.brief == 2e-3 and idd.limit == pytest.approx(1.8e-3)
    assert idd.reason and idd.revised
    assert not spec.row("amp.gain").revised


def test_corner_set_grid():
    spec = load_spec(CASES / "good_small.toml")
    grid = spec.corners.grid()
    assert len(grid) == 2 * 1 * 2 * 2
    assert all(isinstance(c, pdk.Corner) for c in grid)
    assert {c.mos for c in grid} == {"mos_tt", "mos_ss"}
    assert {c.temp for c in grid} == {-40.0, 85.0}
    assert {c.vdd for c in grid} == {1.08, 1.32}
    assert {c.mos for c in spec.corners.info_grid()} == {"mos_fs"}


def test_paper_text_and_value():
    spec = load_spec(CASES / "good_small.toml")
    gain, vout, area, nf = (spec.row(i) for i in ("amp.gain", "det.vout", "amp.area", "amp.nf"))
    assert gain.paper == "25 dB" and gain.paper_value == 25.0
    assert vout.paper == "10 mVpp minimum detectable input" and vout.paper_value is None
    assert area.paper == "0.4 mm2 (with pads)" and area.paper_value == pytest.approx(0.4e-6)
    assert nf.paper is None and nf.paper_value is None


def test_revisions_parsed():
    row = load_spec(CASES / "good_small.toml").row("det.idd")
    assert len(row.revisions) == 1
    rev = row.revisions[0]
    assert rev.date == dt.date(2027, 1, 10) and "headroom" in rev.reason and rev.limit == pytest.approx(1.2e-3)


def test_fields_have_descriptions():
    from dataclasses import fields
    for f in fields(SpecRow):
        assert f.metadata.get("desc"), f.name


def test_project_spec_loads():
    spec = load_spec(ROOT / "specs" / "uwb_rx.toml")
    assert len(spec.rows) == 11
    assert len(spec.corners.grid()) == 81
    assert spec.blocks() == ["lna", "envdet", "frontend"]
    assert spec.row("frontend.area").limit == pytest.approx(1.5e-7)
    assert spec.row("lna.idd").limit == 9e-3


def test_unknown_block():
    spec = load_spec(CASES / "good_small.toml")
    with pytest.raises(SpecError, match="no rows for block 'mixer'"):
        spec.rows_for("mixer")


# ------------------------------------------------------------------ bad files: one per problem

BAD = [
    ("bad_malformed.toml", ["malformed TOML", ":37:"]),
    ("bad_unknown_field.toml", ["unknown field 'tolerance'", "row 'amp.nf'"]),
    ("bad_unknown_field_meta.toml", ["unknown field 'owner'", "[meta]"]),
    ("bad_unknown_table.toml", ["unknown field/table 'extras'"]),
    ("bad_missing_field.toml", ["missing required field 'definition'", "row 'amp.nf'"]),
    ("bad_missing_corners.toml", ["missing required [corners]"]),
    ("bad_missing_unit.toml", ["'1.8' has no unit", "row 'amp.idd'.limit"]),
    ("bad_bare_number.toml", ["has no unit", "row 'amp.idd'.limit"]),
    ("bad_unknown_unit.toml", ["unknown unit 'mAmp'", "row 'amp.idd'"]),
    ("bad_row_unit.toml", ["unknown unit 'furlong'", "row 'det.rise'.unit"]),
    ("bad_wrong_unit.toml", ["'24 mA' is a current", "row 'amp.gain'.limit"]),
    ("bad_negative_current.toml", ["current magnitude cannot be negative", "row 'amp.idd'"]),
    ("bad_negative_area.toml", ["area cannot be negative", "row 'amp.area'"]),
    ("bad_negative_time.toml", ["time cannot be negative", "row 'det.rise'"]),
    ("bad_negative_voltage.toml", ["voltage amplitude", "row 'det.vout'"]),
    ("bad_nf_below_zero.toml", ["noise figure cannot be below 0 dB", "row 'amp.nf'"]),
    ("bad_s11_above_zero.toml", ["S11 cannot be above 0 dB", "row 'amp.s11'"]),
    ("bad_sense.toml", ["sense '>' is not", "row 'amp.gain'.sense"]),
    ("bad_duplicate_id.toml", ["duplicate row id 'det.vout'", "first at line"]),
    ("bad_corner.toml", ["no corner 'mos_xx'", "corners.mos"]),
    ("bad_corner_res.toml", ["no corner 'res_hot'", "corners.res"]),
    ("bad_vdd_range.toml", ["3.3 V is outside", "corners.vdd"]),
    ("bad_temp_unit.toml", ["'85 V' is a voltage", "corners.temp"]),
    ("bad_reason_missing.toml", ["differs from the brief", "no reason", "row 'amp.idd'"]),
    ("bad_revision_before_review.toml", ["not after the review", "row 'det.idd'"]),
    ("bad_revision_limit_mismatch.toml", ["latest revision's limit", "row 'det.idd'"]),
    ("bad_revision_no_reason.toml", ["'reason'", "revisions[0]"]),
]


@pytest.mark.parametrize("name, needles", BAD, ids=[b[0] for b in BAD])
def test_bad_case(name, needles):
    path = CASES / name
    assert path.is_file()
    with pytest.raises(SpecError) as exc:
        load_spec(path)
    msg = str(exc.value)
    assert name in msg  # names the file
    for needle in needles:
        assert needle in msg, msg
    assert exc.value.fix, "every spec error says what to do"
    assert "Traceback" not in msg


def test_every_bad_case_file_is_tested():
    on_disk = {p.name for p in CASES.glob("bad_*.toml")}
    assert on_disk == {b[0] for b in BAD}


def test_error_lines_point_at_the_field():
    with pytest.raises(SpecError) as exc:
        load_spec(CASES / "bad_negative_current.toml")
    line = int(str(exc.value).split(":")[1])
    text = (CASES / "bad_negative_current.toml").read_text().splitlines()[line - 1]
    assert text.startswith("limit") and "-1.8 mA" in text


def test_missing_file():
    with pytest.raises(SpecError, match="cannot read spec file"):
        load_spec(CASES / "no_such_spec.toml")


def test_missing_pdk_is_pdk_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(PdkError, match="PDK_ROOT"):
        load_spec(CASES / "good_small.toml")
    assert issubclass(PdkError, ZestError)


def test_check_kit_false_skips_kit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    assert len(load_spec(CASES / "good_small.toml", check_kit=False).rows) == 8


def test_kit_without_the_corner(tmp_path, monkeypatch):
    # the fake kit lacks mos_fs: the spec's info_mos must be rejected by name
    models = tmp_path / "k2" / pdk.PDK_NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / pdk.MOS_LIB).write_text(".LIB mos_tt\n.LIB mos_ss\n")
    (models / pdk.RES_LIB).write_text(".LIB res_typ\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "k2"))
    pdk.kit_sections.cache_clear()
    with pytest.raises(SpecError, match="no corner 'mos_fs'"):
        load_spec(CASES / "good_small.toml")


# ------------------------------------------------------------------ printing

def test_spec_table_has_brief_beside_every_row():
    spec = load_spec(CASES / "good_small.toml")
    table = spec_table(spec)
    assert table[0] == ("id", "title", "brief", "reviewed limit", "paper", "revised")
    body = {r[0]: r for r in table[1:]}
    assert set(body) == {r.id for r in spec.rows}
    assert body["amp.idd"][2:4] == ("<= 2 mA", "<= 1.8 mA")
    assert body["amp.idd"][5] == "yes: 10 % kept for the bias branch"
    assert body["amp.gain"][2:6] == (">= 20 dB", ">= 20 dB", "25 dB", "no")
    assert body["amp.area"][2] == "<= 0.01 mm2"
    assert body["amp.nf"][4] == "-"
    assert body["det.idd"][5].startswith("yes: 2027-01-10: mirror needs")
    for row in table[1:]:
        assert row[2] and row[3]


def test_print_spec(capsys):
    spec = load_spec(CASES / "good_small.toml")
    print_spec(spec)
    out = capsys.readouterr().out
    assert out == format_spec(spec) + "\n"
    head = out.splitlines()[:4]
    assert "small" in head[0] and "2026-12-16" in head[0]
    assert any("supply 1.2 V" in ln and "band 3.1 GHz .. 5 GHz" in ln for ln in head)
    assert any("8 sign-off corners" in ln and "mos_tt/mos_ss" in ln for ln in head)
    assert "amp.idd" in out and "<= 1.8 mA" in out and "<= 2 mA" in out
