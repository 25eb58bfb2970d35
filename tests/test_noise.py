import math

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from raslna28.errors import MeasurementError
from raslna28.netlist import read_netlist
from raslna28.noise import (device_totals, feed_noise_share, nf_band_max, noise_factor, noise_figure_db,
                            point_near, source_term)
from raslna28.rawfile import RawPlot, read_plot

FEEDS = ["xfeed_in", "xfeed_out"]


def share(cases, netlist, raw, feeds=FEEDS):
    return feed_noise_share(read_plot(cases / raw), read_netlist(cases / netlist), "xlna.xcore", feeds)


def test_noise_figure_from_added_input_noise():
    # F = 1 + vin^2/(4 k 290 K 50 ohm), with the source silent
    reference = 4 * BOLTZMANN * 290 * 50
    assert noise_figure_db(math.sqrt(reference)) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(math.sqrt(3 * reference)) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db(0.0) == pytest.approx(0.0, abs=1e-12)
    assert noise_factor(math.sqrt(0.5 * reference)) == pytest.approx(1.5, abs=1e-12)


def test_negative_noise_density_fails():
    with pytest.raises(MeasurementError, match="negative input noise density"):
        noise_figure_db(np.array([1e-9, -1e-9]))


def test_band_noise_figure_worst_at_the_high_edge(cases):
    # F is 1.9 at 26 GHz, at most 1.8 inside, 2 at the 30 GHz edge, and 5 and 4 just outside the band
    value, where = nf_band_max(read_plot(cases / "nf_3db.raw"))
    assert value == pytest.approx(10 * math.log10(2), abs=1e-9)
    assert where == 30e9


def test_band_noise_figure_worst_at_the_low_edge(cases):
    # points in falling frequency: F is 2.2 at 30 GHz, 2.4 inside, 2.5 at 26 GHz, 6 just below the band
    value, where = nf_band_max(read_plot(cases / "nf_low_edge.raw"))
    assert value == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert where == 26e9


def test_noise_figure_without_input_noise_fails(cases):
    with pytest.raises(MeasurementError, match="no vector 'inoise_spectrum'"):
        nf_band_max(read_plot(cases / "nf_no_inoise.raw"))


def test_garbled_noise_raw_fails(cases):
    with pytest.raises(MeasurementError, match="not a real value"):
        nf_band_max(read_plot(cases / "raw_garbled.raw"))


def test_source_term():
    # |H|^2 = onoise^2/inoise^2 = 4, so the source's term is 4 k 290 K 50 ohm times 4
    plot = RawPlot("t", "Noise Spectral Density Curves", "real", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                   ["frequency", "voltage-density", "voltage-density"],
                   {"frequency": np.array([28e9]), "inoise_spectrum": np.array([1e-9]),
                    "onoise_spectrum": np.array([2e-9])})
    assert source_term(plot, 0) == pytest.approx(16 * BOLTZMANN * 290 * 50, rel=1e-12)
    plot.data["inoise_spectrum"] = np.array([0.0])
    with pytest.raises(MeasurementError, match="inoise_spectrum is zero at 28 GHz"):
        source_term(plot, 0)


def test_point_near_28ghz():
    freq = np.array([30e9, 28.0009e9, 26e9])
    assert point_near(freq, 28e9) == 1
    with pytest.raises(MeasurementError, match="no point within 1 MHz of 28 GHz"):
        point_near(np.array([26e9, 28.0011e9, 30e9]), 28e9)


def test_device_totals_are_not_parts(cases):
    totals = device_totals(read_plot(cases / "feed_hier.raw"))
    assert "n.xlna.xcore.xfeed_in.xrb.nr1" in totals
    assert not any(name.endswith(("thermal noise", "_thermal", "_ic")) for name in totals)
    assert len(totals) == 17


def test_hierarchical_share(cases):
    # at 28 GHz, in units of 1e-20 V^2/Hz, the devices make 104 and the source's own term is 96;
    # xfeed_in makes 4 (xrb) + 1 + 1 (xqm) + 1 (xdec) + 1 (xmir.xre) = 8 and xfeed_out 4 + 1 + 1 + 1 = 7;
    # xrt touches only the feed's ports and xfeed_in2 sits beside the feeds, so neither counts
    result = share(cases, "feed_hier.spice", "feed_hier.raw")
    assert result.share_pct == pytest.approx(100 * 15 / 200, abs=1e-9)
    assert result.source == pytest.approx(96e-20, rel=1e-9)
    assert result.frequency == 28e9
    assert "n.xlna.xcore.xfeed_in.xrt.nr1" not in result.devices
    assert "n.xlna.xcore.xfeed_in2.nr1" not in result.devices
    assert "n.xlna.xcore.xfeed_in.xmir.xre.nr1" in result.devices
    assert len(result.devices) == 9


