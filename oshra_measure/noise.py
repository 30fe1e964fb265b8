import numpy as np

from .errors import MeasurementError
from .listing import check_grid, read_columns
from .sparams import BAND

BOLTZMANN = 1.380649e-23
T0 = 290.0


def read_noise_listing(path, start=BAND[0], stop=BAND[1]):
    """Frequency and input-referred noise density (V/rtHz) from ngspice's wrdata of inoise_spectrum."""
    rows = np.array(read_columns(path, 2, "noise listing"))
    check_grid(list(rows[:, 0]), start, stop, "noise listing", path)
    if np.any(rows[:, 1] <= 0):
        raise MeasurementError(f"noise listing {path}: a noise density is zero or negative")
    return rows[:, 0], rows[:, 1]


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
    frequency, input_noise = read_noise_listing(path, *band)
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return float(noise_figure_db(input_noise[keep], source_resistance).max())
