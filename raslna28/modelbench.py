import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

from .compression import compression
from .errors import MeasurementError
from .fingers import merge_fingers
from .model import (Parameters, band_pass, fit_band_pass, fit_nonlinearity, input_intercept, intercept_sides,
                    third_order_level)
from .noise import nf_band_max, noise_figure_db, point_near
from .rawfile import read_plot
from .report import from_environment, report
from .tone import dbm, peak_volts, phasors, two_tone
from .touchstone import read_two_port
from .tranpost import collector_emitter_nodes, vce_max

FIGURES = ("ip1db_dbm", "iip3_dbm", "iip3_transistor_dbm", "iip3_error_db", "s21_error_db", "vce_compression_v")
ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "lna.osdi"

CENTRE = 28e9
NOISE_PLOT = "Noise Spectral Density Curves"

# transistor tone levels: a small-signal reference, then 2 dB steps across every corner's 1 dB point
TONE_LEVELS = (-40.0, -27.0, -25.0, -23.0, -21.0, -19.0, -17.0)
TONE_WINDOW = (1.2e-9, 3.2e-9)
HEADROOM_STEP = 0.125e-12

# two tones around 28 GHz on the transistors and the model. The intercept is read at the first
# level whose products rise 3 dB a dB to the next one down. On the extracted core they rose 3.00
# to 3.03 dB a dB from -55 to -50 dBm at every corner, while at -35 dBm compression pulled the
# intercept 0.4 to 0.7 dB lower (tt, ss_cold, ff_cold). With the output stage's degeneration
# left out the products rose only 2.71 dB a dB from -55 to -50 dBm at ss_hot, and 3.03 from -60
# to -55 dBm, hence the third level.
TWO_TONES = (27.5e9, 28.5e9)
TWO_TONE_LEVELS = (-50.0, -55.0, -60.0)
TWO_TONE_WINDOW = (1.2e-9, 3.2e-9)
HEADROOM_STEP = 0.125e-12

# model power sweep
SWEEP_LEVELS = tuple(float(level) for level in np.arange(-40.0, 0.01, 0.5))
SWEEP_WINDOW = (1e-9, 2e-9)
MODEL_STEP = 0.25e-12

TOKEN = re.compile(r"@[a-z]+@")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


