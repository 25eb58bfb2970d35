#!/usr/bin/env python3
"""Draw the datasheet's curves from the rf bench's runs, the compression sweeps at 28 GHz and the
model bench's two-tone runs."""
import argparse
import io
import pathlib
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raslna28.compression import compression, read_sweep
from raslna28.errors import MeasurementError
from raslna28.model import intercept_sides
from raslna28.modelbench import read_two_tone
from raslna28.noise import noise_figure_db
from raslna28.rawfile import read_plot
from raslna28.rfpost import NOISE_PLOT
from raslna28.sweep import BAND
from raslna28.touchstone import read_two_port

LIMITS = ROOT / "signoff" / "raslna28.limits.toml"
SPEC = ROOT / "build" / "signoff" / "raslna28" / "spec"
RF = SPEC / "rf"
MODEL = SPEC / "model" / "ss_hot" / "model_sweep.csv"
TWO_TONE = SPEC / "model" / "ss_hot" / "two_tone.csv"
EXTRACTED = ROOT / "build" / "blocks" / "lna_compression" / "ss_hot" / "compression.csv"
OUTPUT = ROOT / "doc"

GHZ = 1e9
SPAN = (10e9, 50e9)
SIZE = (6, 4)
DPI = 100
COLOURS = dict(zip(("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"),
                   ("black", "tab:blue", "tab:cyan", "tab:orange", "tab:red")))


