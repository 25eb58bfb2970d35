import dataclasses
import math
import pathlib
from collections.abc import Callable

from .errors import MeasurementError, NetlistError
from .netlist import TOP, read_netlist

# substrate terminal of the kit's devices that have one
BODY = {"npn13g2": 3, "rppd": 2}

MU0_OVER_2PI = 2e-7

# ngspice signs of an operating point that no clean solve produced
SOLVER_TROUBLE = ("singular matrix", "stepping failed", "Transient op started")


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str | None
    nets: tuple
    line: int

    @property
    def signal_nets(self):
        body = BODY.get(self.model)
        return tuple(net for index, net in enumerate(self.nets) if index != body)


@dataclasses.dataclass(frozen=True)
class Split:
    """Terminals on net of the devices that select() picks move to new_net."""
    net: str
    new_net: str
    select: Callable[[Device], bool]


@dataclasses.dataclass(frozen=True)
class Strap:
    name: str
    ends: tuple
    henry: float


def bar_inductance(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar (Grover), all sizes in metres."""
    if min(length, width, thickness) <= 0:
        raise ValueError(f"bar of {length:g} by {width:g} by {thickness:g} m")
    perimeter = width + thickness
    return MU0_OVER_2PI * length * (math.log(2 * length / perimeter) + 0.50049 + perimeter / (3 * length))


def flat_devices(path, top=TOP):
    netlist = read_netlist(path)
    if top not in netlist.subckts:
        raise NetlistError(f"{path}: no subcircuit {top}")
    devices = []
    for instance in netlist.subckts[top].instances:
        if instance.model in netlist.subckts:
            raise NetlistError(f"{path}: {instance.name} is a subcircuit of the file, so the netlist is not flat")
        devices.append(Device(instance.name, instance.model, instance.nodes, instance.line))
    return devices


def group(devices, split):
    """Kit devices on the split's net that it selects. Wiring capacitors keep their nets."""
    return [device for device in devices
            if device.model is not None and split.net in device.nets and split.select(device)]


def moves(devices, splits):
    """New net of every moved terminal, keyed by (device name, terminal index)."""
    nets = {net for device in devices for net in device.nets}
    moved = {}
    for split in splits:
        if split.net not in nets:
            raise NetlistError(f"group {split.new_net}: no net {split.net} in the netlist")
        if split.new_net in nets:
            raise NetlistError(f"group {split.new_net}: the netlist already has a net of that name")
        members = group(devices, split)
        if not members:
            raise NetlistError(f"group {split.new_net}: no device on {split.net} is selected")
        for device in members:
            for index, net in enumerate(device.nets):
                if net != split.net:
                    continue
                key = (device.name, index)
                if key in moved:
                    raise NetlistError(f"{device.name}, terminal {index + 1}: claimed by groups "
                                       f"{moved[key]} and {split.new_net}")
                moved[key] = split.new_net
    return moved


def _rewrite(line, device, changes, where):
    # one physical line a device, as the extractor writes them, so the node tokens can be swapped in place
    tokens = line.split()
    if tokens[0].lower() != device.name:
        raise NetlistError(f"{where}: expected {device.name}, found {tokens[0]}")
    for index, new_net in changes:
        if tokens[1 + index].lower() != device.nets[index]:
            raise NetlistError(f"{where}: terminal {index + 1} of {device.name} is not {device.nets[index]}")
        tokens[1 + index] = new_net
    return " ".join(tokens)


def split_netlist(path, splits, straps, top=TOP, series=1e-3):
    """Copy of a flat netlist with the splits made and one inductor a strap. Returns the text and the groups.

    Each inductor carries a small resistance in series, because straps that close a loop, such as a
    ground bus tied at both ends, would leave a loop of inductors and a singular operating point.
    """
    path = pathlib.Path(path)
    devices = flat_devices(path, top)
    moved = moves(devices, splits)

    known = {net for device in devices for net in device.nets} | {split.new_net for split in splits}
    for strap in straps:
        for net in strap.ends:
            if net not in known:
                raise NetlistError(f"strap {strap.name}: no net {net}")
        if strap.henry < 0:
            raise NetlistError(f"strap {strap.name}: negative inductance {strap.henry:g} H")
    ended = {net for strap in straps for net in strap.ends}
    for split in splits:
        if split.new_net not in ended:
            raise NetlistError(f"group {split.new_net}: no strap ends on it, so it would float")

    lines = path.read_text().splitlines()
    changes = {}
    for (name, index), new_net in moved.items():
        changes.setdefault(name, []).append((index, new_net))
    for device in devices:
        if device.name not in changes:
            continue
        where = f"{path}, line {device.line}"
        following = lines[device.line].lstrip() if device.line < len(lines) else ""
        if following.startswith("+"):
            raise NetlistError(f"{where}: {device.name} is continued on the next line, which is not rewritten")
        lines[device.line - 1] = _rewrite(lines[device.line - 1], device, changes[device.name], where)

    # inductors go just before the top subcircuit's .ends
    inside = False
    for number, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", top]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            added = []
            for strap in straps:
                middle = f"strap_{strap.name}"
                if middle in known:
                    raise NetlistError(f"strap {strap.name}: the netlist already has a net {middle}")
                added.append(f"Lstrap_{strap.name} {strap.ends[0]} {middle} {strap.henry:.6g}")
                added.append(f"Rstrap_{strap.name} {middle} {strap.ends[1]} {series:.6g}")
            lines[number:number] = added
            break
    else:
        raise NetlistError(f"{path}: no .ends after .subckt {top}")

    groups = {split.new_net: sorted({name for (name, _), net in moved.items() if net == split.new_net})
              for split in splits}
    return "\n".join(lines) + "\n", groups


def solver_trouble(log):
    """The first sign in an ngspice log that its operating point is not to be trusted, or None."""
    if not log.strip():
        raise MeasurementError("the ngspice log is empty")
    for sign in SOLVER_TROUBLE:
        if sign in log:
            return sign
    return None
