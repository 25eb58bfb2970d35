import os
import shutil
import subprocess
import sys

import pytest

from raslna28.errors import MeasurementError
from raslna28.tranpost import bipolar_terminals, collector_emitter_nodes, vce_max

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_terminals(cases):
    devices = bipolar_terminals(cases / "vce_listing.lst")
    assert devices == {"q.xa.xq1.qnpn13g2": ("c", "xa.mid", "0"),
                       "q.xb.xq1.qnpn13g2": ("d", "xb.mid", "e2")}


def test_known_pair(cases):
    # 1.2 V against ground beats 2.0 - 0.9 = 1.1 V
    value, device = vce_max(cases / "vce_listing.lst", cases / "vce_settle.raw")
    assert value == pytest.approx(1.2, abs=1e-12)
    assert device == "q.xa.xq1.qnpn13g2"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, cases, order):
    lines = (cases / "vce_listing.lst").read_text().splitlines()
    head, body = lines[:3], lines[3:]
    (tmp_path / "listing.lst").write_text("\n".join(head + body[::order]) + "\n")
    raw = (cases / "vce_settle.raw").read_text()
    # the second device now stands highest: 2.0 - 0.5 = 1.5 V
    raw = raw.replace("9.000000000000000e-01\n\t8.5", "5.000000000000000e-01\n\t8.5")
    (tmp_path / "settle.raw").write_text(raw)
    value, device = vce_max(tmp_path / "listing.lst", tmp_path / "settle.raw")
    assert value == pytest.approx(1.5, abs=1e-12)
    assert device == "q.xb.xq1.qnpn13g2"


def test_missing_listing(tmp_path, cases):
    with pytest.raises(MeasurementError, match="no such file"):
        vce_max(tmp_path / "netlist.lst", cases / "vce_settle.raw")


def test_listing_without_bipolars(tmp_path, cases):
    (tmp_path / "listing.lst").write_text("     1 : vce pair\n   516 : r.xa.r1 b xa.mid 10\n")
    with pytest.raises(MeasurementError, match="no bipolar device"):
        vce_max(tmp_path / "listing.lst", cases / "vce_settle.raw")


def test_node_missing_from_raw(tmp_path, cases):
    raw = (cases / "vce_settle.raw").read_text().replace("v(e2)", "v(e3)")
    (tmp_path / "settle.raw").write_text(raw)
    with pytest.raises(MeasurementError, match="e2"):
        vce_max(cases / "vce_listing.lst", tmp_path / "settle.raw")


def test_command_fails_without_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "raslna28.tranpost"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "vce_max_v" not in result.stdout


def test_command_prints_figure(tmp_path, cases):
    shutil.copy(cases / "vce_listing.lst", tmp_path / "netlist.lst")
    shutil.copy(cases / "vce_settle.raw", tmp_path / "settle.raw")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "raslna28.tranpost"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "vce_max_v = 1.2" in result.stdout


def write_transient(path, columns):
    names = ["time", "v(c)", "v(d)", "v(e2)", "v(xa.mid)"]
    lines = ["Title: vce pair", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(columns)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for row, values in enumerate(columns):
        lines.append(f" {row}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("middle, device, peak", [
    # the second device peaks at 2.6 - 0.9 V between the end points, where the first leads
    ((1.0, 2.6, 0.9, 0.85), "q.xb.xq1.qnpn13g2", 1.7),
    # the first device peaks at 1.8 V between them, where the second is at 1.1 V
    ((1.8, 2.0, 0.9, 0.85), "q.xa.xq1.qnpn13g2", 1.8),
])
def test_peak_over_every_point(tmp_path, cases, middle, device, peak):
    write_transient(tmp_path / "run.raw", [(0, 0, 0, 0, 0), (5e-7, *middle), (1e-6, 1.2, 2.0, 0.9, 0.85)])
    assert vce_max(cases / "vce_listing.lst", tmp_path / "run.raw") == (pytest.approx(1.2), "q.xa.xq1.qnpn13g2")
    assert vce_max(cases / "vce_listing.lst", tmp_path / "run.raw", every=True) == (pytest.approx(peak), device)


def test_collector_emitter_nodes(cases):
    assert collector_emitter_nodes(cases / "vce_listing.lst") == ["c", "d", "e2"]
