import dataclasses
import pathlib
import re

from .errors import NetlistError

TOP = "lna_core"

# terminal counts of the primitive elements that can be told apart without their models
TERMINALS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
             "e": 4, "g": 4, "s": 4, "w": 2, "t": 4, "m": 4, "j": 3, "k": 0}
IGNORED_CARDS = {".param", ".include", ".inc", ".lib", ".endl", ".model", ".option",
                 ".options", ".end", ".func", ".temp", ".csparam"}
GROUND = {"0", "gnd"}

TOKEN = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{}'"])+""")


@dataclasses.dataclass
class Instance:
    name: str
    nodes: tuple
    model: str | None
    line: int


@dataclasses.dataclass
class Subckt:
    name: str
    ports: tuple
    instances: list


@dataclasses.dataclass(frozen=True)
class Leaf:
    path: str
    nets: tuple
    model: str | None

    @property
    def primitive(self):
        return self.model is None

    @property
    def letter(self):
        return self.path.rsplit(".", 1)[-1][0]


def _logical_lines(path, text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = line.split(";", 1)[0]
        line = re.split(r"\s\$\s|\s\$$|//", line, maxsplit=1)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}, line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return [(number, line.lower()) for number, line in lines]


def _tokens(line):
    # join 'w = 1u' and 'w= 1u' into one parameter token
    line = re.sub(r"\s*=\s*", "=", line)
    return TOKEN.findall(line)


def _nodes_and_model(tokens):
    names = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        names.append(token)
    return names


def _element(tokens, where, number):
    name = tokens[0]
    letter = name[0]
    if letter == "x":
        names = _nodes_and_model(tokens[1:])
        if not names:
            raise NetlistError(f"{where}: instance {name} names no subcircuit")
        return Instance(name, tuple(names[:-1]), names[-1], number)
    if letter not in TERMINALS:
        raise NetlistError(f"{where}: cannot tell the terminals of element {name}")
    count = TERMINALS[letter]
    nodes = tokens[1:1 + count]
    if len(nodes) < count or any("=" in node or node.startswith("poly") for node in nodes):
        raise NetlistError(f"{where}: element {name} has fewer than {count} terminals")
    return Instance(name, tuple(nodes), None, number)


class Netlist:
    def __init__(self, path, subckts, globals_):
        self.path = path
        self.subckts = subckts
        self.globals = GROUND | globals_

    def leaves(self, top=TOP):
        top = top.lower()
        if top not in self.subckts:
            raise NetlistError(f"{self.path}: no subcircuit {top}")
        found = []
        self._expand(self.subckts[top], "", {}, found, [top])
        return found

    def _net(self, net, prefix, ports):
        if net in ports:
            return ports[net]
        if net in self.globals or not prefix:
            return net
        return f"{prefix}.{net}"

    def _expand(self, subckt, prefix, ports, found, stack):
        for instance in subckt.instances:
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            nets = tuple(self._net(node, prefix, ports) for node in instance.nodes)
            child = self.subckts.get(instance.model) if instance.model else None
            if child is None:
                found.append(Leaf(path, nets, instance.model))
                continue
            if child.name in stack:
                raise NetlistError(f"{self.path}: subcircuit {child.name} instantiates itself")
            if len(nets) != len(child.ports):
                raise NetlistError(f"{self.path}, line {instance.line}: {instance.name} connects "
                                   f"{len(nets)} nets to {child.name}, which has {len(child.ports)} ports")
            self._expand(child, path, dict(zip(child.ports, nets)), found, stack + [child.name])

    def hierarchical(self, feed, top=TOP):
        return any(instance.name == feed and instance.model in self.subckts
                   for instance in self.subckts[top.lower()].instances)

    def feed_devices(self, feed, top=TOP):
        """Leaf devices with a terminal on a net inside the feed instance, by path."""
        feed = feed.lower()
        leaves = self.leaves(top)
        # a flat extracted netlist keeps the instance path in the net name with _ for /
        prefix = feed + ("." if self.hierarchical(feed, top) else "_")
        return [leaf for leaf in leaves if any(net.startswith(prefix) for net in leaf.nets)]


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    subckts, globals_ = {}, set()
    current = None
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    for number, line in _logical_lines(path, text):
        where = f"{path}, line {number}"
        tokens = _tokens(line)
        card = tokens[0]
        if card == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: subcircuit definition inside {current.name}")
            names = _nodes_and_model(tokens[1:])
            if not names:
                raise NetlistError(f"{where}: .subckt without a name")
            if names[0] in subckts:
                raise NetlistError(f"{where}: subcircuit {names[0]} defined twice")
            current = Subckt(names[0], tuple(names[1:]), [])
            subckts[current.name] = current
        elif card == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif card == ".global":
            globals_.update(tokens[1:])
        elif card in IGNORED_CARDS:
            continue
        elif card.startswith("."):
            raise NetlistError(f"{where}: {card} is not understood here")
        elif current is None:
            raise NetlistError(f"{where}: element {card} outside any subcircuit")
        else:
            current.instances.append(_element(tokens, where, number))
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    return Netlist(path, subckts, globals_)
