import shutil

import numpy as np
import pytest

from raslna28 import modelbench
from raslna28.compression import compression
from raslna28.errors import MeasurementError
from raslna28.model import (Parameters, band_pass, cubic_coefficient, fifth_coefficient, fit_band_pass, fit_nonlinearity,
                            fundamental, input_intercept, input_limit, intercept_sides, polynomial, third_order_level,
                            third_order_slopes)
from raslna28.rawfile import read_plot
from raslna28.tone import dbm, peak_volts

# one resonator's -3 dB offset, f/f0 - f0/f = +-a, for two equal resonators in cascade
EDGE_OFFSET = np.sqrt(np.sqrt(2) - 1)
HALF_POWER_DB = 10 * np.log10(2)
PURE_CUBIC_GAP_DB = -10 * np.log10(1 - 10 ** -0.05)


def edges(centre, q_factor):
    half = EDGE_OFFSET / q_factor / 2
    return centre * (np.sqrt(1 + half ** 2) - half), centre * (np.sqrt(1 + half ** 2) + half)


def set_parameters(**changes):
    values = dict(gain_db=14.0, f1=28e9, q1_factor=2.5, f2=28e9, q2_factor=2.5, nf_db=2.5, c3=4.0, c5=0.0)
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
    # each product is 3/4 c3 x1 x2 times its tone, so both sides meet where 3/4 c3 g1 g2 v^2 = 1
    v = peak_volts(-12.0)
    assert 0.75 * cubic_coefficient(-12.0, 5.0, 7.0) * 5.0 * 7.0 * v ** 2 == pytest.approx(1)
    assert cubic_coefficient(-12.0, 5.0, 7.0) == pytest.approx(cubic_coefficient(-12.0, 7.0, 5.0))


@pytest.mark.parametrize("point", [0.11, 0.13, 0.15])
def test_fifth_coefficient_sets_the_1db_point(point):
    c3, reference = 8.0, 0.02
    c5 = fifth_coefficient(c3, point, reference)
    gains = fundamental([reference, point], c3, c5) / [reference, point]
    assert 20 * np.log10(gains[1] / gains[0]) == pytest.approx(-1.0, abs=1e-9)


def test_fundamental_of_a_polynomial_below_its_limit():
    x = np.array([0.01, 0.1, 0.2])
    assert fundamental(x, 3.0, -20.0) == pytest.approx(x * (1 - 0.75 * 3.0 * x ** 2 + 0.625 * 20.0 * x ** 4), rel=1e-9)


@pytest.mark.parametrize("c3, c5", [(8.0, 60.0), (8.0, 0.0), (8.0, -5.0), (8.0, -40.0), (8.0, -400.0)])
def test_polynomial_holds_beyond_its_limit(c3, c5):
    x = np.linspace(-3, 3, 60001)
    y = polynomial(x, c3, c5)
    limit = input_limit(c3, c5)
    slope = 1 - 3 * c3 * limit ** 2 - 5 * c5 * limit ** 4
    # a turning point where there is one, else the slope is back at its small-signal value
    assert slope == pytest.approx(0 if 9 * c3 * c3 + 20 * c5 >= 0 else 1, abs=1e-9)
    assert (np.diff(y) >= -1e-12).all()
    assert y.max() == pytest.approx(polynomial(limit, c3, c5)) and y.min() == pytest.approx(-y.max())
    assert y[-1] == y.max()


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


def compiled_intercepts(folder, parameters):
    levels, output = modelbench.model_sweep(folder, parameters)
    level = modelbench.TWO_TONE_LEVELS[0]
    powers = modelbench.model_two_tone(folder, parameters, level)
    return compression(levels, output).ip1db_dbm, input_intercept(level, powers[:2], powers[2:])


def test_pure_cubic_compresses_9p6_db_below_its_intercept(tmp_path):
    compiled_model()
    gains = np.abs(band_pass(modelbench.TWO_TONES, 14.0, 28e9, 2.5, 28e9, 2.5))
    parameters = set_parameters(c3=cubic_coefficient(-14.0, *gains))
    p1db, iip3 = compiled_intercepts(tmp_path, parameters)

    # the sweep counts the 1 dB point from -40 dBm, where the cubic has already lost 0.01 dB
    assert iip3 == pytest.approx(-14.0, abs=0.1)
    assert iip3 - p1db == pytest.approx(PURE_CUBIC_GAP_DB, abs=0.1)
    assert PURE_CUBIC_GAP_DB == pytest.approx(9.64, abs=0.01)


