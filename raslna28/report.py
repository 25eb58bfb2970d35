import math
import os
import pathlib
import sys

from .errors import MeasurementError


def from_environment(variable):
    value = os.environ.get(variable)
    if not value:
        raise MeasurementError(f"${variable} is not set")
    return pathlib.Path(value)


def report(figures, order, errors, program, every=False):
    """Print the figures in a fixed order, then the errors; the exit code is 1 on any error.

    A figure's second member is its frequency in Hz, or the name of the device it was read on.
    With every, a figure missing from the order is an error too.
    """
    errors = list(errors)
    for name in order:
        if name not in figures:
            if every:
                errors.append(f"{name} was not measured")
            continue
        value, where = figures[name]
        if not math.isfinite(value):
            errors.append(f"{name} is {value}")
            continue
        print(f"* {name} on {where}" if isinstance(where, str) else f"* {name} at {where / 1e9:.6g} GHz")
        # full precision, so rounding never carries a figure across its limit
        print(f"{name} = {value!r}")
    for error in errors:
        print(f"{program}: {error}", file=sys.stderr)
    return 1 if errors else 0
