import pytest

from raslna28.errors import NetlistError
from raslna28.netlist import read_netlist


def write(tmp_path, text):
    path = tmp_path / "lna_core.spice"
    path.write_text(text)
    return path


def test_hierarchy_is_flattened(cases):
    leaves = {leaf.path: leaf for leaf in read_netlist(cases / "feed_hier.spice").leaves()}
    assert leaves["xq2"].nets == ("c2", "c1", "gnd", "gnd")
    assert leaves["xfeed_out.xrb"].nets == ("out", "xfeed_out.n1", "gnd")
    assert leaves["xfeed_in.xmir.xcm"].nets == ("xfeed_in.n1", "xfeed_in.xmir.m")
    assert leaves["xfeed_in.xrb"].model == "rppd"


def test_flat_feed_nets(cases):
    netlist = read_netlist(cases / "feed_flat.spice")
    assert not netlist.hierarchical("xfeed_in")
    assert [leaf.path for leaf in netlist.feed_devices("xfeed_out")] == ["xr9", "xc10", "c13"]


def test_syntax(tmp_path):
    path = write(tmp_path, """* header comment
.SUBCKT LNA_CORE in out gnd
XFEED_IN in gnd
+ BIAS_FEED w = 2u ; trailing comment
* comment between continuation lines
.ends
.subckt bias_feed top gnd params: w=1u
xr top mid gnd rppd w={w*2} l='1u + 1u'
+ b=0
c1 mid 0 1f $ wiring
.ends bias_feed
""")
    leaves = read_netlist(path).leaves()
    assert [(leaf.path, leaf.nets) for leaf in leaves] == [
        ("xfeed_in.xr", ("in", "xfeed_in.mid", "gnd")),
        ("xfeed_in.c1", ("xfeed_in.mid", "0")),
    ]
    assert leaves[1].primitive and leaves[1].letter == "c"


@pytest.mark.parametrize("text, reason", [
    (".subckt lna_core a b\nq1 a b 0 npn\n.ends\n", "line 2: cannot tell the terminals of element q1"),
    (".subckt lna_core a b\nxr a b\n", "subcircuit lna_core has no .ends"),
    ("xr a b 0 rppd\n", "line 1: element xr outside any subcircuit"),
    (".subckt lna_core a b\n.if (1)\n.endif\n.ends\n", "line 2: .if is not understood here"),
    (".subckt lna_core a b\nx1 a sub\n.ends\n.subckt sub p q\n.ends\n", "x1 connects 1 nets to sub, which has 2 ports"),
    (".subckt lna_core a b\nr1 a\n.ends\n", "element r1 has fewer than 2 terminals"),
    (".subckt amp a b\n.ends\n", "no subcircuit lna_core"),
])
def test_unreadable_netlists_fail(tmp_path, text, reason):
    with pytest.raises(NetlistError, match=reason):
        read_netlist(write(tmp_path, text)).leaves()


def test_missing_netlist(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        read_netlist(tmp_path / "lna_core.spice")
