import argparse
import dataclasses
import pathlib
import sys

import numpy as np

from .errors import MeasurementError
from .rawfile import read_plot
from .report import from_environment, report
from .tone import phasors
from .tranpost import bipolar_terminals

TRANSIENT = "Transient Analysis"
FIGURES = ("pd_supply_ua", "pd_iref_pin_v", "wake_up_ns", "pd_entry_ns", "vce_peak_v", "charge_path_on")

# raw files of the deck, the first with the wake-up and the last held in power-down
WAKE = "wake.raw"
RAMPS = ("ramp_100ns_on.raw", "ramp_10us_on.raw", "ramp_10us_off.raw")
HELD_LOW = "ramp_10us_off.raw"
LISTING = "netlist.lst"

CORE = "xlna.xcore"
FEEDS = ("xfeed_in", "xfeed_out")
COILS = ("l.xlna.xlc1.l1", "l.xlna.xlc2.l1")
TONE = 28e9

# windows and limits of the readings
READING = 0.5e-9
SETTLED = 100e-9
POWER_DOWN = (500e-9, 50e-9)
HELD_LOW_END = 500e-9
RAMP_SETTLED = 1e-6
CHARGE_DELAY = 1e-6
WAKE_CURRENT = 0.02
WAKE_GAIN_DB = 0.5
OFF_CURRENT = 0.01
GATE_HIGH = 0.999
GATE_ON = 1e-6
RINGING = 0.5e-9


def _vector(plot, name):
    if name not in plot:
        raise MeasurementError(f"{plot.plotname!r} has no {name}")
    return np.asarray(plot[name], dtype=float)


def node(plot, name):
    """Voltage of a node, ground reading 0."""
    if name in ("0", "gnd"):
        return np.zeros(len(plot))
    return _vector(plot, f"v({name})")


def inner_node(plot, path, net):
    """An inner net of the core under its schematic path (a.b.net) or its extracted one (a.b_net)."""
    forms = [f"{CORE}.{path}.{net}", f"{CORE}.{path}_{net}"]
    found = [form for form in forms if f"v({form})" in plot]
    if not found:
        raise MeasurementError(f"neither {' nor '.join(forms)} is in the run")
    if len(found) > 1:
        raise MeasurementError(f"both {' and '.join(forms)} are in the run")
    return node(plot, found[0])


def crossings(time, signal, level, rising):
    """Times at which signal crosses level, interpolated, in the direction asked."""
    above = np.asarray(signal) - level > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    shift = np.asarray(signal) - level
    return time[index] + (time[index + 1] - time[index]) * shift[index] / (shift[index] - shift[index + 1])


def mean(time, signal, start, stop):
    """Time-weighted mean over [start, stop]."""
    if start < time[0] or stop > time[-1] or not stop > start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def last_outside(time, signal, low, high, start, stop, skip=None):
    """Time at which signal last re-entered [low, high] within [start, stop], or start if it never left.

    Points where skip is true are not read.
    """
    chosen = (time >= start) & (time <= stop)
    if skip is not None:
        chosen &= ~skip
    outside = chosen & ((signal < low) | (signal > high))
    if not outside.any():
        return start
    index = np.flatnonzero(outside)[-1]
    if index + 1 >= len(time) or time[index + 1] > stop:
        raise MeasurementError(f"still outside {low:g} to {high:g} at {time[index]:g} s, the end of the window")
    # interpolate to the band edge that was left
    edge = low if signal[index] < low else high
    step = signal[index + 1] - signal[index]
    fraction = (edge - signal[index]) / step if step else 0.0
    return float(time[index] + (time[index + 1] - time[index]) * min(max(fraction, 0.0), 1.0))


def bursts(time, gate, level=GATE_HIGH):
    """(start, end) of every stretch where the burst gate is at or above level, its flat top by default."""
    high = np.asarray(gate) >= level
    edges = np.diff(high.astype(int))
    starts = list(np.flatnonzero(edges == 1) + 1)
    ends = list(np.flatnonzero(edges == -1))
    if high[0]:
        starts.insert(0, 0)
    if high[-1]:
        ends.append(len(high) - 1)
    return [(float(time[a]), float(time[b])) for a, b in zip(starts, ends)]


def gain_db(time, output, source, start, stop):
    """28 GHz gain from the available voltage (half the source's EMF) to the output."""
    chosen = (time >= start - 0.1e-9) & (time <= stop + 0.1e-9)
    out = phasors(time[chosen], output[chosen], TONE, start, stop)[0]
    emf = phasors(time[chosen], source[chosen], TONE, start, stop)[0]
    if not abs(emf) > 0:
        raise MeasurementError(f"no tone at the source from {start:g} to {stop:g} s")
    return float(20 * np.log10(2 * abs(out) / abs(emf)))


