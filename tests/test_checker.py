"""checker.py: worst case over corners, margins, verdicts, signoff.json, exit codes."""

import json
import math
from pathlib import Path

import pytest

from zest_sizer import pdk
from zest_sizer.checker import Measurement, check, check_main, load_measurements, write_signoff
from zest_sizer.errors import ZestError
from zest_sizer.spec import load_spec

CASES = Path(__file__).parent / "cases"
SPEC = CASES / "good_small.toml"
TT, SS, FF = "tt_typ_1.20V_+27C", "ss_wcs_1.08V_+85C", "ff_bcs_1.32V_-40C"
ROW_KEYS = {"id", "sense", "limit", "brief", "paper", "worst", "worst_corner", "margin", "pass"}


@pytest.fixture(autouse=True)
def fake_kit(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / pdk.PDK_NAME / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / pdk.MOS_LIB).write_text("".join(f".LIB {n}\n" for n in pdk.MOS_CORNERS))
    (models / pdk.RES_LIB).write_text("".join(f".LIB {n}\n" for n in pdk.RES_CORNERS))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    pdk.kit_sections.cache_clear()
    yield
    pdk.kit_sections.cache_clear()


@pytest.fixture
def amp_rows():
    return load_spec(SPEC).rows_for("amp")


def run(case, rows):
    data, expected = load_measurements(CASES / case)
    return check(data, rows, corners=expected)


def test_pass_case(amp_rows):
    rep = run("meas_amp_pass.json", amp_rows)
    assert rep.ok and not rep.failed
    assert [r.id for r in rep.results] == [r.id for r in amp_rows]
    gain = rep.result("amp.gain")
    assert gain.worst == 21.5 and gain.worst_corner == SS and gain.margin == pytest.approx(1.5)
    idd = rep.result("amp.idd")  # <=: worst is the max
    assert idd.worst == pytest.approx(1.7e-3) and idd.worst_corner == FF
    assert idd.margin == pytest.approx(0.1e-3)
    s11 = rep.result("amp.s11")
    assert s11.worst == -11.5 and s11.worst_corner == FF and s11.margin == pytest.approx(1.5)
    nf = rep.result("amp.nf")
    assert nf.worst == 5.2 and nf.worst_corner == SS and nf.margin == pytest.approx(0.8)
    assert all(r.n_corners == 3 for r in rep.results)


def test_ge_fails_just_under(amp_rows):
    rep = run("meas_amp_fail_ge.json", amp_rows)
    assert not rep.ok
    gain = rep.result("amp.gain")
    assert not gain.passed and gain.worst_corner == SS
    assert gain.margin == pytest.approx(-0.01) and gain.margin < 0
    assert [r.id for r in rep.failed] == ["amp.gain"]


def test_le_fails_just_over(amp_rows):
    rep = run("meas_amp_fail_le.json", amp_rows)
    idd = rep.result("amp.idd")
    assert not idd.passed and idd.worst_corner == FF
    assert idd.margin == pytest.approx(-1e-6) and idd.margin < 0
    assert [r.id for r in rep.failed] == ["amp.idd"]


def test_exactly_at_limit_passes(amp_rows):
    rows = [r for r in amp_rows if r.id in ("amp.gain", "amp.idd")]
    rep = check({TT: {"amp.gain": 20.0, "amp.idd": 1.8e-3}}, rows)
    assert rep.ok and rep.result("amp.gain").margin == 0.0


def test_missing_row_fails(amp_rows):
    rep = run("meas_amp_missing_row.json", amp_rows)
    nf = rep.result("amp.nf")
    assert not nf.passed and nf.worst is None and nf.margin is None
    assert "not measured" in nf.note
    assert not rep.ok


def test_nan_fails_even_if_other_corners_pass(amp_rows):
    rep = run("meas_amp_nan.json", amp_rows)
    nf = rep.result("amp.nf")
    assert not nf.passed and "NaN" in nf.note and SS in nf.note
    assert nf.worst == 4.0 and nf.worst_corner == TT  # worst of the finite values, still FAIL
    assert nf.n_corners == 2


