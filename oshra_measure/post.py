"""Figures of a bench run, read from the files that its deck wrote in $SIGNOFF_DIR.

    python3 -m oshra_measure.post sparams|step|noise|wake|startup
"""

import os
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .model import COMPRESSION_LIMIT_DB, compression_curve, delay_at, p1db_dbm
from .noise import in_band_share, worst_noise_figure_db
from .settle import startup_levels, startup_settle_ns, toggle_settle_ns, wake_sequence_ns, wake_settle_ns
from .sparams import BAND, band_figures, read_touchstone, skirt_figures, stability_figures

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


STEP_HZ = 4e9


def step(folder):
    """High-gain less low-gain S21 at 4 GHz, from the two sweeps of the step bench."""
    s21 = {}
    for state in ("high_gain", "low_gain"):
        network = read_touchstone(folder / f"{state}.s2p", *BAND)
        at = np.flatnonzero(np.isclose(network.f, STEP_HZ, rtol=1e-9))
        if at.size != 1:
            raise MeasurementError(f"{state}.s2p: no point at {STEP_HZ / 1e9:g} GHz")
        s21[state] = float(network.s_db[at[0], 1, 0])
    return {"step_db": s21["high_gain"] - s21["low_gain"], "high_gain_s21_db": s21["high_gain"],
            "low_gain_s21_db": s21["low_gain"]}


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


TOGGLE_TONE_HZ = 4e9
TOGGLE_HOLD = 22e-9


def toggle(folder):
    """Settling of S21 at 4 GHz after low_gain rises and after it falls, and the slower of the two."""
    rise, fall, step_db = toggle_settle_ns(
        folder / "toggle.txt", folder / "toggle_high_ref.txt", folder / "toggle_low_ref.txt",
        TOGGLE_TONE_HZ, 0.5 * corner_volts("DVDD"), TOGGLE_HOLD)
    return {"settle_ns": max(rise, fall), "rise_settle_ns": rise, "fall_settle_ns": fall, "step_db": step_db}


GAIN_AGREEMENT_DB = 0.5


def p1db_figures(record, sweep, tone, hold_until, end, ramp_from_dbm):
    """Input P1dB, the hold's small-signal gain and S21 at the tone, from a single-tone ramp and
    a sweep around the tone. P1dB is searched on the ramp from ramp_from_dbm up, past the fast
    rise from the hold, and must lie below its top."""
    network = read_touchstone(sweep, tone, tone)
    if network.f.size < 3:
        raise MeasurementError(f"Touchstone file {sweep}: {network.f.size} points, too few for a group delay")
    s21_db = float(np.interp(tone, network.f, network.s_db[:, 1, 0]))
    power, gain, small_signal = compression_curve(record, tone, hold_until, delay_at(network, tone), end)
    if abs(small_signal - s21_db) > GAIN_AGREEMENT_DB:
        raise MeasurementError(
            f"compression record {record}: the hold's gain of {small_signal:.2f} dB is "
            f"{small_signal - s21_db:+.2f} dB from S21 at {tone / 1e9:g} GHz, more than "
            f"{GAIN_AGREEMENT_DB} dB, so the hold is not small-signal or the two runs differ")

    ramp = power >= ramp_from_dbm
    if not ramp.any():
        raise MeasurementError(f"compression record {record}: the drive never reaches {ramp_from_dbm:g} dBm")
    limit = small_signal - COMPRESSION_LIMIT_DB
    if gain[ramp][0] < limit:
        raise MeasurementError(
            f"compression record {record}: the gain is already {small_signal - gain[ramp][0]:.2f} dB down "
            f"at {ramp_from_dbm:g} dBm, where the ramp starts, so the ramp starts too high")
    if not np.any(gain[ramp] < limit):
        raise MeasurementError(
            f"compression record {record}: the gain stays within {COMPRESSION_LIMIT_DB} dB of its "
            f"small-signal value up to {power.max():.1f} dBm, the top of the ramp, so P1dB lies above the ramp")
    return {"p1db_dbm": p1db_dbm(power[ramp], gain[ramp], small_signal),
            "small_signal_gain_db": small_signal, "s21_db": s21_db}


BENCHES = {"sparams": sparams, "step": step, "noise": noise, "wake": wake, "startup": startup,
           "toggle": toggle}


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
