import argparse
import pathlib
import sys

from .errors import MeasurementError
from .netlist import read_netlist
from .noise import (BALANCE_TOLERANCE, SHARE_FREQUENCY, TOTAL, _owned, device_totals, point_near,
                    source_term)
from .rawfile import read_plot

NOISE_PLOT = "Noise Spectral Density Curves"
CORE_PATH = "xlna.xcore"
FEEDS = {"input feed": "xfeed_in", "output feed": "xfeed_out"}
COILS = {"Lg": "xlna.xlg", "Le": "xlna.xle"}
OTHER = "other"


def _net(net):
    # a flat extracted netlist keeps the schematic path with _ for each level
    return net.replace(".", "_")


def core_group(leaf):
    """The breakdown's name for a device of the core, from the nets it sits on."""
    nets = tuple(_net(net) for net in leaf.nets)
    model = (leaf.model or "").lower()
    if model.startswith("npn13g2"):
        collector, base, emitter = nets[:3]
        if base == "b1":
            return "Q1"
        if collector == "c1":
            return "Q2"
        if base == "b3":
            return "Q3"
        if collector == "c2":
            return "Q4"
    if model == "rppd":
        ends = set(nets[:2])
        if ends == {"c1", "vcc1"}:
            return "Rload1"
        if ends == {"c2", "vcc2"}:
            return "Rload2"
        if "xstage2_e3" in ends:
            return "Re3"
    return None


def breakdown(plot, netlist, core_path=CORE_PATH, frequency=SHARE_FREQUENCY):
    """Each group's share of the output noise power density, in percent, with the source's own
    term at 290 K in the denominator as in the feed share. Every device falls in one group."""
    index = point_near(plot["frequency"], frequency)
    onoise = float(plot[TOTAL][index]) ** 2
    if not onoise > 0:
        raise MeasurementError(f"{TOTAL} is zero at {plot['frequency'][index] / 1e9:.6g} GHz")
    totals = {device: float(vector[index]) ** 2 for device, vector in device_totals(plot).items()}
    if not totals:
        raise MeasurementError("the noise raw holds no per-device contributions")
    balance = sum(totals.values()) / onoise
    if abs(balance - 1) > BALANCE_TOLERANCE:
        raise MeasurementError(f"device contributions sum to {100 * balance:.3f} % of {TOTAL}^2")

    # feeds first, so that a feed's switch devices count with the feed
    owner = {}
    for group, feed in FEEDS.items():
        leaves = netlist.feed_devices(feed)
        if not leaves:
            raise MeasurementError(f"{group}: no device of the netlist sits on a net of {feed}")
        for leaf in leaves:
            owner.setdefault(leaf.path, group)
    for leaf in netlist.leaves():
        group = core_group(leaf)
        if group:
            owner.setdefault(leaf.path, group)

    shares = {}
    for device, power in totals.items():
        group = next((name for name, path in COILS.items() if _owned(device, path)), None)
        if group is None:
            group = next((name for path, name in owner.items() if _owned(device, f"{core_path}.{path}")), OTHER)
        shares[group] = shares.get(group, 0.0) + power
    missing = [name for name in ("Q1", "Q2", "Q3", "Q4", "Rload1", "Rload2", "Re3", *FEEDS, *COILS) if name not in shares]
    if missing:
        raise MeasurementError(f"no noise contribution found for {', '.join(missing)}")
    denominator = onoise + source_term(plot, index)
    return {group: 100 * power / denominator for group, power in shares.items()}, float(plot["frequency"][index])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.breakdown")
    parser.add_argument("folder", type=pathlib.Path, help="a run folder of the rf testbench")
    args = parser.parse_args(argv)
    try:
        plot = read_plot(args.folder / "noise.raw", NOISE_PLOT)
        shares, frequency = breakdown(plot, read_netlist(args.folder / "cells.spice"))
    except MeasurementError as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    print(f"output noise shares at {frequency / 1e9:.6g} GHz, source at 290 K included in the whole")
    for group, share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"{group:12s} {share:7.3f} %")
    print(f"{'source':12s} {100 - sum(shares.values()):7.3f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
