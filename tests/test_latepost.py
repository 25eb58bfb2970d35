import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from raslna28 import latepost
from raslna28.errors import MeasurementError
from test_pdpost import ROOT, VDD, vce_vectors, write_raw

STAGE = (2.4e-3, 2.8e-3)


def late_vectors(time, stage=STAGE, vce=(1.0, 1.0), at=3e-6):
    vectors = {
        "time": time,
        "v(vcc)": np.interp(time, [0, 100e-9, 1], [0, VDD, VDD]),
        "v(chip)": np.zeros_like(time),
        "v(iref1)": np.full_like(time, 1.9),
        "v(iref2)": np.full_like(time, 2.0),
        "i(l.xlna.xlc1.l1)": np.interp(time, [0, 2e-6, 3e-6, 1], [0, 0, stage[0], stage[0]]),
        "i(l.xlna.xlc2.l1)": np.interp(time, [0, 2e-6, 3e-6, 1], [0, 0, stage[1], stage[1]]),
    }
    vectors.update(vce_vectors(time, *vce, at=at))
    return vectors


@pytest.fixture
def run(tmp_path, cases):
    """A run folder with the listing, the late run and the absent one, whose waves a test may change."""
    def make(late=None, absent=None):
        write_raw(tmp_path / "late.raw", late_vectors(np.linspace(0, 5e-6, 501), **(late or {})))
        write_raw(tmp_path / "absent.raw", late_vectors(np.linspace(0, 10e-6, 1001), **{"stage": (1e-9, 1e-9),
                                                                                        **(absent or {})}))
        shutil.copy(cases / "pd_listing.lst", tmp_path / "netlist.lst")
        return tmp_path
    return make


def test_known_peak(run):
    value, where = latepost.measure(run(late={"vce": (1.3, 1.0)}))["vce_late_v"]
    assert value == pytest.approx(1.3, abs=1e-6)
    assert where == "q.xlna.xcore.xstage1.xq2.qnpn13g2 in late.raw at 3 us"


@pytest.mark.parametrize("late, absent, expected, device, name", [
    ((1.2, 1.0), (1.0, 1.6), 1.6, "xfeed_in.xqr1", "absent.raw"),
    ((1.0, 1.6), (1.2, 1.0), 1.6, "xfeed_in.xqr1", "late.raw"),
    ((1.6, 1.0), (1.0, 1.2), 1.6, "xstage1.xq2", "late.raw"),
    ((1.0, 1.2), (1.6, 1.0), 1.6, "xstage1.xq2", "absent.raw"),
])
def test_peak_over_both_runs(run, late, absent, expected, device, name):
    value, where = latepost.measure(run(late={"vce": late}, absent={"vce": absent}))["vce_late_v"]
    assert value == pytest.approx(expected, abs=1e-6)
    assert where.startswith(f"q.xlna.xcore.{device}.qnpn13g2 in {name}")


@pytest.mark.parametrize("stage", [(0.2e-3, 2.8e-3), (2.4e-3, 0.2e-3)])
def test_amplifier_that_never_wakes_is_refused(run, stage):
    with pytest.raises(MeasurementError, match="did not wake"):
        latepost.measure(run(late={"stage": stage}))


def test_missing_run(run):
    folder = run()
    (folder / "absent.raw").unlink()
    with pytest.raises(MeasurementError, match="absent.raw: no such file"):
        latepost.measure(folder)


def test_garbled_run(run):
    folder = run()
    text = (folder / "late.raw").read_text().splitlines()
    text[text.index("Values:") + 3] = "\t1.2.3"
    (folder / "late.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="not a real value"):
        latepost.measure(folder)


def test_aborted_run(run, tmp_path):
    folder = run()
    write_raw(folder / "absent.raw", late_vectors(np.linspace(0, 0.6e-6, 61)))
    with pytest.raises(MeasurementError, match="absent.raw holds its last supply level"):
        latepost.measure(folder)


def test_command(run):
    env = dict(os.environ, SIGNOFF_DIR=str(run()))
    result = subprocess.run([sys.executable, "-m", "raslna28.latepost"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "\nvce_late_v = " in result.stdout


def test_command_fails_without_runs(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "raslna28.latepost"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "vce_late_v" not in result.stdout
