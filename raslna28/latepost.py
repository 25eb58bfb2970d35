import pathlib
import sys

import numpy as np

from .errors import MeasurementError
from .pdpost import COILS, LISTING, TRANSIENT, _vector, check_ramp, vce_peak
from .rawfile import read_plot
from .report import from_environment, report
from .tranpost import bipolar_terminals

FIGURES = ("vce_late_v",)
LATE = "late.raw"
ABSENT = "absent.raw"

# once the references have come, both stages must have woken
WOKEN_A = 1e-3
SETTLED = 100e-9


def coil_currents(plot):
    """Both collector coils' currents, averaged over the last 100 ns of the run."""
    time = _vector(plot, "time")
    chosen = time >= time[-1] - SETTLED
    if chosen.sum() < 2:
        raise MeasurementError("fewer than two points in the last 100 ns")
    return [float(np.mean(_vector(plot, f"i({coil})")[chosen])) for coil in COILS]


def measure(folder):
    folder = pathlib.Path(folder)
    devices = bipolar_terminals(folder / LISTING)
    plots = {name: read_plot(folder / name, TRANSIENT) for name in (LATE, ABSENT)}
    for name, plot in plots.items():
        if len(plot) < 2:
            raise MeasurementError(f"{name} holds {len(plot)} points")
        check_ramp(name, plot)

    late = coil_currents(plots[LATE])
    absent = coil_currents(plots[ABSENT])
    print(f"* stage currents at the end: {1e3 * late[0]:.4f} and {1e3 * late[1]:.4f} mA with the references late, "
          f"{1e3 * absent[0]:.4f} and {1e3 * absent[1]:.4f} mA with them absent")
    if min(late) < WOKEN_A:
        raise MeasurementError(f"a stage carries {1e3 * min(late):.4g} mA at the end of {LATE}, "
                               f"so the amplifier did not wake once the references came")

    peak, device, run, at = vce_peak(devices, plots)
    return {"vce_late_v": (peak, f"{device} in {run} at {1e6 * at:.4g} us")}


def main(argv=None):
    try:
        figures = measure(from_environment("SIGNOFF_DIR"))
    except MeasurementError as error:
        return report({}, FIGURES, [str(error)], "latepost")
    return report(figures, FIGURES, [], "latepost", every=True)


if __name__ == "__main__":
    sys.exit(main())
