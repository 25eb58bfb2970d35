import math

import numpy as np
import pytest

from raslna28.stability import edwards_sinsky_mu, k_min, mu_min, rollett_k
from raslna28.touchstone import read_two_port

GHZ = 1e9


def two_port(s11, s12, s21, s22, points=1):
    s = np.array([[s11, s12], [s21, s22]], dtype=complex)
    return np.repeat(s[np.newaxis], points, axis=0)


def test_series_resistor(cases):
    # S11 = S22 = 1/3, S21 = S12 = 2/3, delta = 1/9 - 4/9 = -1/3
    # K = (1 - 1/9 - 1/9 + 1/9) / (2 * 4/9) = 1, mu = (8/9) / (|1/3 - 1/3 * (-1/3)| + 4/9) = 1
    network = read_two_port(cases / "series_r.s2p")
    assert np.allclose(network.s[:, 0, 0], 1 / 3) and np.allclose(network.s[:, 1, 0], 2 / 3)
    assert np.allclose(rollett_k(network.s), 1.0, rtol=0, atol=1e-12)
    assert np.allclose(edwards_sinsky_mu(network.s), 1.0, rtol=0, atol=1e-12)


def test_potentially_unstable(cases):
    # S11 = 0.6j, S21 = 4, S12 = 0.2, S22 = 0.5, delta = 0.3j - 0.8
    # K = (1 - 0.36 - 0.25 + 0.73) / (2 * 0.8) = 0.7
    # conj(S11) * delta = 0.18 + 0.48j, mu = 0.64 / (|0.32 - 0.48j| + 0.8)
    network = read_two_port(cases / "unstable.s2p")
    assert np.allclose(network.f, [27 * GHZ, 28 * GHZ])
    assert np.allclose(network.s[:, 0, 0], 0.6j)
    assert rollett_k(network.s) == pytest.approx([0.7, 0.7], abs=1e-12)
    mu = 0.64 / (math.hypot(0.32, 0.48) + 0.8)
    assert edwards_sinsky_mu(network.s) == pytest.approx([mu, mu], abs=1e-12)
    assert mu == pytest.approx(0.464816, abs=1e-6)


def test_conjugate_in_mu():
    # S11 = 0.6j, S21 = 2, S12 = 0.1, S22 = 0.5; without the conjugate mu would be 0.7187
    s = two_port(0.6j, 0.1, 2.0, 0.5)
    assert rollett_k(s)[0] == pytest.approx(0.52 / 0.4, abs=1e-12)
    assert edwards_sinsky_mu(s)[0] == pytest.approx(0.64 / (math.hypot(0.32, 0.12) + 0.2), abs=1e-12)
    assert edwards_sinsky_mu(s)[0] == pytest.approx(1.181335, abs=1e-6)


def test_unilateral():
    # S12 = 0 makes K infinite and mu = 1 / |S22|
    s = two_port(0.5, 0.0, 3.0, 0.8j)
    assert rollett_k(s)[0] == math.inf
    assert edwards_sinsky_mu(s)[0] == pytest.approx(1.25, abs=1e-12)


def test_k_and_mu_minimum_is_order_free():
    # with S21 = g the same two-port has K = 1.2 / g + 0.1 g, lowest at g = 3.5 here,
    # while mu = 0.64 / (sqrt(0.1024 + 0.0144 g^2) + 0.2 g) falls with g, lowest at g = 6
    freq = np.array([1.0, 5.0, 3.0, 8.0, 2.0]) * GHZ
    gains = [2.0, 6.0, 3.5, 1.0, 5.0]
    s = np.concatenate([two_port(0.6j, 0.2, gain, 0.5) for gain in gains])
    for order in (slice(None), slice(None, None, -1)):
        value, where = k_min(freq[order], s[order])
        assert value == pytest.approx(1.2 / 3.5 + 0.35, abs=1e-12) and where == 3 * GHZ
        value, where = mu_min(freq[order], s[order])
        assert value == pytest.approx(0.64 / (math.sqrt(0.1024 + 0.0144 * 36) + 1.2), abs=1e-12)
        assert where == 5 * GHZ