@pytest.mark.parametrize("iip3, p1db", [(-14.0, -22.0), (-14.0, -25.0)])
def test_compiled_fifth_order_sets_both_points(tmp_path, iip3, p1db):
    # an intercept 8 dB and 11 dB above the 1 dB point, so c5 comes out negative and positive
    compiled_model()
    gains = np.abs(band_pass([*modelbench.TWO_TONES, 28e9], 14.0, 28e9, 2.5, 28e9, 2.5))
    c3 = cubic_coefficient(iip3, *gains[:2])
    c5 = fifth_coefficient(c3, gains[2] * peak_volts(p1db), gains[2] * peak_volts(modelbench.SWEEP_LEVELS[0]))
    assert np.sign(c5) == np.sign(iip3 - p1db - PURE_CUBIC_GAP_DB)
    assert compiled_intercepts(tmp_path, set_parameters(c3=c3, c5=c5)) == pytest.approx((p1db, iip3), abs=0.05)


@pytest.mark.parametrize("c5", [60.0, -40.0, -400.0])
def test_compiled_model_holds_its_output(tmp_path, c5):
    # far past its limit the output is a clipped sine, never a runaway
    compiled_model()
    parameters = set_parameters(c3=8.0, c5=c5)
    levels, output = modelbench.model_sweep(tmp_path, parameters)
    limit = input_limit(8.0, c5)
    held = dbm(4 / np.pi * polynomial(limit, 8.0, c5))
    assert np.isfinite(output).all()
    assert output.max() <= held + 0.05
    assert output[-1] == pytest.approx(held, abs=0.1)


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


GAINS = (5.9, 6.1, 6.0)


def tone_outputs(levels, c3, c5, gain=GAINS[2]):
    return fundamental(gain * peak_volts(np.asarray(levels, dtype=float)), c3, c5)


KNOWN = [(8.0, 0.0), (8.0, -40.0), (4.0, 100.0)]


@pytest.mark.parametrize("c3, c5", KNOWN)
@pytest.mark.parametrize("order", [1, -1, 3])
def test_fit_recovers_a_cubic_and_a_fifth_in_any_order(c3, c5, order):
    # levels 0.1 dB apart around the 1 dB point, so its interpolation costs nothing
    levels = np.concatenate([[-40.0], np.arange(-30.0, -14.0, 0.1)])
    levels = np.roll(levels[::np.sign(order)], abs(order) - 1)
    iip3 = dbm(np.sqrt(4 / (3 * c3 * GAINS[0] * GAINS[1])))
    fitted = fit_nonlinearity(iip3, GAINS[:2], levels, tone_outputs(levels, c3, c5), GAINS[2])
    assert fitted.c3 == pytest.approx(c3, rel=1e-9)
    assert fitted.c5 == pytest.approx(c5, abs=0.01 * c3 ** 2)
    assert fitted.residual_db < 0.001

    fine = np.arange(-40.0, 0.01, 0.01)
    true = compression(fine, dbm(tone_outputs(fine, c3, c5))).ip1db_dbm
    model = compression(fine, dbm(tone_outputs(fine, fitted.c3, fitted.c5))).ip1db_dbm
    assert [fitted.ip1db_dbm, model] == pytest.approx([true, true], abs=0.01)


@pytest.mark.parametrize("c3, c5", KNOWN)
def test_fit_puts_the_model_at_the_interpolated_1db_point(c3, c5):
    # on the bench's levels 2 dB apart the interpolated point can miss the true one by 0.2 dB,
    # and the model follows the interpolated point
    levels = modelbench.TONE_LEVELS
    iip3 = dbm(np.sqrt(4 / (3 * c3 * GAINS[0] * GAINS[1])))
    fitted = fit_nonlinearity(iip3, GAINS[:2], levels, tone_outputs(levels, c3, c5), GAINS[2])
    fine = np.arange(-40.0, 0.01, 0.01)
    model = compression(fine, dbm(tone_outputs(fine, fitted.c3, fitted.c5))).ip1db_dbm
    assert model == pytest.approx(fitted.ip1db_dbm, abs=0.01)
    assert fitted.residual_db < 0.1


def test_fit_refuses_an_intercept_too_close_to_the_1db_point():
    # an intercept 5 dB above the 1 dB point, which no c5 reaches before the output holds
    levels = modelbench.TONE_LEVELS
    outputs = tone_outputs(levels, 8.0, 0.0)
    point = compression(levels, dbm(outputs)).ip1db_dbm
    with pytest.raises(MeasurementError, match="is held before it"):
        fit_nonlinearity(point + 5.0, GAINS[:2], levels, outputs, GAINS[2])
    fitted = fit_nonlinearity(point + 8.0, GAINS[:2], levels, outputs, GAINS[2])
    assert fitted.c5 < 0


