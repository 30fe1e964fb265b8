import numpy as np

from .errors import MeasurementError
from .listing import read_wrdata

def envelope(time, voltage, frequency, periods=4):
    """Amplitude of the tone at frequency, over windows of whole periods, one period apart."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("envelope: time must rise")
    period = 1.0 / frequency
    if time[-1] - time[0] < periods * period:
        raise MeasurementError("envelope: record shorter than one window")

    # integrate v exp(-j w t) on the simulator's own points, then read the integral at window edges
    mixed = voltage * np.exp(-2j * np.pi * frequency * time)
    integral = np.concatenate(([0], np.cumsum(0.5 * (mixed[1:] + mixed[:-1]) * np.diff(time))))
    width = periods * period
    left = np.arange(time[0], time[-1] - width, period)
    right = left + width
    at_left = np.interp(left, time, integral.real) + 1j * np.interp(left, time, integral.imag)
    at_right = np.interp(right, time, integral.real) + 1j * np.interp(right, time, integral.imag)
    amplitude = 2 * np.abs(at_right - at_left) / width
    centre = left + width / 2
    return centre, amplitude


def settle_time(time, amplitude, final, start, tolerance_db=1.0):
    """Time from start until the amplitude stays within tolerance_db of final."""
    amplitude = np.asarray(amplitude, dtype=float)
    if final <= 0:
        raise MeasurementError("settle: final amplitude must be positive")
    level = 20 * np.log10(np.maximum(amplitude, 1e-30) / final)
    return time_to_stay(time, np.abs(level) <= tolerance_db, start)


def settle_time_relative(time, value, final, start, fraction=0.05):
    """Time from start until value stays within fraction of final."""
    if final == 0:
        raise MeasurementError("settle: final value is zero")
    relative = np.abs(np.asarray(value, dtype=float) / final - 1)
    return time_to_stay(time, relative <= fraction, start)


def time_to_stay(time, inside, start):
    time = np.asarray(time, dtype=float)
    after = time >= start
    if not after.any():
        raise MeasurementError("settle: record ends before the start time")
    outside = np.flatnonzero(~np.asarray(inside)[after])
    if outside.size and outside[-1] == after.sum() - 1:
        raise MeasurementError("settle: the record ends outside the tolerance, it never settles")
    if not outside.size:
        return 0.0
    return float(time[after][outside[-1] + 1] - start)


def falling_edge(time, voltage, threshold):
    """Time of the first falling crossing of threshold."""
    return crossing(time, voltage, threshold, rising=False)


def crossing(time, voltage, threshold, rising):
    above = np.asarray(voltage) > threshold
    edges = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    if not edges.size:
        raise MeasurementError(f"no {'rising' if rising else 'falling'} crossing of {threshold:g} in the record")
    i = edges[0]
    t0, t1, v0, v1 = time[i], time[i + 1], voltage[i], voltage[i + 1]
    return float(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))


def read_wake_record(path):
    """Time, output, pd, charge, ready and the core's fast from ngspice's wrdata of five vectors."""
    return read_wrdata(path, 5, "wake record")


def rising_edges_after(time, voltage, threshold, start):
    """Count of rising crossings of threshold after start."""
    after = np.asarray(time) >= start
    above = np.asarray(voltage)[after] > threshold
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def read_tone_record(path):
    return read_wrdata(path, 1, "tone record")


def wake_settle_ns(wake_path, reference_path, frequency, pd_threshold, end_tolerance_db=0.2):
    """Settling of the wake record against the level of a run that starts settled with pd low."""
    time, output, pd, *_ = read_wake_record(wake_path)
    start = falling_edge(time, pd, pd_threshold)

    final = reference_level(reference_path, frequency, settled_from=0)

    centre, amplitude = envelope(time, output, frequency)
    end_level = hold_end_db(centre, amplitude, final, 10e-9)
    if abs(end_level) > end_tolerance_db:
        raise MeasurementError(
            f"wake record ends {end_level:+.2f} dB from the settled level, "
            f"more than {end_tolerance_db} dB: the record is too short or the gain drifts")
    return 1e9 * settle_time(centre, amplitude, final, start), final, end_level


def wake_sequence_ns(wake_path, logic_threshold, fast_threshold):
    """Charge window and ready time from pd falling, and the pulses of fast after release."""
    time, _, pd, charge, ready, fast = read_wake_record(wake_path)
    start = falling_edge(time, pd, logic_threshold)
    release = crossing(time[time > start], charge[time > start], logic_threshold, rising=False)
    ready_rise = crossing(time[time > release], ready[time > release], logic_threshold, rising=True)
    pulses = rising_edges_after(time, fast, fast_threshold, release)
    return 1e9 * (release - start), 1e9 * (ready_rise - start), pulses


def read_startup_record(path):
    """Time, reference current, power-down and supply from ngspice's wrdata of three vectors."""
    return read_wrdata(path, 3, "start-up record")


def startup_levels(path, pd_threshold):
    """Reference current over the 50 ns before the pd pulse and over the last 50 ns."""
    time, current, pd, supply = read_startup_record(path)
    current = np.abs(current)
    pd_rise = crossing(time, pd, pd_threshold, rising=True)
    running = current[(time < pd_rise) & (time >= pd_rise - 50e-9)].mean()
    final = current[time >= time[-1] - 50e-9].mean()
    return float(running), float(final)


