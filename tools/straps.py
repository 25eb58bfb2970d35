#!/usr/bin/env python3
"""Estimated ground and strap inductances on a copy of the extracted lna_core, with K and mu at every corner."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from raslna28.errors import MeasurementError
from raslna28.rfpost import s_parameter_figures
from raslna28.straps import Split, Strap, bar_inductance, solver_trouble, split_netlist

CONFIG = "signoff/lna_core.toml"
EXTRACTED = ROOT / "build" / "extracted" / "lna_core.spice"
FOLDER = ROOT / "build" / "straps"
DECK = ROOT / "benches" / "straps.sp"
COPY_INCLUDE = ".include build/straps/lna_core.spice"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
ITF = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
ITF_LINE = re.compile(r"^\s*(CONDUCTOR|DIELECTRIC)\s+(\S+)\s*\{[^}]*THICKNESS\s*=\s*([0-9.eE+-]+)")


def bar(layer, length, width):
    return ("bar", layer, length, width)


def stack(lower, upper, width):
    return ("stack", (lower, upper), None, width)


# drawn straps: the two nets joined, then the segments in series (layer, length and width in um),
# with x and y in um as in layout/lna_core.py, where Y = 320
STRAPS = {
    # ground bus under the rf row, Metal3 from the input feed's Re at x 68.3 to Re3's ground via at x 148.5
    "ground_between": ("gnd_in", "gnd_out", [bar("Metal3", 80.2, 4.0)]),
    # the same bus on to its via at x 412, then the Metal5 tab into the right riser
    "ground_out": ("gnd_out", "vss", [bar("Metal3", 263.5, 4.0), stack("Metal3", "Metal5", 1.0),
                                      bar("Metal5", 2.5, 1.0)]),
    # the bus from x 68.3 back to its via at x 8, then the Metal5 tab into the left riser
    "ground_in": ("gnd_in", "vss", [bar("Metal3", 60.3, 4.0), stack("Metal3", "Metal5", 1.0),
                                    bar("Metal5", 2.5, 1.0)]),
    # across the cas1 plate's Metal5 (x 13.9 to 48.3), then the tab at y 328 to 332 into the left riser
    "cas1_ground": ("vss_cas1", "vss", [bar("Metal5", 34.4, 34.4), bar("Metal5", 7.9, 4.0)]),
    # Metal5 strip at x 101.9 to 106.4, from the middle of the cas2 plate's edge at y 341.3 up to
    # the top sheet at y 381.4
    "cas2_ground": ("vss_cas2", "vss", [bar("Metal5", 40.1, 4.5)]),
    # Metal1 from Q2's base strip at x 52.6 to x 49, one-cut stack, TopMetal1 to the plate at x 47.7
    "cas1": ("cas1", "cas1_plate", [bar("Metal1", 3.6, 0.48), stack("Metal1", "TopMetal1", 0.19),
                                    bar("TopMetal1", 1.3, 2.0)]),
    # Metal1 from Q4's base strip at x 144.25 to x 141.0, one-cut stack, TopMetal1 to the plate at x 139.7
    "cas2": ("cas2", "cas2_plate", [bar("Metal1", 3.2, 0.48), stack("Metal1", "TopMetal1", 0.19),
                                    bar("TopMetal1", 1.3, 2.0)]),
    # Rload1's end up TopMetal1 at x 55.9 to Cb1's plate at y 381.9, where Lc1 lands
    "vcc1": ("vcc1", "vcc1_load", [bar("TopMetal1", 45.9, 2.0)]),
    # Rload2's end up TopMetal1 at x 148.0 to Cb2's plate at y 381.9, where Lc2 lands
    "vcc2": ("vcc2", "vcc2_load", [bar("TopMetal1", 45.9, 2.0)]),
    # signal path: TopMetal1 from Q2's collector landing to Cis's top plate
    "c1_cis": ("c1", "c1_cis", [bar("TopMetal1", 50.0, 2.0)]),
    # Metal5 from Cis's bottom plate to Q3's base strip
    "b3_cis": ("b3", "b3_cis", [bar("Metal5", 49.0, 1.0)]),
    # Metal5 from Q1's base strips down to Cin's bottom plate
    "b1_cin": ("b1", "b1_cin", [bar("Metal5", 23.0, 1.0)]),
    # TopMetal1 from Q4's collector landing to Cout's top plate
    "c2_cout": ("c2", "c2_cout", [bar("TopMetal1", 42.0, 2.0)]),
    # TopMetal2 bus at y 446 to 456, from the vcc label at x 10 to the middle of XMhead1's twelve
    # source stacks at x 27.8 to 82.6
    "bus1": ("vcc", "vcc_bus1", [bar("TopMetal2", 45.2, 10.0)]),
    # the bus on to the middle of XMhead2's source stacks at x 102.8 to 157.6
    "bus2": ("vcc_bus1", "vcc_bus2", [bar("TopMetal2", 75.0, 10.0)]),
    # the bus on to Rdamp's vias around x 265, whose far end lies on Cd's top plate
    "decoupling": ("vcc_bus2", "vcc_damp", [bar("TopMetal2", 134.8, 10.0)]),
}

INPUT_NETS = ("b1", "e1", "c1", "xstage1_", "xfeed_in_")
OUTPUT_NETS = ("b3", "c2", "out", "xstage2_", "xfeed_out_")
BIAS_NETS = ("vss", "vcc", "xcascode_")


def on(net, names):
    """A net named in names, or under one of them that ends in _."""
    return any(net == name or (name.endswith("_") and net.startswith(name)) for name in names)


def touches(device, names):
    return any(on(net, names) for net in device.signal_nets)


def only(device, net, names):
    """Every signal terminal of the device off net lies on names."""
    return all(on(other, names) for other in device.signal_nets if other != net)


# each group is chosen by the devices' other nets. Substrate terminals count with their device,
# and the MIMs' bottom plates are the Metal5 sheets, so no MIM joins a stage's ground.
SPLITS = [
    # input stage ground: the bus at x 14 to 102, under Q1's halves, Q2, Rload1 and the input feed
    Split("vss", "gnd_in", lambda device: device.model != "cap_cmim" and touches(device, INPUT_NETS)),
    # output stage ground: the bus at x 112 to 211, under Q3, Q4, Rload2, Rout and the output feed
    Split("vss", "gnd_out", lambda device: device.model != "cap_cmim" and touches(device, OUTPUT_NETS)),

    # cascode base plates: their MIMs' bottom plates, then their top plates with the bias divider
    Split("vss", "vss_cas1", lambda device: device.model == "cap_cmim" and "cas1" in device.nets),
    Split("vss", "vss_cas2", lambda device: device.model == "cap_cmim" and "cas2" in device.nets),
    Split("cas1", "cas1_plate", lambda device: only(device, "cas1", BIAS_NETS)),
    Split("cas2", "cas2_plate", lambda device: only(device, "cas2", BIAS_NETS)),

    # coil returns: each coil lands on its bypass, and only the load rppd lies across the strap
    Split("vcc1", "vcc1_load", lambda device: device.model != "cap_cmim" and only(device, "vcc1", ("c1", "vss"))),
    Split("vcc2", "vcc2_load", lambda device: device.model != "cap_cmim" and only(device, "vcc2", ("c2", "vss"))),

    # signal path: the coupling capacitors at the far ends of their lines
    Split("c1", "c1_cis", lambda device: device.model == "cap_cmim" and "b3" in device.nets),
    Split("b3", "b3_cis", lambda device: device.model == "cap_cmim"),
    Split("b1", "b1_cin", lambda device: device.model == "cap_cmim" and "in" in device.nets),
    Split("c2", "c2_cout", lambda device: device.model == "cap_cmim" and "out" in device.nets),

    # supply bus taps: each header's sources and n-well, then Rdamp. The divider cuts, the feeds,
    # control and the charge mirrors hang on the Metal4 lines down the two edges, which stay on vcc.
    Split("vcc", "vcc_bus1", lambda device: only(device, "vcc", ("vcc1", "head1"))),
    Split("vcc", "vcc_bus2", lambda device: only(device, "vcc", ("vcc2", "head2"))),
    Split("vcc", "vcc_damp", lambda device: only(device, "vcc", ("damp",))),
]


def read_stack(path=ITF):
    """Thickness in um of every conductor and dielectric of the kit's stack, top first."""
    if not path.is_file():
        sys.exit(f"straps: no kit stack file {path}")
    layers = []
    for line in path.read_text().splitlines():
        match = ITF_LINE.match(line)
        if match:
            layers.append((match.group(1), match.group(2), float(match.group(3))))
    names = [name for kind, name, _ in layers if kind == "CONDUCTOR"]
    if len(names) != len(set(names)):
        sys.exit(f"straps: a conductor is listed twice in {path}")
    return layers


