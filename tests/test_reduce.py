"""RC-netlist reduction (zest_sizer.signoff.reduce): series/parallel merging is exact, tiny resistors are
shorted, ports are never merged away, and devices and capacitors keep their connections."""

from __future__ import annotations

import numpy as np

from zest_sizer.signoff.reduce import reduce_netlist


def _port_resistance(text: str, a: str, b: str) -> float:
    """DC resistance between nodes a and b of the resistors in `text` (nodal analysis)."""
    rs = [ln.split() for ln in text.splitlines() if ln[:1] in "Rr"]
    nodes = sorted({w[1] for w in rs} | {w[2] for w in rs})
    idx = {n: i for i, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for w in rs:
        i, j, c = idx[w[1]], idx[w[2]], 1.0 / float(w[3])
        g[i, i] += c; g[j, j] += c; g[i, j] -= c; g[j, i] -= c  # noqa: E702
    keep = [k for k in range(len(nodes)) if k != idx[b]]
    cur = np.zeros(len(nodes)); cur[idx[a]] = 1.0  # noqa: E702
    v = np.linalg.solve(g[np.ix_(keep, keep)], cur[keep])
    return float(v[keep.index(idx[a])])


NET = """.SUBCKT blk A B sub!
R1 A n1 10
R2 n1 n2 5
R3 n2 B 20
R4 n1 n3 7
R5 n3 n2 8
R6 n2 n4 0.001
R7 n4 dangling 3
X1 n4 B sub! sg13_lv_nmos w=1e-06 l=1.3e-07
C1 n1 sub! 1f
R8 A B 1000
.ENDS
"""


def test_reduction_is_exact_and_keeps_devices(tmp_path):
    src, dst = tmp_path / "a.spice", tmp_path / "b.spice"
    src.write_text(NET)
    red = reduce_netlist(src, dst, r_short=0.01)
    out = dst.read_text()
    assert red.resistors_in == 8 and red.shorted == 1 and red.resistors_out < 8
    # the A-B resistance is unchanged up to the one shorted milliohm
    assert abs(_port_resistance(out, "A", "B") - _port_resistance(NET, "A", "B")) < 2e-3
    # the device now sits on the shorted pair's surviving node, the capacitor keeps n1, ports survive
    dev = next(ln for ln in out.splitlines() if ln.startswith("X1"))
    assert dev.split()[1] in ("n2", "n4") and " B " in dev
    assert any(ln.startswith("C1 n1 sub!") for ln in out.splitlines())
    assert out.splitlines()[0] == ".SUBCKT blk A B sub!" and "dangling" not in out


def test_a_port_is_never_merged_away(tmp_path):
    src, dst = tmp_path / "a.spice", tmp_path / "b.spice"
    src.write_text(".SUBCKT blk A B\nR1 A B 0.001\nR2 A x 1\nR3 x B 1\n.ENDS\n")
    reduce_netlist(src, dst, r_short=0.01)
    out = dst.read_text()
    assert abs(_port_resistance(out, "A", "B") - 1 / (1 / 0.001 + 1 / 2)) < 1e-9


def test_attribution_variants_touch_only_their_group():
    from zest_sizer.signoff.attribution import variant

    text = ("R1 a.1 a.2 5\nR2 b.1 b.2 7\nC1 a.1 sub! 2f\nC2 b.1 a.2 3f\nC3 b.2 sub! 1f\n"
            "X1 a.2 b.2 sub! sg13_lv_nmos w=1u l=0.13u\n")
    names = {"a": "O1P", "b": "VDD"}
    net_of = lambda n: names.get(n.split(".")[0], n).upper()  # noqa: E731
    r = variant(text, net_of, {"O1P"}, "R").splitlines()
    assert r[0] == "R1 a.1 a.2 1m" and r[1] == "R2 b.1 b.2 7" and len(r) == 6
    c = variant(text, net_of, {"O1P"}, "C").splitlines()
    assert [ln.split()[0] for ln in c] == ["R1", "R2", "C3", "X1"]