def test_python_nan_and_all_nan(amp_rows):
    rows = [r for r in amp_rows if r.id == "amp.gain"]
    rep = check({TT: {"amp.gain": math.nan}, SS: {"amp.gain": math.nan}}, rows)
    g = rep.result("amp.gain")
    assert not g.passed and g.worst is None and "NaN at 2 corner" in g.note
    assert "n/a" in rep.table()


def test_missing_expected_corner_fails(amp_rows):
    rep = run("meas_amp_missing_corner.json", amp_rows)
    s11 = rep.result("amp.s11")
    assert not s11.passed and "missing at 1 corner" in s11.note and FF in s11.note
    assert [r.id for r in rep.failed] == ["amp.s11"]


def test_no_rows_is_not_ok():
    assert not check({TT: {}}, []).ok


def test_measurement_records_equivalent_to_dict(amp_rows):
    data, _ = load_measurements(CASES / "meas_amp_pass.json")
    records = [Measurement(c, rid, v) for c, vals in data.items() for rid, v in vals.items()]
    a, b = check(data, amp_rows), check(records, amp_rows)
    assert [(r.id, r.worst, r.worst_corner, r.passed) for r in a.results] == \
           [(r.id, r.worst, r.worst_corner, r.passed) for r in b.results]


def test_unused_measurements_reported(amp_rows):
    rep = check({TT: {"amp.gain": 25.0, "det.vout": 0.03}}, [r for r in amp_rows if r.id == "amp.gain"])
    assert rep.unused == ["det.vout"]


def test_bad_value_type_rejected(amp_rows):
    with pytest.raises(ZestError, match="not a number"):
        check({TT: {"amp.gain": "24 dB"}}, amp_rows)


def test_table_columns_and_verdicts(amp_rows):
    rep = run("meas_amp_fail_le.json", amp_rows)
    text = rep.table()
    header = text.splitlines()[0]
    for col in ("row", "brief limit", "reviewed limit", "paper", "worst measured", "worst corner", "margin",
                "PASS/FAIL"):
        assert col in header
    idd_line = next(ln for ln in text.splitlines() if ln.startswith("amp.idd"))
    assert "<= 2 mA" in idd_line and "<= 1.8 mA" in idd_line and "1.801 mA" in idd_line
    assert FF in idd_line and "-0.001 mA" in idd_line and "FAIL" in idd_line
    gain_line = next(ln for ln in text.splitlines() if ln.startswith("amp.gain"))
    assert "25 dB" in gain_line and "+1.5 dB" in gain_line and "PASS" in gain_line
    assert text.splitlines()[-1] == "1 of 5 rows FAIL"


def test_to_json(amp_rows):
    data = json.loads(run("meas_amp_missing_row.json", amp_rows).to_json())
    assert data["ok"] is False
    for row in data["rows"]:
        assert ROW_KEYS <= set(row)
    nf = next(r for r in data["rows"] if r["id"] == "amp.nf")
    assert nf["worst"] is None and nf["pass"] is False
    idd = next(r for r in data["rows"] if r["id"] == "amp.idd")
    assert idd["unit"] == "mA" and idd["limit"] == pytest.approx(1.8) and idd["brief"] == pytest.approx(2.0)


def test_write_signoff_keys(tmp_path, amp_rows):
    rep = run("meas_amp_pass.json", amp_rows)
    path = write_signoff(rep, "amp", "schematic", 3, tmp_path / "build" / "amp" / "signoff.json")
    data = json.loads(path.read_text())
    assert {"block", "view", "corners", "rows", "drc", "lvs", "area_mm2"} <= set(data)
    assert data["block"] == "amp" and data["view"] == "schematic" and data["corners"] == 3
    assert data["drc"] == {"violations": None, "deck": None}
    assert data["lvs"] == {"match": None} and data["area_mm2"] is None
    assert data["ok"] is True
    gain = next(r for r in data["rows"] if r["id"] == "amp.gain")
    assert ROW_KEYS <= set(gain)
    assert gain["worst"] == 21.5 and gain["worst_corner"] == SS and gain["margin"] == pytest.approx(1.5)
    assert gain["paper"] == "25 dB" and gain["pass"] is True
    assert not list(path.parent.glob(".*tmp"))