def thickness(layers, name):
    for kind, layer, value in layers:
        if kind == "CONDUCTOR" and layer == name:
            return value
    sys.exit(f"straps: no conductor {name} in {ITF}")


def height(layers, lower, upper):
    """Centre-to-centre height of two conductors."""
    names = [layer for _, layer, _ in layers]
    top, bottom = names.index(upper), names.index(lower)
    if top >= bottom:
        sys.exit(f"straps: {upper} is not above {lower} in {ITF}")
    between = sum(value for _, _, value in layers[top + 1:bottom])
    return between + (thickness(layers, lower) + thickness(layers, upper)) / 2


def segment_henry(layers, segment):
    kind, layer, length, width = segment
    if kind == "stack":
        # a via stack is a square bar of the cut's size standing between the two metals
        return bar_inductance(height(layers, *layer) * 1e-6, width * 1e-6, width * 1e-6)
    return bar_inductance(length * 1e-6, width * 1e-6, thickness(layers, layer) * 1e-6)


def estimates(layers):
    """Strap name to (ends, henry), mutual inductance between segments left out."""
    return {name: ((first, second), sum(segment_henry(layers, segment) for segment in segments))
            for name, (first, second, segments) in STRAPS.items()}


def write_case(name, values, scale):
    """Copy of the extracted core with each strap's inductance times scale[strap], and its deck."""
    straps = [Strap(strap, ends, henry * scale.get(strap, 0.0)) for strap, (ends, henry) in values.items()]
    try:
        text, groups = split_netlist(EXTRACTED, SPLITS, straps)
    except MeasurementError as error:
        sys.exit(f"straps: {error}")
    header = f"* lna_core extracted, with straps ({name}), written by tools/straps.py\n"

    # the estimated copy is the one that benches/straps.sp includes
    if name == "estimated":
        (FOLDER / "lna_core.spice").write_text(header + text)
        return DECK, groups
    copy = FOLDER / name / "lna_core.spice"
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(header + text)
    deck = DECK.read_text()
    if deck.count(COPY_INCLUDE) != 1:
        sys.exit(f"straps: {DECK.name} must hold the line '{COPY_INCLUDE}' once")
    deck_path = FOLDER / f"straps_{name}.sp"
    deck_path.write_text(deck.replace(COPY_INCLUDE, f".include {copy.relative_to(ROOT)}"))
    return deck_path, groups


