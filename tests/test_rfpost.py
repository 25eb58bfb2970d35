import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

FIGURES = ["s21_band_min_db", "s11_band_max_db", "nf_band_max_db", "feed_noise_share_pct", "k_min", "mu_min"]
LINE = re.compile(r"^(\w+) = (\S+)$")


def rfpost(signoff_dir, netlist):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.pop("SIGNOFF_NETLIST", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    if netlist is not None:
        env["SIGNOFF_NETLIST"] = str(netlist)
    command = [sys.executable, "-m", "raslna28.rfpost", "--core-path", "xlna.xcore",
               "--feed", "xfeed_in", "--feed", "xfeed_out"]
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("*"):
            continue
        match = LINE.match(line)
        assert match, f"unexpected output line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.fixture
def signoff_dir(tmp_path, cases):
    shutil.copy(cases / "series_r.s2p", tmp_path / "rf.s2p")
    shutil.copy(cases / "feed_hier.raw", tmp_path / "noise.raw")
    return tmp_path


def test_all_figures(signoff_dir, cases):
    result, figures = rfpost(signoff_dir, cases / "feed_hier.spice")
    assert result.returncode == 0, result.stderr
    assert list(figures) == FIGURES
    assert figures["s21_band_min_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-5)
    assert figures["s11_band_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-5)
    assert figures["nf_band_max_db"] == pytest.approx(10 * math.log10(1 + 104 / 96), abs=1e-5)
    assert figures["feed_noise_share_pct"] == pytest.approx(7.5, abs=1e-5)
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-5)
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-5)
    assert "* feed_noise_share_pct at 28 GHz" in result.stdout
    assert result.stderr == ""


def test_figures_keep_full_precision(signoff_dir, cases):
    # a series resistor with S21 raised by 3e-7 has K = mu = 0.9999997, which must not print as 1
    third, two, gain = 1 / 3, 2 / 3, 2 / 3 + 3e-7
    rows = "".join(f"{f} {third!r} 0 {gain!r} 0 {two!r} 0 {third!r} 0\n" for f in ("26e9", "28e9", "30e9"))
    (signoff_dir / "rf.s2p").write_text("# Hz S RI R 50\n" + rows)
    result, figures = rfpost(signoff_dir, cases / "feed_hier.spice")
    assert result.returncode == 0, result.stderr
    assert figures["k_min"] == pytest.approx(0.9999997, abs=1e-9) and figures["k_min"] < 1
    assert figures["mu_min"] == pytest.approx(0.9999997, abs=1e-9) and figures["mu_min"] < 1


def test_missing_noise_raw(signoff_dir, cases):
    (signoff_dir / "noise.raw").unlink()
    result, figures = rfpost(signoff_dir, cases / "feed_hier.spice")
    assert result.returncode != 0
    assert "noise.raw: no such file" in result.stderr
    assert list(figures) == ["s21_band_min_db", "s11_band_max_db", "k_min", "mu_min"]


def test_garbled_touchstone(signoff_dir, cases):
    shutil.copy(cases / "bad_columns.s2p", signoff_dir / "rf.s2p")
    result, figures = rfpost(signoff_dir, cases / "feed_hier.spice")
    assert result.returncode != 0
    assert "rf.s2p, line 3: 8 numbers" in result.stderr
    assert list(figures) == ["nf_band_max_db", "feed_noise_share_pct"]


def test_netlist_without_feeds(signoff_dir, cases):
    result, figures = rfpost(signoff_dir, cases / "feed_none.spice")
    assert result.returncode != 0
    assert "feed xfeed_in: no device" in result.stderr
    assert "feed_noise_share_pct" not in figures and "nf_band_max_db" in figures


def test_imbalanced_raw(signoff_dir, cases):
    shutil.copy(cases / "feed_imbalance.raw", signoff_dir / "noise.raw")
    result, figures = rfpost(signoff_dir, cases / "feed_hier.spice")
    assert result.returncode != 0
    assert "more than 1 % away" in result.stderr
    assert "feed_noise_share_pct" not in figures


def test_missing_netlist(signoff_dir, cases):
    result, figures = rfpost(signoff_dir, signoff_dir / "lna_core.spice")
    assert result.returncode != 0
    assert "lna_core.spice: no such file" in result.stderr
    assert "feed_noise_share_pct" not in figures


def test_unset_environment(signoff_dir, cases):
    result, figures = rfpost(None, cases / "feed_hier.spice")
    assert result.returncode != 0 and "$SIGNOFF_DIR is not set" in result.stderr
    assert figures == {}
    result, figures = rfpost(signoff_dir, None)
    assert result.returncode != 0 and "$SIGNOFF_NETLIST is not set" in result.stderr
    assert "feed_noise_share_pct" not in figures


def test_one_feed_missing_fails(signoff_dir, cases):
    netlist = signoff_dir / "lna_core.spice"
    netlist.write_text((cases / "feed_hier.spice").read_text().replace("xfeed_out out", "xfeed_mid out"))
    result, figures = rfpost(signoff_dir, netlist)
    assert result.returncode != 0
    assert "feed xfeed_out: no device" in result.stderr
    assert "feed_noise_share_pct" not in figures


def test_on_ngspice_output(tmp_path, cases, blockrun):
    shutil.copy(blockrun("series_r.sp") / "rf.s2p", tmp_path / "rf.s2p")
    shutil.copy(blockrun("feed_noise.sp") / "noise.raw", tmp_path / "noise.raw")
    result, figures = rfpost(tmp_path, cases / "feed_hier.spice")
    assert result.returncode == 0, result.stderr
    assert list(figures) == FIGURES
    assert figures["s21_band_min_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-4)
    assert 0 < figures["feed_noise_share_pct"] < 100
