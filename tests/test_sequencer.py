import sys
from pathlib import Path

import numpy as np
import pytest

from oshra_measure import MeasurementError
from oshra_measure.sequencer import (RECORD_VECTORS, Wake, failure_lines, gain_checks, logic_checks,
                                     read_record, reference_amplitude, window_periods)

from conftest import CASES

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sequencer as bench  # noqa: E402

THRESHOLD = 0.6
TONE = 4e9
STOP = 200e-9
EARLY_STOP = 160e-9


def wakes(charge_cycles, length=100e-9):
    """The records hold one wake-up with pd high from the start and one after a 3 ns pulse."""
    return [Wake(charge_cycles, 0.0, length, "pd held", from_ready=False),
            Wake(charge_cycles, length, 2 * length, "after a 3 ns pulse")]


def good_record():
    return read_record(CASES / "sequencer_least_window_4.txt", RECORD_VECTORS, STOP)


def three_period_record():
    return read_record(CASES / "sequencer_least_window.txt", RECORD_VECTORS, STOP)


def early_record(case):
    return read_record(CASES / case, RECORD_VECTORS, EARLY_STOP)


def held(record, vector, start, end, value):
    """The record with vector ramped to value over 100 ps from start and held there until end."""
    time = np.union1d(record["time"], [start, start + 100e-12, end, end + 100e-12])
    changed = {name: np.interp(time, record["time"], values) for name, values in record.items()}
    changed[vector] = np.where((time >= start + 100e-12) & (time <= end), value, changed[vector])
    return changed


# records

def test_codes_below_the_least_window_give_it():
    assert [window_periods(code) for code in range(16)] == [4, 4, 4, 4] + list(range(4, 16))


@pytest.mark.parametrize("charge_cycles", [0, 1, 2, 3])
def test_least_window_record_passes_every_check(charge_cycles):
    checks = logic_checks(good_record(), wakes(charge_cycles), THRESHOLD)
    assert [check.name for check in checks] == [
        f"window at charge_cycles = {charge_cycles}, pd held",
        f"least window at charge_cycles = {charge_cycles}, pd held",
        f"ready at charge_cycles = {charge_cycles}, pd held",
        f"set by pd at charge_cycles = {charge_cycles}, after a 3 ns pulse",
        f"window at charge_cycles = {charge_cycles}, after a 3 ns pulse",
        f"least window at charge_cycles = {charge_cycles}, after a 3 ns pulse",
        f"ready at charge_cycles = {charge_cycles}, after a 3 ns pulse"]
    assert failure_lines(checks) == []


def test_same_edges_pass_at_four_and_fail_at_five():
    assert failure_lines(logic_checks(good_record(), wakes(4), THRESHOLD)) == []
    lines = failure_lines(logic_checks(good_record(), wakes(5), THRESHOLD))
    assert len(lines) == 4
    assert "clock edge 7, expected edge 8 (70 to 80 ns)" in lines[0]


@pytest.mark.parametrize("charge_cycles", [0, 1, 2, 3])
def test_timing_of_the_three_period_least_window_fails(charge_cycles):
    lines = failure_lines(logic_checks(three_period_record(), wakes(charge_cycles), THRESHOLD))
    assert len(lines) == 6
    assert lines[0] == (f"failed: window at charge_cycles = {charge_cycles}, pd held: charge fell 53.1 ns "
                        "after pd, 0.10 ns after clock edge 6, expected edge 7 (60 to 70 ns)")
    assert lines[1] == (f"failed: least window at charge_cycles = {charge_cycles}, pd held: charge fell "
                        "53.1 ns after pd, 0.10 ns after clock edge 6 and ready rose 73.1 ns after pd, "
                        "0.10 ns after clock edge 8, before edge 9, the least window of 4 periods ends "
                        "on clock edge 7")
    assert lines[2] == (f"failed: ready at charge_cycles = {charge_cycles}, pd held: ready rose 20.0 ns "
                        "after charge fell, 0.10 ns after clock edge 8, expected edge 9, two periods "
                        "after charge")
    assert [line.split(":")[1] for line in lines[3:]] == [
        f" window at charge_cycles = {charge_cycles}, after a 3 ns pulse",
        f" least window at charge_cycles = {charge_cycles}, after a 3 ns pulse",
        f" ready at charge_cycles = {charge_cycles}, after a 3 ns pulse"]


