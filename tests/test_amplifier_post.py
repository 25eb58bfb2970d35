import pytest

from raslna28.amplifier_post import core_netlist, main
from raslna28.errors import MeasurementError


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
