import numpy as np

from .errors import MeasurementError
from .listing import check_grid, read_wrdata
from .sparams import BAND, STABILITY_RANGE

BOLTZMANN = 1.380649e-23
T0 = 290.0


def read_noise_spectra(path, start=STABILITY_RANGE[0], stop=STABILITY_RANGE[1]):
    """Frequency, input-referred and output noise densities (V/rtHz) from ngspice's wrdata of
    inoise_spectrum and onoise_spectrum, over the whole sweep, which must span start to stop."""
    frequency, input_noise, output_noise = read_wrdata(path, 2, "noise listing")
    check_grid(list(frequency), start, stop, "noise listing", path)
    if np.any(input_noise <= 0) or np.any(output_noise <= 0):
        raise MeasurementError(f"noise listing {path}: a noise density is zero or negative")
    return frequency, input_noise, output_noise


def read_noise_listing(path, start=BAND[0], stop=BAND[1]):
    """Frequency and input-referred noise density of the points from start to stop, from a
    listing of the whole sweep."""
    frequency, input_noise, _ = read_noise_spectra(path)
    check_grid(list(frequency), start, stop, "noise listing", path)
    keep = (frequency >= start * (1 - 1e-9)) & (frequency <= stop * (1 + 1e-9))
    return frequency[keep], input_noise[keep]


def noise_figure_db(added_noise, source_resistance=50.0):
    """NF with the source at 290 K.

    added_noise is the density referred to the source's open-circuit voltage with the source
    resistor itself noiseless, so the source's own 4 k T0 R is added here at exactly 290 K
    whatever the temperature of the run.
    """
    added_noise = np.asarray(added_noise, dtype=float)
    source = 4 * BOLTZMANN * T0 * source_resistance
    return 10 * np.log10(1 + added_noise**2 / source)


def worst_noise_figure_db(path, band=BAND, source_resistance=50.0):
    _, input_noise = read_noise_listing(path, *band)
    return float(noise_figure_db(input_noise, source_resistance).max())


def in_band_share(path, band=BAND, span=STABILITY_RANGE, source_resistance=50.0):
    """Share of the output noise power over span that lies in band.

    The output density adds the source's 290 K noise, carried by the gain onoise / inoise, to
    the noise of the circuit, so the share is that of what a detector behind the LNA integrates.
    """
    frequency, input_noise, output_noise = read_noise_spectra(path, *span)
    source = 4 * BOLTZMANN * T0 * source_resistance
    total = output_noise**2 * (1 + source / input_noise**2)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasurementError(f"noise listing {path}: fewer than two points in the band")
    whole = np.trapezoid(total, frequency)
    return float(np.trapezoid(total[inside], frequency[inside]) / whole)