def read_limits(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [corner["name"] for corner in table.get("corner", [])]
    rows = {row["name"]: row for row in table.get("spec", [])}
    wanted = {"s21_band": "min", "s11_band": "max", "nf_band_typ": "max", "nf_band": "max", "ip1db_model": "min"}
    limits = {}
    for name, bound in wanted.items():
        if bound not in rows.get(name, {}):
            raise MeasurementError(f"{path}: no {bound} on a row named {name}")
        limits[name] = float(rows[name][bound])
    if not corners:
        raise MeasurementError(f"{path}: no corner")
    return corners, limits


def db(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(abs(values))


def shade_band(axes):
    axes.axvspan(BAND[0] / GHZ, BAND[1] / GHZ, color="0.9", zorder=0,
                 label=f"{BAND[0] / GHZ:g} to {BAND[1] / GHZ:g} GHz")


def s_parameter_curves(folder, corners, limits):
    figure, axes = plt.subplots(figsize=SIZE)
    shade_band(axes)
    for corner in corners:
        network = read_two_port(folder / corner / "rf.s2p")
        inside = (network.f >= SPAN[0]) & (network.f <= SPAN[1])
        freq = network.f[inside] / GHZ
        s = network.s[inside]
        colour = COLOURS.get(corner)
        axes.plot(freq, db(s[:, 1, 0]), color=colour, label=corner)
        axes.plot(freq, db(s[:, 0, 0]), color=colour, linestyle="--", linewidth=1)
        axes.plot(freq, db(s[:, 1, 1]), color=colour, linestyle=":", linewidth=1)
    axes.hlines([limits["s21_band"], limits["s11_band"]], BAND[0] / GHZ, BAND[1] / GHZ, colors="tab:green",
                linewidths=2, zorder=3,
                label=f"S21 at least {limits['s21_band']:g} dB, S11 at most {limits['s11_band']:g} dB")

    # the legend names the corners, and the axis label the line styles
    axes.set_xlim(SPAN[0] / GHZ, SPAN[1] / GHZ)
    axes.set_ylim(-35, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| solid, |S11| dashed, |S22| dotted (dB)")
    axes.set_title("S-parameters, extracted core (transistors)", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    return figure


def noise_curves(folder, corners, limits):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        plot = read_plot(folder / corner / "noise.raw", NOISE_PLOT)
        axes.plot(plot["frequency"] / GHZ, noise_figure_db(plot["inoise_spectrum"]),
                  color=COLOURS.get(corner), label=corner)
    for name, text in (("nf_band_typ", "typical"), ("nf_band", "every corner")):
        axes.axhline(limits[name], color="tab:green", linewidth=2)
        axes.annotate(f"at most {limits[name]:g} dB, {text}", (BAND[0] / GHZ, limits[name]),
                      xytext=(4, 3), textcoords="offset points", fontsize=7, color="tab:green")

    axes.set_xlim(BAND[0] / GHZ, BAND[1] / GHZ)
    axes.set_ylim(0, limits["nf_band"] + 1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.set_title("Noise figure, extracted core (transistors), source at 290 K", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right", ncol=len(corners))
    return figure


def intercept_lines(axes, two_tone):
    """Each run's lower intercept, drawn as its tone and product extrapolated from the level it was read at."""
    table = read_two_tone(two_tone)
    labels = {"transistors": ("extracted core (transistors), model bench's two-tone run", "tab:blue", "s", 10),
              "model": ("model, model bench's two-tone run", "tab:purple", "D", 6)}
    for run, (text, colour, marker, size) in labels.items():
        level, powers = table[run]
        sides = intercept_sides(level, powers[:2], powers[2:])
        side = int(np.argmin(sides))
        tone = powers[side]
        iip3 = float(sides[side])
        oip3 = iip3 + tone - level
        pin = np.array([level, iip3])
        axes.plot(pin, oip3 + (pin - iip3), color=colour, linestyle="--", linewidth=1)
        axes.plot(pin, oip3 + 3 * (pin - iip3), color=colour, linestyle=":", linewidth=1)
        axes.plot(iip3, oip3, marker=marker, markersize=size, color=colour, markerfacecolor="none", linestyle="none",
                  label=f"IIP3 {iip3:.1f} dBm, {text}")
    axes.plot([], [], color="0.4", linestyle="--", linewidth=1, label="each tone of a two-tone run, extrapolated")
    axes.plot([], [], color="0.4", linestyle=":", linewidth=1, label="its neighbouring product, extrapolated")


def compression_curves(extracted, model, two_tone, limit):
    figure, axes = plt.subplots(figsize=SIZE)
    for label, sweep, colour in (("extracted core (transistors), compression testbench", extracted, "tab:blue"),
                                 ("model, model bench's sweep", model, "tab:purple")):
        pin, pout = read_sweep(sweep)
        order = np.argsort(pin)
        try:
            point = compression(pin, pout)
        except MeasurementError as error:
            raise MeasurementError(f"{sweep}: {error}") from None
        axes.plot(pin[order], pout[order], color=colour, marker=".", label=f"28 GHz tone, {label}")
        axes.plot(point.ip1db_dbm, point.op1db_dbm, marker="o", markersize=8, color=colour,
                  markerfacecolor="none")
        axes.annotate(f"P1dB {point.ip1db_dbm:.1f} dBm in", (point.ip1db_dbm, point.op1db_dbm),
                      xytext=(6, -12), textcoords="offset points", fontsize=7, color=colour)
    intercept_lines(axes, two_tone)
    axes.axvline(limit, color="tab:green", linewidth=2)
    axes.annotate(f"input P1dB at least {limit:g} dBm, model", (limit, 0), xycoords=("data", "axes fraction"),
                  xytext=(-4, 6), textcoords="offset points", rotation=90, ha="right", fontsize=7,
                  color="tab:green")

    # the products of the two-tone runs lie near -110 dBm, far below the rest
    axes.set_ylim(-60, 35)
    axes.set_xlabel("input power, each tone of a two-tone run (dBm)")
    axes.set_ylabel("output power (dBm)")
    axes.set_title("Compression and two-tone IIP3 at 28 GHz, ss_hot", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="upper left")
    return figure


def save(figure, path):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)

    # a palette of 256 colours keeps each file near a third of its size
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rf", type=pathlib.Path, default=RF,
                        help="the rf bench's folder, with rf.s2p and noise.raw under each corner")
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED,
                        help="compression sweep of the extracted core at ss_hot")
    parser.add_argument("--model", type=pathlib.Path, default=MODEL,
                        help="compression sweep of the model at ss_hot")
    parser.add_argument("--two-tone", type=pathlib.Path, default=TWO_TONE,
                        help="two-tone table of the model bench at ss_hot, transistors and model")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT, help="folder of the PNGs")
    args = parser.parse_args(argv)

    try:
        corners, limits = read_limits()
    except (OSError, KeyError, ValueError, MeasurementError) as error:
        sys.exit(f"curves: {error}")

    # every input is looked for before any curve is drawn
    inputs = [args.rf / corner / name for corner in corners for name in ("rf.s2p", "noise.raw")]
    inputs += [args.extracted, args.model, args.two_tone]
    missing = [str(path) for path in inputs if not path.is_file()]
    if missing:
        sys.exit("curves: missing " + ", ".join(missing))
    if not args.output.is_dir():
        sys.exit(f"curves: no folder {args.output}")

    # nothing is written unless every curve could be drawn
    try:
        figures = {
            "s_parameters": s_parameter_curves(args.rf, corners, limits),
            "noise": noise_curves(args.rf, corners, limits),
            "compression": compression_curves(args.extracted, args.model, args.two_tone, limits["ip1db_model"]),
        }
    except MeasurementError as error:
        sys.exit(f"curves: {error}")
    for name, figure in figures.items():
        path = args.output / f"curves_{name}.png"
        save(figure, path)
        print(path)


if __name__ == "__main__":
    main()
