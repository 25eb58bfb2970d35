import argparse
import collections
import math
import pathlib
import re
import sys

from .errors import MeasurementError
from .noise import noise_factor, noise_parameters
from .report import from_environment, report

POINT = re.compile(r"^point nx=(\d+) r=(\S+) x=(\S+) vin=(\S*)\s*$")
TRANSIT = re.compile(r"^ft nx=(\d+) ghz=(\S*)\s*$")


def _number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"cannot read a number in '{line}'") from None
    if not math.isfinite(value):
        raise MeasurementError(f"'{line}' holds {value}")
    return value


def read_points(log):
    """Source-pull points and fT of each emitter count, from the lines that the deck echoes."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    points, transit = collections.defaultdict(list), {}
    for line in log.read_text().splitlines():
        if line.startswith("point "):
            match = POINT.match(line)
            if not match:
                raise MeasurementError(f"{log}: cannot read '{line}'")
            emitters, resistance, reactance, vin = match.groups()
            zs = complex(_number(resistance, line), _number(reactance, line))
            points[int(emitters)].append((zs, _number(vin, line)))
        elif line.startswith("ft "):
            match = TRANSIT.match(line)
            if not match:
                raise MeasurementError(f"{log}: cannot read '{line}'")
            transit[int(match.group(1))] = _number(match.group(2), line)
    if not points:
        raise MeasurementError(f"{log}: no source-pull point")
    if set(points) != set(transit):
        raise MeasurementError(f"{log}: the emitter counts of the points and of fT differ")
    return points, transit


def device_figures(points):
    """Noise parameters of each emitter count, F taken from the added noise of a noiseless source."""
    fitted = {}
    for emitters, pulled in sorted(points.items()):
        zs = [z for z, _ in pulled]
        factors = [float(noise_factor(vin, rs=z.real)) for z, vin in pulled]
        try:
            fitted[emitters] = noise_parameters(zs, factors)
        except MeasurementError as error:
            raise MeasurementError(f"Nx={emitters}: {error}") from None
    return fitted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.device_noise")
    parser.parse_args(argv)
    figures, names = {}, []
    try:
        points, transit = read_points(from_environment("BLOCK_DIR") / "run.log")
        fitted = device_figures(points)
    except MeasurementError as error:
        return report(figures, names, [str(error)], "device_noise")
    for emitters, found in fitted.items():
        where = f"Nx={emitters}"
        figures.update({f"nfmin_db_nx{emitters}": (10 * math.log10(found.fmin), where),
                        f"ropt_nx{emitters}": (found.zopt.real, where),
                        f"xopt_nx{emitters}": (found.zopt.imag, where),
                        f"rn_nx{emitters}": (found.rn, where),
                        f"ft_ghz_nx{emitters}": (transit[emitters], where)})
    return report(figures, list(figures), [], "device_noise", every=True)

if __name__ == "__main__":
    sys.exit(main())
