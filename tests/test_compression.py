import numpy as np
import pytest

from raslna28.compression import compression, main, read_sweep
from raslna28.errors import MeasurementError


def cubic_sweep(levels, gain_db, a3):
    """Fundamental of y = a1 x - a3 x^3 for a tone of the given powers into and out of 50 ohm."""
    a1 = 10 ** (gain_db / 20)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(levels) / 10))
    fundamental = a1 * amplitude - 0.75 * a3 * amplitude ** 3
    return 10 * np.log10(fundamental ** 2 / (2 * 50) / 1e-3)


def test_piecewise_gain_gives_its_corner():
    pin = np.arange(-40.0, -9.0, 2.0)
    gain = np.where(pin <= -26, 15.0, 15.0 - 0.25 * (pin + 26))
    result = compression(pin, pin + gain)
    assert result.gain_small_signal_db == pytest.approx(15.0, abs=1e-12)
    assert result.ip1db_dbm == pytest.approx(-22.0, abs=1e-9)
    assert result.op1db_dbm == pytest.approx(-8.0, abs=1e-9)


def test_cubic_nonlinearity_matches_its_closed_form():
    # the fundamental falls 1 dB where 0.75 (a3/a1) A^2 = 1 - 10^(-1/20)
    gain_db, a3 = 13.0, 400.0
    a1 = 10 ** (gain_db / 20)
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * a3 / a1))
    expected = 10 * np.log10(amplitude ** 2 / (2 * 50) / 1e-3)
    pin = np.arange(-60.0, -10.0, 0.25)
    result = compression(pin, cubic_sweep(pin, gain_db, a3))
    assert result.gain_small_signal_db == pytest.approx(gain_db, abs=1e-3)
    assert result.ip1db_dbm == pytest.approx(expected, abs=0.01)


def test_order_of_the_levels_does_not_matter():
    pin = np.array([-40.0, -24.0, -22.0, -20.0, -18.0, -30.0])
    pout = pin + np.array([13.0, 12.8, 12.4, 11.9, 11.2, 12.95])
    forward = compression(pin, pout)
    backward = compression(pin[::-1], pout[::-1])
    assert forward == backward
    assert forward.ip1db_dbm == pytest.approx(-20.4, abs=1e-9)


def test_expansion_before_compression_keeps_the_lowest_level_as_reference():
    pin = np.array([-40.0, -30.0, -20.0, -10.0])
    pout = pin + np.array([10.0, 10.6, 9.5, 8.0])
    result = compression(pin, pout)
    assert result.gain_small_signal_db == 10.0
    assert result.ip1db_dbm == pytest.approx(-20.0 + 10 * 0.5 / 1.5, abs=1e-9)


@pytest.mark.parametrize("pin, pout, message", [
    ([-40.0, -30.0, -20.0], [-25.0, -15.0, -5.5], "stays within 1 dB"),
    ([-40.0], [-25.0], "needs two or more"),
    ([-40.0, -30.0, -30.0], [-25.0, -15.0, -16.0], "appears twice"),
    ([-40.0, -30.0, -20.0], [-25.0, np.nan, -8.0], "not finite"),
    ([-40.0, -30.0], [-25.0, -15.0, -8.0], "do not pair up"),
])
def test_bad_sweep_fails(pin, pout, message):
    with pytest.raises(MeasurementError, match=message):
        compression(pin, pout)


def test_sweep_is_read_with_or_without_gain(tmp_path):
    path = tmp_path / "compression.csv"
    path.write_text("pin_dbm,pout_dbm,gain_db\n-40,-26.5,13.5\n-20,-8.1,11.9\n")
    pin, pout = read_sweep(path)
    assert list(pin) == [-40.0, -20.0] and list(pout) == [-26.5, -8.1]
    path.write_text("pin_dbm,pout_dbm\n-40,-26.5\n")
    assert list(read_sweep(path)[1]) == [-26.5]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("pin_dbm,pout_dbm\n", "no data"),
    ("pin_dbm,gain_db\n-40,13.5\n", "no column pout_dbm"),
    ("pin_dbm,pout_dbm\n-40,-26.5\n-30,oops\n", "line 3: unreadable number"),
    ("pin_dbm,pout_dbm\n-40,-26.5,1\n", "line 2: 3 fields"),
    ("pin_dbm,pout_dbm,gain_db\n-40,-26.5,16.5\n", "gain_db is not"),
    ("pin_dbm,pout_dbm\n-40,inf\n", "not finite"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "compression.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_sweep(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_sweep(tmp_path / "compression.csv")


def test_post_prints_the_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "compression.csv").write_text("pin_dbm,pout_dbm\n-40,-25\n-30,-15.2\n-20,-6.5\n")
    monkeypatch.setenv("BLOCK_DIR", str(tmp_path))
    assert main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("*"))
    assert float(figures["gain_small_signal_db"]) == pytest.approx(15.0)
    assert float(figures["ip1db_dbm"]) == pytest.approx(-30.0 + 10 * 0.8 / 1.3)


def test_post_fails_without_its_input(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("BLOCK_DIR", raising=False)
    assert main([]) == 1
    assert "BLOCK_DIR" in capsys.readouterr().err
    assert main([str(tmp_path / "compression.csv")]) == 1
