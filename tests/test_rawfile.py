import numpy as np
import pytest

from raslna28.errors import RawFileError
from raslna28.rawfile import read_plot, read_raw


def test_real_plot(cases):
    plot = read_plot(cases / "nf_3db.raw")
    assert plot.plotname == "Noise Spectral Density Curves"
    assert plot.names[0] == "frequency" and len(plot) == 7
    assert plot["frequency"][5] == 30e9
    assert plot["onoise_spectrum"].dtype == float


def test_names_with_spaces(cases):
    plot = read_plot(cases / "feed_hier.raw")
    name = "onoise_n.xlna.xcore.xfeed_in.xrb.nr1_body thermal noise"
    assert name in plot
    assert plot[name][2] == pytest.approx(2e-10, rel=1e-12)


def test_complex_plot_from_ngspice(blockrun):
    folder = blockrun("rc_ac.sp")
    plot = read_plot(folder / "rc_ac.raw", "AC Analysis")
    assert plot["v(b)"].dtype == complex
    freq = plot["frequency"].real
    assert np.allclose(freq, [1e6, 500.5e6, 1e9])
    expected = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)
    assert np.allclose(plot["v(b)"], expected, rtol=1e-9)
    assert np.allclose(plot["i(v1)"], -(1 - expected) / 1e3, rtol=1e-6)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="noise.raw: no such file"):
        read_raw(tmp_path / "noise.raw")


@pytest.mark.parametrize("name, reason", [
    ("raw_truncated.raw", r"raw_truncated.raw: truncated at point 3 of 7, variable 3"),
    ("raw_garbled.raw", r"raw_garbled.raw, line 29: '1.26552\?e-09' is not a real value"),
    ("raw_header_only.raw", r"raw_header_only.raw: truncated, ends before the Values: line"),
])
def test_bad_files_fail_clearly(cases, name, reason):
    with pytest.raises(RawFileError, match=reason):
        read_raw(cases / name)


def test_not_a_raw_file(cases):
    with pytest.raises(RawFileError, match="expected 'Title:'"):
        read_raw(cases / "series_r.s2p")


def test_missing_vector(cases):
    plot = read_plot(cases / "nf_3db.raw")
    with pytest.raises(RawFileError, match="no vector 'v\\(out\\)'"):
        plot["v(out)"]


def test_repeated_name_is_kept_out(tmp_path, cases):
    # the kit's PSP devices write two noise parts under one name
    raw = (cases / "vce_settle.raw").read_text().replace("v(d)", "v(c)")
    (tmp_path / "repeated.raw").write_text(raw)
    plot = read_plot(tmp_path / "repeated.raw")
    assert "v(c)" in plot
    assert plot["v(e2)"][1] == 0.9
    with pytest.raises(RawFileError, match="more than once"):
        plot["v(c)"]


def test_repeated_scale_fails(tmp_path, cases):
    raw = (cases / "vce_settle.raw").read_text().replace("v(c)", "time")
    (tmp_path / "repeated.raw").write_text(raw)
    with pytest.raises(RawFileError, match="scale vector 'time' is repeated"):
        read_plot(tmp_path / "repeated.raw")
