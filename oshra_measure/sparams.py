import numpy as np
import skrf

from .errors import MeasurementError
from .listing import check_grid, read_columns

BAND = (3.1e9, 6.0e9)
STABILITY_RANGE = (0.1e9, 20e9)
# below the band, and the 2.4 GHz WLAN band
SKIRT = (0.1e9, 2.0e9)
WLAN_HZ = 2.4e9


def read_touchstone(path, start=STABILITY_RANGE[0], stop=STABILITY_RANGE[1]):
    """A two-port Touchstone file as a scikit-rf network, refused if cut short or garbled."""
    rows = read_columns(path, 9, "Touchstone file")
    text = open(path).read()
    options = [line for line in text.splitlines() if line.lstrip().startswith("#")]
    if len(options) != 1:
        raise MeasurementError(f"Touchstone file {path}: needs exactly one option line")
    check_grid([row[0] * unit_scale(options[0], path) for row in rows], start, stop,
               "Touchstone file", path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"Touchstone file {path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2 or len(network.f) != len(rows):
        raise MeasurementError(f"Touchstone file {path}: not a whole two-port sweep")
    return network


def unit_scale(option_line, path):
    scales = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
    words = option_line.lstrip("#").upper().split()
    units = [scales[word] for word in words if word in scales]
    if len(units) != 1 or "S" not in words:
        raise MeasurementError(f"Touchstone file {path}: option line {option_line!r} is not of S-parameters")
    return units[0]


def in_range(network, start, stop):
    keep = (network.f >= start * (1 - 1e-9)) & (network.f <= stop * (1 + 1e-9))
    if keep.sum() < 2:
        raise MeasurementError(f"fewer than two points from {start / 1e9:g} to {stop / 1e9:g} GHz")
    return keep


def band_figures(network, band=BAND):
    """Least S21, its ripple, worst S11 and S22 in dB, and the spread of S21's group delay, across the band."""
    keep = in_range(network, *band)
    s21 = network.s_db[keep, 1, 0]
    s11 = network.s_db[keep, 0, 0]
    s22 = network.s_db[keep, 1, 1]
    delay = group_delay(network.f, network.s[:, 1, 0])[keep]
    return {"s21_min_db": float(s21.min()), "s21_max_db": float(s21.max()),
            "ripple_db": float(s21.max() - s21.min()), "s11_max_db": float(s11.max()),
            "s22_max_db": float(s22.max()), "delay_spread_ps": float(1e12 * (delay.max() - delay.min()))}


def skirt_figures(network, band=BAND, skirt=SKIRT, wlan=WLAN_HZ):
    """Least S21 in the band less the largest S21 below it, and S21 at the WLAN frequency less
    that least, in dB."""
    least = network.s_db[in_range(network, *band), 1, 0].min()
    below = network.s_db[in_range(network, *skirt), 1, 0].max()
    if not network.f[0] <= wlan <= network.f[-1]:
        raise MeasurementError(f"the sweep does not reach {wlan / 1e9:g} GHz")
    at_wlan = np.interp(wlan, network.f, network.s_db[:, 1, 0])
    return {"rejection_db": float(least - below), "s21_2g4_db": float(at_wlan - least)}


def group_delay(frequency, transmission):
    """-d(phase)/d(omega) of a transmission, in seconds, on the sweep's own points."""
    phase = np.unwrap(np.angle(transmission))
    return -np.gradient(phase, 2 * np.pi * np.asarray(frequency))


def stability_figures(network, frequency_range=STABILITY_RANGE):
    """Least Rollett K and largest |delta| over the range."""
    keep = in_range(network, *frequency_range)
    s = network.s[keep]
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    k = network.stability[keep]
    if not np.all(np.isfinite(k)):
        raise MeasurementError("Rollett K is not finite (S12 or S21 is zero)")
    return {"k_min": float(k.min()), "delta_max": float(delta.max())}
