import sys
from pathlib import Path

import numpy as np
import pytest

from oshra_measure import MeasurementError
from oshra_measure.sequencer import (RECORD_VECTORS, Wake, failure_lines, gain_checks, logic_checks,
                                     read_record, reference_amplitude)

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequencer as bench  # noqa: E402

THRESHOLD = 0.6
TONE = 4e9
STOP = 160e-9

# the records hold one wake-up with pd high from the start and one after a 3 ns pulse
WAKES = [Wake(1, 0.0, 80e-9, "pd held", from_ready=False),
         Wake(1, 80e-9, 160e-9, "after a 3 ns pulse")]


def good_record():
    return read_record(CASES / "sequencer_good.txt", RECORD_VECTORS, STOP)


# records

def test_good_record_passes_every_check():
    checks = logic_checks(good_record(), WAKES, THRESHOLD)
    assert [check.name for check in checks] == [
        "window at charge_cycles = 1, pd held", "ready at charge_cycles = 1, pd held",
        "set by pd at charge_cycles = 1, after a 3 ns pulse",
        "window at charge_cycles = 1, after a 3 ns pulse",
        "ready at charge_cycles = 1, after a 3 ns pulse"]
    assert failure_lines(checks) == []


def test_window_one_period_after_release_fails():
    record = read_record(CASES / "sequencer_short_window.txt", RECORD_VECTORS, STOP)
    lines = failure_lines(logic_checks(record, WAKES, THRESHOLD))
    assert len(lines) == 2
    assert lines[0].startswith("failed: window at charge_cycles = 1, pd held: charge fell 13.1 ns after pd")
    assert "clock edge 2, expected edge 4 (30 to 40 ns)" in lines[0]
    assert lines[1].startswith("failed: ready at charge_cycles = 1, pd held")
    assert "clock edge 4, expected edge 6" in lines[1]


def test_record_cut_in_a_line_is_refused():
    with pytest.raises(MeasurementError, match="truncated"):
        read_record(CASES / "sequencer_truncated.txt", RECORD_VECTORS, STOP)


def test_record_that_ends_early_is_refused():
    with pytest.raises(MeasurementError, match="ends at 160.100 ns .* truncated"):
        read_record(CASES / "sequencer_good.txt", RECORD_VECTORS, 200e-9)


def test_record_of_other_vectors_is_refused(tmp_path):
    text = (CASES / "sequencer_good.txt").read_text().replace("v(charge)", "v(fast)", 1)
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(MeasurementError, match="expected time v\\(clk\\)"):
        read_record(tmp_path / "record.txt", RECORD_VECTORS, STOP)


def test_garbled_line_is_refused(tmp_path):
    lines = (CASES / "sequencer_good.txt").read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e-08", "e-O8", 1)
    (tmp_path / "record.txt").write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 11: not a number"):
        read_record(tmp_path / "record.txt", RECORD_VECTORS, STOP)


def test_set_that_waits_for_the_clock_fails():
    record = good_record()
    time = record["time"]
    late = (time > 86.0e-9) & (time < 95.15e-9)
    record["v(charge)"] = np.where(late, 0.0, record["v(charge)"])
    record["v(ready)"] = np.where(late, 1.2, record["v(ready)"])
    lines = failure_lines(logic_checks(record, WAKES, THRESHOLD))
    assert lines[0].startswith("failed: set by pd at charge_cycles = 1, after a 3 ns pulse: charge rose")
    assert "expected within 1 ns of pd rising" in lines[0]


def test_record_without_the_scheduled_pulse_is_refused():
    record = good_record()
    record["v(pd)"] = np.where(record["time"] > 80e-9, 0.0, record["v(pd)"])
    with pytest.raises(MeasurementError, match="does not follow the schedule"):
        logic_checks(record, WAKES, THRESHOLD)


# gain at ready

def tone_record(amplitude_at_ready, final=0.02):
    """A tone whose amplitude steps to amplitude_at_ready at 30 ns and to final at 50 ns, with pd
    falling at 10 ns and ready rising at 40 ns."""
    time = np.arange(0, 80e-9, 5e-12)
    amplitude = np.where(time < 30e-9, 0.0, np.where(time < 50e-9, amplitude_at_ready, final))
    ramp = lambda at: 1.2 * np.clip((time - at) / 100e-12, 0, 1)  # noqa: E731
    return {"time": time, "v(clk)": np.zeros_like(time), "v(pd)": 1.2 - ramp(10e-9),
            "v(charge)": np.zeros_like(time), "v(ready)": ramp(40e-9),
            "v(rfout)": amplitude * np.sin(2 * np.pi * TONE * time)}


def test_ready_at_the_final_gain_passes():
    checks = gain_checks(tone_record(0.02), [Wake(4, 0.0, 80e-9)], THRESHOLD, 0.02, TONE)
    assert [check.passed for check in checks] == [True]


def test_ready_two_db_from_the_final_gain_fails():
    checks = gain_checks(tone_record(0.02 * 10 ** (-2 / 20)), [Wake(4, 0.0, 80e-9)], THRESHOLD, 0.02, TONE)
    assert failure_lines(checks) == [
        "failed: gain at ready at charge_cycles = 4: ready rose 30.0 ns after pd fell with the gain "
        "-2.00 dB from its final value, expected within 1 dB"]


def reference(amplitude, pd=0.0):
    time = np.arange(0, 40e-9, 5e-12)
    return {"time": time, "v(pd)": np.full_like(time, pd), "v(charge)": np.zeros_like(time),
            "v(rfout)": amplitude(time) * np.sin(2 * np.pi * TONE * time)}


def test_reference_amplitude_of_a_steady_tone():
    assert reference_amplitude(reference(lambda t: 0.02), THRESHOLD, TONE) == pytest.approx(0.02, rel=1e-3)


def test_reference_that_still_moves_is_refused():
    with pytest.raises(MeasurementError, match="not settled"):
        reference_amplitude(reference(lambda t: 0.02 * (1 + t / 40e-9)), THRESHOLD, TONE)


def test_reference_with_pd_high_is_refused():
    with pytest.raises(MeasurementError, match="pd or charge is not low"):
        reference_amplitude(reference(lambda t: 0.02, pd=1.2), THRESHOLD, TONE)


# schedule of the bench

def test_schedule_counts_every_charge_cycles_with_varied_phases():
    runs = bench.schedules()
    wakes = [wake for schedule in runs.values() for wake in schedule.wakes]
    assert {wake.charge_cycles for wake in wakes} == set(range(16))
    assert sum(wake.label.startswith("after a 3 ns pulse") for wake in wakes) == 8
    assert sum(wake.label.startswith("after a second pulse") for wake in wakes) == 8
    assert len(set(bench.FALL_PHASES)) == 16


def test_scheduled_pulses_hold_no_clock_edge_and_pd_falls_clear_of_edges():
    for schedule in bench.schedules().values():
        points = schedule.pd
        falls = [points[i][0] for i in range(1, len(points)) if points[i][1] < points[i - 1][1]]
        rises = [points[i][0] for i in range(1, len(points)) if points[i][1] > points[i - 1][1]]
        for fall in falls:
            phase = ((fall - bench.FIRST_EDGE) / bench.PERIOD) % 1
            assert 0.02 < phase < 0.98
        for rise, fall in zip(rises, falls[1:]):
            if fall - rise < bench.PERIOD:
                assert bench.first_edge_after(rise) == bench.first_edge_after(fall + bench.RAMP)
