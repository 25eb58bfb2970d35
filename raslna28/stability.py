import numpy as np

from .errors import MeasurementError
from .sweep import worst


def _ratio(numerator, denominator, name):
    # a unilateral point has a zero denominator, so K or mu is infinite there
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = numerator / denominator
    undefined = np.flatnonzero(np.isnan(ratio))
    if undefined.size:
        raise MeasurementError(f"{name} is undefined at point {undefined[0]} of the sweep")
    return ratio


def _split(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"S-parameters of shape {s.shape} are not a two-port sweep")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def rollett_k(s):
    s11, s12, s21, s22 = _split(s)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    return _ratio(numerator, 2 * abs(s12 * s21), "K")


def edwards_sinsky_mu(s):
    s11, s12, s21, s22 = _split(s)
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2
    denominator = abs(s22 - np.conj(s11) * delta) + abs(s12 * s21)
    return _ratio(numerator, denominator, "mu")


def k_min(freq, s):
    """Smallest Rollett K over the whole sweep, as (value, frequency)."""
    return worst(freq, rollett_k(s), "min")


def mu_min(freq, s):
    """Smallest Edwards-Sinsky mu over the whole sweep, as (value, frequency)."""
    return worst(freq, edwards_sinsky_mu(s), "min")
