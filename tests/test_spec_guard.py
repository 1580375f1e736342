"""The reviewed table is frozen: specs/uwb_rx.toml must match specs/uwb_rx.reviewed.json.

A limit may change after the review only with a [[row.revisions]] entry dated after the review,
with a reason and the new limit. A reviewed row may never disappear.
"""

import json
from pathlib import Path

import pytest

from zest_sizer.errors import SpecError
from zest_sizer.spec import baseline_dict, freeze_baseline, guard_violations, load_baseline, load_spec

ROOT = Path(__file__).parent.parent
SPEC = ROOT / "specs" / "uwb_rx.toml"
BASELINE = ROOT / "specs" / "uwb_rx.reviewed.json"
CASES = Path(__file__).parent / "cases"
GUARD_BASELINE = CASES / "guard_baseline.json"


def _load(path):
    return load_spec(path, check_kit=False)  # the guard is about limits, not the installed kit


# ------------------------------------------------------------------ the project's spec

def test_baseline_exists_and_matches_review_date():
    assert BASELINE.is_file(), "freeze it with zest_sizer.spec.freeze_baseline(load_spec(...), path)"
    base = load_baseline(BASELINE)
    spec = _load(SPEC)
    assert base["reviewed"] == spec.meta.reviewed.isoformat()
    assert base["spec"] == spec.meta.name


def test_uwb_rx_table_is_unchanged_since_review():
    problems = guard_violations(_load(SPEC), load_baseline(BASELINE))
    assert problems == [], "reviewed limits changed without a dated revision:\n" + "\n".join(problems)


# ------------------------------------------------------------------ the guard itself (synthetic cases)

def test_guard_baseline_case_is_current():
    assert load_baseline(GUARD_BASELINE) == json.loads(json.dumps(baseline_dict(_load(CASES / "good_small.toml"))))


def test_unchanged_table_accepted():
    assert guard_violations(_load(CASES / "good_small.toml"), load_baseline(GUARD_BASELINE)) == []


def test_changed_limit_without_revision_flagged():
    problems = guard_violations(_load(CASES / "guard_changed_noreason.toml"), load_baseline(GUARD_BASELINE))
    assert len(problems) == 1
    assert problems[0].startswith("amp.gain:") and "20 dB" in problems[0] and "18 dB" in problems[0]


def test_changed_limit_with_dated_revision_accepted():
    spec = _load(CASES / "guard_changed_revised.toml")
    assert spec.row("amp.gain").limit == 18.0
    assert guard_violations(spec, load_baseline(GUARD_BASELINE)) == []


def test_revision_dated_before_baseline_review_flagged():
    # the file's meta.reviewed was moved back; the baseline's date is what counts
    problems = guard_violations(_load(CASES / "guard_revision_before_baseline.toml"), load_baseline(GUARD_BASELINE))
    assert len(problems) == 1 and problems[0].startswith("amp.gain:")


def test_removed_row_flagged():
    problems = guard_violations(_load(CASES / "guard_removed_row.toml"), load_baseline(GUARD_BASELINE))
    assert len(problems) == 1 and problems[0].startswith("amp.nf:") and "removed" in problems[0]


def test_revision_with_other_limit_does_not_cover_change():
    base = load_baseline(GUARD_BASELINE)
    base["rows"]["det.idd"]["limit"] = 1.0e-3  # the revision says 1.2 mA; pretend it was 1.0 before
    assert guard_violations(_load(CASES / "good_small.toml"), base) == []
    base["rows"]["amp.idd"]["limit"] = 1.7e-3  # no revision at all on amp.idd
    problems = guard_violations(_load(CASES / "good_small.toml"), base)
    assert [p.split(":")[0] for p in problems] == ["amp.idd"]


def test_unit_change_flagged():
    base = load_baseline(GUARD_BASELINE)
    base["rows"]["amp.idd"]["unit"] = "V"
    problems = guard_violations(_load(CASES / "good_small.toml"), base)
    assert problems and "unit changed" in problems[0]


def test_freeze_baseline_round_trip(tmp_path):
    spec = _load(CASES / "good_small.toml")
    path = freeze_baseline(spec, tmp_path / "sub" / "b.json")
    data = json.loads(path.read_text())
    assert data["reviewed"] == "2026-12-16"
    assert data["rows"]["amp.idd"]["limit"] == pytest.approx(1.8e-3)
    assert data["rows"]["amp.idd"]["unit"] == "A"
    assert set(data["rows"]) == {r.id for r in spec.rows}
    assert not list(path.parent.glob("*.tmp"))
    assert guard_violations(spec, load_baseline(path)) == []


