import numpy as np
import pytest

from oshra_measure import MeasurementError
from oshra_measure.loop import loop_gain, phase_margin_deg, phase_margin_from_runs, read_probe_run

GM, R1, C1, R2, C2 = 1e-3, 10e3, 1.5915e-12, 1e3, 1.5915e-12


def known_gain(frequency):
    s = 2j * np.pi * frequency
    load = 1 / (1 / R1 + s * C1 + 1 / (R2 + 1 / (s * C2)))
    return GM * load / (1 + s * R2 * C2)


def test_tian_probe_gives_the_known_loop_gain(ngspice_run):
    folder = ngspice_run("loop_two_pole.sp")
    frequency, v1, i1 = read_probe_run(folder / "loop_voltage.txt")
    _, v2, i2 = read_probe_run(folder / "loop_current.txt")
    gain = loop_gain((v1, i1), (v2, i2))
    assert np.max(np.abs(gain / known_gain(frequency) - 1)) < 1e-4


def test_phase_margin_of_the_known_loop(ngspice_run):
    folder = ngspice_run("loop_two_pole.sp")
    margin, crossing, dc_gain = phase_margin_from_runs(folder / "loop_voltage.txt",
                                                       folder / "loop_current.txt")
    frequency = np.logspace(5, 10, 200001)
    gain = known_gain(frequency)
    i = np.flatnonzero(np.abs(gain) < 1)[0]
    assert margin == pytest.approx(180 + np.degrees(np.angle(gain[i])), abs=0.5)
    assert crossing == pytest.approx(frequency[i], rel=0.02)
    assert dc_gain == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("poles, expected", [((1e6, 1e9), 84.9), ((1e6, 1e7), 19.8)])
def test_phase_margin_of_two_pole_gains(poles, expected):
    frequency = np.logspace(3, 11, 4001)
    s = 2j * np.pi * frequency
    gain = 100 / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
    margin, _ = phase_margin_deg(frequency, gain)
    magnitude = np.abs(gain)
    i = np.flatnonzero(magnitude < 1)[0]
    assert margin == pytest.approx(180 + np.degrees(np.angle(gain[i])), abs=0.3)
    assert margin == pytest.approx(expected, abs=0.5)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin_deg(frequency, -10 / (1 + 1j * frequency / 1e6))


def test_loop_without_crossover_fails():
    frequency = np.logspace(3, 10, 100)
    with pytest.raises(MeasurementError, match="no crossover"):
        phase_margin_deg(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_truncated_probe_run_fails(ngspice_run, tmp_path):
    text = (ngspice_run("loop_two_pole.sp") / "loop_voltage.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) // 3])
    with pytest.raises(MeasurementError):
        read_probe_run(cut)
