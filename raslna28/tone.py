import numpy as np
from scipy.interpolate import CubicSpline

from .errors import MeasurementError

# resampling points in the shortest period
POINTS_PER_PERIOD = 64

# a window within this share of a cycle counts as whole cycles
CYCLE_TOLERANCE = 1e-6

Z0 = 50.0


def phasors(time, signal, frequencies, start, stop):
    """Complex peak amplitude of each frequency over [start, stop], which holds whole cycles of all."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(f"time {time.shape} and signal {signal.shape} do not pair up")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise MeasurementError("the waveform holds values that are not finite")
    if (np.diff(time) <= 0).any():
        raise MeasurementError("time does not rise")
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the waveform covers {time[0]:g} to {time[-1]:g} s, not the window {start:g} to {stop:g} s")

    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    cycles = frequencies * (stop - start)
    if (np.abs(cycles - np.round(cycles)) > CYCLE_TOLERANCE * np.maximum(cycles, 1)).any() or (cycles < 1).any():
        raise MeasurementError(f"the window of {stop - start:g} s holds no whole number of cycles of every tone")

    count = int(np.ceil(frequencies.max() * (stop - start) * POINTS_PER_PERIOD))
    grid = start + (stop - start) * np.arange(count) / count
    # a spline keeps the amplitude where straight lines between solver steps would lower it
    samples = CubicSpline(time, signal)(grid)
    return np.array([2 * np.mean(samples * np.exp(-2j * np.pi * f * grid)) for f in frequencies])


def dbm(peak_volts, z0=Z0):
    """Power of a sine of this peak voltage on z0."""
    peak_volts = np.asarray(peak_volts, dtype=float)
    if (peak_volts <= 0).any():
        raise MeasurementError("a tone of zero amplitude has no power in dBm")
    return 10 * np.log10(peak_volts ** 2 / (2 * z0) / 1e-3)


def peak_volts(power_dbm, z0=Z0):
    """Peak voltage of a sine of this power on z0."""
    return np.sqrt(2 * z0 * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def two_tone(time, signal, first, second, start, stop):
    """Power in dBm of the tones at first and second and of the products at 2 first - second
    and 2 second - first, in that order."""
    if first == second:
        raise MeasurementError(f"both tones are at {first:g} Hz")
    frequencies = [first, second, 2 * first - second, 2 * second - first]
    if min(frequencies) <= 0:
        raise MeasurementError(f"tones at {first:g} and {second:g} Hz put a product at or below zero")
    return dbm(np.abs(phasors(time, signal, frequencies, start, stop)))
