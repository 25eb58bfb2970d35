import re

import pytest
from scipy.constants import k as BOLTZMANN

from raslna28.noise import point_near
from raslna28.rawfile import read_plot

DEVICE = "onoise_n.xr.nr1"


def test_rppd_makes_its_thermal_noise(blockrun):
    folder = blockrun("rppd_noise.sp")
    celsius = float(re.search(r"^\.temp\s+(\S+)", (folder / "run.sp").read_text(), re.M).group(1))
    kelvin = celsius + 273.15

    op = read_plot(folder / "rppd_op.raw", "Operating Point")
    resistance = op["v(b)"][0] / op["i(vsense)"][0]
    assert 1500 < resistance < 4000

    noise = read_plot(folder / "rppd_noise.raw", "Noise Spectral Density Curves")
    index = point_near(noise["frequency"], 10e6, tolerance=1.0)
    total = noise[DEVICE][index] ** 2
    flicker = noise[f"{DEVICE}_body 1/f noise"][index] ** 2
    assert flicker < 1e-3 * total
    assert noise["onoise_spectrum"][index] ** 2 == pytest.approx(total, rel=1e-9)
    assert total / (4 * BOLTZMANN * kelvin * resistance) == pytest.approx(1.0, abs=0.02)