def test_write_signoff_layout_fields(tmp_path, amp_rows):
    rep = run("meas_amp_pass.json", amp_rows)
    path = write_signoff(rep, "amp", "extracted", 81, tmp_path / "s.json", drc={"violations": 0, "deck": "sg13g2"},
                         lvs={"match": True}, area_mm2=0.0123, extra={"git": "abc"})
    data = json.loads(path.read_text())
    assert data["drc"] == {"violations": 0, "deck": "sg13g2"} and data["lvs"]["match"] is True
    assert data["area_mm2"] == 0.0123 and data["git"] == "abc" and data["view"] == "extracted"


def test_write_signoff_failure_leaves_old_file(tmp_path, amp_rows):
    rep = run("meas_amp_pass.json", amp_rows)
    path = tmp_path / "out" / "signoff.json"
    path.parent.mkdir()
    path.write_text('{"old": true}')
    with pytest.raises(ZestError):
        write_signoff(rep, "amp", "layout", 3, path)  # bad view
    with pytest.raises(ValueError):
        write_signoff(rep, "amp", "schematic", 3, path, extra={"x": math.inf})  # not JSON-able
    assert json.loads(path.read_text()) == {"old": True}
    assert sorted(p.name for p in path.parent.iterdir()) == ["signoff.json"]


def test_write_signoff_interrupted_replace(tmp_path, amp_rows, monkeypatch):
    rep = run("meas_amp_pass.json", amp_rows)
    path = tmp_path / "out" / "signoff.json"
    path.parent.mkdir()
    path.write_text('{"old": true}')

    def boom(src, dst):
        raise OSError("disk full")

    monkeypatch.setattr("zest_sizer.checker.os.replace", boom)
    with pytest.raises(OSError):
        write_signoff(rep, "amp", "schematic", 3, path)
    assert json.loads(path.read_text()) == {"old": True}
    assert sorted(p.name for p in path.parent.iterdir()) == ["signoff.json"]


def test_check_main_pass(tmp_path, capsys):
    code = check_main(CASES / "meas_amp_pass.json", SPEC, "amp", "schematic", out_dir=tmp_path)
    assert code == 0
    out = capsys.readouterr().out
    assert "ALL PASS" in out
    data = json.loads((tmp_path / "amp" / "signoff.json").read_text())
    assert data["ok"] is True and data["corners"] == 3 and len(data["rows"]) == 5


@pytest.mark.parametrize("case", ["meas_amp_fail_ge.json", "meas_amp_fail_le.json", "meas_amp_missing_row.json",
                                  "meas_amp_nan.json", "meas_amp_missing_corner.json"])
def test_check_main_fail_exit_code(tmp_path, case, capsys):
    code = check_main(CASES / case, SPEC, "amp", "schematic", out_dir=tmp_path)
    assert code == 1
    assert "FAIL" in capsys.readouterr().out
    assert json.loads((tmp_path / "amp" / "signoff.json").read_text())["ok"] is False


def test_check_main_bare_format(tmp_path):
    assert check_main(CASES / "meas_bare.json", SPEC, "amp", "schematic", out_dir=tmp_path) == 0
    assert json.loads((tmp_path / "amp" / "signoff.json").read_text())["corners"] == 3


def test_check_main_other_block_fails_unmeasured(tmp_path):
    # det rows were never measured in this set: they must fail, not pass silently
    assert check_main(CASES / "meas_amp_pass.json", SPEC, "det", "schematic", out_dir=tmp_path) == 1


def test_check_main_bad_input_exit_2(tmp_path, capsys):
    bad = tmp_path / "m.json"
    bad.write_text("{oops")
    assert check_main(bad, SPEC, "amp", "schematic", out_dir=tmp_path) == 2
    assert "not valid JSON" in capsys.readouterr().err
    assert check_main(CASES / "meas_amp_pass.json", CASES / "bad_sense.toml", "amp", "schematic",
                      out_dir=tmp_path) == 2
    assert check_main(CASES / "meas_amp_pass.json", SPEC, "mixer", "schematic", out_dir=tmp_path) == 2
    assert not (tmp_path / "amp").exists() and not (tmp_path / "mixer").exists()
