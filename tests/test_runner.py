"""ngspice runner: deck composition (pure Python) and real runs (marker `sim`)."""

from __future__ import annotations

import numpy as np
import pytest

from zest_sizer import pdk
from zest_sizer.errors import SimulationError, ZestError
from zest_sizer.spice import Deck, Runner, norm_name
from zest_sizer.spice.runner import compose

DIVIDER = """* divider
v1 top 0 {vdd} ac 1
r1 top mid 1k
r2 mid 0 3k
.op
.ac dec 5 1k 1meg
.dc v1 0 1 0.25
.meas ac gain find vm(mid) at=10k
.meas dc imid find i(v1) at=1
"""


# ---------------------------------------------------------------- pure Python

def test_compose_inserts_corner_and_moves_analyses():
    corner = pdk.Corner("mos_ss", "res_wcs", 1.08, 85.0)
    text, plots, meas = compose(Deck("div", DIVIDER), corner)
    lines = text.splitlines()
    assert lines[0] == "* divider"
    assert ".param vdd=1.08" in lines and ".temp 85" in lines
    assert any(ln.startswith(".lib") and ln.endswith("mos_ss") for ln in lines)
    assert any(ln.startswith(".lib") and ln.endswith("res_wcs") for ln in lines)
    assert plots == ["op1", "ac1", "dc1"]
    assert meas == ["gain", "imid"]
    control = lines[lines.index(".control"):]
    assert "ac dec 5 1k 1meg" in control and "write div_ac1.raw" in control
    assert not any(ln.startswith((".op", ".ac", ".dc")) for ln in lines)
    assert lines[-1] == ".end" and control[-3:] == ["quit", ".endc", ".end"]


def test_compose_noise_makes_two_plots_and_keeps_user_control():
    deck = Deck("n", "* n\nr1 a 0 1k\nv1 a 0 1\n.control\noptran 0 0 0 0 0 0\n.endc\n"
                     ".noise v(a) v1 dec 2 1k 1meg\n.op\n")
    text, plots, _ = compose(deck, pdk.TYPICAL)
    assert plots == ["noise1", "noise2", "op1"]
    lines = text.splitlines()
    assert lines.index("optran 0 0 0 0 0 0") < lines.index("noise v(a) v1 dec 2 1k 1meg")
    assert text.count(".control") == 1 and text.count(".endc") == 1


@pytest.mark.parametrize("body", ["* t\n.temp 50\n.op\n",
                                  f"* t\n.lib /x/{pdk.MOS_LIB} mos_tt\n.op\n",
                                  "* t\nr1 a 0 1\n",
                                  ".op\n"])
def test_compose_rejects_corner_lines_and_bad_decks(body):
    with pytest.raises(ZestError):
        compose(Deck("bad", body), pdk.TYPICAL)


def test_deck_name_must_be_a_file_name():
    with pytest.raises(ZestError):
        Deck("a/b", "* x\n.op\n")


@pytest.mark.parametrize("given, want", [("v(out)", "out"), ("OUT", "out"), ("i(vdd)", "vdd#branch"),
                                         ("vdd#branch", "vdd#branch"), ("i(Vdd#branch)", "vdd#branch"),
                                         ("i(@n.xm1.nsg13_lv_nmos[ids])", "@n.xm1.nsg13_lv_nmos[ids]"),
                                         ("@n.xm1.nsg13_lv_nmos[gm]", "@n.xm1.nsg13_lv_nmos[gm]")])
def test_norm_name(given, want):
    assert norm_name(given) == want


def test_command_has_no_compatibility_switch(tmp_path):
    cmd = Runner(tmp_path).command(tmp_path / "x.cir")
    assert "-b" in cmd and "-D" not in cmd and not any("ngbehavior" in c for c in cmd)


# ---------------------------------------------------------------- with ngspice

@pytest.fixture(scope="module")
def runner(tmp_path_factory):
    return Runner(tmp_path_factory.mktemp("build"))


@pytest.mark.sim
def test_run_divider(runner):
    corner = pdk.Corner(vdd=1.32)
    res = runner.run(Deck("div", DIVIDER), corner)
    assert res.run_dir == runner.build_dir / "runs" / "div" / corner.name
    assert (res.run_dir / ".spiceinit").is_file()
    assert res.plots == ["op1", "ac1", "dc1"] and all(p.is_file() for p in res.raw_files.values())
    assert res.meas["gain"] == pytest.approx(0.75, rel=1e-6)
    assert res.meas["imid"] == pytest.approx(-1 / 4000, rel=1e-6)
    # the corner's VDD reached the deck through .param vdd
    assert res.trace("v(mid)", "op")[0] == pytest.approx(1.32 * 0.75, rel=1e-9)
    assert res.trace("top", "op")[0] == pytest.approx(1.32, rel=1e-9)
    f = res.trace("frequency")
    assert f.dtype.kind == "f" and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e6)
    assert np.allclose(np.abs(res.trace("mid", "ac")), 0.75)
    assert np.allclose(res.trace("i(v1)", "dc"), -np.array([0, 0.25, 0.5, 0.75, 1.0]) / 4000)
    with pytest.raises(ZestError):
        res.trace("nonexistent")