def run(deck, corner):
    folder = ROOT / "build" / "blocks" / deck.stem / corner
    (folder / "rf.s2p").unlink(missing_ok=True)
    result = subprocess.run([sys.executable, "tools/blockrun.py", str(deck), "--corner", corner],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout[-3000:])
        sys.stderr.write(result.stderr[-3000:])
        sys.exit(f"straps: blockrun failed on {deck.name} at {corner}")

    # ngspice falls back to a transient operating point without an error, which can leave nodes unsettled
    try:
        sign = solver_trouble((folder / "run.log").read_text())
    except (OSError, MeasurementError) as error:
        sys.exit(f"straps: {deck.name} at {corner}: {error}")
    if sign:
        sys.exit(f"straps: {deck.name} at {corner}: '{sign}' in {folder / 'run.log'}")
    touchstone = folder / "rf.s2p"
    try:
        return s_parameter_figures(touchstone)
    except MeasurementError as error:
        sys.exit(f"straps: {deck.name} at {corner}: {error}")


def row(corner, case, figures):
    cells = [f"{corner:8s}", f"{case:16s}"]
    for name, form in (("k_min", "{:9.3f}"), ("mu_min", "{:7.4f}"),
                       ("s21_band_min_db", "{:7.2f}"), ("s11_band_max_db", "{:7.2f}")):
        value, frequency = figures[name]
        cells.append(form.format(value) + f" @ {frequency / 1e9:5.1f}")
    return "  ".join(cells)


HEADING = (f"{'corner':8s}  {'case':16s}  {'K min @ GHz':>17s}  {'mu min @ GHz':>15s}  "
           f"{'S21 worst @ GHz':>15s}  {'S11 worst @ GHz':>15s}")


def unstable(figures):
    return figures["k_min"][0] < 1 or figures["mu_min"][0] < 1


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="run at this corner only (repeatable, default every corner)")
    parser.add_argument("--each", action="store_true",
                        help="also run each strap alone at every corner run")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)

    EXTRACTED.unlink(missing_ok=True)
    extract = subprocess.run(["signoff", "extract", CONFIG], cwd=ROOT, capture_output=True, text=True)
    if extract.returncode != 0 or not EXTRACTED.is_file():
        sys.stdout.write(extract.stdout)
        sys.stderr.write(extract.stderr)
        sys.exit(f"straps: signoff extract {CONFIG} failed")

    layers = read_stack()
    values = estimates(layers)
    print(f"straps from the drawn lengths, Grover's bar with the thicknesses of {ITF.name}")
    for name, ((first, second), henry) in values.items():
        print(f"  {name:15s} {first:>11s} to {second:11s} {henry * 1e12:7.1f} pH")

    everything = {name: 1.0 for name in values}
    cases = {"estimated": everything, "zero": {}}
    FOLDER.mkdir(parents=True, exist_ok=True)
    decks = {}
    for case, scale in cases.items():
        decks[case], groups = write_case(case, values, scale)
    print("groups moved to new nets")
    for net, names in groups.items():
        print(f"  {net:11s} {len(names):2d}  {' '.join(names)}")

    print(HEADING)
    failing = []
    for corner in corners:
        for case in cases:
            figures = run(decks[case], corner)
            print(row(corner, case, figures), flush=True)
            if case == "estimated" and unstable(figures):
                failing.append(corner)

    # each strap alone, where the whole set fails or when asked
    alone = corners if args.each else failing
    if alone:
        single = {name: write_case(f"only_{name}", values, {name: 1.0})[0] for name in values}
        print("each strap alone")
        print(HEADING)
        for corner in alone:
            for name, deck in single.items():
                print(row(corner, f"only {name}", run(deck, corner)), flush=True)

    if failing:
        sys.exit(f"straps: K or mu below 1 with the estimated straps at {', '.join(failing)}")


if __name__ == "__main__":
    main()
