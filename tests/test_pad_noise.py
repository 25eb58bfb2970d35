import tomllib

import pytest

from raslna28.noise import nf_band_max
from raslna28.rawfile import read_plot

LIMITS = "signoff/raslna28.limits.toml"


def corner_temperatures(root):
    with open(root / LIMITS, "rb") as handle:
        return {corner["name"]: corner["temp"] for corner in tomllib.load(handle)["corner"]}


@pytest.mark.parametrize("corner", ["ss_cold", "ff_hot"])
def test_matched_pad_noise_figure(corner, blockrun, cases):
    # a matched pad of power loss L at physical temperature T has F = 1 + (L - 1) T / 290 K;
    # the 6 dB T-pad has L = 4, so F is 3.412 at -40 C and 5.119 at 125 C
    kelvin = corner_temperatures(cases.parent.parent)[corner] + 273.15
    expected = 1 + 3 * kelvin / 290

    folder = blockrun("pad_noise.sp", corner)
    value, where = nf_band_max(read_plot(folder / "pad_noise.raw", "Noise Spectral Density Curves"))
    assert 10 ** (value / 10) == pytest.approx(expected, abs=0.005)
    assert 26e9 <= where <= 30e9


def test_pad_corners_differ_in_temperature(cases):
    temperatures = corner_temperatures(cases.parent.parent)
    assert temperatures["ss_cold"] != temperatures["ff_hot"]