@pytest.mark.parametrize("charge_cycles", [0, 1])
def test_window_of_the_timing_before_the_least_window_fails(charge_cycles):
    record = early_record("sequencer_short_least_window.txt")
    lines = failure_lines(logic_checks(record, wakes(charge_cycles, 80e-9), THRESHOLD))
    assert len(lines) == 6
    assert lines[0] == (f"failed: window at charge_cycles = {charge_cycles}, pd held: charge fell 33.1 ns "
                        "after pd, 0.10 ns after clock edge 4, expected edge 7 (60 to 70 ns)")
    assert lines[1] == (f"failed: least window at charge_cycles = {charge_cycles}, pd held: charge fell "
                        "33.1 ns after pd, 0.10 ns after clock edge 4 and ready rose 53.1 ns after pd, "
                        "0.10 ns after clock edge 6, before edge 9, the least window of 4 periods ends "
                        "on clock edge 7")
    assert lines[2].startswith(f"failed: ready at charge_cycles = {charge_cycles}, pd held")
    assert "clock edge 6, expected edge 9" in lines[2]
    assert lines[4].startswith(f"failed: least window at charge_cycles = {charge_cycles}, after a 3 ns pulse")


def test_window_one_period_after_release_fails():
    record = early_record("sequencer_short_window.txt")
    lines = failure_lines(logic_checks(record, wakes(1, 80e-9), THRESHOLD))
    assert len(lines) == 6
    assert lines[0].startswith("failed: window at charge_cycles = 1, pd held: charge fell 13.1 ns after pd")
    assert "clock edge 2, expected edge 7 (60 to 70 ns)" in lines[0]
    assert lines[1].startswith("failed: least window at charge_cycles = 1, pd held: charge fell 13.1 ns")
    assert lines[2].startswith("failed: ready at charge_cycles = 1, pd held")
    assert "clock edge 4, expected edge 9" in lines[2]


def test_window_one_period_short_at_code_0_fails():
    record = held(good_record(), "v(charge)", 65.1e-9, 75.1e-9, 0.0)
    lines = failure_lines(logic_checks(record, wakes(0), THRESHOLD))
    assert lines == [
        "failed: window at charge_cycles = 0, pd held: charge fell 53.1 ns after pd, 0.10 ns after "
        "clock edge 6, expected edge 7 (60 to 70 ns)",
        "failed: least window at charge_cycles = 0, pd held: charge fell 53.1 ns after pd, 0.10 ns "
        "after clock edge 6, the least window of 4 periods ends on clock edge 7"]


def test_ready_one_period_early_at_code_1_fails():
    record = held(good_record(), "v(ready)", 85.1e-9, 95.1e-9, 1.2)
    lines = failure_lines(logic_checks(record, wakes(1), THRESHOLD))
    assert len(lines) == 2
    assert lines[0].startswith("failed: least window at charge_cycles = 1, pd held: ready rose 73.1 ns "
                               "after pd, 0.10 ns after clock edge 8, before edge 9")
    assert lines[1].startswith("failed: ready at charge_cycles = 1, pd held: ready rose 10.0 ns after charge")


def test_wake_up_too_short_to_judge_the_least_window_fails():
    lines = failure_lines(logic_checks(good_record(), [Wake(0, 0.0, 70e-9, "pd held", from_ready=False)],
                                       THRESHOLD))
    assert lines[1] == ("failed: least window at charge_cycles = 0, pd held: 6 clock edges between the "
                        "last fall of pd and the wake-up's end, the least window of 4 periods ends on "
                        "clock edge 7")


def test_record_cut_in_a_line_is_refused():
    with pytest.raises(MeasurementError, match="truncated"):
        read_record(CASES / "sequencer_truncated.txt", RECORD_VECTORS, EARLY_STOP)


def test_record_that_ends_early_is_refused():
    with pytest.raises(MeasurementError, match="ends at 200.100 ns .* truncated"):
        read_record(CASES / "sequencer_least_window_4.txt", RECORD_VECTORS, 240e-9)


