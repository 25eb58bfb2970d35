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


@dataclasses.dataclass(frozen=True)
class Parameters:
    """The parameters of model/lna.va under their datasheet names."""

    gain_db: float
    f1: float
    q1_factor: float
    f2: float
    q2_factor: float
    nf_db: float
    oip3_dbm: float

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


def cubic_coefficient(oip3_dbm):
    """c3 of y = x - c3 x^3, where x and y are peak volts on the load."""
    return 4 / (3 * peak_volts(oip3_dbm) ** 2)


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


def fit_oip3(pin_dbm, output_peak_volts):
    """Output intercept of the cubic that compresses by 1 dB where the transistors do.

    The transistors' 1 dB point a1 is interpolated between the levels, and x1 = g a1 is the
    output that the small-signal gain g would give there. The fundamental of y = x - c3 x^3 is
    x (1 - 3/4 c3 x^2), so c3 = (1 - 10^(-1/20)) / (3/4 x1^2). Returns the intercept and the
    worst difference between the cubic's gain and the transistors' at the levels up to the
    first one past the 1 dB point.
    """
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    output = np.asarray(output_peak_volts, dtype=float)
    if pin_dbm.ndim != 1 or pin_dbm.shape != output.shape:
        raise MeasurementError(f"levels {pin_dbm.shape} and outputs {output.shape} do not pair up")
    if not (np.isfinite(output).all() and (output > 0).all()):
        raise MeasurementError("an output amplitude is zero or not finite")

    point = compression(pin_dbm, dbm(output))
    gain = 10 ** (point.gain_small_signal_db / 20)
    linear_at_point = gain * peak_volts(point.ip1db_dbm)
    c3 = float((1 - 10 ** (-COMPRESSION_DB / 20)) / (0.75 * linear_at_point ** 2))
    oip3 = float(dbm(np.sqrt(4 / (3 * c3))))

    order = np.argsort(pin_dbm)
    levels, measured = pin_dbm[order], output[order]
    judged = levels <= levels[levels > point.ip1db_dbm].min()
    linear = gain * peak_volts(levels[judged])
    residual_db = 20 * np.log10(measured[judged] / (linear * (1 - 0.75 * c3 * linear ** 2)))
    return oip3, float(np.abs(residual_db).max())


def input_intercept(pin_dbm, linear_dbm, im3_dbm):
    """Input third-order intercept of a two-tone test, the lower of its two sides.

    pin_dbm is each tone's input power, linear_dbm the output of each tone extrapolated
    from small signal, and im3_dbm the products at 2 f1 - f2 and 2 f2 - f1, in that order.
    """
    linear_dbm = np.asarray(linear_dbm, dtype=float)
    im3_dbm = np.asarray(im3_dbm, dtype=float)
    if linear_dbm.shape != (2,) or im3_dbm.shape != (2,):
        raise MeasurementError("a two-tone intercept needs two tones and two products")
    if not (np.isfinite(linear_dbm).all() and np.isfinite(im3_dbm).all()):
        raise MeasurementError("a tone or a product is not finite")
    sides = pin_dbm + (linear_dbm - im3_dbm) / 2
    return float(sides.min())
