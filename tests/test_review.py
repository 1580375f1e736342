"""docs/spec-review.md is what the tool computes: regenerate it and hold every number against the committed copy."""

import re
from pathlib import Path

import pytest

from zest_sizer.review.report import write_review

REPO = Path(__file__).resolve().parent.parent
NUMBER = re.compile(r"-?\d+(?:\.\d+)?")


def _numbers(text: str) -> list[float]:
    return [float(x) for x in NUMBER.findall(text)]


@pytest.mark.sim
def test_committed_review_matches_a_fresh_computation(tmp_path):
    fresh = write_review(REPO / "specs" / "uwb_rx.toml", tmp_path / "spec-review.md").read_text()
    committed = (REPO / "docs" / "spec-review.md").read_text()
    # Same prose, same layout: only digits may move (last-digit noise between machines).
    assert NUMBER.sub("#", fresh) == NUMBER.sub("#", committed), "spec-review.md is stale: run `make review`"
    for new, old in zip(_numbers(fresh), _numbers(committed)):
        assert new == pytest.approx(old, rel=0.02, abs=0.06), "spec-review.md is stale: run `make review`"


def test_every_spec_row_has_a_verdict():
    text = (REPO / "docs" / "spec-review.md").read_text()
    from zest_sizer.spec import load_spec

    for row in load_spec(REPO / "specs" / "uwb_rx.toml").rows:
        assert f"| {row.id} |" in text, f"{row.id} missing from the verdict table"