@dataclasses.dataclass
class Wake:
    rise: float
    fall: float
    supply: float
    pins: tuple
    settled: tuple
    current_ns: float
    gain_ns: float
    gains: list
    entry_ns: float
    charge_on: list

    @property
    def wake_up_ns(self):
        return max(self.current_ns, self.gain_ns)


def en_edges(plot):
    time = _vector(plot, "time")
    chip = node(plot, "chip")
    half = (node(plot, "vcc") - chip) / 2
    en = node(plot, "en") - chip - half
    rises = crossings(time, en, 0.0, rising=True)
    falls = crossings(time, en, 0.0, rising=False)
    return time, rises, falls


def power_down(plot, start, stop):
    """IP supply current and both reference pins, averaged over [start, stop]."""
    time = _vector(plot, "time")
    chip = node(plot, "chip")
    supply = mean(time, _vector(plot, "i(vpin)"), start, stop)
    pins = tuple(mean(time, node(plot, pin) - chip, start, stop) for pin in ("iref1", "iref2"))
    return supply, pins


def wake(plot):
    time, rises, falls = en_edges(plot)
    if len(rises) != 1 or len(falls) != 1 or not falls[0] > rises[0]:
        raise MeasurementError(f"expected en to rise once and then fall once, found {len(rises)} rises and {len(falls)} falls")
    rise, fall = float(rises[0]), float(falls[0])
    supply, pins = power_down(plot, rise - POWER_DOWN[0], rise - POWER_DOWN[1])

    # bursts between the edges, the last one settled
    tops = [(start, end) for start, end in bursts(time, node(plot, "gate")) if rise < start and end < fall]
    if len(tops) < 2:
        raise MeasurementError(f"{len(tops)} bursts between en's edges, a settled one and at least one during wake-up needed")
    for start, end in tops:
        if end - start < READING:
            raise MeasurementError(f"the burst at {start:g} s is shorter than the {READING:g} s reading")

    # stage currents from the collector coils, against their means before the settled burst
    # The bursts' 28 GHz swing in the coils, and the tank's ringing after each, are left unread.
    skip = np.zeros(len(time), dtype=bool)
    edges = bursts(time, node(plot, "gate"), level=GATE_ON)
    for start, end in edges:
        skip |= (time >= start) & (time <= end + RINGING)
    settled_start = max(start for start, _ in edges if start <= tops[-1][0])
    currents = [_vector(plot, f"i({coil})") for coil in COILS]
    settled = tuple(mean(time, current, settled_start - SETTLED, settled_start) for current in currents)
    for coil, value in zip(COILS, settled):
        if not value > 0:
            raise MeasurementError(f"{coil} carries {value:g} A once settled")
    current_ns = max(
        last_outside(time, current, value * (1 - WAKE_CURRENT), value * (1 + WAKE_CURRENT), rise, settled_start - SETTLED, skip)
        for current, value in zip(currents, settled)) - rise

    # gain at each burst against the settled one
    # The gain is known at the bursts only, so its settling is taken at the end of the first burst
    # from which every later one lies within the band, which bounds it from above by the bursts'
    # spacing as long as the gain does not leave the band between two bursts.
    output = node(plot, "rfout") - node(plot, "chip")
    source = node(plot, "tone") - node(plot, "chip")
    gains = [(end - rise, gain_db(time, output, source, end - READING, end)) for _, end in tops]
    reference = gains[-1][1]
    gain_ns = gains[-1][0]
    for at, value in reversed(gains[:-1]):
        if abs(value - reference) > WAKE_GAIN_DB:
            break
        gain_ns = at

    # charge paths 1 us after en rose
    at = rise + CHARGE_DELAY
    if at > time[-1]:
        raise MeasurementError("the run ends before the charge paths are read")
    half = float(np.interp(at, time, (node(plot, "vcc") - node(plot, "chip")) / 2))
    charge_on = [feed for feed in FEEDS
                 if float(np.interp(at, time, inner_node(plot, feed, "ready") - node(plot, "chip"))) < half]

    # entry: both stages below 1 % of their settled current
    entry_ns = max(last_outside(time, current, -OFF_CURRENT * value, OFF_CURRENT * value, fall, time[-1])
                   for current, value in zip(currents, settled)) - fall

    return Wake(rise, fall, supply, pins, settled, 1e9 * current_ns, 1e9 * gain_ns,
                [(1e9 * at, value) for at, value in gains], 1e9 * entry_ns, charge_on)


