import numpy as np
import pytest

from raslna28.errors import MeasurementError
from raslna28.sweep import band_worst, worst

GHZ = 1e9


def both_orders(freq, values):
    freq, values = np.array(freq), np.array(values)
    return [(freq, values), (freq[::-1], values[::-1])]


@pytest.mark.parametrize("mode, expected", [("min", (-4.0, 27.5 * GHZ)), ("max", (9.0, 29.0 * GHZ))])
def test_band_worst_is_order_free(mode, expected):
    freq = [28.0, 26.2, 29.0, 27.5, 26.9, 29.9]
    values = [1.0, 2.5, 9.0, -4.0, 0.3, 7.0]
    for f, v in both_orders(np.array(freq) * GHZ, values):
        assert band_worst(f, v, mode) == expected


def test_band_edges_count_and_points_outside_do_not():
    freq = np.array([25.9, 26.0, 27.0, 28.0, 30.0, 30.1]) * GHZ
    low = [-99.0, -5.0, 1.0, 2.0, 3.0, -99.0]
    high = [99.0, 1.0, 2.0, 3.0, 8.0, 99.0]
    for f, v in both_orders(freq, low):
        assert band_worst(f, v, "min") == (-5.0, 26.0 * GHZ)
    for f, v in both_orders(freq, high):
        assert band_worst(f, v, "max") == (8.0, 30.0 * GHZ)


def test_uneven_spacing():
    freq = np.array([26.0, 26.001, 27.7, 29.99999]) * GHZ
    assert band_worst(freq, [3.0, 2.0, 4.0, 1.0], "min") == (1.0, 29.99999 * GHZ)


def test_ties_go_to_the_lowest_frequency_in_either_order():
    freq = np.array([26.5, 27.0, 28.0, 29.5]) * GHZ
    values = [5.0, 1.0, 3.0, 1.0]
    for f, v in both_orders(freq, values):
        assert worst(f, v, "min") == (1.0, 27.0 * GHZ)


def test_empty_band_fails():
    with pytest.raises(MeasurementError, match="no point between 26 and 30 GHz"):
        band_worst(np.array([25.9, 30.1, 40.0]) * GHZ, [1.0, 2.0, 3.0], "max")


def test_undefined_value_fails():
    with pytest.raises(MeasurementError, match="undefined"):
        band_worst(np.array([26.0, 28.0]) * GHZ, [1.0, np.nan], "max")


def test_mismatched_lengths_fail():
    with pytest.raises(MeasurementError, match="do not pair up"):
        band_worst(np.array([26.0, 28.0]) * GHZ, [1.0], "max")
