import numpy as np
import pytest

from raslna28.breakdown import breakdown
from raslna28.errors import MeasurementError
from raslna28.netlist import read_netlist
from raslna28.noise import SOURCE_RESISTANCE, T0
from raslna28.rawfile import read_plot

BOLTZMANN = 1.380649e-23
PLOT = "Noise Spectral Density Curves"

# output noise power of each device at 28 GHz, in units of 1e-18 V^2/Hz
POWERS = {"q.xlna.xcore.xq1.qnpn13g2": 30.0, "q.xlna.xcore.xq2.qnpn13g2": 12.0,
          "q.xlna.xcore.xq3.qnpn13g2": 4.0, "q.xlna.xcore.xq4.qnpn13g2": 1.5,
          "n.xlna.xcore.xr1.nr1": 8.0, "n.xlna.xcore.xr2.nr1": 3.0, "n.xlna.xcore.xr3.nr1": 5.0,
          "n.xlna.xcore.xr4.nr1": 2.0, "m.xlna.xcore.xm1.nsg13_hv_nmos": 0.5, "n.xlna.xcore.xr5.nr1": 0.25,
          "n.xlna.xcore.xr6.nr1": 1.0, "r.xlna.xlg.r1": 13.0, "r.xlna.xle.r1": 1.25}
# a gain that makes the source's own term at 290 K exactly 100 units
GAIN = 100e-18 / (4 * BOLTZMANN * T0 * SOURCE_RESISTANCE)


def write_noise(path, powers):
    onoise = np.sqrt(sum(powers.values()) * 1e-18)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    values = [28e9, onoise / np.sqrt(GAIN), onoise]
    for device, power in powers.items():
        names += [f"onoise_{device}", f"onoise_{device}_thermal"]
        values += [np.sqrt(power * 1e-18)] * 2
    lines = ["Title: breakdown", f"Plotname: {PLOT}", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0]:.15e}"] + [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_groups_add_up_with_the_source(tmp_path, cases):
    write_noise(tmp_path / "noise.raw", POWERS)
    shares, frequency = breakdown(read_plot(tmp_path / "noise.raw", PLOT), read_netlist(cases / "breakdown_core.spice"))
    whole = sum(POWERS.values()) + 100
    assert frequency == 28e9
    assert shares["Q1"] == pytest.approx(100 * 30 / whole)
    assert shares["Rload1"] == pytest.approx(100 * 8 / whole)
    assert shares["Rload2"] == pytest.approx(100 * 3 / whole)
    assert shares["Re3"] == pytest.approx(100 * 5 / whole)
    # the clamp sits on the input feed's nets, so it counts with that feed
    assert shares["input feed"] == pytest.approx(100 * 2.5 / whole)
    assert shares["output feed"] == pytest.approx(100 * 0.25 / whole)
    assert shares["Lg"] == pytest.approx(100 * 13 / whole)
    assert shares["other"] == pytest.approx(100 * 1 / whole)
    assert sum(shares.values()) == pytest.approx(100 * (whole - 100) / whole)


def test_a_missing_group_fails(tmp_path, cases):
    powers = {device: power for device, power in POWERS.items() if "xq4" not in device}
    write_noise(tmp_path / "noise.raw", powers)
    with pytest.raises(MeasurementError, match="Q4"):
        breakdown(read_plot(tmp_path / "noise.raw", PLOT), read_netlist(cases / "breakdown_core.spice"))


def test_contributions_that_miss_the_total_fail(tmp_path, cases):
    write_noise(tmp_path / "noise.raw", POWERS)
    text = (tmp_path / "noise.raw").read_text().splitlines()
    # a tenth more total than the devices make
    text[text.index("Values:") + 3] = f"\t{np.sqrt(1.1 * sum(POWERS.values()) * 1e-18):.15e}"
    (tmp_path / "noise.raw").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError, match="sum to"):
        breakdown(read_plot(tmp_path / "noise.raw", PLOT), read_netlist(cases / "breakdown_core.spice"))