def test_freeze_needs_review_date(tmp_path):
    text = (CASES / "good_small.toml").read_text().replace('reviewed = "2026-12-16"\n', "")
    (tmp_path / "s.toml").write_text(text)
    with pytest.raises(SpecError, match="no review date"):
        freeze_baseline(_load(tmp_path / "s.toml"), tmp_path / "b.json")
    assert not (tmp_path / "b.json").exists()


def test_unreadable_baseline(tmp_path):
    (tmp_path / "b.json").write_text("{not json")
    with pytest.raises(SpecError, match="unreadable review baseline"):
        load_baseline(tmp_path / "b.json")


# ------------------------------------------------------------------ the table against the brief itself

def _brief():
    from conftest import case_dir

    return json.loads((case_dir("c-spec-brief") / "brief_table.json").read_text())


def test_uwb_rx_table_is_the_briefs():
    """specs/uwb_rx.toml against the brief's own table (shared case c-spec-brief), not against a copy that lives
    in this repository: every row, its brief figure and sense, its limit (the brief's, but for the first
    milestone's one revision), the conditions and the sign-off corner set."""
    from zest_sizer.spec import brief_violations

    problems = brief_violations(_load(SPEC), _brief())
    assert problems == [], "the spec table differs from the brief:\n" + "\n".join(problems)


def _mutated(tmp_path, old: str, new: str, count: int = 1):
    text = SPEC.read_text()
    assert text.count(old) >= count, old
    p = tmp_path / "uwb_rx.toml"
    p.write_text(text.replace(old, new, count))
    return _load(p)


@pytest.mark.parametrize("old, new, count, expect", [
    # the case: lna.nf relaxed to 6.5 dB in the limit and in 'brief' both (a re-frozen baseline
    # cannot hide it)
    ('brief = "6 dB"\nlimit = "6 dB"', 'brief = "6.5 dB"\nlimit = "6.5 dB"', 1, "lna.nf: brief figure"),
    ('brief = "6 dB"\nlimit = "6 dB"', 'brief = "6 dB"\nlimit = "6.5 dB"\nreason = "relaxed"', 1, "lna.nf: limit"),
    ('limit = "20 dB"', 'limit = "19 dB"', 1, "lna.gain: limit"),          # the revised row revised again
    ('limit = "1.5 mA"', 'limit = "1.6 mA"\nreason = "a second revision"', 1, "envdet.idd: limit"),
    ('vdd = ["1.08 V", "1.2 V", "1.32 V"]', 'vdd = ["1.1 V", "1.2 V", "1.3 V"]', 1, "corners.vdd"),
    ('temp = ["-40 degC", "27 degC", "85 degC"]', 'temp = ["0 degC", "27 degC", "85 degC"]', 1, "corners.temp"),
    ('mos = ["mos_ff", "mos_tt", "mos_ss"]', 'mos = ["mos_tt"]', 1, "corners.mos"),
    ('f_nf = "4 GHz"', 'f_nf = "4.5 GHz"', 1, "conditions.f_nf"),
    ('sense = "<="\nunit = "mV"', 'sense = ">="\nunit = "mV"', 1, "envdet.offset_sigma: sense"),
])
def test_brief_check_fails_on_a_changed_table(tmp_path, old, new, count, expect):
    from zest_sizer.spec import brief_violations

    problems = brief_violations(_mutated(tmp_path, old, new, count), _brief())
    assert any(p.startswith(expect) for p in problems), problems


def test_brief_check_fails_on_a_dropped_row_and_a_changed_brief(tmp_path):
    from zest_sizer.spec import brief_violations

    text = SPEC.read_text()
    start = text.index('[[row]]\nid = "frontend.area"')
    p = tmp_path / "uwb_rx.toml"
    p.write_text(text[:start])
    assert any(x.startswith("frontend.area: missing") for x in brief_violations(_load(p), _brief()))
    # the brief itself changed (a stricter NF): the unchanged spec no longer is the brief's
    b = _brief()
    next(r for r in b["rows"] if r["quantity"] == "LNA NF at 4 GHz")["brief"] = 5.5
    assert any(x.startswith("lna.nf: brief figure") for x in brief_violations(_load(SPEC), b))
    b["rows"].append({"quantity": "detector output swing", "sense": ">=", "brief": 1, "unit": "V"})
    assert "brief row 'detector output swing' has no spec row (BRIEF_ROWS)" in brief_violations(_load(SPEC), b)
