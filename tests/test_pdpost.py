import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from raslna28 import pdpost
from raslna28.errors import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

VDD = 2.5
TONE = 28e9
EMF = 2e-3
EDGE = 100e-12
EN_ON = 2e-6
EN_OFF = 5.5e-6
RISE = EN_ON + EDGE / 2
FALL = EN_OFF + EDGE / 2
BURSTS = (100e-9, 200e-9, 300e-9, 3000e-9)
STAGE = (2.4e-3, 2.8e-3)


def write_raw(path, vectors):
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=float) for name in names]
    lines = ["Title: power-down case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point in range(len(columns[0])):
        lines.append(f" {point}\t{float(columns[0][point])!r}")
        lines.extend(f"\t{float(column[point])!r}" for column in columns[1:])
    path.write_text("\n".join(lines) + "\n")


def burst_grid():
    """A coarse grid with 1 ps steps over every burst and its edges."""
    parts = [np.linspace(0, EN_OFF + 1.5e-6, 1421)]
    for end in BURSTS:
        parts.append(np.linspace(EN_ON + end - 1.05e-9, EN_ON + end + 0.1e-9, 1151))
    parts.append(EN_ON + np.array([0, EDGE]))
    parts.append(EN_OFF + np.array([0, EDGE]))
    return np.unique(np.concatenate(parts))


def gate_of(time):
    gate = np.zeros_like(time)
    for end in BURSTS:
        top = (EN_ON + end - 1e-9 + 20e-12, EN_ON + end)
        gate = np.maximum(gate, np.interp(time, [top[0] - 20e-12, top[0], top[1], top[1] + 20e-12], [0, 1, 1, 0]))
    return gate


def en_of(time, on=EN_ON, off=EN_OFF):
    return np.interp(time, [0, on, on + EDGE, off, off + EDGE, 1], [0, 0, VDD, VDD, 0, 0])


def wake_vectors(time, settle=(350e-9, 250e-9), entry=(50e-9, 30e-9), gains=(5.0, 13.7, 13.9, 14.0),
                 supply=3e-6, pins=(0.07, 0.09), ready=("xlna.xcore.xfeed_in.ready",),
                 not_ready=("xlna.xcore.xfeed_out.ready",), vce=1.2):
    gate = gate_of(time)
    carrier = np.sin(2 * np.pi * TONE * time)
    tone = EMF * carrier * gate
    output = np.zeros_like(time)
    for end, gain in zip(BURSTS, gains):
        near = np.abs(time - (EN_ON + end - 0.5e-9)) < 0.6e-9
        output[near] = (10 ** (gain / 20) * EMF / 2 * np.sin(2 * np.pi * TONE * time + 0.7) * gate)[near]
    vectors = {
        "time": time,
        "v(vcc)": np.interp(time, [0, 100e-9, 1], [0, VDD, VDD]),
        "v(chip)": np.zeros_like(time),
        "v(en)": en_of(time),
        "v(gate)": gate,
        "v(tone)": tone,
        "v(rfout)": output,
        "v(iref1)": np.full_like(time, pins[0]),
        "v(iref2)": np.full_like(time, pins[1]),
        "i(vpin)": np.where(time < RISE, supply, 14e-3),
    }

    # each stage reaches 2 % of its current at its settle time and falls to 1 % at its entry time;
    # the bursts add a 20 % ripple that the reading must leave out
    for coil, nominal, reach, drop in zip(pdpost.COILS, STAGE, settle, entry):
        on = nominal * (1 - np.exp(-np.clip(time - RISE, 0, None) * np.log(50) / reach))
        off = nominal * np.exp(-np.clip(time - FALL, 0, None) * np.log(100) / drop)
        vectors[f"i({coil})"] = np.where(time < FALL, on, off) + 0.2 * nominal * carrier * gate

    for name in ready:
        vectors[f"v({name})"] = np.where(time > RISE + 500e-9, VDD, 0.0)
    for name in not_ready:
        vectors[f"v({name})"] = np.zeros_like(time)
    vectors.update(vce_vectors(time, vce, 1.0))
    return vectors


def vce_vectors(time, input_peak, feed_peak, at=3e-6):
    """The input device peaks at input_peak and the feed's replica at feed_peak, both at time at."""
    at = time[np.argmin(np.abs(time - at))]
    bump = np.exp(-((time - at) / 20e-9) ** 2)
    return {
        "v(xlna.c1)": 0.2 + input_peak * bump + 0.1 * (1 - bump),
        "v(xlna.e1)": np.full_like(time, 0.2),
        "v(xlna.xcore.xfeed_in.rcol)": feed_peak * bump + 0.5 * (1 - bump),
    }


def ramp_vectors(time, en_high, supply=1e-6, pins=(0.06, 0.08), vce=(1.0, 1.0)):
    vectors = {
        "time": time,
        "v(vcc)": np.interp(time, [0, 10e-6, 1], [0, VDD, VDD]),
        "v(chip)": np.zeros_like(time),
        "i(vpin)": np.full_like(time, supply),
        "v(iref1)": np.full_like(time, pins[0]),
        "v(iref2)": np.full_like(time, pins[1]),
    }
    vectors["v(en)"] = vectors["v(vcc)"] if en_high else np.zeros_like(time)
    vectors.update(vce_vectors(time, *vce, at=time[-1] / 2))
    return vectors


@pytest.fixture
def run(tmp_path, cases):
    """A run folder with the listing, a wake-up run and three ramps, whose waves a test may change."""
    def make(wake=None, ramps=None):
        time = burst_grid()
        write_raw(tmp_path / "wake.raw", wake_vectors(time, **(wake or {})))
        ramp_time = np.linspace(0, 12e-6, 1201)
        settings = {"ramp_100ns_on.raw": {"en_high": True}, "ramp_10us_on.raw": {"en_high": True},
                    "ramp_10us_off.raw": {"en_high": False}}
        for name, setting in settings.items():
            write_raw(tmp_path / name, ramp_vectors(ramp_time, **setting, **(ramps or {}).get(name, {})))
        shutil.copy(cases / "pd_listing.lst", tmp_path / "netlist.lst")
        return tmp_path
    return make


def test_known_wake_up(run):
    figures = pdpost.measure(run())
    # stage 1 settles last, at 350 ns, while the gain is within 0.5 dB from the 200 ns burst on
    assert figures["wake_up_ns"][0] == pytest.approx(350, abs=1)
    assert figures["pd_entry_ns"][0] == pytest.approx(50, abs=1)
    assert figures["pd_supply_ua"][0] == pytest.approx(3, rel=1e-6)
    assert figures["pd_iref_pin_v"][0] == pytest.approx(0.09, rel=1e-9)
    assert figures["vce_peak_v"][0] == pytest.approx(1.2, abs=1e-6)
    assert figures["charge_path_on"] == (1.0, "xfeed_out")


def test_wake_parts(run):
    plot = pdpost.read_plot(run() / "wake.raw", pdpost.TRANSIENT)
    woken = pdpost.wake(plot)
    assert woken.rise == pytest.approx(RISE, abs=1e-13)
    assert woken.fall == pytest.approx(FALL, abs=1e-13)
    assert woken.settled == pytest.approx(STAGE, rel=1e-6)
    assert woken.current_ns == pytest.approx(350, abs=1)
    assert woken.gain_ns == pytest.approx(200, abs=0.1)
    assert [round(value, 3) for _, value in woken.gains] == [5.0, 13.7, 13.9, 14.0]


@pytest.mark.parametrize("settle, expected", [((350e-9, 120e-9), 350), ((120e-9, 350e-9), 350)])
def test_later_stage_sets_wake_up(run, settle, expected):
    figures = pdpost.measure(run(wake={"settle": settle, "gains": (13.8, 13.8, 13.8, 14.0)}))
    assert figures["wake_up_ns"][0] == pytest.approx(expected, abs=1)


@pytest.mark.parametrize("gains, expected", [
    ((13.8, 12.0, 13.9, 14.0), 300),
    ((12.0, 13.8, 13.9, 14.0), 200),
    ((14.2, 14.4, 15.0, 14.0), 3000),
])
def test_gain_settles_at_the_first_burst_after_the_last_miss(run, gains, expected):
    # currents settle at 50 ns so that the gain sets the figure
    figures = pdpost.measure(run(wake={"gains": gains, "settle": (50e-9, 50e-9)}))
    assert figures["wake_up_ns"][0] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("entry", [(80e-9, 30e-9), (30e-9, 80e-9)])
def test_later_stage_sets_entry(run, entry):
    figures = pdpost.measure(run(wake={"entry": entry}))
    assert figures["pd_entry_ns"][0] == pytest.approx(80, abs=1)


@pytest.mark.parametrize("wake, held, expected", [(3e-6, 1e-6, 3.0), (1e-6, 4e-6, 4.0)])
def test_worst_power_down_supply(run, wake, held, expected):
    figures = pdpost.measure(run(wake={"supply": wake}, ramps={"ramp_10us_off.raw": {"supply": held}}))
    assert figures["pd_supply_ua"][0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("wake, held, expected", [
    ((0.09, 0.07), (0.06, 0.08), 0.09),
    ((0.07, 0.09), (0.06, 0.08), 0.09),
    ((0.07, 0.05), (0.11, 0.08), 0.11),
    ((0.07, 0.05), (0.08, 0.11), 0.11),
])
def test_worst_reference_pin(run, wake, held, expected):
    figures = pdpost.measure(run(wake={"pins": wake}, ramps={"ramp_10us_off.raw": {"pins": held}}))
    assert figures["pd_iref_pin_v"][0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ramp, vce, device", [
    ("ramp_10us_on.raw", (1.0, 1.45), "q.xlna.xcore.xfeed_in.xqr1.qnpn13g2"),
    ("ramp_100ns_on.raw", (1.45, 1.0), "q.xlna.xcore.xstage1.xq2.qnpn13g2"),
    ("ramp_10us_off.raw", (1.0, 1.45), "q.xlna.xcore.xfeed_in.xqr1.qnpn13g2"),
])
def test_peak_vce_over_every_run(run, ramp, vce, device):
    figures = pdpost.measure(run(ramps={ramp: {"vce": vce}}))
    value, where = figures["vce_peak_v"]
    assert value == pytest.approx(1.45, abs=1e-6)
    assert where.startswith(f"{device} in {ramp}")


def test_extracted_names(run):
    figures = pdpost.measure(run(wake={"ready": ("xlna.xcore.xfeed_in_ready", "xlna.xcore.xfeed_out_ready"),
                                       "not_ready": ()}))
    assert figures["charge_path_on"][0] == 0


def test_ready_missing(run):
    with pytest.raises(MeasurementError, match="xfeed_out.ready nor xlna.xcore.xfeed_out_ready"):
        pdpost.measure(run(wake={"not_ready": ()}))


def test_ready_in_both_forms(run):
    wake = {"ready": ("xlna.xcore.xfeed_in.ready", "xlna.xcore.xfeed_out.ready"),
            "not_ready": ("xlna.xcore.xfeed_in_ready",)}
    with pytest.raises(MeasurementError, match="both"):
        pdpost.measure(run(wake=wake))


def test_entry_unfinished(run):
    with pytest.raises(MeasurementError, match="still outside"):
        pdpost.measure(run(wake={"entry": (30e-9, 5e-6)}))


def test_en_held_low_must_stay_low(run, tmp_path):
    folder = run()
    time = np.linspace(0, 12e-6, 1201)
    vectors = ramp_vectors(time, en_high=False)
    vectors["v(en)"] = en_of(time, on=6e-6, off=8e-6)
    write_raw(folder / "ramp_10us_off.raw", vectors)
    with pytest.raises(MeasurementError, match="holds it low"):
        pdpost.measure(folder)


def test_aborted_ramp(run, tmp_path):
    folder = run()
    time = np.linspace(0, 6e-6, 601)
    write_raw(folder / "ramp_10us_on.raw", ramp_vectors(time, en_high=True))
    with pytest.raises(MeasurementError, match="ramp_10us_on.raw holds its last supply level for 60 ns"):
        pdpost.measure(folder)


def test_missing_run(run):
    folder = run()
    (folder / "ramp_10us_on.raw").unlink()
    with pytest.raises(MeasurementError, match="ramp_10us_on.raw: no such file"):
        pdpost.measure(folder)


def test_garbled_run(run):
    folder = run()
    text = (folder / "wake.raw").read_text().splitlines()
    text[text.index("Values:") + 3] = "\t1.2.3"
    (folder / "wake.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="not a real value"):
        pdpost.measure(folder)


def test_device_node_missing(run):
    folder = run()
    listing = (folder / "netlist.lst").read_text().replace("xlna.e1 xlna.xcore", "xlna.e9 xlna.xcore")
    (folder / "netlist.lst").write_text(listing)
    with pytest.raises(MeasurementError, match=r"v\(xlna.e9\)"):
        pdpost.measure(folder)


def test_saves(tmp_path, cases):
    pdpost.saves(cases / "pd_listing.lst", tmp_path / "saves.ngs")
    assert (tmp_path / "saves.ngs").read_text() == (
        "*ng_script\nset pd_nodes = ( v(xlna.c1) v(xlna.e1) v(xlna.xcore.xfeed_in.rcol) )\n")


def test_saves_without_listing(tmp_path):
    assert pdpost.main(["--saves", str(tmp_path / "netlist.lst"), str(tmp_path / "saves.ngs")]) == 1
    assert not (tmp_path / "saves.ngs").exists()


def test_command(run):
    env = dict(os.environ, SIGNOFF_DIR=str(run()))
    result = subprocess.run([sys.executable, "-m", "raslna28.pdpost"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    for name in pdpost.FIGURES:
        assert f"\n{name} = " in result.stdout


def test_command_fails_without_runs(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "raslna28.pdpost"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert " = " not in result.stdout
