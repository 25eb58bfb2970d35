import shutil

import numpy as np
import pytest

from raslna28 import modelbench
from raslna28.compression import compression
from raslna28.errors import MeasurementError
from raslna28.model import Parameters, band_pass, cubic_coefficient, fit_band_pass, fit_oip3, input_intercept
from raslna28.rawfile import read_plot
from raslna28.tone import peak_volts

# one resonator's -3 dB offset, f/f0 - f0/f = +-a, for two equal resonators in cascade
EDGE_OFFSET = np.sqrt(np.sqrt(2) - 1)
HALF_POWER_DB = 10 * np.log10(2)
PURE_CUBIC_GAP_DB = -10 * np.log10(1 - 10 ** -0.05)


def edges(centre, q_factor):
    half = EDGE_OFFSET / q_factor / 2
    return centre * (np.sqrt(1 + half ** 2) - half), centre * (np.sqrt(1 + half ** 2) + half)


def set_parameters(**changes):
    values = dict(gain_db=14.0, f1=28e9, q1_factor=2.5, f2=28e9, q2_factor=2.5, nf_db=2.5, oip3_dbm=2.0)
    values.update(changes)
    return Parameters(**values)


def compiled_model():
    # a missing compiler output or simulator is a failure, never a skip
    assert modelbench.OSDI.is_file(), f"{modelbench.OSDI} is missing: run make"
    assert shutil.which("ngspice"), "ngspice is not on PATH"


# the model's equations

def test_band_pass_centre_and_edges():
    low, high = edges(28e9, 2.5)
    gains = 20 * np.log10(np.abs(band_pass([low, 28e9, high], 14.0, 28e9, 2.5, 28e9, 2.5)))
    assert gains == pytest.approx([14.0 - HALF_POWER_DB, 14.0, 14.0 - HALF_POWER_DB], abs=1e-9)


def test_cubic_coefficient_sets_the_intercept():
    # y = x - c3 x^3 meets the extrapolated line where 3/4 c3 x^2 = 1
    x = peak_volts(2.0)
    assert 0.75 * cubic_coefficient(2.0) * x ** 2 == pytest.approx(1)


# the compiled model in ngspice

def compiled_gain_db(folder, parameters, freq):
    deck = folder / "gain.sp"
    deck.write_text("\n".join([
        "model gain at one frequency", parameters.card(), *modelbench._model_copy(1, ["dc 0 ac 1"]),
        ".control", f"pre_osdi {modelbench.OSDI}", f"ac lin 1 {float(freq)!r} {float(freq)!r}", "let s21 = 2*v(out1)",
        "set filetype=ascii", "write gain.raw s21", ".endc", ".end"]) + "\n")
    modelbench.run_ngspice(deck, folder, ["gain.raw"])
    return float(20 * np.log10(abs(read_plot(folder / "gain.raw")["s21"][0])))


def test_compiled_model_centre_and_edges(tmp_path):
    compiled_model()
    low, high = edges(28e9, 2.5)
    gains = [compiled_gain_db(tmp_path, set_parameters(), freq) for freq in (low, 28e9, high)]
    assert gains == pytest.approx([14.0 - HALF_POWER_DB, 14.0, 14.0 - HALF_POWER_DB], abs=0.01)


@pytest.mark.parametrize("nf_db", [1.5, 4.0])
def test_compiled_model_noise_figure(tmp_path, nf_db):
    compiled_model()
    _, _, figure = modelbench.model_small(tmp_path, set_parameters(nf_db=nf_db))
    assert figure == pytest.approx(nf_db, abs=0.01)


def test_compiled_model_s21_follows_the_equation(tmp_path):
    compiled_model()
    parameters = set_parameters(gain_db=16.0, f1=21e9, q1_factor=1.1, f2=31e9, q2_factor=2.2)
    freq, s21, _ = modelbench.model_small(tmp_path, parameters)
    expected = band_pass(freq, 16.0, 21e9, 1.1, 31e9, 2.2)
    assert 20 * np.log10(np.abs(s21)) == pytest.approx(20 * np.log10(np.abs(expected)), abs=0.01)


def test_pure_cubic_compresses_9p6_db_below_its_intercept(tmp_path):
    compiled_model()
    parameters = set_parameters(oip3_dbm=0.0)
    gain = 20 * np.log10(abs(band_pass(28e9, 14.0, 28e9, 2.5, 28e9, 2.5)))

    levels, output = modelbench.model_sweep(tmp_path, parameters)
    p1db = compression(levels, output).ip1db_dbm
    tones = modelbench.model_two_tone(tmp_path, parameters)
    freq, s21, _ = modelbench.model_small(tmp_path, parameters)
    linear = modelbench.TWO_TONE_LEVEL + 20 * np.log10(np.abs(s21[[0, 2]]))
    iip3 = input_intercept(modelbench.TWO_TONE_LEVEL, linear, tones[2:])

    assert iip3 == pytest.approx(0.0 - gain, abs=0.1)
    assert iip3 - p1db == pytest.approx(PURE_CUBIC_GAP_DB, abs=0.1)
    assert PURE_CUBIC_GAP_DB == pytest.approx(9.64, abs=0.01)


