import numpy as np
import pytest

from oshra_measure import MeasurementError
from oshra_measure.loop import (loop_from_runs, loop_gain, phase_margin_deg, phase_margin_from_runs,
                                read_probe_run)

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


def write_run(path, frequency, voltage, current):
    np.savetxt(path, np.column_stack([frequency, voltage.real, voltage.imag,
                                      frequency, current.real, current.imag]))


def probe_runs(tmp_path, gain):
    """Probe records that give the loop gain T by Tian's formula: with i1 = v2 = i2 = 0 it
    reduces to T = -v1 / (v1 - 1), so v1 = T / (1 + T)."""
    frequency = np.logspace(3, 10, 300)
    t = gain(frequency)
    zero = np.zeros_like(t)
    write_run(tmp_path / "v.txt", frequency, t / (1 + t), zero)
    write_run(tmp_path / "i.txt", frequency, zero, zero)
    return tmp_path / "v.txt", tmp_path / "i.txt"


def test_loop_below_unity_gives_its_peak_gain(tmp_path):
    # positive feedback of 0.6 at dc with one pole, as in a beta multiplier
    paths = probe_runs(tmp_path, lambda f: -0.6 / (1 + 1j * f / 1e8))
    figures = loop_from_runs(*paths)
    assert "phase_margin_deg" not in figures
    assert figures["peak_gain"] == pytest.approx(0.6, rel=1e-3)


def test_loop_above_unity_gives_its_phase_margin(tmp_path):
    paths = probe_runs(tmp_path, lambda f: 100 / ((1 + 1j * f / 1e6) * (1 + 1j * f / 1e9)))
    figures = loop_from_runs(*paths)
    assert figures["phase_margin_deg"] == pytest.approx(84.9, abs=0.5)
    assert figures["gain_dc"] == pytest.approx(100, rel=1e-3)


def test_positive_feedback_above_unity_fails(tmp_path):
    paths = probe_runs(tmp_path, lambda f: -2 / (1 + 1j * f / 1e8))
    with pytest.raises(MeasurementError, match="not negative feedback"):
        loop_from_runs(*paths)
