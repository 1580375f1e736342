"""The command line as a user meets it: useful help, one-line errors, exit codes, nothing good overwritten."""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"


def zs(*args, env=None, cwd=REPO):
    return subprocess.run([sys.executable, "-m", "zest_sizer.cli", *args], capture_output=True, text=True,
                          env=env or dict(os.environ), cwd=cwd, timeout=120)


def test_help_lists_every_subcommand():
    out = zs("--help")
    assert out.returncode == 0
    for cmd in ("gmid", "linkbudget", "spec", "check", "review"):
        assert cmd in out.stdout


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.glob("bad_*.toml")))
def test_bad_spec_is_one_line_error_without_traceback(case):
    out = zs("spec", "--spec", str(CASES / case))
    assert out.returncode == 2
    assert "Traceback" not in out.stderr
    assert "zest-sizer: error:" in out.stderr
    assert case in out.stderr  # names the file


def test_missing_pdk_is_one_line_error(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nowhere"))
    out = zs("spec", env=env)
    assert out.returncode == 2 and "Traceback" not in out.stderr
    assert "PDK_ROOT" in out.stderr and "install" in out.stderr


def test_missing_ngspice_is_one_line_error(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))  # no ngspice on PATH
    out = zs("--build", str(tmp_path / "b"), "gmid", "--force", env=env)
    assert out.returncode == 2 and "Traceback" not in out.stderr
    assert "ngspice" in out.stderr


def test_check_fails_on_a_failing_row_and_keeps_a_good_signoff(tmp_path):
    good = zs("--build", str(tmp_path), "check", "--spec", str(CASES / "good_small.toml"), "--block", "amp",
              "--measurements", str(CASES / "meas_amp_pass.json"))
    assert good.returncode == 0, good.stdout + good.stderr
    signoff = tmp_path / "amp" / "signoff.json"
    before = signoff.read_text()
    assert json.loads(before)["block"] == "amp"
    bad_input = zs("--build", str(tmp_path), "check", "--spec", str(CASES / "bad_malformed.toml"), "--block",
                   "amp", "--measurements", str(CASES / "meas_amp_pass.json"))
    assert bad_input.returncode == 2
    assert signoff.read_text() == before
    failing = zs("--build", str(tmp_path), "check", "--spec", str(CASES / "good_small.toml"), "--block", "amp",
                 "--measurements", str(CASES / "meas_amp_fail_ge.json"))
    assert failing.returncode == 1
    assert "FAIL" in failing.stdout


def test_linkbudget_prints_table():
    out = zs("linkbudget")
    assert out.returncode == 0
    assert "Free-space path loss" in out.stdout and "64.49" in out.stdout


# ------------------------------------------------------------------ --build: nothing written elsewhere

def _tree(root: Path, skip: set[str]) -> dict[str, tuple[int, int]]:
    """Every file under root (path -> (size, mtime_ns)), without the folders in `skip`."""
    out = {}
    for dirpath, dirnames, filenames in os.walk(root):
        dirnames[:] = [d for d in dirnames if d not in skip]
        for f in filenames:
            p = Path(dirpath) / f
            st = p.stat()
            out[str(p.relative_to(root))] = (st.st_size, st.st_mtime_ns)
    return out


# Python's own byte-code caches and the test runner's cache are not files of a run; .git and .venv are not
# the project's tree
NOT_RUN_OUTPUT = {".git", ".venv", "__pycache__", ".pytest_cache"}


@pytest.mark.sim
def test_block_commands_write_only_under_build(tmp_path):
    """`zest-sizer --build T ...` for the LNA's sign-off (schematic, CI corners), its report and datasheet: every
    file lands under T, and nothing in the checkout (its build/ folder included) is created or touched."""
    from zest_sizer.benches import lna as B
    from zest_sizer.blocks import lna as L

    build = tmp_path / "elsewhere"
    knobs = L.Knobs(**json.loads((CASES / "lna_default_knobs.json").read_text())["knobs"])
    design = L.build(knobs, B.measure_bias_i0(knobs.kc, knobs.kv, build_dir=tmp_path / "bias"))
    design.save(build / "lna" / "design.json")
    before = _tree(REPO, NOT_RUN_OUTPUT)
    cwd = tmp_path / "cwd"
    cwd.mkdir()
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    env.pop("ZEST_BUILD", None)
    for args in (("signoff", "lna", "--view", "schematic", "--corners", "ci"), ("report", "lna"),
                 ("datasheet", "lna")):
        r = subprocess.run([sys.executable, "-m", "zest_sizer.cli", "--build", str(build), *args],
                           capture_output=True, text=True, env=env, cwd=cwd, timeout=1800)
        assert r.returncode in (0, 1) and "Traceback" not in r.stderr, (args, r.stdout[-2000:], r.stderr[-2000:])
    after = _tree(REPO, NOT_RUN_OUTPUT)
    changed = sorted(p for p in after if before.get(p) != after[p])
    assert changed == [], f"written outside --build: {changed[:20]}"
    assert _tree(cwd, set()) == {}, "written into the working folder"
    for made in ("lna/signoff.json", "lna/signoff_schematic.json", "lna/lna.md", "lna/lna_gain_schematic.png",
                 "datasheet/lna.md", "runs"):
        assert (build / made).exists(), made
    rec = json.loads((build / "lna" / "signoff.json").read_text())
    assert rec["view"] == "schematic" and rec["corners"] == 3
