import dataclasses

import numpy as np
from scipy.optimize import least_squares

from .compression import compression
from .errors import MeasurementError
from .sweep import BAND, worst
from .tone import dbm, peak_volts

# weight of the band's points in the band-pass fit, against the skirts
BAND_WEIGHT = 3.0

# drop of the gain that defines the compression point, dB
COMPRESSION_DB = 1.0

# products of a two-tone test must rise 3 dB for each dB of the tones, to this much
SLOPE_TOLERANCE = 0.1

# phases over one cycle of the polynomial's describing function
PHASES = 4096


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The parameters of model/lna.va under their datasheet names."""

    gain_db: float
    f1: float
    q1_factor: float
    f2: float
    q2_factor: float
    nf_db: float
    c3: float
    c5: float

    def card(self, name="lnamodel"):
        values = " ".join(f"{key}={float(value)!r}" for key, value in dataclasses.asdict(self).items())
        return f".model {name} lna {values}"


def resonator(freq, centre, q_factor):
    """Band-pass of unit peak gain, (s w/q) / (s^2 + s w/q + w^2)."""
    s = 1j * np.asarray(freq, dtype=float) / centre
    return (s / q_factor) / (s * s + s / q_factor + 1)


def band_pass(freq, gain_db, f1, q1_factor, f2, q2_factor):
    """S21 of the model, small signal."""
    return 10 ** (gain_db / 20) * resonator(freq, f1, q1_factor) * resonator(freq, f2, q2_factor)


def cubic_coefficient(iip3_dbm, gain_low, gain_high):
    """c3 of y = x - c3 x^3 - c5 x^5 that puts the model's two-tone intercept at iip3_dbm.

    x and y are peak volts on the load, and the gains are abs(S21) of the band-pass at the two
    tones. Each product is 3/4 c3 x1 x2 times its neighbouring tone at the output, so both sides
    meet at an input of peak voltage v with 3/4 c3 g1 g2 v^2 = 1.
    """
    return float(4 / (3 * gain_low * gain_high * peak_volts(iip3_dbm) ** 2))


def fifth_coefficient(c3, at_point, at_reference):
    """c5 that makes the model's gain at a tone of peak at_point 1 dB lower than at at_reference.

    Both are peak volts of the linear output, x in y = x - c3 x^3 - c5 x^5, and a tone of peak x
    comes out as x (1 - 3/4 c3 x^2 - 5/8 c5 x^4). The reference is the sweep's lowest level,
    whose gain the 1 dB point is counted from.
    """
    drop = 10 ** (-COMPRESSION_DB / 20)
    u, v = at_point ** 2, at_reference ** 2
    return float((1 - 0.75 * c3 * u - drop * (1 - 0.75 * c3 * v)) / (0.625 * (u * u - drop * v * v)))


def input_limit(c3, c5):
    """Peak x beyond which the model's output holds, as in model/lna.va."""
    discriminant = 9 * c3 * c3 + 20 * c5
    if discriminant >= 0:
        return float(np.sqrt(2 / (3 * c3 + np.sqrt(discriminant))))
    return float(np.sqrt(-3 * c3 / (5 * c5)))


def polynomial(x, c3, c5):
    """The model's output for an input x, both in peak volts on the load."""
    limit = input_limit(c3, c5)
    x = np.clip(np.asarray(x, dtype=float), -limit, limit)
    return x * (1 - c3 * x ** 2 - c5 * x ** 4)


def fundamental(amplitude, c3, c5):
    """Peak output at the tone's frequency for a tone of this peak amplitude at x."""
    phase = 2 * np.pi * np.arange(PHASES) / PHASES
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    return np.array([2 * np.mean(polynomial(a * np.sin(phase), c3, c5) * np.sin(phase)) for a in amplitude])


def _band_response_db(values, freq):
    return 20 * np.log10(np.abs(band_pass(freq, *values)))


