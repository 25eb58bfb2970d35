import argparse
import pathlib
import re
import sys

import numpy as np

from .errors import MeasurementError
from .rawfile import read_plot
from .report import from_environment, report

TRANSIENT = "Transient Analysis"
GROUND = ("0", "gnd")
LISTED = re.compile(r"^\s*\d+\s*:\s*(q\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.IGNORECASE)


def bipolar_terminals(listing):
    """Collector, base and emitter nodes of every bipolar device in an expanded ngspice listing."""
    listing = pathlib.Path(listing)
    if not listing.is_file():
        raise MeasurementError(f"{listing}: no such file")
    devices = {}
    for line in listing.read_text().splitlines():
        match = LISTED.match(line)
        if match:
            name, collector, base, emitter = (group.lower() for group in match.groups())
            devices[name] = (collector, base, emitter)
    if not devices:
        raise MeasurementError(f"{listing}: no bipolar device in the listing")
    return devices


def _voltage(plot, node, points):
    if node in GROUND:
        return np.zeros(1)
    return np.asarray(plot[f"v({node})"][points], dtype=float)


def collector_emitter_nodes(listing):
    """Every node that is a collector or an emitter of a bipolar device in the listing."""
    return sorted({node for collector, _, emitter in bipolar_terminals(listing).values()
                   for node in (collector, emitter) if node not in GROUND})


def vce_max(listing, raw, every=False):
    """Largest collector-emitter voltage at the last point of a transient, with its device.
    With every, the largest over every point of the transient."""
    devices = bipolar_terminals(listing)
    plot = read_plot(raw, TRANSIENT)
    if len(plot) == 0:
        raise MeasurementError(f"{raw}: the transient holds no point")
    points = slice(None) if every else slice(-1, None)
    worst = None
    for name, (collector, _, emitter) in sorted(devices.items()):
        vce = _voltage(plot, collector, points) - _voltage(plot, emitter, points)
        if not np.isfinite(vce).all():
            raise MeasurementError(f"{raw}: Vce of {name} is not finite")
        if worst is None or vce.max() > worst[0]:
            worst = (float(vce.max()), name)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.tranpost")
    parser.parse_args(argv)
    try:
        folder = from_environment("SIGNOFF_DIR")
        figures = {"vce_max_v": vce_max(folder / "netlist.lst", folder / "settle.raw")}
    except MeasurementError as error:
        return report({}, ["vce_max_v"], [str(error)], "tranpost")
    return report(figures, ["vce_max_v"], [], "tranpost", every=True)

if __name__ == "__main__":
    sys.exit(main())