def test_one_feed(cases):
    assert share(cases, "feed_hier.spice", "feed_hier.raw", ["xfeed_in"]).share_pct == pytest.approx(800 / 200, abs=1e-9)


def test_flat_extracted_share(cases):
    # devices 93 and source 107, feed nets reach xr4 (4), xq5 (1), xc6 (1), xr7 (1), xr9 (4) and xc10 (1)
    result = share(cases, "feed_flat.spice", "feed_flat.raw")
    assert result.share_pct == pytest.approx(100 * 12 / 200, abs=1e-9)
    assert sorted(device.split(".")[3] for device in result.devices) == ["xc10", "xc6", "xq5", "xr4", "xr7", "xr9"]


def test_no_feed_nets_fails(cases):
    with pytest.raises(MeasurementError, match="feed xfeed_in: no device"):
        share(cases, "feed_none.spice", "feed_hier.raw")


def test_unknown_feed_fails(cases):
    with pytest.raises(MeasurementError, match="feed xfeed_mid: no device"):
        share(cases, "feed_hier.spice", "feed_hier.raw", ["xfeed_in", "xfeed_mid"])


def test_totals_short_of_output_fail(cases):
    # onoise_spectrum^2 is 2 % above the sum of the device totals
    with pytest.raises(MeasurementError, match="sum to 98.039 % of onoise_spectrum"):
        share(cases, "feed_hier.spice", "feed_imbalance.raw")


def test_totals_within_one_percent_pass(cases):
    # the output total and the source's term both carry the 0.9 %
    result = share(cases, "feed_hier.spice", "feed_balance_edge.raw")
    assert result.share_pct == pytest.approx(100 * 15 / (200 * 1.009), abs=1e-9)


def test_no_28ghz_point_fails(cases):
    with pytest.raises(MeasurementError, match="no point within 1 MHz of 28 GHz"):
        share(cases, "feed_hier.spice", "feed_off_28g.raw")


def test_raw_of_another_netlist_fails(cases):
    with pytest.raises(MeasurementError, match="xlna.xcore.xfeed_in.xrb has no noise contribution"):
        share(cases, "feed_hier.spice", "feed_flat.raw")


def test_wrong_core_path_fails(cases):
    plot = read_plot(cases / "feed_hier.raw")
    with pytest.raises(MeasurementError, match="no noise contribution under xlna.xamp"):
        feed_noise_share(plot, read_netlist(cases / "feed_hier.spice"), "xlna.xamp", FEEDS)


def test_raw_without_device_contributions_fails(cases):
    # ngspice writes per-device vectors only when .noise is given points per summary
    with pytest.raises(MeasurementError, match="no per-device contributions"):
        share(cases, "feed_hier.spice", "noise_summary_only.raw")


def test_share_on_ngspice_output(cases, blockrun):
    # the hierarchical netlist above, simulated at the typical corner
    plot = read_plot(blockrun("feed_noise.sp") / "noise.raw")
    result = feed_noise_share(plot, read_netlist(cases / "feed_hier.spice"), "xlna.xcore", FEEDS)
    expected = [f"{letter}.xlna.xcore.{feed}.{device}" for feed in FEEDS for letter, device in [
        ("n", "xrb.nr1"), ("q", "xqm.qnpn13g2"), ("r", "xqm.rsub"), ("r", "xqm.rt"),
        ("r", "xdec.r1"), ("n", "xmir.xre.nr1")]]
    assert sorted(result.devices) == sorted(expected)
    index = list(plot["frequency"]).index(28e9)
    power = sum(plot[f"onoise_{device}"][index] ** 2 for device in expected)
    onoise, inoise = plot["onoise_spectrum"][index] ** 2, plot["inoise_spectrum"][index] ** 2
    source = 4 * BOLTZMANN * 290 * 50 * onoise / inoise
    assert result.source == pytest.approx(source, rel=1e-12)
    assert result.share_pct == pytest.approx(100 * power / (onoise + source), rel=1e-12)
    assert result.balance == pytest.approx(1.0, abs=1e-6)
    assert "onoise_rs" not in plot.names