def fit_band_pass(freq, s21, band=BAND):
    """Gain, centres and Q factors of the two resonators from |S21| around the band.

    Returns the values in the order of band_pass and the worst error over the band in dB.
    """
    freq = np.asarray(freq, dtype=float)
    s21 = np.asarray(s21)
    if freq.ndim != 1 or freq.shape != s21.shape:
        raise MeasurementError(f"frequencies {freq.shape} and S21 {s21.shape} do not pair up")
    if freq.size < 10:
        raise MeasurementError(f"{freq.size} points are too few for five parameters")
    magnitude = np.abs(s21)
    if not (np.isfinite(magnitude).all() and (magnitude > 0).all()):
        raise MeasurementError("S21 holds a zero or a value that is not finite")
    measured_db = 20 * np.log10(magnitude)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any() or inside.all():
        raise MeasurementError("the sweep must cover the band and reach beyond it")
    weights = np.where(inside, BAND_WEIGHT, 1.0)

    # start from the peak, first resonator below it and the second above
    peak_db, peak_freq = worst(freq, measured_db, "max")
    start = [peak_db + 3, 0.75 * peak_freq, 1.0, 1.05 * peak_freq, 2.0]
    lower = [peak_db - 20, freq[0] / 4, 0.2, freq[0] / 4, 0.2]
    upper = [peak_db + 40, freq[-1] * 4, 50, freq[-1] * 4, 50]
    result = least_squares(
        lambda values: (_band_response_db(values, freq) - measured_db) * weights,
        start, bounds=(lower, upper), x_scale=[1, peak_freq / 10, 1, peak_freq / 10, 1])
    if not result.success:
        raise MeasurementError(f"band-pass fit did not converge: {result.message}")
    gain_db, f1, q1_factor, f2, q2_factor = result.x
    if f1 > f2:
        f1, q1_factor, f2, q2_factor = f2, q2_factor, f1, q1_factor
    values = (float(gain_db), float(f1), float(q1_factor), float(f2), float(q2_factor))
    error = np.abs(_band_response_db(values, freq) - measured_db)[inside].max()
    return values, float(error)


def intercept_sides(pin_dbm, tones_dbm, products_dbm):
    """Input third-order intercept of each side of a two-tone test.

    pin_dbm is each tone's input power, tones_dbm the output of each tone, and products_dbm
    the products at 2 f1 - f2 and 2 f2 - f1, in that order, so each product goes with the tone
    beside it.
    """
    tones_dbm = np.asarray(tones_dbm, dtype=float)
    products_dbm = np.asarray(products_dbm, dtype=float)
    if tones_dbm.shape != (2,) or products_dbm.shape != (2,):
        raise MeasurementError("a two-tone intercept needs two tones and two products")
    if not (np.isfinite(pin_dbm) and np.isfinite(tones_dbm).all() and np.isfinite(products_dbm).all()):
        raise MeasurementError("a tone or a product is not finite")
    return pin_dbm + (tones_dbm - products_dbm) / 2


def input_intercept(pin_dbm, tones_dbm, products_dbm):
    """Input third-order intercept of a two-tone test, the lower of its two sides."""
    return float(intercept_sides(pin_dbm, tones_dbm, products_dbm).min())


def third_order_slopes(levels_dbm, products_dbm):
    """Rise of each product per dB of the tones between two levels.

    products_dbm holds a row of the two products at each level. Products that do not rise
    3 dB a dB sit on the simulation's floor or carry compression, and are refused.
    """
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    products_dbm = np.asarray(products_dbm, dtype=float)
    if levels_dbm.shape != (2,) or products_dbm.shape != (2, 2):
        raise MeasurementError("the slope needs two products at each of two levels")
    if not (np.isfinite(levels_dbm).all() and np.isfinite(products_dbm).all()):
        raise MeasurementError("a level or a product is not finite")
    if levels_dbm[0] == levels_dbm[1]:
        raise MeasurementError(f"both levels are {levels_dbm[0]:g} dBm")
    slopes = (products_dbm[1] - products_dbm[0]) / (levels_dbm[1] - levels_dbm[0])
    if (np.abs(slopes - 3) > SLOPE_TOLERANCE).any():
        raise MeasurementError(f"the products rise {slopes[0]:.3f} and {slopes[1]:.3f} dB a dB between "
                               f"{levels_dbm[0]:g} and {levels_dbm[1]:g} dBm, not 3")
    return slopes


