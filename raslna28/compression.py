import argparse
import csv
import dataclasses
import math
import pathlib
import sys

import numpy as np

from .errors import MeasurementError
from .report import from_environment, report

FIGURES = ("gain_small_signal_db", "ip1db_dbm", "op1db_dbm")
TONE = 28e9
COLUMNS = ("pin_dbm", "pout_dbm")

# the deck prints gain_db rounded, so it is checked against pout - pin to this
GAIN_TOLERANCE = 1e-3


@dataclasses.dataclass
class Compression:
    gain_small_signal_db: float
    ip1db_dbm: float

    @property
    def op1db_dbm(self):
        return self.ip1db_dbm + self.gain_small_signal_db - 1


def read_sweep(path):
    """Input and output power of a tone sweep, in dBm, from a CSV with pin_dbm and pout_dbm columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise MeasurementError(f"{path}: empty")
    header = [name.strip() for name in rows[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in the header {','.join(header)}")

    pin, pout = [], []
    for number, row in enumerate(rows[1:], start=2):
        if not any(field.strip() for field in row):
            continue
        if len(row) != len(header):
            raise MeasurementError(f"{path}, line {number}: {len(row)} fields, the header has {len(header)}")
        try:
            values = {name: float(field) for name, field in zip(header, row)}
        except ValueError:
            raise MeasurementError(f"{path}, line {number}: unreadable number in {','.join(row)}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise MeasurementError(f"{path}, line {number}: a value is not finite")
        if "gain_db" in values and abs(values["gain_db"] - (values["pout_dbm"] - values["pin_dbm"])) > GAIN_TOLERANCE:
            raise MeasurementError(f"{path}, line {number}: gain_db is not pout_dbm - pin_dbm")
        pin.append(values["pin_dbm"])
        pout.append(values["pout_dbm"])
    if not pin:
        raise MeasurementError(f"{path}: no data")
    return np.array(pin), np.array(pout)


def compression(pin, pout):
    """Small-signal gain and input 1 dB compression point of a tone sweep.

    The small-signal gain is the gain at the lowest level. The 1 dB point is the first level,
    going up, at which the gain is 1 dB below it, interpolated linearly between the levels.
    """
    pin = np.asarray(pin, dtype=float)
    pout = np.asarray(pout, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise MeasurementError(f"input levels {pin.shape} and output levels {pout.shape} do not pair up")
    if pin.size < 2:
        raise MeasurementError(f"{pin.size} input levels, and the 1 dB point needs two or more")
    if not (np.isfinite(pin).all() and np.isfinite(pout).all()):
        raise MeasurementError("a power level is not finite")
    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if (np.diff(pin) == 0).any():
        raise MeasurementError(f"input level {pin[1:][np.diff(pin) == 0][0]:g} dBm appears twice")

    gain = pout - pin
    small_signal = float(gain[0])
    target = small_signal - 1
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain stays within 1 dB of {small_signal:.3f} dB up to {pin[-1]:g} dBm")
    upper = int(below[0])
    lower = upper - 1
    fraction = (gain[lower] - target) / (gain[lower] - gain[upper])
    return Compression(small_signal, float(pin[lower] + fraction * (pin[upper] - pin[lower])))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m raslna28.compression")
    parser.add_argument("sweep", nargs="?", type=pathlib.Path,
                        help="CSV of the sweep (default $BLOCK_DIR/compression.csv)")
    args = parser.parse_args(argv)

    try:
        path = args.sweep or from_environment("BLOCK_DIR") / "compression.csv"
        result = compression(*read_sweep(path))
    except MeasurementError as error:
        return report({}, FIGURES, [str(error)], "compression")
    figures = {name: (getattr(result, name), TONE) for name in FIGURES}
    return report(figures, FIGURES, [], "compression", every=True)


if __name__ == "__main__":
    sys.exit(main())
