"""Checks of the wake-up sequencer against a record of its run around the LNA model."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .settle import envelope

RECORD_VECTORS = ["time", "v(clk)", "v(pd)", "v(charge)", "v(ready)", "v(rfout)"]
REFERENCE_VECTORS = ["time", "v(pd)", "v(charge)", "v(rfout)"]

# the outputs trail their clock edge or pd by the bridges' delays only
REACTION_S = 1e-9
GAIN_TOLERANCE_DB = 1.0
REFERENCE_SPREAD_DB = 0.05

# the logic holds charge for at least this many periods, whatever charge_cycles says
LEAST_WINDOW = 4

# the count first sees the release on this clock edge after pd falls
COUNT_EDGE = 3


def window_periods(charge_cycles):
    return max(charge_cycles, LEAST_WINDOW)


@dataclass(frozen=True)
class Wake:
    """One wake-up: the pd pulses between start and end, and the charge_cycles it must count.

    from_ready is false for a wake-up that begins with pd already high, at the start of a run.
    """

    charge_cycles: int
    start: float
    end: float
    label: str = ""
    from_ready: bool = True

    def name(self, check):
        where = f"{check} at charge_cycles = {self.charge_cycles}"
        return f"{where}, {self.label}" if self.label else where


@dataclass(frozen=True)
class Check:
    name: str
    failure: str | None = None

    @property
    def passed(self):
        return self.failure is None


def read_record(path, names, stop):
    """Columns of a wrdata listing written with wr_singlescale and wr_vecnames, by vector name.

    The first line must name exactly the vectors in names, in order, and the time must rise and
    reach stop, so a run cut short is refused rather than read as a shorter schedule.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"sequencer record {path}: no such file")
    text = path.read_text()
    if not text.endswith("\n"):
        raise MeasurementError(f"sequencer record {path}: last line has no end, the file looks truncated")
    lines = text.splitlines()
    heading = lines[0].split() if lines else []
    if heading != names:
        raise MeasurementError(
            f"sequencer record {path}: vectors {' '.join(heading) or '(none)'}, "
            f"expected {' '.join(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(
                f"sequencer record {path}, line {number}: {len(fields)} fields where {len(names)} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"sequencer record {path}, line {number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) < 2:
        raise MeasurementError(f"sequencer record {path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"sequencer record {path}: a value is not finite")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"sequencer record {path}: time does not rise")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(
            f"sequencer record {path}: ends at {time[-1] * 1e9:.3f} ns where the run was set to "
            f"{stop * 1e9:.3f} ns, the record is truncated")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, values, threshold, rising):
    """Times at which values cross threshold in one direction, interpolated between points."""
    above = values > threshold
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def clock_period(rises):
    if rises.size < 2:
        raise MeasurementError("sequencer record: fewer than two clock edges")
    return float(np.median(np.diff(rises)))


def reference_amplitude(reference, threshold, tone_hz):
    """The settled tone at rfout from the run that holds pd and charge low."""
    if np.any(reference["v(pd)"] > threshold) or np.any(reference["v(charge)"] > threshold):
        raise MeasurementError("reference record: pd or charge is not low throughout")
    centre, amplitude = envelope(reference["time"], reference["v(rfout)"], tone_hz, periods=1)
    late = amplitude[centre >= centre[0] + (centre[-1] - centre[0]) / 2]
    if late.size < 2 or np.min(late) <= 0:
        raise MeasurementError("reference record: no tone at rfout")
    spread = 20 * np.log10(np.max(late) / np.min(late))
    if spread > REFERENCE_SPREAD_DB:
        raise MeasurementError(
            f"reference record: the tone moves by {spread:.3f} dB in its second half, so it is not settled")
    return float(np.median(late))