def held_low(plot):
    """Power-down readings at the end of a ramp with en held low."""
    time, rises, _ = en_edges(plot)
    if len(rises):
        raise MeasurementError(f"en rose at {rises[0]:g} s in a run that holds it low")
    return power_down(plot, float(time[-1]) - HELD_LOW_END, float(time[-1]))


def check_ramp(name, plot):
    """A ramp run must hold its supply settled for a while at its end, which an aborted run does not."""
    time = _vector(plot, "time")
    supply = node(plot, "vcc") - node(plot, "chip")
    final = float(supply[-1])
    if not final > 0:
        raise MeasurementError(f"{name} ends with the supply at {final:g} V")
    reached = time[np.flatnonzero(supply >= 0.99 * final)[0]]
    if time[-1] - reached < RAMP_SETTLED:
        raise MeasurementError(f"{name} holds its last supply level for {1e9 * (time[-1] - reached):.0f} ns, "
                               f"{1e9 * RAMP_SETTLED:.0f} ns needed after the ramp")


def vce_peak(devices, plots):
    """Largest instantaneous Vce of any listed device over every point of every run."""
    worst = None
    for run, plot in plots.items():
        for name, (collector, _, emitter) in sorted(devices.items()):
            vce = node(plot, collector) - node(plot, emitter)
            index = int(np.argmax(vce))
            if worst is None or vce[index] > worst[0]:
                worst = (float(vce[index]), name, run, float(plot["time"][index]))
    if worst is None:
        raise MeasurementError("no run to read Vce from")
    return worst


def saves(listing, script):
    """An ngspice script that lists every bipolar's collector and emitter for the deck to save."""
    devices = bipolar_terminals(listing)
    nodes = sorted({node for collector, _, emitter in devices.values() for node in (collector, emitter)} - {"0", "gnd"})
    text = "*ng_script\nset pd_nodes = ( " + " ".join(f"v({node})" for node in nodes) + " )\n"
    pathlib.Path(script).write_text(text)


def measure(folder):
    folder = pathlib.Path(folder)
    devices = bipolar_terminals(folder / LISTING)
    plots = {name: read_plot(folder / name, TRANSIENT) for name in (WAKE, *RAMPS)}
    for name, plot in plots.items():
        if len(plot) < 2:
            raise MeasurementError(f"{name} holds {len(plot)} points")
    for name in RAMPS:
        check_ramp(name, plots[name])
    woken = wake(plots[WAKE])
    supply_low, pins_low = held_low(plots[HELD_LOW])
    peak, device, run, at = vce_peak(devices, plots)

    # worst of the wake-up's power-down and the held-low ramp's
    supply = max((woken.supply, "after the 100 ns ramp"), (supply_low, "after the 10 us ramp"))
    pins = max((max(woken.pins), "after the 100 ns ramp"), (max(pins_low), "after the 10 us ramp"))
    for at_ns, value in woken.gains:
        print(f"* gain {value:.3f} dB at {at_ns:.1f} ns after en rose")
    print(f"* settled coil currents {1e3 * woken.settled[0]:.4f} and {1e3 * woken.settled[1]:.4f} mA, "
          f"currents within 2 % from {woken.current_ns:.1f} ns, gain within 0.5 dB from {woken.gain_ns:.1f} ns")
    figures = {
        "pd_supply_ua": (1e6 * supply[0], supply[1]),
        "pd_iref_pin_v": pins,
        "wake_up_ns": (woken.wake_up_ns, "both stage currents and the 28 GHz gain"),
        "pd_entry_ns": (woken.entry_ns, "both stage currents"),
        "vce_peak_v": (peak, f"{device} in {run} at {1e6 * at:.4g} us"),
        "charge_path_on": (float(len(woken.charge_on)),
                           ", ".join(woken.charge_on) if woken.charge_on else "neither feed"),
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.pdpost")
    parser.add_argument("--saves", nargs=2, metavar=("LISTING", "SCRIPT"),
                        help="write the ngspice script that names the nodes the deck saves, and stop")
    args = parser.parse_args(argv)
    if args.saves:
        try:
            saves(*args.saves)
        except MeasurementError as error:
            print(f"pdpost: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        figures = measure(from_environment("SIGNOFF_DIR"))
    except MeasurementError as error:
        return report({}, FIGURES, [str(error)], "pdpost")
    return report(figures, FIGURES, [], "pdpost", every=True)


if __name__ == "__main__":
    sys.exit(main())
