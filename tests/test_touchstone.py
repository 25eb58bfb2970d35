import numpy as np
import pytest

from raslna28.errors import TouchstoneError
from raslna28.touchstone import read_two_port


def test_reads_a_two_port(cases):
    network = read_two_port(cases / "series_r.s2p")
    assert network.nports == 2
    assert np.allclose(network.f, [0.1e9, 26e9, 28e9, 30e9, 84e9], rtol=0, atol=1e-3)
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s[:, 0, 1], 2 / 3) and np.allclose(network.s[:, 1, 1], 1 / 3)


def test_reads_ngspice_wrs2p(blockrun):
    folder = blockrun("series_r.sp")
    network = read_two_port(folder / "rf.s2p")
    assert len(network.f) == 50
    assert network.f[0] == pytest.approx(0.1e9) and network.f[-1] == pytest.approx(84e9)
    # wrs2p keeps 7 significant digits
    assert np.allclose(network.s[:, 0, 0], 1 / 3, atol=1e-6)
    assert np.allclose(network.s[:, 1, 0], 2 / 3, atol=1e-6)


def test_missing_file(tmp_path):
    path = tmp_path / "rf.s2p"
    with pytest.raises(TouchstoneError, match=f"{path}: no such file"):
        read_two_port(path)


@pytest.mark.parametrize("name, reason", [
    ("bad_number.s2p", r"bad_number.s2p, line 3: unreadable number"),
    ("bad_columns.s2p", r"bad_columns.s2p, line 3: 8 numbers, a two-port record holds 9"),
    ("no_option.s2p", r"no_option.s2p, line 2: data before any option line"),
    ("one_port.s1p", r"one_port.s1p: not a two-port file name"),
    ("one_port_data.s2p", r"one_port_data.s2p, line 2: 3 numbers"),
    ("falling.s2p", r"falling.s2p, line 3: frequency 2.8e\+10 does not increase after 2.9e\+10"),
    ("no_data.s2p", r"no_data.s2p: no data"),
    ("z_parameters.s2p", r"z_parameters.s2p, line 1: holds Z-parameters"),
])
def test_bad_files_fail_clearly(cases, name, reason):
    with pytest.raises(TouchstoneError, match=reason):
        read_two_port(cases / name)


def test_binary_file(tmp_path):
    path = tmp_path / "rf.s2p"
    path.write_bytes(b"\x00\xff\xfe" * 20)
    with pytest.raises(TouchstoneError, match="not a text file"):
        read_two_port(path)