class Edges:
    """Threshold crossings of the record's logic signals."""

    def __init__(self, record, threshold):
        time = record["time"]
        self.clock = crossings(time, record["v(clk)"], threshold, True)
        self.period = clock_period(self.clock)
        self.pd_rises = crossings(time, record["v(pd)"], threshold, True)
        self.pd_falls = crossings(time, record["v(pd)"], threshold, False)
        self.charge_rises = crossings(time, record["v(charge)"], threshold, True)
        self.charge_falls = crossings(time, record["v(charge)"], threshold, False)
        self.ready_rises = crossings(time, record["v(ready)"], threshold, True)
        self.ready_falls = crossings(time, record["v(ready)"], threshold, False)
        self.record = record
        self.threshold = threshold

    def is_high(self, vector, moment):
        return float(np.interp(moment, self.record["time"], self.record[vector])) > self.threshold


def within(times, start, end):
    return times[(times >= start) & (times < end)]


def clock_edge(edges, since, moment):
    """The number of the last clock edge before moment, counting the first after since as 1,
    and how long before moment it came."""
    after = edges.clock[edges.clock > since]
    number = int(np.count_nonzero(after < moment))
    lag = moment - after[number - 1] if number else np.inf
    return number, lag


def set_check(edges, wake, pd_rise):
    """pd must raise charge and drop ready at once, with no clock edge needed."""
    moment = pd_rise + REACTION_S
    charge_high = edges.is_high("v(charge)", moment)
    ready_low = not edges.is_high("v(ready)", moment)
    if charge_high and ready_low:
        return Check(wake.name("set by pd"))
    late = []
    if not charge_high:
        rise = within(edges.charge_rises, pd_rise, wake.end)
        late.append(f"charge rose {(rise[0] - pd_rise) * 1e9:.1f} ns after pd" if rise.size
                    else "charge did not rise")
    if not ready_low:
        fall = within(edges.ready_falls, pd_rise, wake.end)
        late.append(f"ready fell {(fall[0] - pd_rise) * 1e9:.1f} ns after pd" if fall.size
                    else "ready did not fall")
    return Check(wake.name("set by pd"),
                 f"{' and '.join(late)}, expected within {REACTION_S * 1e9:g} ns of pd rising")


def window_check(edges, wake, first, last_fall):
    expected = window_periods(wake.charge_cycles) + COUNT_EDGE
    span = (f"expected edge {expected} ({(expected - 1) * edges.period * 1e9:.0f} to "
            f"{expected * edges.period * 1e9:.0f} ns)")
    falls = within(edges.charge_falls, first, wake.end)
    if not falls.size:
        return Check(wake.name("window"), f"charge did not fall before the wake-up's end, {span}"), None
    if falls.size > 1:
        return Check(wake.name("window"), f"charge fell {falls.size} times, {span}"), None
    fall = falls[0]
    if fall < last_fall:
        return Check(wake.name("window"),
                     f"charge fell {(last_fall - fall) * 1e9:.1f} ns before the last fall of pd, {span}"), fall
    number, lag = clock_edge(edges, last_fall, fall)
    if number == expected and lag <= REACTION_S:
        return Check(wake.name("window")), fall
    return Check(wake.name("window"),
                 f"charge fell {(fall - last_fall) * 1e9:.1f} ns after pd, {lag * 1e9:.2f} ns after "
                 f"clock edge {number}, {span}"), fall


def least_window_check(edges, wake, last_fall):
    """charge must stay high from the last fall of pd until the least window ends, and ready must
    stay low until two periods after that."""
    end_edge = COUNT_EDGE + LEAST_WINDOW
    ready_edge = end_edge + 2
    span = f"the least window of {LEAST_WINDOW} periods ends on clock edge {end_edge}"
    after = edges.clock[(edges.clock > last_fall) & (edges.clock < wake.end)]
    if after.size < end_edge:
        return Check(wake.name("least window"),
                     f"{after.size} clock edges between the last fall of pd and the wake-up's end, {span}")
    ready_from = after[ready_edge - 1] if after.size >= ready_edge else wake.end

    problems = []
    falls = within(edges.charge_falls, last_fall, after[end_edge - 1])
    if not edges.is_high("v(charge)", last_fall):
        problems.append("charge was low when pd fell")
    elif falls.size:
        number, lag = clock_edge(edges, last_fall, falls[0])
        problems.append(f"charge fell {(falls[0] - last_fall) * 1e9:.1f} ns after pd, "
                        f"{lag * 1e9:.2f} ns after clock edge {number}")
    rises = within(edges.ready_rises, last_fall, ready_from)
    if edges.is_high("v(ready)", last_fall):
        problems.append("ready was high when pd fell")
    elif rises.size:
        number, lag = clock_edge(edges, last_fall, rises[0])
        problems.append(f"ready rose {(rises[0] - last_fall) * 1e9:.1f} ns after pd, "
                        f"{lag * 1e9:.2f} ns after clock edge {number}, before edge {ready_edge}")
    if problems:
        return Check(wake.name("least window"), f"{' and '.join(problems)}, {span}")
    return Check(wake.name("least window"))


