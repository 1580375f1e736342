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
