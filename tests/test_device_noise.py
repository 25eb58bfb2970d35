import math

import pytest

from raslna28.device_noise import device_figures, main, read_points
from raslna28.errors import MeasurementError
from raslna28.noise import BOLTZMANN, T0, NoiseParameters, noise_parameters

KNOWN = NoiseParameters(1.2, 25.0, 1 / (100 + 100j))
PULL = [complex(r, x) for r in (50, 100, 200) for x in (40, 120, 240)]


def test_fit_recovers_known_parameters():
    fitted = noise_parameters(PULL, KNOWN.factor(PULL))
    assert fitted.fmin == pytest.approx(1.2, abs=1e-9)
    assert fitted.rn == pytest.approx(25.0, rel=1e-9)
    assert fitted.zopt == pytest.approx(100 + 100j, rel=1e-9)


def test_fit_does_not_depend_on_the_order_of_the_points():
    forward = noise_parameters(PULL, KNOWN.factor(PULL))
    backward = noise_parameters(PULL[::-1], KNOWN.factor(PULL[::-1]))
    assert backward.fmin == pytest.approx(forward.fmin, abs=1e-12)
    assert backward.zopt == pytest.approx(forward.zopt, rel=1e-9)


def test_doubled_noise_is_not_fitted_as_the_same_device():
    # twice the added noise doubles Fmin - 1 and Rn
    doubled = noise_parameters(PULL, 1 + 2 * (KNOWN.factor(PULL) - 1))
    assert doubled.fmin == pytest.approx(1.4, abs=1e-9)
    assert doubled.rn == pytest.approx(50.0, rel=1e-9)


def test_fit_needs_four_impedances():
    with pytest.raises(MeasurementError, match="four or more"):
        noise_parameters(PULL[:3], KNOWN.factor(PULL[:3]))


def test_one_impedance_repeated_does_not_determine_the_fit():
    with pytest.raises(MeasurementError, match="do not determine"):
        noise_parameters([PULL[0]] * 5, [KNOWN.factor(PULL[0])] * 5)


def test_points_off_a_two_port_fail():
    factors = KNOWN.factor(PULL)
    factors[4] += 0.01
    with pytest.raises(MeasurementError, match="misses a noise factor"):
        noise_parameters(PULL, factors)


def test_factor_below_one_fails():
    with pytest.raises(MeasurementError, match="below 1"):
        noise_parameters(PULL, [0.9] * len(PULL))


def test_log_gives_the_parameters_it_was_written_from(tmp_path):
    # the lines that benches/blocks/input_device.sp echoes, for the known device at T0
    lines = []
    for zs, factor in zip(PULL, KNOWN.factor(PULL)):
        vin = math.sqrt((factor - 1) * 4 * BOLTZMANN * T0 * zs.real)
        lines.append(f"point nx=10 r={zs.real:g} x={zs.imag:g} vin={vin:.10e}")
    log = tmp_path / "run.log"
    log.write_text("\n".join(lines + ["ft nx=10 ghz=181.0"]) + "\n")
    points, transit = read_points(log)
    fitted = device_figures(points)[10]
    assert 10 * math.log10(fitted.fmin) == pytest.approx(10 * math.log10(1.2), abs=1e-6)
    assert fitted.zopt == pytest.approx(100 + 100j, rel=1e-6)
    assert transit[10] == 181.0


def test_garbled_point_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("point nx=10 r=50 x=40 vin=\nft nx=10 ghz=181\n")
    with pytest.raises(MeasurementError, match="cannot read a number"):
        read_points(log)


def test_log_without_points_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ft nx=10 ghz=181\n")
    with pytest.raises(MeasurementError, match="no source-pull point"):
        read_points(log)


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("BLOCK_DIR", str(tmp_path))
    assert main([]) == 1
    monkeypatch.delenv("BLOCK_DIR")
    assert main([]) == 1
