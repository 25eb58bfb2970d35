import numpy as np
import pytest

from raslna28.errors import MeasurementError
from raslna28.tone import dbm, peak_volts, phasors, two_tone


def uneven_time(stop, points, seed=1):
    # solver steps are uneven, so the samples are too
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_phasor_of_a_known_tone_on_uneven_steps():
    time = uneven_time(3e-9, 20000)
    signal = 0.3 * np.cos(2 * np.pi * 28e9 * time - 0.7) + 0.05 * np.cos(2 * np.pi * 56e9 * time) + 0.01
    fundamental, harmonic = phasors(time, signal, [28e9, 56e9], 1e-9, 3e-9)
    assert abs(fundamental) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(fundamental) == pytest.approx(-0.7, abs=1e-3)
    assert abs(harmonic) == pytest.approx(0.05, rel=1e-2)


def test_two_tones_and_their_products_stay_apart():
    time = np.linspace(0, 11e-9, 60001)
    signal = np.sin(2 * np.pi * 27.9e9 * time) + 2 * np.sin(2 * np.pi * 28.1e9 * time) + 1e-3 * np.sin(2 * np.pi * 27.7e9 * time)
    amplitudes = np.abs(phasors(time, signal, [27.9e9, 28.1e9, 27.7e9, 28.3e9], 1e-9, 11e-9))
    assert amplitudes == pytest.approx([1, 2, 1e-3, 0], abs=1e-6)


@pytest.mark.parametrize("first, second", [(27.5e9, 28.5e9), (28.5e9, 27.5e9)])
def test_two_tone_pairs_each_product_with_its_tone(first, second):
    # 0.1 V and 0.2 V tones, 1 mV at 26.5 GHz and 3 mV at 29.5 GHz, on 50 ohm
    time = uneven_time(3.2e-9, 40000)
    amplitude = {27.5e9: 0.1, 28.5e9: 0.2, 26.5e9: 1e-3, 29.5e9: 3e-3}
    signal = sum(value * np.sin(2 * np.pi * f * time + f / 1e10) for f, value in amplitude.items())
    powers = two_tone(time, signal, first, second, 1.2e-9, 3.2e-9)
    expected = [amplitude[first], amplitude[second], amplitude[2 * first - second], amplitude[2 * second - first]]
    assert powers == pytest.approx(dbm(np.array(expected)), abs=0.01)


def test_two_tone_refuses_bad_tones():
    time = np.linspace(0, 3.2e-9, 12801)
    signal = np.sin(2 * np.pi * 28e9 * time)
    with pytest.raises(MeasurementError, match="both tones"):
        two_tone(time, signal, 28e9, 28e9, 1.2e-9, 3.2e-9)
    with pytest.raises(MeasurementError, match="at or below zero"):
        two_tone(time, signal, 10e9, 20e9, 1.2e-9, 3.2e-9)
    with pytest.raises(MeasurementError, match="whole number of cycles"):
        two_tone(time, signal, 27.9e9, 28.1e9, 1.2e-9, 3.2e-9)


def test_window_must_hold_whole_cycles():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(MeasurementError, match="whole number of cycles"):
        phasors(time, np.sin(2 * np.pi * 28e9 * time), [28e9], 1e-9, 2.45e-9)


def test_bad_waveforms_fail():
    time = np.linspace(0, 3e-9, 3001)
    signal = np.sin(2 * np.pi * 28e9 * time)
    with pytest.raises(MeasurementError, match="not finite"):
        phasors(time, np.where(time > 2e-9, np.nan, signal), [28e9], 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="do not pair up"):
        phasors(time[:-1], signal, [28e9], 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="does not rise"):
        phasors(time[::-1], signal, [28e9], 1e-9, 2e-9)
    with pytest.raises(MeasurementError, match="covers"):
        phasors(time, signal, [28e9], 2e-9, 4e-9)


def test_power_and_peak_voltage_on_50_ohm():
    assert peak_volts(0.0) == pytest.approx(np.sqrt(0.1))
    assert dbm(np.sqrt(0.1) / 10) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        dbm(0.0)
