"""Measurements of the Oshra LNA benches: S-parameters, noise figure and wake-up settling."""

from .errors import MeasurementError
from .noise import noise_figure_db, read_noise_listing
from .settle import envelope, settle_time
from .sparams import band_figures, read_touchstone, stability_figures

__all__ = [
    "MeasurementError",
    "band_figures",
    "envelope",
    "noise_figure_db",
    "read_noise_listing",
    "read_touchstone",
    "settle_time",
    "stability_figures",
]
