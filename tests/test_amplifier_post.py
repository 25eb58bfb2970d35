import math

import pytest

from raslna28.amplifier_post import core_netlist, feed_share_with_source, main, nf_band_max
from raslna28.errors import MeasurementError
from raslna28.netlist import read_netlist
from raslna28.rawfile import read_plot

FEEDS = ["xfeed_in", "xfeed_out"]


def test_noise_figure_of_a_noiseless_source(cases):
    # the raw holds vin^2 = 2 * 4kT0Rs at the 30 GHz edge, the most in band, so F = 3
    value, where = nf_band_max(read_plot(cases / "nf_3db.raw"))
    assert value == pytest.approx(10 * math.log10(3), abs=1e-9)
    assert where == 30e9


def test_share_counts_the_source_at_290_k(cases):
    # 15 of 120 without the source, and vin^2 = 1.5 * 4kT0Rs adds 120 / 1.5 = 80 for the source
    plot = read_plot(cases / "feed_hier.raw")
    share, where = feed_share_with_source(plot, read_netlist(cases / "feed_hier.spice"), "xlna.xcore", FEEDS)
    assert share == pytest.approx(100 * 15 / 200, abs=1e-9)
    assert where == 28e9


def test_core_netlist_follows_includes(tmp_path):
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "stage.spice").write_text(".subckt stage a b\nxr a b b rppd w=1u l=1u\n.ends stage\n")
    (tmp_path / "core.top").write_text(".include parts/stage.spice\n.subckt lna_core a b\nx1 a b stage\n.ends lna_core\n")
    netlist = core_netlist(tmp_path / "core.top", tmp_path)
    assert [leaf.path for leaf in netlist.leaves()] == ["x1.xr"]


def test_core_netlist_missing_include_fails(tmp_path):
    (tmp_path / "core.top").write_text(".include gone.spice\n.subckt lna_core a\n.ends lna_core\n")
    with pytest.raises(MeasurementError, match="included but missing"):
        core_netlist(tmp_path / "core.top", tmp_path)


def test_empty_run_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("BLOCK_DIR", str(tmp_path))
    arguments = ["--core", "spice/lna_core.spice", "--core-path", "xlna.xcore", "--feed", "xfeed_in"]
    assert main(arguments) == 1
    errors = capsys.readouterr().err
    assert "rf.s2p: no such file" in errors
    assert "vce_max_v was not measured" in errors


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("BLOCK_DIR", raising=False)
    assert main(["--core", "x", "--core-path", "xlna.xcore", "--feed", "xfeed_in"]) == 1