def run_ngspice(deck, folder, outputs):
    """Run one deck in folder; the outputs it must write are removed first."""
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise MeasurementError(f"{deck.name} failed ({detail}), see {log}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasurementError(f"{deck.name} wrote no {', '.join(missing)}, see {log}")


def write_deck(template, folder, tokens):
    text = template.read_text()
    for token, value in tokens.items():
        text = text.replace(f"@{token}@", str(value))
    left = TOKEN.search(text)
    if left:
        raise MeasurementError(f"{template.name} keeps the token {left.group(0)}, which was not filled")
    deck = folder / template.name
    deck.write_text(text)
    return deck


# transistor runs

def merged_netlist(netlist, folder):
    """A copy of the netlist with its MOS fingers merged, which the runs here include. The core's
    switches hold still through a tone, and each extracted finger would cost a model evaluation
    at every 0.125 ps step."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error.strerror}") from None
    merged = folder / "cells_merged.spice"
    merged.write_text(merge_fingers(text))
    return merged


def levels_token(levels):
    return " ".join(f"{level:g}" for level in levels)


def amplifier_runs(folder, header, netlist, merged):
    """The small-signal runs on the netlist as given, the tones on its merged copy."""
    tokens = {"header": header, "netlist": netlist, "levels": levels_token(TONE_LEVELS)}
    small = write_deck(DECKS / "amplifier_small.sp", folder, tokens)
    run_ngspice(small, folder, ["amplifier.s2p", "amplifier_noise.raw"])
    tokens["netlist"] = merged
    tone = write_deck(DECKS / "amplifier_tone.sp", folder, tokens)
    run_ngspice(tone, folder, [tone_file(level) for level in TONE_LEVELS] + ["amplifier.lst"])
    tokens["levels"] = levels_token(TWO_TONE_LEVELS)
    pair = write_deck(DECKS / "amplifier_two_tone.sp", folder, tokens)
    run_ngspice(pair, folder, [two_tone_file(level) for level in TWO_TONE_LEVELS])


def headroom_level(ip1db_dbm, levels=TONE_LEVELS[1:]):
    """The compressing tone level nearest the 1 dB point, the higher one on a tie."""
    return min(levels, key=lambda level: (abs(level - ip1db_dbm), -level))


def headroom_run(folder, header, netlist, level):
    """Largest Vce of any npn13G2, with its device, over the settled window of a tone at level.
    Only the collectors and emitters listed by the tone run are saved, because every node over
    16000 points would be hundreds of megabytes."""
    listing = folder / "amplifier.lst"
    saves = " ".join(f"v({node})" for node in collector_emitter_nodes(listing))
    control = [f"save {saves}", f"tran {HEADROOM_STEP!r} {TONE_WINDOW[1]!r} {TONE_WINDOW[0]!r} {HEADROOM_STEP!r}",
               "set filetype=ascii", "write amplifier_headroom.raw"]
    tokens = {"header": header, "netlist": netlist, "level": f"{level:g}", "control": "\n".join(control)}
    deck = write_deck(DECKS / "amplifier_headroom.sp", folder, tokens)
    run_ngspice(deck, folder, ["amplifier_headroom.raw"])
    return vce_max(listing, folder / "amplifier_headroom.raw", every=True)


def transistor_s21(folder):
    network = read_two_port(folder / "amplifier.s2p")
    if not np.allclose(network.z0, 50.0):
        raise MeasurementError("amplifier.s2p is not referred to 50 ohm")
    return network.f, network.s[:, 1, 0]


def tone_file(level):
    return f"amplifier_tone_{level:g}.raw"


def transistor_tones(folder):
    amplitudes = []
    for level in TONE_LEVELS:
        plot = read_plot(folder / tone_file(level))
        amplitudes.append(abs(phasors(plot["time"], plot["out"], [CENTRE], *TONE_WINDOW)[0]))
    return np.array(amplitudes)


def two_tone_file(level):
    return f"amplifier_two_tone_{level:g}.raw"


def transistor_two_tone(folder):
    """Tones and products in dBm, a row for each level of TWO_TONE_LEVELS."""
    rows = []
    for level in TWO_TONE_LEVELS:
        plot = read_plot(folder / two_tone_file(level))
        rows.append(two_tone(plot["time"], plot["out"], *TWO_TONES, *TWO_TONE_WINDOW))
    return np.array(rows)


def transistor_intercept(powers, read):
    """Two-tone intercept on each side at the level of index read."""
    return intercept_sides(TWO_TONE_LEVELS[read], powers[read, :2], powers[read, 2:])


def fit(folder):
    """Model parameters from the transistor runs in folder.

    Returns the parameters, the transistors' S21, their tones and products at each two-tone
    level, the index of the level the intercept is read at, and notes on the fit.
    """
    freq, s21 = transistor_s21(folder)
    band, band_error = fit_band_pass(freq, s21)
    nf_db, nf_freq = nf_band_max(read_plot(folder / "amplifier_noise.raw", NOISE_PLOT))

    powers = transistor_two_tone(folder)
    read, slopes = third_order_level(TWO_TONE_LEVELS, powers[:, 2:])
    sides = transistor_intercept(powers, read)
    products = (2 * TWO_TONES[0] - TWO_TONES[1], 2 * TWO_TONES[1] - TWO_TONES[0])
    gains = np.abs(band_pass([*TWO_TONES, CENTRE], *band))
    nonlinearity = fit_nonlinearity(sides.min(), gains[:2], TONE_LEVELS, transistor_tones(folder), gains[2])
    level, lower = TWO_TONE_LEVELS[read], TWO_TONE_LEVELS[read + 1]

    parameters = Parameters(*band, nf_db=nf_db, c3=nonlinearity.c3, c5=nonlinearity.c5)
    notes = [f"band-pass fit within {band_error:.3f} dB over the band",
             f"noise figure sized from the band's worst, {nf_db:.3f} dB at {nf_freq / 1e9:.6g} GHz",
             f"transistors' two-tone intercept at {level:g} dBm {sides[0]:.3f} dBm from the product at "
             f"{products[0] / 1e9:g} GHz and {sides[1]:.3f} dBm from the one at {products[1] / 1e9:g} GHz, which rise "
             f"{slopes[0]:.3f} and {slopes[1]:.3f} dB a dB from {lower:g} dBm",
             f"transistors' 1 dB point {nonlinearity.ip1db_dbm:.3f} dBm from the tone levels",
             f"model gain within {nonlinearity.residual_db:.3f} dB of the tone's up to the first level past its 1 dB point"]
    return parameters, (freq, s21), powers, read, notes, nonlinearity.ip1db_dbm


# model runs

def _model_deck(title, parameters, body, control):
    lines = [title, parameters.card(), *body, ".control", f"pre_osdi {OSDI}", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _model_copy(index, sources):
    """One model between a source and a load; several sources sit in series."""
    nodes = ["0"] + [f"source{index}_{count}" for count in range(1, len(sources) + 1)]
    lines = [f"vsource{index}_{count} {nodes[count]} {nodes[count - 1]} {source}"
             for count, source in enumerate(sources, 1)]
    return lines + [f"rsource{index} {nodes[-1]} in{index} 50 noisy=0",
                    f"nlna{index} in{index} out{index} 0 lnamodel",
                    f"rload{index} out{index} 0 50 noisy=0"]


def model_small(folder, parameters):
    deck = folder / "model_small.sp"
    body = _model_copy(1, ["dc 0 ac 1"])
    control = ["ac lin 3 27.9e9 28.1e9", "let s21 = 2*v(out1)", "set filetype=ascii", "write model_ac.raw s21",
               "noise v(out1) vsource1_1 lin 3 27.9e9 28.1e9 1", "setplot noise1", "write model_noise.raw inoise_spectrum"]
    deck.write_text(_model_deck("raslna28 model: small signal around 28 GHz", parameters, body, control))
    run_ngspice(deck, folder, ["model_ac.raw", "model_noise.raw"])
    plot = read_plot(folder / "model_ac.raw")
    noise = read_plot(folder / "model_noise.raw", NOISE_PLOT)
    return plot["frequency"].real, plot["s21"], noise_figure_db(noise["inoise_spectrum"])


def _tran(folder, name, title, parameters, sources, window):
    deck = folder / f"{name}.sp"
    body = [line for index, source in enumerate(sources, 1) for line in _model_copy(index, source)]
    # the first point kept lies a little past tstart, so the run keeps a few steps more than the window
    control = [f"tran {MODEL_STEP!r} {window[1]!r} {window[0] - 10 * MODEL_STEP!r} {MODEL_STEP!r}", "set filetype=ascii",
               f"write {name}.raw " + " ".join(f"v(out{index})" for index in range(1, len(sources) + 1))]
    deck.write_text(_model_deck(title, parameters, body, control))
    run_ngspice(deck, folder, [f"{name}.raw"])
    plot = read_plot(folder / f"{name}.raw")
    return plot["time"], [plot[f"v(out{index})"] for index in range(1, len(sources) + 1)]


def model_sweep(folder, parameters):
    """Output power of the model at 28 GHz for every level of SWEEP_LEVELS."""
    sources = [[f"dc 0 sin(0 {2 * peak_volts(level):.10g} {CENTRE:.10g} 0)"] for level in SWEEP_LEVELS]
    time, outputs = _tran(folder, "model_sweep", "raslna28 model: 28 GHz power sweep", parameters, sources,
                          SWEEP_WINDOW)
    amplitudes = np.array([abs(phasors(time, output, [CENTRE], *SWEEP_WINDOW)[0]) for output in outputs])
    return np.array(SWEEP_LEVELS), dbm(amplitudes)


def model_two_tone(folder, parameters, level):
    """Each tone's output and the two third-order products with each tone at level, in dBm."""
    emf = 2 * peak_volts(level)
    source = [f"dc 0 sin(0 {emf:.10g} {tone:.10g} 0)" for tone in TWO_TONES]
    time, outputs = _tran(folder, "model_two_tone", "raslna28 model: two tones at 28 GHz", parameters, [source],
                          TWO_TONE_WINDOW)
    return two_tone(time, outputs[0], *TWO_TONES, *TWO_TONE_WINDOW)


TWO_TONE_COLUMNS = ("run", "pin_dbm", "tone_low_dbm", "tone_high_dbm", "product_low_dbm", "product_high_dbm")
TWO_TONE_RUNS = ("transistors", "model")


def write_two_tone(path, transistors, read, model):
    """The transistors' rows, the level their intercept is read at first, then the model's."""
    order = [read] + [index for index in range(len(TWO_TONE_LEVELS)) if index != read]
    rows = [("transistors", TWO_TONE_LEVELS[index], transistors[index]) for index in order]
    rows.append(("model", TWO_TONE_LEVELS[read], model))
    path.write_text(",".join(TWO_TONE_COLUMNS) + "\n" + "".join(
        f"{run},{level:g}," + ",".join(f"{power:.4f}" for power in powers) + "\n" for run, level, powers in rows))


def read_two_tone(path):
    """The two-tone table of the bench's run folder: for each run, the level its intercept is
    read at, which is its first row, and the tones and products there in dBm."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(name.strip() for name in lines[0].split(",")) != TWO_TONE_COLUMNS:
        raise MeasurementError(f"{path}: the header is not {','.join(TWO_TONE_COLUMNS)}")
    table = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(TWO_TONE_COLUMNS) or fields[0] not in TWO_TONE_RUNS:
            raise MeasurementError(f"{path}, line {number}: unreadable row {line}")
        try:
            values = np.array([float(field) for field in fields[1:]])
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: unreadable number in {line}") from None
        if not np.isfinite(values).all():
            raise MeasurementError(f"{path}, line {number}: a value is not finite")
        table.setdefault(fields[0], (float(values[0]), values[1:]))
    missing = [run for run in TWO_TONE_RUNS if run not in table]
    if missing:
        raise MeasurementError(f"{path}: no row of {', '.join(missing)}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.modelbench")
    parser.parse_args(argv)
    figures, errors = {}, []
    try:
        folder = from_environment("SIGNOFF_DIR")
        header, netlist = from_environment("SIGNOFF_HEADER"), from_environment("SIGNOFF_NETLIST")
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI} is missing; make builds it from model/lna.va")

        merged = merged_netlist(netlist, folder)
        amplifier_runs(folder, header, netlist, merged)
        parameters, (freq, s21), transistor_powers, read, notes, ip1db_transistors = fit(folder)
        for note in notes:
            print(f"* {note}")
        print(f"* {parameters.card()}")

        level = headroom_level(ip1db_transistors)
        vce, device = headroom_run(folder, header, merged, level)
        figures["vce_compression_v"] = (vce, f"{device} with a {level:g} dBm tone")

        model_freq, model_s21, model_nf = model_small(folder, parameters)
        centre = point_near(freq, CENTRE)
        model_centre = point_near(model_freq, CENTRE)
        error = abs(20 * np.log10(abs(model_s21[model_centre])) - 20 * np.log10(abs(s21[centre])))
        figures["s21_error_db"] = (float(error), CENTRE)
        print(f"* model noise figure {model_nf[model_centre]:.3f} dB at 28 GHz, given {parameters.nf_db:.3f} dB")

        levels, output = model_sweep(folder, parameters)
        figures["ip1db_dbm"] = (compression(levels, output).ip1db_dbm, CENTRE)
        (folder / "model_sweep.csv").write_text(
            "pin_dbm,pout_dbm\n" + "".join(f"{level:g},{power:.4f}\n" for level, power in zip(levels, output)))

        model_powers = model_two_tone(folder, parameters, TWO_TONE_LEVELS[read])
        model_iip3 = input_intercept(TWO_TONE_LEVELS[read], model_powers[:2], model_powers[2:])
        figures["iip3_dbm"] = (model_iip3, CENTRE)
        transistor_iip3 = float(transistor_intercept(transistor_powers, read).min())
        figures["iip3_transistor_dbm"] = (transistor_iip3, CENTRE)
        figures["iip3_error_db"] = (abs(model_iip3 - transistor_iip3), CENTRE)
        write_two_tone(folder / "two_tone.csv", transistor_powers, read, model_powers)
    except MeasurementError as error:
        errors.append(str(error))
    return report(figures, FIGURES, errors, "modelbench", every=True)


if __name__ == "__main__":
    sys.exit(main())