def third_order_level(levels_dbm, products_dbm):
    """The first level, going down, whose products rise 3 dB a dB to the next level, and their slopes.

    levels_dbm falls from one level to the next, and products_dbm holds a row of the two
    products at each level. A strong fifth order bends the products at the upper levels, so the
    intercept is read where they first follow the third order.
    """
    levels_dbm = np.asarray(levels_dbm, dtype=float)
    products_dbm = np.asarray(products_dbm, dtype=float)
    if levels_dbm.ndim != 1 or levels_dbm.size < 2 or products_dbm.shape != (levels_dbm.size, 2):
        raise MeasurementError("the slope needs two products at each of two or more levels")
    if not (np.isfinite(levels_dbm).all() and np.isfinite(products_dbm).all()):
        raise MeasurementError("a level or a product is not finite")
    if (np.diff(levels_dbm) >= 0).any():
        raise MeasurementError(f"the levels {', '.join(f'{level:g}' for level in levels_dbm)} dBm do not fall")
    misses = []
    for index in range(levels_dbm.size - 1):
        try:
            return index, third_order_slopes(levels_dbm[index:index + 2], products_dbm[index:index + 2])
        except MeasurementError as error:
            misses.append(str(error))
    raise MeasurementError("no two neighbouring levels follow the third order: " + "; ".join(misses))


@dataclasses.dataclass(frozen=True)
class Nonlinearity:
    c3: float
    c5: float
    ip1db_dbm: float
    residual_db: float


def fit_nonlinearity(iip3_dbm, tone_gains, pin_dbm, output_peak_volts, centre_gain):
    """c3 from the transistors' two-tone intercept and c5 from their 1 dB point at the centre.

    tone_gains are the model's abs(S21) at the two tones and centre_gain at the compression
    tone. The transistors' 1 dB point a1 is interpolated between the tone levels, and c5 sets
    the model's own 1 dB point there. Returns the coefficients, a1, and the worst difference
    between the model's gain and the transistors', each against its gain at the lowest level,
    at the levels up to the first one past a1.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    output = np.asarray(output_peak_volts, dtype=float)
    if pin_dbm.ndim != 1 or pin_dbm.shape != output.shape:
        raise MeasurementError(f"levels {pin_dbm.shape} and outputs {output.shape} do not pair up")
    if not (np.isfinite(output).all() and (output > 0).all()):
        raise MeasurementError("an output amplitude is zero or not finite")
    gains = np.array([*np.ravel(tone_gains), centre_gain], dtype=float)
    if gains.shape != (3,) or not (np.isfinite(gains).all() and (gains > 0).all()):
        raise MeasurementError("the model's gains at the two tones and the centre must be positive")
    if not np.isfinite(iip3_dbm):
        raise MeasurementError("the two-tone intercept is not finite")

    order = np.argsort(pin_dbm)
    levels, measured = pin_dbm[order], output[order]
    point = compression(levels, dbm(measured))
    c3 = cubic_coefficient(iip3_dbm, gains[0], gains[1])
    at_point = centre_gain * peak_volts(point.ip1db_dbm)
    c5 = fifth_coefficient(c3, at_point, centre_gain * peak_volts(levels[0]))
    if input_limit(c3, c5) < at_point:
        raise MeasurementError(
            f"the two-tone intercept {iip3_dbm:.2f} dBm lies only {iip3_dbm - point.ip1db_dbm:.2f} dB above "
            f"the 1 dB point {point.ip1db_dbm:.2f} dBm, where y = x - c3 x^3 - c5 x^5 is held before it")

    judged = levels <= levels[levels > point.ip1db_dbm].min()
    transistors = measured[judged] / peak_volts(levels[judged])
    linear = centre_gain * peak_volts(levels[judged])
    model = fundamental(linear, c3, c5) / linear
    residual_db = 20 * np.log10((transistors / transistors[0]) / (model / model[0]))
    return Nonlinearity(c3, c5, point.ip1db_dbm, float(np.abs(residual_db).max()))