def startup_settle_ns(path, pd_threshold, floor, fraction=0.05):
    """Reference settling after the supply ramp ends and after power-down falls, in ns.

    The current must exceed floor before the pulse and come back within fraction of that value
    after it, so a reference that stays dead is refused whatever the shape of its record.
    """
    time, current, pd, supply = read_startup_record(path)
    current = np.abs(current)
    ramp_end = crossing(time, supply, 0.99 * supply[-1], rising=True)
    pd_rise = crossing(time, pd, pd_threshold, rising=True)
    pd_fall = falling_edge(time, pd, pd_threshold)
    if not ramp_end < pd_rise < pd_fall:
        raise MeasurementError("start-up record: expected the supply ramp, then a power-down pulse")

    running, final = startup_levels(path, pd_threshold)
    if running < floor:
        raise MeasurementError(
            f"start-up record: {running * 1e6:.3g} uA before the pulse, under the floor of "
            f"{floor * 1e6:.3g} uA, so the reference did not start after the ramp")
    if abs(final / running - 1) > fraction:
        raise MeasurementError(
            f"start-up record: {final * 1e6:.3g} uA at the end against {running * 1e6:.3g} uA "
            f"before the pulse, so the reference did not come back after power-down")

    before_pulse = time < pd_rise
    after_ramp = settle_time_relative(time[before_pulse], current[before_pulse], running,
                                      ramp_end, fraction)
    after_pd = settle_time_relative(time, current, running, pd_fall, fraction)
    return 1e9 * after_ramp, 1e9 * after_pd


def read_toggle_record(path):
    """Time, output and low_gain from ngspice's wrdata of two vectors."""
    return read_wrdata(path, 2, "toggle record")


def reference_level(path, frequency, settled_from=2e-9):
    """Median envelope of a run that starts settled, from settled_from on."""
    time, output = read_tone_record(path)
    centre, amplitude = envelope(time, output, frequency)
    settled = amplitude[centre >= time[0] + settled_from]
    if settled.size < 3:
        raise MeasurementError(f"reference {path}: too short to give a level after {1e9 * settled_from:g} ns")
    return float(np.median(settled))


def edges(time, voltage, threshold):
    """Times of every rising and every falling crossing of threshold."""
    time, voltage = np.asarray(time), np.asarray(voltage)
    above = voltage > threshold
    found = {}
    for rising in (True, False):
        starts = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
        found[rising] = [crossing(time[i:i + 2], voltage[i:i + 2], threshold, rising) for i in starts]
    return found[True], found[False]


def hold_end_db(centre, amplitude, final, end_window):
    """Mean envelope over the last end_window of a hold, in dB against final."""
    tail = amplitude[centre >= centre[-1] - end_window]
    return float(20 * np.log10(np.mean(tail) / final))


def toggle_settle_ns(toggle_path, high_reference_path, low_reference_path, frequency, threshold, hold,
                     tolerance_db=1.0, end_tolerance_db=0.2, end_window=1e-9, periods=4):
    """Settling after low_gain rises and after it falls, in ns, and the step between the states.

    The record holds high gain, rises once into low gain and falls once back, each hold lasting
    hold. The envelope settles against a reference run of each state, and each hold, the one
    before the rise included, must end within end_tolerance_db of its state's reference.
    """
    time, output, low_gain = read_toggle_record(toggle_path)
    rises, falls = edges(time, low_gain, threshold)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasurementError(
            f"toggle record {toggle_path}: low_gain rises {len(rises)} and falls {len(falls)} times, "
            f"where it must rise once and then fall once")
    rise, fall = rises[0], falls[0]
    for name, length in (("after the rise", fall - rise), ("after the fall", time[-1] - fall)):
        if length < hold * (1 - 1e-3):
            raise MeasurementError(
                f"toggle record {toggle_path}: the hold {name} lasts {1e9 * length:.3g} ns, under the "
                f"{1e9 * hold:.3g} ns of the deck, so the record looks truncated")

    high = reference_level(high_reference_path, frequency)
    low = reference_level(low_reference_path, frequency)
    step_db = float(20 * np.log10(high / low))
    if step_db < tolerance_db:
        raise MeasurementError(
            f"the high-gain reference is {step_db:.2f} dB above the low-gain one, less than the "
            f"{tolerance_db} dB tolerance, so there is no gain step to settle")

    centre, amplitude = envelope(time, output, frequency, periods)
    half = periods / frequency / 2
    holds = {"before the rise": ((centre + half <= rise), high),
             "after the rise": ((centre >= rise) & (centre + half <= fall), low),
             "after the fall": ((centre >= fall), high)}
    for name, (inside, final) in holds.items():
        if inside.sum() < 3:
            raise MeasurementError(f"toggle record {toggle_path}: too short to read the hold {name}")
        end_level = hold_end_db(centre[inside], amplitude[inside], final, end_window)
        if abs(end_level) > end_tolerance_db:
            raise MeasurementError(
                f"toggle record {toggle_path}: the hold {name} ends {end_level:+.2f} dB from its "
                f"state's reference, more than {end_tolerance_db} dB, so it has not settled: the hold "
                f"is too short or the gain drifts")

    settled = {}
    for name, start in (("after the rise", rise), ("after the fall", fall)):
        inside, final = holds[name]
        try:
            settled[name] = 1e9 * settle_time(centre[inside], amplitude[inside], final, start, tolerance_db)
        except MeasurementError as error:
            raise MeasurementError(f"toggle record {toggle_path}, hold {name}: {error}") from None
    return settled["after the rise"], settled["after the fall"], step_db