def test_fit_refuses_expansion_and_bad_input():
    levels = (-40.0, -24.0, -20.0)
    expanding = tone_outputs(levels, 8.0, 0.0)
    expanding[1:] *= 1.2
    with pytest.raises(MeasurementError, match="stays within 1 dB"):
        fit_nonlinearity(-14.0, GAINS[:2], levels, expanding, GAINS[2])
    with pytest.raises(MeasurementError, match="do not pair up"):
        fit_nonlinearity(-14.0, GAINS[:2], levels, expanding[:2], GAINS[2])
    with pytest.raises(MeasurementError, match="zero or not finite"):
        fit_nonlinearity(-14.0, GAINS[:2], levels, [0.01, np.nan, 0.1], GAINS[2])
    with pytest.raises(MeasurementError, match="appears twice"):
        fit_nonlinearity(-14.0, GAINS[:2], (-40.0, -24.0, -24.0), [0.01, 0.1, 0.1], GAINS[2])
    with pytest.raises(MeasurementError, match="intercept is not finite"):
        fit_nonlinearity(np.nan, GAINS[:2], levels, expanding, GAINS[2])
    with pytest.raises(MeasurementError, match="must be positive"):
        fit_nonlinearity(-14.0, (GAINS[0], 0.0), levels, expanding, GAINS[2])


def test_intercept_takes_the_lower_side_in_both_orders():
    assert input_intercept(-30.0, [-16.0, -16.0], [-56.0, -50.0]) == pytest.approx(-30 + 17)
    assert input_intercept(-30.0, [-16.0, -16.0], [-50.0, -56.0]) == pytest.approx(-30 + 17)
    # each product goes with the tone beside it
    assert intercept_sides(-30.0, [-16.0, -18.0], [-56.0, -50.0]) == pytest.approx([-10.0, -14.0])
    assert intercept_sides(-30.0, [-18.0, -16.0], [-50.0, -56.0]) == pytest.approx([-14.0, -10.0])
    with pytest.raises(MeasurementError, match="two tones"):
        input_intercept(-30.0, [-16.0], [-50.0])
    with pytest.raises(MeasurementError, match="not finite"):
        input_intercept(-30.0, [-16.0, -16.0], [-50.0, np.nan])


def test_third_order_level_reads_the_first_pair_that_rises_3_to_1():
    levels = (-50.0, -55.0, -60.0)
    clean = [[-110.0, -108.0], [-125.0, -123.0], [-140.0, -138.0]]
    read, slopes = third_order_level(levels, clean)
    assert read == 0 and slopes == pytest.approx([3.0, 3.0])

    # the lower product held 1.5 dB back at the top level, as a strong fifth order does
    bent = [[-111.5, -108.0], [-125.0, -123.0], [-140.0, -138.0]]
    read, slopes = third_order_level(levels, bent)
    assert read == 1 and slopes == pytest.approx([3.0, 3.0])

    # a floor under the bottom level does not matter once the top pair rises 3 to 1
    floored = [[-110.0, -108.0], [-125.0, -123.0], [-130.0, -130.0]]
    assert third_order_level(levels, floored)[0] == 0

    with pytest.raises(MeasurementError, match="no two neighbouring levels"):
        third_order_level(levels, [[-111.5, -108.0], [-125.0, -123.0], [-130.0, -130.0]])
    with pytest.raises(MeasurementError, match="do not fall"):
        third_order_level(levels[::-1], clean[::-1])
    with pytest.raises(MeasurementError, match="not finite"):
        third_order_level(levels, [[-110.0, -108.0], [-125.0, -123.0], [np.nan, -138.0]])
    with pytest.raises(MeasurementError, match="two or more levels"):
        third_order_level(levels, clean[:2])


def test_third_order_slopes():
    levels = (-50.0, -45.0)
    assert third_order_slopes(levels, [[-110.0, -108.0], [-95.0, -93.0]]) == pytest.approx([3.0, 3.0])
    assert third_order_slopes(levels[::-1], [[-95.0, -93.0], [-110.0, -108.0]]) == pytest.approx([3.0, 3.0])
    # a floor that does not move, and one product held back by compression
    with pytest.raises(MeasurementError, match="not 3"):
        third_order_slopes(levels, [[-150.0, -108.0], [-150.0, -93.0]])
    with pytest.raises(MeasurementError, match="not 3"):
        third_order_slopes(levels, [[-110.0, -108.0], [-95.0, -94.0]])
    with pytest.raises(MeasurementError, match="two products"):
        third_order_slopes(levels, [-110.0, -95.0])
    with pytest.raises(MeasurementError, match="both levels"):
        third_order_slopes((-50.0, -50.0), [[-110.0, -108.0], [-95.0, -93.0]])
    with pytest.raises(MeasurementError, match="not finite"):
        third_order_slopes(levels, [[-110.0, np.nan], [-95.0, -93.0]])
