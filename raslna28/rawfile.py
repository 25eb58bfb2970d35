import pathlib

import numpy as np

from .errors import RawFileError


class RawPlot:
    def __init__(self, title, plotname, flags, names, kinds, data, repeated=frozenset()):
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.kinds = kinds
        self.data = data
        self.repeated = frozenset(repeated)

    def __contains__(self, name):
        return name in self.data or name in self.repeated

    def __getitem__(self, name):
        if name in self.repeated:
            raise RawFileError(f"plot {self.plotname!r} holds {name!r} more than once, so it cannot be read")
        try:
            return self.data[name]
        except KeyError:
            raise RawFileError(f"plot {self.plotname!r} has no vector {name!r}") from None

    def __len__(self):
        return len(next(iter(self.data.values()))) if self.data else 0


class _Lines:
    def __init__(self, path, text):
        self.path = path
        self.lines = text.splitlines()
        self.index = 0

    def where(self):
        return f"{self.path}, line {self.index}"

    def next(self, what):
        if self.index >= len(self.lines):
            raise RawFileError(f"{self.path}: truncated, ends before {what}")
        line = self.lines[self.index]
        self.index += 1
        return line

    def skip_blank(self):
        while self.index < len(self.lines) and not self.lines[self.index].strip():
            self.index += 1
        return self.index < len(self.lines)


def _count(header, key, lines):
    try:
        count = int(header[key])
    except KeyError:
        raise RawFileError(f"{lines.path}: header has no '{key}:' line") from None
    except ValueError:
        raise RawFileError(f"{lines.path}: '{key}: {header[key]}' is not a count") from None
    if count < 0:
        raise RawFileError(f"{lines.path}: negative '{key}'")
    return count


def _number(token, complex_data, lines):
    try:
        if complex_data:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        kind = "complex" if complex_data else "real"
        raise RawFileError(f"{lines.where()}: {token!r} is not a {kind} value") from None


def _plot(lines):
    header = {}
    while True:
        line = lines.next("the Variables: line")
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{lines.where()}: {line!r} is not a header line")
        header[key.strip()] = value.strip()
    flags = header.get("Flags", "").lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{lines.path}: Flags {header.get('Flags')!r} say neither real nor complex")
    variables = _count(header, "No. Variables", lines)
    points = _count(header, "No. Points", lines)

    # names are tab-separated from index and type because they may hold spaces
    names, kinds = [], []
    for number in range(variables):
        fields = [field for field in lines.next(f"variable {number}").split("\t") if field]
        if len(fields) < 3 or fields[0].strip() != str(number):
            raise RawFileError(f"{lines.where()}: expected variable {number} as index, name and type")
        names.append(fields[1].strip())
        kinds.append(fields[2].split()[0])
    # PSP names two of a MOS device's noise parts alike ('_flicker'), so a repeated name is kept
    # out of the table and refused only when it is read
    repeated = {name for name in names if names.count(name) > 1}
    if names[0] in repeated:
        raise RawFileError(f"{lines.path}: the scale vector {names[0]!r} is repeated")
    marker = lines.next("the Values: line").strip()
    if marker == "Binary:":
        raise RawFileError(f"{lines.path}: binary raw file, write it with filetype=ascii")
    if marker != "Values:":
        raise RawFileError(f"{lines.where()}: expected 'Values:'")

    table = np.zeros((points, variables), dtype=complex if complex_data else float)
    for point in range(points):
        for variable in range(variables):
            if not lines.skip_blank():
                raise RawFileError(f"{lines.path}: truncated at point {point} of {points}, variable {variable}")
            tokens = lines.next("a value").split()
            if variable == 0:
                if len(tokens) != 2 or tokens[0] != str(point):
                    raise RawFileError(f"{lines.where()}: expected point {point} and its first value")
                tokens = tokens[1:]
            if len(tokens) != 1:
                raise RawFileError(f"{lines.where()}: expected one value, found {len(tokens)}")
            table[point, variable] = _number(tokens[0], complex_data, lines)
    if not np.isfinite(table).all():
        raise RawFileError(f"{lines.path}: plot {header.get('Plotname')!r} holds values that are not finite")

    data = {name: table[:, column] for column, name in enumerate(names) if name not in repeated}
    return RawPlot(header.get("Title", ""), header.get("Plotname", ""), flags, names, kinds, data, repeated)


def read_raw(path):
    """Read every plot of an ngspice ASCII raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: not an ASCII raw file") from None
    lines = _Lines(path, text)
    plots = []
    while lines.skip_blank():
        if not lines.lines[lines.index].startswith("Title:"):
            raise RawFileError(f"{path}, line {lines.index + 1}: expected 'Title:' to start a plot")
        plots.append(_plot(lines))
    if not plots:
        raise RawFileError(f"{path}: empty")
    return plots


def read_plot(path, plotname=None):
    """Read one plot, the only one or the one named."""
    plots = read_raw(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots, name the one wanted")
        return plots[0]
    chosen = [plot for plot in plots if plot.plotname == plotname]
    if len(chosen) != 1:
        raise RawFileError(f"{path}: {len(chosen)} plots named {plotname!r}")
    return chosen[0]