# the fits

SYNTHETIC = [
    (17.5, 20.7e9, 1.1, 30.5e9, 2.1),
    (15.7, 19.9e9, 1.15, 29.0e9, 2.2),
    (14.0, 25.0e9, 3.0, 33.0e9, 1.2),
]


@pytest.mark.parametrize("values", SYNTHETIC)
def test_band_pass_fit_recovers_its_parameters(values):
    freq = np.linspace(18e9, 38e9, 81)
    fitted, error = fit_band_pass(freq, band_pass(freq, *values))
    assert fitted[0] == pytest.approx(values[0], abs=0.05)
    assert [fitted[1], fitted[3]] == pytest.approx([values[1], values[3]], rel=0.005)
    assert [fitted[2], fitted[4]] == pytest.approx([values[2], values[4]], rel=0.02)
    assert error < 0.01


@pytest.mark.parametrize("values", [(14.0, 22e9, 3.0, 35e9, 1.0), (14.0, 22e9, 1.0, 35e9, 3.0)])
def test_band_pass_fit_with_the_peak_at_either_resonator(values):
    # the start point comes from the peak, which lies near the sharper resonator
    freq = np.linspace(18e9, 38e9, 81)
    fitted, error = fit_band_pass(freq, band_pass(freq, *values))
    assert [fitted[1], fitted[3]] == pytest.approx([values[1], values[3]], rel=0.005)
    assert [fitted[2], fitted[4]] == pytest.approx([values[2], values[4]], rel=0.02)
    assert error < 0.01


def test_band_pass_fit_refuses_bad_input():
    freq = np.linspace(18e9, 38e9, 81)
    s21 = band_pass(freq, *SYNTHETIC[0])
    with pytest.raises(MeasurementError, match="do not pair up"):
        fit_band_pass(freq[:-1], s21)
    with pytest.raises(MeasurementError, match="not finite"):
        fit_band_pass(freq, np.where(freq > 30e9, np.nan, s21))
    with pytest.raises(MeasurementError, match="cover the band"):
        fit_band_pass(np.linspace(31e9, 38e9, 20), band_pass(np.linspace(31e9, 38e9, 20), *SYNTHETIC[0]))


def cubic_outputs(levels, gain_db, oip3_dbm):
    linear = 10 ** (gain_db / 20) * peak_volts(np.asarray(levels, dtype=float))
    return linear * (1 - 0.75 * cubic_coefficient(oip3_dbm) * linear ** 2)


@pytest.mark.parametrize("order", [1, -1, 3])
def test_cubic_fit_recovers_the_intercept_in_any_order(order):
    # 2 dB steps between the levels cost up to 0.05 dB in the interpolated 1 dB point
    levels = np.roll(modelbench.TONE_LEVELS[::np.sign(order)], abs(order) - 1)
    oip3, error = fit_oip3(levels, cubic_outputs(levels, 13.0, 1.3))
    assert oip3 == pytest.approx(1.3, abs=0.05)
    assert error < 0.05


def test_cubic_fit_refuses_expansion_and_bad_input():
    levels = (-40.0, -24.0, -20.0)
    expanding = cubic_outputs(levels, 13.0, 1.3)
    expanding[1:] *= 1.2
    with pytest.raises(MeasurementError, match="stays within 1 dB"):
        fit_oip3(levels, expanding)
    with pytest.raises(MeasurementError, match="do not pair up"):
        fit_oip3(levels, expanding[:2])
    with pytest.raises(MeasurementError, match="zero or not finite"):
        fit_oip3(levels, [0.01, np.nan, 0.1])
    with pytest.raises(MeasurementError, match="appears twice"):
        fit_oip3((-40.0, -24.0, -24.0), [0.01, 0.1, 0.1])


def test_intercept_takes_the_lower_side_in_both_orders():
    assert input_intercept(-30.0, [-16.0, -16.0], [-56.0, -50.0]) == pytest.approx(-30 + 17)
    assert input_intercept(-30.0, [-16.0, -16.0], [-50.0, -56.0]) == pytest.approx(-30 + 17)
    with pytest.raises(MeasurementError, match="two tones"):
        input_intercept(-30.0, [-16.0], [-50.0])