@pytest.mark.sim
def test_run_many_parallel_keeps_order_and_reports_progress(runner):
    corners = [pdk.Corner(vdd=v) for v in (1.08, 1.2, 1.32)] + [pdk.Corner(temp=t) for t in (-40.0, 85.0)]
    seen = []
    results = runner.run_many(Deck("div", DIVIDER), corners, workers=4,
                              progress=lambda done, total, res: seen.append((done, total)))
    assert [r.corner for r in results] == corners
    assert [r.trace("top", "op")[0] for r in results] == pytest.approx([1.08, 1.2, 1.32, 1.2, 1.2])
    assert seen[-1] == (5, 5) and sorted(d for d, _ in seen) == [1, 2, 3, 4, 5]
    assert len({r.run_dir for r in results}) == 5


@pytest.mark.sim
def test_temperature_and_mos_corner_reach_the_models(runner):
    deck = Deck("nfet", "* nfet\nvg g 0 0.6\nvd d 0 {vdd}\nxm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
                        ".save @n.xm1.nsg13_lv_nmos[ids]\n.op\n")
    tt, ss, hot = (runner.run(deck, c).trace("@n.xm1.nsg13_lv_nmos[ids]")[0]
                   for c in (pdk.TYPICAL, pdk.Corner("mos_ss"), pdk.Corner(temp=85.0)))
    assert tt > 1e-6 and ss < 0.95 * tt and hot != pytest.approx(tt, rel=0.02)


@pytest.mark.sim
def test_broken_deck_raises_simulation_error(runner):
    deck = Deck("broken", "* broken\nv1 a 0 1\nr1 a 0 1k\nxq1 a b c no_such_model\n.op\n")
    with pytest.raises(SimulationError) as err:
        runner.run(deck, pdk.TYPICAL)
    msg = str(err.value)
    assert "broken" in msg and pdk.TYPICAL.name in msg
    assert "unknown subckt" in msg.lower()
    assert str(runner.build_dir / "runs" / "broken") in msg


@pytest.mark.sim
def test_non_converging_deck_raises_simulation_error(runner):
    # no solution reachable once every convergence aid (incl. transient op) is switched off
    deck = Deck("noconv", "* noconv\nr1 a 0 1k\nb1 a 0 i = 1e-3*exp(400*v(a)) - 1\n"
                          ".control\noptran 0 0 0 0 0 0\n.endc\n.op\n")
    with pytest.raises(SimulationError) as err:
        runner.run(deck, pdk.SLOW_HOT)
    msg = str(err.value)
    assert "noconv" in msg and pdk.SLOW_HOT.name in msg
    assert "could not be simulated" in msg or "aborted" in msg
    assert "no result for op1" in msg


@pytest.mark.sim
def test_failed_meas_raises(runner):
    deck = Deck("badmeas", DIVIDER + ".meas dc never find v(mid) when v(mid)=5\n")
    with pytest.raises(SimulationError) as err:
        runner.run(deck, pdk.TYPICAL)
    assert "never" in str(err.value)


@pytest.mark.sim
def test_run_many_reports_failed_corners(runner):
    deck = Deck("broken2", "* b\nv1 a 0 1\nxq1 a b c no_such_model\n.op\n")
    with pytest.raises(SimulationError) as err:
        runner.run_many(deck, [pdk.TYPICAL, pdk.SLOW_HOT], progress=None)
    assert "2/2 corners failed" in str(err.value)


@pytest.mark.sim
def test_stale_output_is_not_reused(runner):
    good = Deck("reuse", "* r\nv1 a 0 1\nr1 a 0 1k\n.op\n")
    res = runner.run(good, pdk.TYPICAL)
    assert res.raw_files["op1"].is_file()
    with pytest.raises(SimulationError):
        runner.run(Deck("reuse", "* r\nv1 a 0 1\nxq1 a b c nothing\n.op\n"), pdk.TYPICAL)
    assert not res.raw_files["op1"].is_file()