def test_record_cut_after_a_whole_line_is_refused(tmp_path):
    lines = (CASES / "sequencer_least_window_4.txt").read_text().splitlines(keepends=True)
    (tmp_path / "record.txt").write_text("".join(lines[:40]))
    with pytest.raises(MeasurementError, match="ends at 90.000 ns where the run was set to 200.000 ns"):
        read_record(tmp_path / "record.txt", RECORD_VECTORS, STOP)


def test_record_of_other_vectors_is_refused(tmp_path):
    text = (CASES / "sequencer_least_window_4.txt").read_text().replace("v(charge)", "v(fast)", 1)
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(MeasurementError, match="expected time v\\(clk\\)"):
        read_record(tmp_path / "record.txt", RECORD_VECTORS, STOP)


def test_garbled_line_is_refused(tmp_path):
    lines = (CASES / "sequencer_least_window_4.txt").read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e-08", "e-O8", 1)
    (tmp_path / "record.txt").write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 11: not a number"):
        read_record(tmp_path / "record.txt", RECORD_VECTORS, STOP)


def test_line_with_a_missing_field_is_refused(tmp_path):
    lines = (CASES / "sequencer_least_window_4.txt").read_text().splitlines(keepends=True)
    lines[30] = lines[30].rsplit(None, 1)[0] + "\n"
    (tmp_path / "record.txt").write_text("".join(lines))
    with pytest.raises(MeasurementError, match="line 31: 5 fields where 6 are expected"):
        read_record(tmp_path / "record.txt", RECORD_VECTORS, STOP)


def test_set_that_waits_for_the_clock_fails():
    record = held(good_record(), "v(charge)", 106.0e-9, 115.1e-9, 0.0)
    record = held(record, "v(ready)", 106.0e-9, 115.1e-9, 1.2)
    lines = failure_lines(logic_checks(record, wakes(1), THRESHOLD))
    assert lines[0].startswith("failed: set by pd at charge_cycles = 1, after a 3 ns pulse: charge rose")
    assert "expected within 1 ns of pd rising" in lines[0]


def test_record_without_the_scheduled_pulse_is_refused():
    record = good_record()
    record["v(pd)"] = np.where(record["time"] > 100e-9, 0.0, record["v(pd)"])
    with pytest.raises(MeasurementError, match="does not follow the schedule"):
        logic_checks(record, wakes(1), THRESHOLD)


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

def pd_falls(schedule):
    points = schedule.pd
    return [points[i][0] for i in range(1, len(points)) if points[i][1] < points[i - 1][1]]


def test_schedule_counts_every_charge_cycles_with_varied_phases():
    runs = bench.schedules()
    scheduled = [wake for schedule in runs.values() for wake in schedule.wakes]
    assert {wake.charge_cycles for wake in scheduled} == set(range(16))
    assert sum(wake.label.startswith("after a 3 ns pulse") for wake in scheduled) == 8
    assert sum(wake.label.startswith("after a second pulse") for wake in scheduled) == 8
    assert len(set(bench.FALL_PHASES)) == 16


def test_every_wake_up_lasts_past_its_window_ready_and_settling():
    for schedule in bench.schedules().values():
        falls = pd_falls(schedule)
        for wake in schedule.wakes:
            last = max(fall for fall in falls if wake.start <= fall < wake.end)
            first = bench.first_edge_after(last)
            ready = bench.edge(first + window_periods(wake.charge_cycles) + 4)
            assert ready + bench.SETTLED_PERIODS * bench.PERIOD < wake.end, wake.name("wake-up")


def test_scheduled_pulses_hold_no_clock_edge_and_pd_falls_clear_of_edges():
    for schedule in bench.schedules().values():
        points = schedule.pd
        falls = pd_falls(schedule)
        rises = [points[i][0] for i in range(1, len(points)) if points[i][1] > points[i - 1][1]]
        # the fall at phase 0.97 ends its ramp exactly 0.2 ns before an edge, so the phase is
        # rounded before the bound is applied
        for fall in falls:
            phase = round(((fall - bench.FIRST_EDGE) / bench.PERIOD) % 1, 9)
            assert 0.02 <= phase <= 0.98
        for rise, fall in zip(rises, falls[1:]):
            if fall - rise < bench.PERIOD:
                assert bench.first_edge_after(rise) == bench.first_edge_after(fall + bench.RAMP)
