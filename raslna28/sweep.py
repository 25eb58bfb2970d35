import numpy as np

from .errors import MeasurementError

BAND = (26e9, 30e9)

# band edges are matched to within float rounding of a swept frequency
EDGE_TOLERANCE = 1e-9


def worst(freq, values, mode):
    """Return (value, frequency) of the minimum or maximum; ties go to the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape or freq.ndim != 1:
        raise MeasurementError(f"frequencies {freq.shape} and values {values.shape} do not pair up")
    if freq.size == 0:
        raise MeasurementError("no points to pick a worst from")
    if np.isnan(values).any() or not np.isfinite(freq).all():
        bad = freq[np.isnan(values) | ~np.isfinite(freq)][0]
        raise MeasurementError(f"undefined value at {bad:.6g} Hz")
    if mode == "min":
        extreme = values.min()
    elif mode == "max":
        extreme = values.max()
    else:
        raise ValueError(f"mode must be 'min' or 'max', not {mode!r}")
    where = freq[values == extreme].min()
    return float(extreme), float(where)


def band_worst(freq, values, mode, band=BAND):
    """Worst point over the closed band, edges included."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq.shape != values.shape:
        raise MeasurementError(f"frequencies {freq.shape} and values {values.shape} do not pair up")
    low, high = band
    inside = (freq >= low * (1 - EDGE_TOLERANCE)) & (freq <= high * (1 + EDGE_TOLERANCE))
    if not inside.any():
        raise MeasurementError(f"no point between {low / 1e9:g} and {high / 1e9:g} GHz")
    return worst(freq[inside], values[inside], mode)
