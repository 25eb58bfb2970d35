import argparse
import sys

import numpy as np

from .errors import MeasurementError
from .netlist import read_netlist
from .noise import feed_noise_share, nf_band_max
from .rawfile import read_plot
from .report import from_environment, report
from .stability import k_min, mu_min
from .sweep import band_worst
from .touchstone import read_two_port

FIGURES = ("s21_band_min_db", "s11_band_max_db", "nf_band_max_db",
           "feed_noise_share_pct", "k_min", "mu_min")
NOISE_PLOT = "Noise Spectral Density Curves"
REFERENCE = 50.0


def _db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(values))


def s_parameter_figures(path):
    network = read_two_port(path)
    if not np.allclose(network.z0, REFERENCE):
        raise MeasurementError(f"{path}: ports are not referred to {REFERENCE:g} ohm")
    freq, s = network.f, network.s
    return {
        "s21_band_min_db": band_worst(freq, _db(s[:, 1, 0]), "min"),
        "s11_band_max_db": band_worst(freq, _db(s[:, 0, 0]), "max"),
        "k_min": k_min(freq, s),
        "mu_min": mu_min(freq, s),
    }


def rf_figures(folder, load_netlist, core_path, feeds):
    """Figures of the rf testbench's Touchstone and noise files in folder, with the errors met."""
    figures, errors = {}, []
    try:
        figures.update(s_parameter_figures(folder / "rf.s2p"))
    except MeasurementError as error:
        errors.append(str(error))

    # the noise figure is kept when only the feed share fails
    try:
        plot = read_plot(folder / "noise.raw", NOISE_PLOT)
        figures["nf_band_max_db"] = nf_band_max(plot)
        share = feed_noise_share(plot, load_netlist(), core_path, feeds)
        figures["feed_noise_share_pct"] = (share.share_pct, share.frequency)
    except MeasurementError as error:
        errors.append(str(error))
    return figures, errors


def measure(core_path, feeds):
    try:
        signoff_dir = from_environment("SIGNOFF_DIR")
    except MeasurementError as error:
        return {}, [str(error)]
    return rf_figures(signoff_dir, lambda: read_netlist(from_environment("SIGNOFF_NETLIST")), core_path, feeds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.rfpost")
    parser.add_argument("--core-path", required=True)
    parser.add_argument("--feed", action="append", required=True)
    args = parser.parse_args(argv)

    figures, errors = measure(args.core_path, args.feed)
    return report(figures, FIGURES, errors, "rfpost")


if __name__ == "__main__":
    sys.exit(main())
