import dataclasses

import numpy as np
from scipy.constants import k as BOLTZMANN

from .errors import MeasurementError
from .sweep import band_worst

T0 = 290.0
SOURCE_RESISTANCE = 50.0
SHARE_FREQUENCY = 28e9
FREQUENCY_TOLERANCE = 1e6
BALANCE_TOLERANCE = 0.01
PREFIX = "onoise_"
TOTAL = "onoise_spectrum"

# elements that ngspice gives no noise source
SILENT_MODELS = {"cparasitic"}
SILENT_LETTERS = {"c"}


def noise_factor(inoise_spectrum, rs=SOURCE_RESISTANCE, t0=T0):
    """F from the input-referred noise of a run whose source is noiseless."""
    inoise_spectrum = np.asarray(inoise_spectrum, dtype=float)
    if (inoise_spectrum < 0).any():
        raise MeasurementError("a negative input noise density")
    return 1 + inoise_spectrum ** 2 / (4 * BOLTZMANN * t0 * rs)


@dataclasses.dataclass
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    @property
    def zopt(self):
        return 1 / self.yopt

    def factor(self, zs):
        """F = Fmin + Rn/Gs |Ys - Yopt|^2 at the source impedance zs."""
        ys = 1 / np.asarray(zs, dtype=complex)
        return self.fmin + self.rn / ys.real * abs(ys - self.yopt) ** 2


def noise_parameters(impedances, factors, residual=1e-4):
    """Fmin, Rn and Yopt from noise factors at four or more source impedances.

    F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs is linear in A to D, with B = Rn,
    C = Rn |Yopt|^2, D = -2 Rn Bopt and A = Fmin - 2 Rn Gopt (Lane). A linear two-port
    fits exactly, so a fit that misses any point by more than residual fails.
    """
    zs = np.asarray(impedances, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if zs.ndim != 1 or zs.shape != factors.shape:
        raise MeasurementError("one noise factor is needed for each source impedance")
    if zs.size < 4:
        raise MeasurementError(f"{zs.size} source impedances, and the fit needs four or more")
    if not (np.isfinite(factors).all() and (factors >= 1).all()):
        raise MeasurementError("a noise factor below 1 or not finite")
    ys = 1 / zs
    gs, bs = ys.real, ys.imag
    if not (gs > 0).all():
        raise MeasurementError("a source impedance with no positive real part")

    terms = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
    (a, rn, c, d), _, rank, _ = np.linalg.lstsq(terms, factors, rcond=None)
    if rank < 4:
        raise MeasurementError("the source impedances do not determine the noise parameters")
    bopt = -d / (2 * rn) if rn > 0 else float("nan")
    gopt_squared = c / rn - bopt ** 2 if rn > 0 else float("nan")
    if not gopt_squared > 0:
        raise MeasurementError("the fit gives no physical noise parameters")
    gopt = float(np.sqrt(gopt_squared))
    fitted = NoiseParameters(float(a + 2 * rn * gopt), float(rn), complex(gopt, bopt))
    worst = float(np.max(abs(fitted.factor(zs) - factors)))
    if worst > residual:
        raise MeasurementError(f"the fit misses a noise factor by {worst:.3g}")
    return fitted


def noise_figure_db(inoise_spectrum, rs=SOURCE_RESISTANCE, t0=T0):
    return 10 * np.log10(noise_factor(inoise_spectrum, rs, t0))


def nf_band_max(plot):
    """Worst noise figure over the band, as (dB, frequency)."""
    return band_worst(plot["frequency"], noise_figure_db(plot["inoise_spectrum"]), "max")


def source_term(plot, index, rs=SOURCE_RESISTANCE, t0=T0):
    """Output noise power density that the source would make at t0, 4 k t0 rs |H|^2."""
    inoise = float(plot["inoise_spectrum"][index]) ** 2
    if not inoise > 0:
        raise MeasurementError(f"inoise_spectrum is zero at {plot['frequency'][index] / 1e9:.6g} GHz")
    gain = float(plot[TOTAL][index]) ** 2 / inoise
    return 4 * BOLTZMANN * t0 * rs * gain


def device_totals(plot):
    """Per-device total output noise vectors, keyed by ngspice's flattened device name."""
    names = [name for name in plot.names if name.startswith(PREFIX) and name != TOTAL]
    # a device's total is the vector whose name its part vectors extend with '_<part>',
    # which keeps 'xfeed_in' in a path from being read as a part
    totals = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            totals[name[len(PREFIX):]] = plot[name]
    return totals


def point_near(freq, target, tolerance=FREQUENCY_TOLERANCE):
    freq = np.asarray(freq, dtype=float)
    if freq.size == 0:
        raise MeasurementError("the sweep holds no point")
    index = int(np.argmin(abs(freq - target)))
    if abs(freq[index] - target) > tolerance:
        raise MeasurementError(f"no point within {tolerance / 1e6:g} MHz of {target / 1e9:g} GHz "
                               f"(nearest {freq[index] / 1e9:.6g} GHz)")
    return index


def _instance_path(device):
    _, dot, path = device.partition(".")
    return path if dot else None


def _owned(device, leaf_path):
    path = _instance_path(device)
    return path is not None and (path == leaf_path or path.startswith(leaf_path + "."))


def _silent(leaf):
    if leaf.primitive:
        return leaf.letter in SILENT_LETTERS
    return leaf.model in SILENT_MODELS


@dataclasses.dataclass
class FeedShare:
    share_pct: float
    frequency: float
    devices: dict
    balance: float
    source: float


def feed_noise_share(plot, netlist, core_path, feeds, frequency=SHARE_FREQUENCY):
    """Share of the output noise power density made by the feeds' devices, in percent.

    The run's source is noiseless, so the output total is the amplifier's own noise. The
    share is taken over that total plus the source's own term at 290 K.
    """
    core_path = core_path.lower().strip(".")
    index = point_near(plot["frequency"], frequency)
    onoise = float(plot[TOTAL][index]) ** 2
    if not onoise > 0:
        raise MeasurementError(f"{TOTAL} is zero at {plot['frequency'][index] / 1e9:.6g} GHz")

    # device totals against the output total
    totals = {device: float(vector[index]) ** 2 for device, vector in device_totals(plot).items()}
    if not totals:
        raise MeasurementError("the noise raw holds no per-device contributions "
                               "(the .noise line needs points per summary)")
    balance = sum(totals.values()) / onoise
    if abs(balance - 1) > BALANCE_TOLERANCE:
        raise MeasurementError(f"device contributions sum to {100 * balance:.3f} % of {TOTAL}^2, "
                               f"more than {100 * BALANCE_TOLERANCE:g} % away")
    if not any(_owned(device, core_path) for device in totals):
        raise MeasurementError(f"no noise contribution under {core_path}")

    # feed devices
    chosen = {}
    for feed in feeds:
        leaves = netlist.feed_devices(feed)
        if not leaves:
            raise MeasurementError(f"feed {feed}: no device of the netlist has a terminal on a net inside it")
        found = {}
        for leaf in leaves:
            full = f"{core_path}.{leaf.path}"
            owned = {device: power for device, power in totals.items() if _owned(device, full)}
            if not owned and not _silent(leaf):
                raise MeasurementError(f"feed {feed}: device {full} has no noise contribution in the raw")
            found.update(owned)
        if not found:
            raise MeasurementError(f"feed {feed}: none of its {len(leaves)} devices makes noise in the raw")
        chosen.update(found)

    source = source_term(plot, index)
    share = 100 * sum(chosen.values()) / (onoise + source)
    return FeedShare(share, float(plot["frequency"][index]), chosen, balance, source)
