import math
import pathlib
import warnings

import numpy as np
import skrf

from .errors import TouchstoneError

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
RECORD = 9


def _options(tokens, where):
    options = {"unit": "ghz", "parameter": "s", "format": "ma", "z0": 50.0}
    words = iter(tokens)
    for word in words:
        if word in UNITS:
            options["unit"] = word
        elif word in FORMATS:
            options["format"] = word
        elif word in ("s", "y", "z", "g", "h"):
            options["parameter"] = word
        elif word == "r":
            value = next(words, None)
            try:
                options["z0"] = float(value)
            except (TypeError, ValueError):
                raise TouchstoneError(f"{where}: option line has no reference resistance after R") from None
        else:
            raise TouchstoneError(f"{where}: unknown word {word!r} on the option line")
    if options["parameter"] != "s":
        raise TouchstoneError(f"{where}: holds {options['parameter'].upper()}-parameters, not S-parameters")
    if not options["z0"] > 0:
        raise TouchstoneError(f"{where}: reference resistance {options['z0']:g} is not positive")
    return options


def _scan(path):
    # skrf reads a file without an option line as GHz and silently drops points whose
    # frequency goes backwards, so the text is checked here before it is handed over
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise TouchstoneError(f"{path}: not a text file") from None
    options = None
    freq = []
    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{path}, line {number}"
        line = line.split("!", 1)[0].strip().lower()
        if not line:
            continue
        if line.startswith("["):
            raise TouchstoneError(f"{where}: Touchstone 2.0 keyword {line.split()[0]} is not read here")
        if line.startswith("#"):
            if options is not None:
                raise TouchstoneError(f"{where}: a second option line")
            if freq:
                raise TouchstoneError(f"{where}: the option line comes after data")
            options = _options(line[1:].split(), where)
            continue
        if options is None:
            raise TouchstoneError(f"{where}: data before any option line (# Hz S RI R 50)")
        tokens = line.split()
        if len(tokens) != RECORD:
            raise TouchstoneError(f"{where}: {len(tokens)} numbers, a two-port record holds {RECORD}")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise TouchstoneError(f"{where}: unreadable number in {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise TouchstoneError(f"{where}: a value is not finite")
        if freq and values[0] <= freq[-1]:
            raise TouchstoneError(f"{where}: frequency {values[0]:g} does not increase after {freq[-1]:g}")
        freq.append(values[0])
    if options is None:
        raise TouchstoneError(f"{path}: no option line (# Hz S RI R 50)")
    if not freq:
        raise TouchstoneError(f"{path}: no data")
    return options, np.array(freq) * UNITS[options["unit"]]


def read_two_port(path):
    """Read a two-port Touchstone file into a skrf.Network, checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TouchstoneError(f"{path}: no such file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: not a two-port file name (.s2p)")
    options, freq = _scan(path)

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf cannot read it ({error})") from None

    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports}-port data, not two-port")
    if len(network.f) != len(freq) or not np.allclose(network.f, freq, rtol=1e-12, atol=0):
        raise TouchstoneError(f"{path}: scikit-rf read {len(network.f)} points, the file holds {len(freq)}")
    if not np.allclose(network.z0, options["z0"]):
        raise TouchstoneError(f"{path}: port impedances differ from R {options['z0']:g}")
    return network