def ready_check(edges, wake, first, last_fall, charge_fall):
    expected = window_periods(wake.charge_cycles) + COUNT_EDGE + 2
    rises = within(edges.ready_rises, first, wake.end)
    if not rises.size:
        return Check(wake.name("ready"), f"ready did not rise before the wake-up's end, expected edge {expected}")
    if rises.size > 1:
        return Check(wake.name("ready"), f"ready rose {rises.size} times, expected once on edge {expected}")
    rise = rises[0]
    if within(edges.ready_falls, rise, wake.end).size:
        return Check(wake.name("ready"), "ready fell again before the next pd")
    number, lag = clock_edge(edges, last_fall, rise)
    after_charge = (f"{(rise - charge_fall) * 1e9:.1f} ns after charge fell"
                    if charge_fall is not None else "with no single fall of charge")
    if number == expected and lag <= REACTION_S and charge_fall is not None:
        return Check(wake.name("ready"))
    return Check(wake.name("ready"),
                 f"ready rose {after_charge}, {lag * 1e9:.2f} ns after clock edge {number}, "
                 f"expected edge {expected}, two periods after charge")


def logic_checks(record, wakes, threshold):
    """The set, window and ready checks of every wake-up, in order, with the least window
    checked where charge_cycles asks for less."""
    edges = Edges(record, threshold)
    checks = []
    for wake in wakes:
        rises = within(edges.pd_rises, wake.start, wake.end)
        falls = within(edges.pd_falls, wake.start, wake.end)
        if not falls.size or (wake.from_ready and not rises.size):
            raise MeasurementError(
                f"sequencer record: no pd pulse between {wake.start * 1e9:.1f} and {wake.end * 1e9:.1f} ns "
                f"for {wake.name('the wake-up')}, the record does not follow the schedule")
        first = rises[0] if wake.from_ready else wake.start
        if wake.from_ready:
            checks.append(set_check(edges, wake, first))
        window, charge_fall = window_check(edges, wake, first, falls[-1])
        checks.append(window)
        if wake.charge_cycles < LEAST_WINDOW:
            checks.append(least_window_check(edges, wake, falls[-1]))
        checks.append(ready_check(edges, wake, first, falls[-1], charge_fall))
    return checks


def gain_checks(record, wakes, threshold, final, tone_hz):
    """ready must not rise while the tone at rfout is more than 1 dB from its final value."""
    time = record["time"]
    centre, amplitude = envelope(time, record["v(rfout)"], tone_hz, periods=1)
    rises = crossings(time, record["v(ready)"], threshold, True)
    pd_falls = crossings(time, record["v(pd)"], threshold, False)
    checks = []
    for wake in wakes:
        problems = []
        for rise in within(rises, wake.start, wake.end):
            level = 20 * np.log10(max(float(np.interp(rise, centre, amplitude)), 1e-30) / final)
            if abs(level) > GAIN_TOLERANCE_DB:
                fall = within(pd_falls, wake.start, rise)
                since = f"{(rise - fall[-1]) * 1e9:.1f} ns after pd fell" if fall.size else "before pd fell"
                problems.append(f"ready rose {since} with the gain {level:+.2f} dB from its final value")
        checks.append(Check(wake.name("gain at ready"),
                            f"{'; '.join(problems)}, expected within {GAIN_TOLERANCE_DB:g} dB"
                            if problems else None))
    return checks


def failure_lines(checks):
    return [f"failed: {check.name}: {check.failure}" for check in checks if not check.passed]
