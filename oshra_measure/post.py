"""Figures of a bench run, read from the files that its deck wrote in $SIGNOFF_DIR.

    python3 -m oshra_measure.post sparams|noise|wake|startup
"""

import os
import sys
from pathlib import Path

from .errors import MeasurementError
from .noise import in_band_share, worst_noise_figure_db
from .settle import startup_levels, startup_settle_ns, wake_sequence_ns, wake_settle_ns
from .sparams import band_figures, read_touchstone, skirt_figures, stability_figures

WAKE_TONE_HZ = 4e9
REFERENCE_FLOOR_A = 25e-6


def corner_volts(name):
    """A supply of the run's corner, which signoff sets as SIGNOFF_<NAME>."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasurementError(f"SIGNOFF_{name} is not set, so the logic threshold is unknown")
    return float(value)


def sparams(folder):
    network = read_touchstone(folder / "sparams.s2p")
    return {**band_figures(network), **skirt_figures(network), **stability_figures(network)}


def noise(folder):
    listing = folder / "noise.txt"
    return {"nf_max_db": worst_noise_figure_db(listing), "in_band_share": in_band_share(listing)}


def wake(folder):
    pd_threshold = 0.5 * corner_volts("DVDD")
    settle, final, end_level = wake_settle_ns(
        folder / "wake.txt", folder / "wake_ref.txt", WAKE_TONE_HZ, pd_threshold)
    fast_threshold = 0.5 * corner_volts("VDD")
    window, ready, pulses = wake_sequence_ns(folder / "wake.txt", pd_threshold, fast_threshold)
    return {"settle_ns": settle, "final_mv": 1e3 * final, "end_error_db": end_level,
            "charge_window_ns": window, "ready_ns": ready, "fast_pulses_after_release": pulses}


def startup(folder):
    """The reference's level before the pd pulse and its recovery after it, and the settling
    times where the reference runs and comes back. A dead reference leaves settle_ns unprinted,
    so the row on it fails as not measured while the recovery figure shows why."""
    pd_threshold = 0.5 * corner_volts("DVDD")
    running, final = startup_levels(folder / "startup.txt", pd_threshold)
    figures = {"reference_ua": 1e6 * running, "recovery": final / running if running > 0 else 0.0}
    try:
        after_ramp, after_pd = startup_settle_ns(folder / "startup.txt", pd_threshold, REFERENCE_FLOOR_A)
    except MeasurementError as error:
        # a printed error voids the run, and the recovery figure must still be judged
        print(f"note: settle_ns not measured, {error}", file=sys.stderr)
        return figures
    return {**figures, "settle_ns": max(after_ramp, after_pd), "ramp_settle_ns": after_ramp,
            "pd_settle_ns": after_pd}


BENCHES = {"sparams": sparams, "noise": noise, "wake": wake, "startup": startup}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m oshra_measure.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
