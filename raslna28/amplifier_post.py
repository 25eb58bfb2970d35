import argparse
import pathlib
import re
import sys

from .errors import MeasurementError
from .netlist import read_netlist
from .report import from_environment, report
from .rfpost import rf_figures
from .tranpost import vce_max

FIGURES = ("s21_band_min_db", "s11_band_max_db", "nf_band_max_db",
           "feed_noise_share_pct", "k_min", "mu_min", "vce_max_v")
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)


def core_netlist(top, folder):
    """Write the top file and every file that it includes, one level after another, into one netlist."""
    top = pathlib.Path(top)
    if not top.is_file():
        raise MeasurementError(f"{top}: no such file")
    texts, queue, seen = [], [top.resolve()], set()
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: included but missing")
        text = path.read_text()
        texts.append(text)
        queue.extend((path.parent / name).resolve() for name in INCLUDE.findall(text))
    combined = pathlib.Path(folder) / "core.spice"
    combined.write_text("\n".join(texts))
    return read_netlist(combined)


def measure(folder, core, core_path, feeds):
    folder = pathlib.Path(folder)
    figures, errors = rf_figures(folder, lambda: core_netlist(core, folder), core_path, feeds)
    try:
        figures["vce_max_v"] = vce_max(folder / "netlist.lst", folder / "settle.raw")
    except MeasurementError as error:
        errors.append(str(error))
    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.amplifier_post")
    parser.add_argument("--core", required=True, help="netlist of the core, read with the files it includes")
    parser.add_argument("--core-path", required=True)
    parser.add_argument("--feed", action="append", required=True)
    args = parser.parse_args(argv)

    try:
        folder = from_environment("BLOCK_DIR")
    except MeasurementError as error:
        return report({}, FIGURES, [str(error)], "amplifier_post")
    figures, errors = measure(folder, args.core, args.core_path, args.feed)

    return report(figures, FIGURES, errors, "amplifier_post", every=True)

if __name__ == "__main__":
    sys.exit(main())
